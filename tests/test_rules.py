import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layouts import CASES, gds

SCRIPT = Path(__file__).resolve().parent.parent / "measure" / "rules.py"
GROUPS = ("m1", "m2", "m3", "m4", "m5", "tm2")


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def lu_b(tmp_path, *names):
    return figures(run("--rules", "lu_b", *(gds(name, tmp_path) for name in names)))


def wide(tmp_path, name):
    values = figures(run("--rules", "wide_space", gds(name, tmp_path)))
    assert set(values) == {f"wide_space_{group}_violations" for group in GROUPS}
    return {group: values[f"wide_space_{group}_violations"] for group in GROUPS}


def only(group, count):
    return {name: (count if name == group else 0) for name in GROUPS}


# lu.b

def test_tie_at_19_um_passes(tmp_path):
    assert lu_b(tmp_path, "rules_lu_b_tie_19") == {"lu_b_violations": 0, "lu_b_max_distance_um": pytest.approx(19.0, abs=0.003)}


def test_tie_at_20_um_passes(tmp_path):
    assert lu_b(tmp_path, "rules_lu_b_tie_20") == {"lu_b_violations": 0, "lu_b_max_distance_um": pytest.approx(20.0, abs=0.003)}


def test_tie_at_21_um_fails(tmp_path):
    assert lu_b(tmp_path, "rules_lu_b_tie_21") == {"lu_b_violations": 1, "lu_b_max_distance_um": pytest.approx(21.0, abs=0.003)}


def test_distance_is_euclidean(tmp_path):
    # 15 um along each axis: a square metric would pass it at 15 um
    values = lu_b(tmp_path, "rules_lu_b_diagonal")
    assert values == {"lu_b_violations": 1, "lu_b_max_distance_um": pytest.approx(21.213, abs=0.003)}


@pytest.mark.parametrize("name", ["rules_lu_b_order_a", "rules_lu_b_order_b"])
def test_largest_distance_in_either_order(tmp_path, name):
    assert lu_b(tmp_path, name) == {"lu_b_violations": 0, "lu_b_max_distance_um": pytest.approx(17.0, abs=0.003)}


@pytest.mark.parametrize("names", [("rules_lu_b_tie_19", "rules_lu_b_tie_21"), ("rules_lu_b_tie_21", "rules_lu_b_tie_19")])
def test_files_add_up_in_either_order(tmp_path, names):
    assert lu_b(tmp_path, *names) == {"lu_b_violations": 1, "lu_b_max_distance_um": pytest.approx(21.0, abs=0.003)}


def test_nplus_in_nwell_is_not_counted(tmp_path):
    assert lu_b(tmp_path, "rules_lu_b_nwell") == {"lu_b_violations": 0, "lu_b_max_distance_um": pytest.approx(5.0, abs=0.003)}


def test_nplus_under_pwell_block_is_not_counted(tmp_path):
    values = lu_b(tmp_path, "rules_lu_b_pwell_block")
    assert values == {"lu_b_violations": 0, "lu_b_max_distance_um": pytest.approx(5.0, abs=0.003)}


def test_pplus_in_nwell_is_no_tie(tmp_path):
    assert lu_b(tmp_path, "rules_lu_b_pplus_in_nwell") == {"lu_b_violations": 1}


def test_no_tie_is_a_violation(tmp_path):
    assert lu_b(tmp_path, "rules_lu_b_no_tie") == {"lu_b_violations": 1}


def test_tie_in_a_placed_cell_counts(tmp_path):
    assert lu_b(tmp_path, "rules_lu_b_placed_tie") == {"lu_b_violations": 0, "lu_b_max_distance_um": pytest.approx(19.0, abs=0.003)}


def test_top_cells_are_measured_apart(tmp_path):
    assert lu_b(tmp_path, "rules_lu_b_two_tops") == {"lu_b_violations": 1}


# wide-line spacing

@pytest.mark.parametrize("name, expected", [
    ("rules_m1_e_021", only("m1", 1)),
    ("rules_m1_e_023", only("m1", 0)),
    ("rules_m1_narrow_020", only("m1", 0)),
    ("rules_m1_run_09", only("m1", 0)),
    ("rules_m1_run_10", only("m1", 0)),
    ("rules_m1_run_11", only("m1", 1)),
    ("rules_m1_width_030", only("m1", 0)),
    ("rules_m1_f_05", only("m1", 1)),
    ("rules_m1_f_07", only("m1", 0)),
    ("rules_m1_f_run_9", only("m1", 0)),
    ("rules_m1_both_wide", only("m1", 1)),
    ("rules_m1_two_sides", only("m1", 2)),
    ("rules_m1_notch", only("m1", 1)),
    ("rules_m1_pad", only("m1", 0)),
    ("rules_m1_m2_apart", only("m1", 0)),
    ("rules_m2_e_023", only("m2", 1)),
    ("rules_m2_e_025", only("m2", 0)),
    ("rules_m2_narrow_038", only("m2", 0)),
    ("rules_m2_f_05", only("m2", 1)),
    ("rules_mn_e_023", {"m1": 0, "m2": 0, "m3": 1, "m4": 1, "m5": 1, "tm2": 0}),
    ("rules_tm2_45", only("tm2", 1)),
    ("rules_tm2_55", only("tm2", 0)),
    ("rules_tm2_run_45", only("tm2", 0)),
    ("rules_tm2_ind", only("tm2", 0)),
])
def test_wide_space(tmp_path, name, expected):
    assert wide(tmp_path, name) == expected


def test_both_rule_sets_by_default(tmp_path):
    path = gds("rules_lu_b_tie_19", tmp_path)
    with_metal = tmp_path / "with_metal.gds"
    layout = db.Layout()
    layout.read(str(path))
    layout.top_cell().shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 0.31, 2))
    layout.top_cell().shapes(layout.layer(8, 0)).insert(db.DBox(0.52, 0, 0.72, 2))
    layout.write(str(with_metal))
    values = figures(run(with_metal))
    assert values["lu_b_violations"] == 0 and values["wide_space_m1_violations"] == 1


# inputs that must fail

def assert_fails(result):
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_file_fails(tmp_path):
    assert_fails(run(tmp_path / "none.gds"))


def test_missing_file_among_good_ones_fails(tmp_path):
    assert_fails(run("--rules", "lu_b", gds("rules_lu_b_tie_19", tmp_path), tmp_path / "none.gds"))


def test_pattern_reads_every_match(tmp_path):
    gds("rules_lu_b_tie_19", tmp_path)
    gds("rules_lu_b_tie_21", tmp_path)
    values = figures(run("--rules", "lu_b", tmp_path / "rules_lu_b_tie_*.gds"))
    assert values == {"lu_b_violations": 1, "lu_b_max_distance_um": pytest.approx(21.0, abs=0.003)}


def test_pattern_without_match_fails(tmp_path):
    assert_fails(run(tmp_path / "*.gds"))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes((CASES / "rules_garbled.txt").read_bytes())
    assert_fails(run(path))


def test_truncated_gds_fails(tmp_path):
    path = gds("rules_lu_b_tie_19", tmp_path)
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    assert_fails(run("--rules", "lu_b", path))


def test_gds_without_top_cell_fails(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    assert_fails(run(path))


def test_no_activ_fails_lu_b(tmp_path):
    path = gds("rules_metal_only", tmp_path)
    assert_fails(run(path))
    assert figures(run("--rules", "wide_space", path))["wide_space_m1_violations"] == 0


def test_no_metal_fails_wide_space(tmp_path):
    path = gds("rules_activ_only", tmp_path)
    assert_fails(run(path))
    assert figures(run("--rules", "lu_b", path))["lu_b_violations"] == 0


def test_unknown_rule_set_fails(tmp_path):
    assert_fails(run("--rules", "nokit", gds("rules_lu_b_tie_19", tmp_path)))
