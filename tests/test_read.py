import pytest

import synthetic
from measure import patterns, read

VDD = 1.2


def run(tmp_path, capsys, drop=None, **options):
    columns = synthetic.read_waves(patterns.read_sequence(), VDD, **options)
    if drop:
        del columns[drop]
    path = tmp_path / "read.dat"
    synthetic.write(path, columns)
    code = read.main(["--waves", str(path), "--vdd", str(VDD)])
    out = capsys.readouterr().out
    figures = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        figures.setdefault(name, []).append(float(value))
    return code, figures


def test_known_clock_to_q(tmp_path, capsys):
    code, figures = run(tmp_path, capsys, tcq=2.0e-9)
    assert code == 0
    assert figures["tcq_ns"] == pytest.approx([2.0] * 6, abs=0.03)


def test_clock_to_q_takes_the_last_bit_in_either_order(tmp_path, capsys):
    _, early_high = run(tmp_path, capsys, late_bit=2)
    _, early_low = run(tmp_path, capsys, late_bit=0)
    assert early_high["tcq_ns"] == pytest.approx([2.3] * 6, abs=0.03)
    assert early_low["tcq_ns"] == pytest.approx([2.3] * 6, abs=0.03)


def test_retention_counts_both_preset_words(tmp_path, capsys):
    code, figures = run(tmp_path, capsys)
    assert code == 0
    assert figures["retention_bits"] == [2 * patterns.BITS]


def test_preset_word_written_first_fails():
    sequence = patterns.read_sequence()
    sequence.insert(1, patterns.Access("write", patterns.READ_WORD_B, 0x5))
    waves = synthetic.read_waves(sequence, VDD)
    figures, errors = read.measure(waves, sequence, VDD)
    assert any("not read before they are written" in error for error in errors)
    assert "retention_bits" not in dict(figures)


def test_known_split(tmp_path, capsys):
    code, figures = run(tmp_path, capsys, split=0.15)
    assert code == 0
    assert len(figures["split_mv"]) == 6 * patterns.BITS
    assert figures["split_mv"] == pytest.approx([150.0] * 24, abs=2.0)


def test_known_energy(tmp_path, capsys):
    # 1 mA for 1 ns at 1.2 V
    code, figures = run(tmp_path, capsys, current=1e-3)
    assert code == 0
    assert figures["read_pj"] == pytest.approx([1.2] * 5, rel=0.03)
    assert figures["wake_read_pj"] == pytest.approx([1.2], rel=0.03)


def test_stage_delays(tmp_path, capsys):
    _, figures = run(tmp_path, capsys)
    assert figures["stage_clk_wlen_ns"] == pytest.approx([0.5] * 6, abs=0.03)
    assert figures["stage_wlen_rwl_ns"] == pytest.approx([0.5] * 6, abs=0.03)
    assert figures["stage_rwl_rbl_ns"] == pytest.approx([0.4] * 6, abs=0.03)
    assert figures["stage_rbl_sae_ns"] == pytest.approx([0.4] * 6, abs=0.03)
    assert figures["t_wl15_ns"] == pytest.approx([1.1], abs=0.03)
    assert figures["t_rwl_ns"] == pytest.approx([1.0], abs=0.03)
    assert figures["wl0_peak_mv"] == pytest.approx([0.0], abs=1.0)
    assert figures["q_write_ok"] == [1.0] * 4


def test_wake_from_standby(tmp_path, capsys):
    # WL15 of the first read crosses 0.35 VDD 1.1 ns after the edge, when VSSA has fallen 55% of 0.5 V
    code, figures = run(tmp_path, capsys, level=0.5, wake=2e-9)
    assert code == 0
    assert figures["vssa_standby_mv"] == pytest.approx([500.0], abs=1.0)
    assert figures["wake_vssa_mv"] == pytest.approx([225.0], abs=6.0)


def test_high_level_at_low_supply_passes(tmp_path, capsys):
    # the level at ss and -40 C lies above half of 1.08 V
    code, figures = run(tmp_path, capsys, level=0.63)
    assert code == 0 and figures["vssa_standby_mv"] == pytest.approx([630.0], abs=1.0)


def test_fast_wake_reads_zero(tmp_path, capsys):
    _, figures = run(tmp_path, capsys, level=0.6, wake=0.5e-9)
    assert figures["wake_vssa_mv"] == pytest.approx([0.0], abs=1.0)


def test_bench_not_from_standby_fails(tmp_path, capsys):
    code, figures = run(tmp_path, capsys, level=0.0)
    assert code != 0 and not figures


def test_swapped_split_fails(tmp_path, capsys):
    code, figures = run(tmp_path, capsys, swap_bit=1)
    assert code != 0 and not figures


def test_wrong_bit_fails(tmp_path, capsys):
    sequence = patterns.read_sequence()
    cycle = [i for i, a in enumerate(sequence) if a.op == "read"][-1]
    code, figures = run(tmp_path, capsys, flip=(cycle, 0))
    assert code != 0 and not figures


def test_missing_sense_enable_fails(tmp_path, capsys):
    code, figures = run(tmp_path, capsys, no_sae=True)
    assert code != 0 and not figures


def test_missing_column_fails(tmp_path, capsys):
    code, figures = run(tmp_path, capsys, drop="v(xdut.dlb2)")
    assert code != 0 and not figures


def test_missing_file_fails(tmp_path, capsys):
    code = read.main(["--waves", str(tmp_path / "none.dat"), "--vdd", "1.2"])
    assert code != 0 and "tcq_ns" not in capsys.readouterr().out
