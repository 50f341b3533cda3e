import os
import re
import sys
from pathlib import Path

import numpy as np
import pytest

import synthetic
from measure import patterns, standby

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import seq_netlist  # noqa: E402

VDD = 1.32
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / seq_netlist.KIT_CELLS


# netlist conversion
def convert(tmp_path, netlist, kit_spice=CASES / "seq_netlist_kit.spice", kit_verilog=CASES / "seq_netlist_kit.v",
            rtl=CASES / "seq_netlist_small.sv"):
    output = tmp_path / "seq_cells.sp"
    code = seq_netlist.main([str(netlist), str(output), "--rtl", str(rtl), "--kit-spice", str(kit_spice),
                             "--kit-verilog", str(kit_verilog)])
    return code, output.read_text() if output.exists() else None


def edited(tmp_path, old, new):
    text = (CASES / "seq_netlist_small.v").read_text()
    assert text.count(old) == 1
    path = tmp_path / "edited.v"
    path.write_text(text.replace(old, new))
    return path


def instance(text, name):
    lines = [line.split() for line in text.splitlines() if line.startswith(name + " ")]
    assert len(lines) == 1
    return lines[0][1:]


def test_pins_in_kit_order(tmp_path):
    code, text = convert(tmp_path, CASES / "seq_netlist_small.v")
    assert code == 0
    # connections are written out of order in the netlist; the kit puts the output first
    assert instance(text, "X_1_") == ["state_d", "A0", "A1", "VDD", "VSS", "sg13g2_nand2b_1"]
    flop = instance(text, "Xstate__DFF_PN0_")
    assert flop[0] == "Q" and flop[2:] == ["CLK", "state_d", "RSTN", "VDD", "VSS", "sg13g2_dfrbp_1"]
    assert flop[1] not in ("Q", "CLK", "state_d", "RSTN")
    assert instance(text, "X_2_") == ["Y1", "Q", "VDD", "VSS", "sg13g2_inv_1"]
    assert instance(text, "X_3_") == ["low", "VDD", "VSS", "sg13g2_tielo"]
    assert instance(text, "Vassign0") == ["Y0", "low", "0"]
    assert not any(line.endswith("sg13g2_fill_2") for line in text.splitlines() if not line.startswith("*"))
    assert "left out for having no devices: 1 sg13g2_fill_2" in text


def test_ports_follow_the_rtl(tmp_path):
    _, text = convert(tmp_path, CASES / "seq_netlist_small.v")
    assert ".subckt seq_cells CLK RSTN A1 A0 Q Y1 Y0 VDD VSS\n" in text
    assert text.rstrip().endswith(".ends")


def test_header_names_generator_and_run(tmp_path):
    run = tmp_path / "results" / "ihp-sg13g2" / "seq" / "base"
    run.mkdir(parents=True)
    netlist = run / "6_final.v"
    netlist.write_text((CASES / "seq_netlist_small.v").read_text())
    code, text = convert(tmp_path, netlist)
    assert code == 0
    first = text.splitlines()[:2]
    assert "seq_cells" in first[0]
    assert "scripts/seq_netlist.py" in first[1] and str(netlist) in first[1]
    assert "module seq" in first[1] and "flow run ihp-sg13g2/seq/base" in first[1]


def test_same_pins_on_the_kit(tmp_path):
    # the cases' cells must carry the pin order of the kit's own netlists
    spice = KIT / "spice" / "sg13g2_stdcell.spice"
    verilog = KIT / "verilog" / "sg13g2_stdcell.v"
    assert spice.is_file() and verilog.is_file()
    code, text = convert(tmp_path, CASES / "seq_netlist_small.v", spice, verilog)
    _, small = convert(tmp_path, CASES / "seq_netlist_small.v")
    assert code == 0
    assert text.splitlines()[2:] == small.splitlines()[2:]


@pytest.mark.parametrize("case", ["seq_netlist_unknown.v", "seq_netlist_garbled.v", "seq_netlist_badpin.v"])
def test_bad_netlist_fails(tmp_path, capsys, case):
    code, text = convert(tmp_path, CASES / case)
    assert code != 0 and text is None
    assert ":26:" in capsys.readouterr().err


@pytest.mark.parametrize("old, new", [
    (".RESET_B(RSTN),", ".RESET_B(),"),
    (".B(A[1]),", ".B(1'b1),"),
    (".B(A[1]),", ".B(A[2]),"),
    (".B(A[1]),", ".B(nowhere),"),
    ("  assign Y[0] = low;\n", ""),
    ("  output Q;\n", "  output Q;\n  input EXTRA;\n"),
    ("  input RSTN;\n", ""),
    ("  output Q;\n", "  output [1:0] Q;\n"),
])
def test_unmappable_netlist_fails(tmp_path, old, new):
    code, text = convert(tmp_path, edited(tmp_path, old, new))
    assert code != 0 and text is None


def test_missing_kit_fails(tmp_path):
    code, text = convert(tmp_path, CASES / "seq_netlist_small.v", kit_spice=tmp_path / "nokit.spice")
    assert code != 0 and text is None


# standby figures of the sequencer
def figures(tmp_path, capsys, columns):
    path = tmp_path / "standby.dat"
    synthetic.write(path, columns)
    code = standby.main(["--waves", str(path), "--vdd", str(VDD)])
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return code, found


def window(columns):
    start, end = (t * 1e-9 for t in patterns.STANDBY_WINDOW_NS)
    return (columns["time"] >= start) & (columns["time"] <= end)


@pytest.mark.parametrize("seq_tail, whole", [(560e-9, 0.5 + 560 / 256), (1280e-9, 0.5 + 5.0)])
def test_known_sequencer_current(tmp_path, capsys, seq_tail, whole):
    code, found = figures(tmp_path, capsys, synthetic.standby_waves(VDD, tail=128e-9, seq_tail=seq_tail))
    assert code == 0
    assert found["leak_seq_na"] == pytest.approx(seq_tail * 1e9, rel=0.01)
    assert found["leak_whole_na_bit"] == pytest.approx(whole, rel=0.01)
    assert found["leak_na_bit"] == pytest.approx(0.5, rel=0.01)


@pytest.mark.parametrize("name", ["awake", "pre_n", "cs0", "wd3"])
def test_output_out_of_standby_fails(tmp_path, capsys, name):
    columns = synthetic.standby_waves(VDD)
    columns[f"v(seq_{name})"] = np.where(window(columns), VDD, 0.0)
    code, found = figures(tmp_path, capsys, columns)
    assert code != 0 and not found


def test_clock_in_window_fails(tmp_path, capsys):
    columns = synthetic.standby_waves(VDD)
    columns["v(seq_clk)"] = np.where((columns["time"] > 12e-9) & (columns["time"] < 13e-9), VDD, columns["v(seq_clk)"])
    code, found = figures(tmp_path, capsys, columns)
    assert code != 0 and not found


@pytest.mark.parametrize("clock", [
    lambda time: np.zeros_like(time),
    lambda time: np.where(((time >= 2e-9) & (time < 3e-9)) | ((time >= 4e-9) & (time < 5e-9)), VDD, 0.0),
    lambda time: np.where(time < 0.5e-9, VDD, 0.0),
])
def test_not_one_edge_out_of_reset_fails(tmp_path, capsys, clock):
    columns = synthetic.standby_waves(VDD)
    columns["v(seq_clk)"] = clock(columns["time"])
    code, found = figures(tmp_path, capsys, columns)
    assert code != 0 and not found


def test_reset_held_fails(tmp_path, capsys):
    columns = synthetic.standby_waves(VDD)
    columns["v(seq_rstn)"] = np.zeros_like(columns["time"])
    code, found = figures(tmp_path, capsys, columns)
    assert code != 0 and not found


def test_ringing_current_is_void(tmp_path, capsys):
    columns = synthetic.standby_waves(VDD)
    ringing = np.where(np.arange(len(columns["time"])) % 2, 30e-6, -30e-6)
    columns["i(vseq)"] = columns["i(vseq)"] + np.where(window(columns), ringing, 0.0)
    code, found = figures(tmp_path, capsys, columns)
    assert code != 0 and not found


def test_swapped_sign_fails(tmp_path, capsys):
    columns = synthetic.standby_waves(VDD)
    columns["i(vseq)"] = -columns["i(vseq)"]
    code, found = figures(tmp_path, capsys, columns)
    assert code != 0 and not found


@pytest.mark.parametrize("column", ["i(vseq)", "v(seq_clk)", "v(seq_wd0)"])
def test_missing_column_fails(tmp_path, capsys, column):
    columns = synthetic.standby_waves(VDD)
    del columns[column]
    code, found = figures(tmp_path, capsys, columns)
    assert code != 0 and not found


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "standby.dat"
    synthetic.write(path, synthetic.standby_waves(VDD))
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = re.sub(r"\S+$", "nan?", lines[len(lines) // 2])
    path.write_text("\n".join(lines) + "\n")
    assert standby.main(["--waves", str(path), "--vdd", str(VDD)]) != 0
    assert "leak_seq_na" not in capsys.readouterr().out
