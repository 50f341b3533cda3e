import pytest

import synthetic
from measure import checker, patterns

VDD = 1.2
CASES = str(__import__("pathlib").Path(__file__).resolve().parent / "cases")


def make(tmp_path, name, **options):
    sequence = patterns.SEQUENCES[name]()
    time = synthetic.timebase(sequence)
    columns = {"time": time, "v(clk)": synthetic.clock(time, len(sequence), VDD)}
    q = synthetic.q_waves(time, sequence, VDD, **options)
    for bit in (3, 2, 1, 0):
        columns[f"v(q{bit})"] = q[bit]
    path = tmp_path / "checker.dat"
    synthetic.write(path, columns)
    return path


def run(capsys, path, name):
    code = checker.main([name, "--waves", str(path), "--vdd", str(VDD)])
    return code, capsys.readouterr().out


def bits_ok(out):
    line = [line for line in out.splitlines() if line.startswith("bits_ok")][-1]
    return int(line.split("=")[1])


def test_all_bits_right(tmp_path, capsys):
    code, out = run(capsys, make(tmp_path, "checker64"), "checker64")
    assert code == 0 and bits_ok(out) == 256


def test_checker16_counts_both_patterns(tmp_path, capsys):
    code, out = run(capsys, make(tmp_path, "checker16"), "checker16")
    assert code == 0 and bits_ok(out) == 128


def test_one_wrong_bit(tmp_path, capsys):
    sequence = patterns.checker64()
    cycle = next(i for i, a in enumerate(sequence) if a.op == "read") + 5
    code, out = run(capsys, make(tmp_path, "checker64", flip=(cycle, 2)), "checker64")
    assert code == 0 and bits_ok(out) == 255


def test_q_lost_before_the_next_edge(tmp_path, capsys):
    # right in the high phase, wrong by the next edge: every 1 is lost
    code, out = run(capsys, make(tmp_path, "checker16", hold=False), "checker16")
    assert code == 0 and bits_ok(out) == 64


def test_late_q_misses_the_sample(tmp_path, capsys):
    code, out = run(capsys, make(tmp_path, "checker16", tcq=19.9e-9), "checker16")
    assert code == 0 and bits_ok(out) < 128


def test_missing_file_fails(tmp_path, capsys):
    code, out = run(capsys, tmp_path / "none.dat", "checker64")
    assert code != 0 and "bits_ok" not in out


def test_garbled_file_fails(capsys):
    code, out = run(capsys, CASES + "/garbled_row.dat", "checker64")
    assert code != 0 and "bits_ok" not in out


def test_missing_column_fails(capsys):
    code, out = run(capsys, CASES + "/missing_column.dat", "checker64")
    assert code != 0 and "bits_ok" not in out


def test_wrong_edge_count_fails(tmp_path, capsys):
    # a checker16 waveform judged against the checker64 sequence
    code, out = run(capsys, make(tmp_path, "checker16"), "checker64")
    assert code != 0 and "bits_ok" not in out


def test_no_supply_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    code = checker.main(["checker16", "--waves", str(make(tmp_path, "checker16"))])
    assert code != 0


def test_march_reads_what_was_written():
    memory = {}
    directions = []
    for access in patterns.march_c_minus()[:-1]:
        if access.op == "write":
            memory[access.address] = access.data
        else:
            assert memory[access.address] == access.data
            directions.append(access.address)
    assert len(directions) == 5 * patterns.WORDS
    # elements 3 and 4 run down the addresses
    assert directions[2 * patterns.WORDS:2 * patterns.WORDS + 2] == [63, 62]
    assert directions[:2] == [0, 1]


def test_march_all_bits_right(tmp_path, capsys):
    code, out = run(capsys, make(tmp_path, "march"), "march")
    assert code == 0 and bits_ok(out) == 1280


def test_march_one_wrong_bit_is_listed(tmp_path, capsys):
    sequence = patterns.march_c_minus()
    cycle = [i for i, a in enumerate(sequence) if a.op == "read"][200]
    code, out = run(capsys, make(tmp_path, "march", flip=(cycle, 1)), "march")
    assert code == 0 and bits_ok(out) == 1279
    assert f"wrong: cycle {cycle} address {sequence[cycle].address} bit 1" in out
