import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import min_period  # noqa: E402


def test_range_gives_both_ends():
    out = "read_period ss temp=85.0: split_mv=114.8..120.3, tcq_ns=4.469..4.474, wake_read_pj=2.516"
    assert min_period.clock_to_q(out) == [4.469, 4.474]


def test_single_value():
    assert min_period.clock_to_q("read_period tt: tcq_ns=2.85, read_pj=2.3") == [2.85]


def test_stage_figures_are_not_taken():
    out = "read_period ss: stage_sae_q_ns=0.68, t_rwl_ns=1.8"
    assert min_period.clock_to_q(out) == []


def test_failed_post_gives_nothing():
    assert min_period.clock_to_q("read: cycle 3 bit 2 read 0, expected 1") == []
