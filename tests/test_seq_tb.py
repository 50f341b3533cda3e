import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import pytest

from measure import seq_tb

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CHECKS, RESET = seq_tb.BENCHES


def parse(bench, case):
    return seq_tb.parse(bench, (CASES / case).read_text())


def test_good_log():
    assert parse(CHECKS, "seq_tb_good.log") == 0


def test_failures_counted():
    assert parse(CHECKS, "seq_tb_fails.log") == 73684


def test_reset_good_log():
    assert parse(RESET, "seq_tb_reset_good.log") == 0


def test_reset_unknown_counted():
    assert parse(RESET, "seq_tb_reset_unknown.log") == 376


@pytest.mark.parametrize("case", [
    "seq_tb_missing.log",
    "seq_tb_garbled.log",
    "seq_tb_zero.log",
    "seq_tb_twice.log",
    "seq_tb_unreported.log",
])
def test_bad_log_fails(case):
    with pytest.raises(seq_tb.BenchError):
        parse(CHECKS, case)


@pytest.mark.parametrize("case", ["seq_tb_reset_missing.log", "seq_tb_reset_garbled.log"])
def test_bad_reset_log_fails(case):
    with pytest.raises(seq_tb.BenchError):
        parse(RESET, case)


def test_logs_not_crossed():
    with pytest.raises(seq_tb.BenchError):
        parse(CHECKS, "seq_tb_reset_good.log")
    with pytest.raises(seq_tb.BenchError):
        parse(RESET, "seq_tb_good.log")


def run(*arguments):
    return subprocess.run([sys.executable, "measure/seq_tb.py", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def test_design_passes():
    # iverilog missing makes this fail, never skip
    result = run()
    assert result.returncode == 0, result.stderr
    assert result.stdout == "fails = 0\nreset_unknown = 0\n"


def test_copies_on_rising_edge_fail(tmp_path):
    design = tmp_path / "seq.sv"
    source = (ROOT / "rtl/seq.sv").read_text()
    assert source.count("always_ff @(negedge CLK") == 1
    design.write_text(source.replace("always_ff @(negedge CLK", "always_ff @(posedge CLK"))
    result = run("--design", str(design))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].startswith("fails = ") and int(lines[0].split(" = ")[1]) > 0
    assert lines[1] == "reset_unknown = 0"


def test_unreset_flop_is_unknown(tmp_path):
    design = tmp_path / "seq.sv"
    source = (ROOT / "rtl/seq.sv").read_text()
    old = "if (!RSTN) AWAKE <= 1'b0;\n    else       AWAKE <= CE;"
    assert source.count(old) == 1
    design.write_text(source.replace(old, "AWAKE <= CE;"))
    result = run("--design", str(design))
    assert result.returncode == 0, result.stderr
    assert int(result.stdout.splitlines()[1].split(" = ")[1]) > 0


def test_compile_error_gives_no_figure(tmp_path):
    design = tmp_path / "seq.sv"
    design.write_text((ROOT / "rtl/seq.sv").read_text().replace("endmodule", ""))
    result = run("--design", str(design))
    assert result.returncode != 0 and result.stdout == ""


def test_missing_design_gives_no_figure(tmp_path):
    result = run("--design", str(tmp_path / "none.sv"))
    assert result.returncode != 0 and result.stdout == ""


def test_crash_fails(tmp_path):
    with pytest.raises(seq_tb.BenchError):
        seq_tb.run_tool(["false"], tmp_path / "crash.log")


def test_missing_tool_fails(tmp_path):
    with pytest.raises(seq_tb.BenchError):
        seq_tb.run_tool(["absent-simulator"], tmp_path / "missing.log")


def test_time_out_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(seq_tb, "TIMEOUT_S", 0.2)
    with pytest.raises(seq_tb.BenchError):
        seq_tb.run_tool(["sleep", "5"], tmp_path / "slow.log")
