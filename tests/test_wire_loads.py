import subprocess
import sys
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "wire_loads.py"


def run(netlist, tmp_path):
    output = tmp_path / "wire_loads.txt"
    result = subprocess.run([sys.executable, str(SCRIPT), str(netlist), str(output)],
                            capture_output=True, text=True)
    figures = {}
    if result.returncode == 0:
        for line in output.read_text().splitlines():
            if not line.startswith("*"):
                name, value = line.split()
                figures[name] = float(value)
    return result, figures


def test_known_figures(tmp_path):
    # RBL 10 + 4 + 1.5 + 0.5 fF over 16 cells, RWL 1.5 + 2.5 fF over the 2 cells whose four
    # access gates are on it
    result, figures = run(CASES / "wire_loads_known.spice", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["bitline_fF_per_cell"] == pytest.approx(1.0, abs=1e-3)
    assert figures["wordline_fF_per_cell"] == pytest.approx(2.0, abs=1e-3)


@pytest.mark.parametrize("case", ["wire_loads_no_rbl", "wire_loads_garbled", "wire_loads_bad_value",
                                  "wire_loads_other_cell", "wire_loads_odd_gates", "wire_loads_no_gates"])
def test_bad_netlist_fails(tmp_path, case):
    result, _ = run(CASES / f"{case}.spice", tmp_path)
    assert result.returncode != 0
    assert not (tmp_path / "wire_loads.txt").exists()


def test_missing_netlist_fails(tmp_path):
    result, _ = run(tmp_path / "absent.spice", tmp_path)
    assert result.returncode != 0
    assert not (tmp_path / "wire_loads.txt").exists()
