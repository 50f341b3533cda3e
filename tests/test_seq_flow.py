from pathlib import Path

import pytest

from scripts import seq_flow
from scripts.seq_flow import FlowError, corner_figures, parse_antennas, parse_drc, worst

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / f"seq_flow_{name}").read_text()


def test_slow_corner_figures():
    figures = corner_figures(case("slow.log"))
    assert figures["setup"] == pytest.approx(4.4180)
    assert figures["hold"] == pytest.approx(0.4811)

    # latest bus is RA[3] rising, earliest strobe is WP rising
    assert figures["bus"] == pytest.approx(0.8590)
    assert figures["strobe_rise"] == pytest.approx(0.8705)
    assert figures["awake_rise"] == pytest.approx(0.7123)
    assert figures["c2_margin"] == pytest.approx(0.0115)

    # output buffer inputs: RA[3] late, WLEN late rise, RDEN late fall after the falling edge
    assert figures["bus_in"] == pytest.approx(0.7320)
    assert figures["strobe_rise_in"] == pytest.approx(0.9107)
    assert figures["strobe_fall_in"] == pytest.approx(0.8588)


def test_negative_slack_keeps_its_sign():
    figures = corner_figures(case("negative.log"))
    assert figures["setup"] == pytest.approx(-0.1234)
    assert figures["hold"] == pytest.approx(-0.0567)


def test_worst_of_both_corners_in_both_orders():
    slow = corner_figures(case("slow.log"))
    fast = corner_figures(case("fast.log"))
    assert slow["setup"] < fast["setup"] and fast["hold"] < slow["hold"]
    for first, second in ((slow, fast), (fast, slow)):
        assert worst([first["setup"], second["setup"]]) == pytest.approx(4.4180)
        assert worst([first["hold"], second["hold"]]) == pytest.approx(0.2000)
    negative = corner_figures(case("negative.log"))
    assert worst([fast["setup"], negative["setup"]]) == pytest.approx(-0.1234)
    assert worst([negative["hold"], fast["hold"]]) == pytest.approx(-0.0567)


@pytest.mark.parametrize("name", ["garbled_slack.log", "garbled_arrival.log", "no_hold.log",
                                  "no_wlen.log"])
def test_bad_timing_report_fails(name):
    with pytest.raises(FlowError):
        corner_figures(case(name))


def test_empty_timing_report_fails():
    with pytest.raises(FlowError):
        corner_figures("")


def test_drc_count():
    assert parse_drc(case("drc.rpt"), case("route.log")) == 3
    assert parse_drc(case("drc_clean.rpt"), case("route_clean.log")) == 0


@pytest.mark.parametrize("report, log", [
    ("drc_garbled.rpt", "route.log"),
    ("drc_clean.rpt", "route.log"),
    ("drc.rpt", "route_clean.log"),
    ("drc.rpt", "antennas.log"),
])
def test_bad_drc_report_fails(report, log):
    with pytest.raises(FlowError):
        parse_drc(case(report), case(log))


def test_antenna_count():
    assert parse_antennas(case("antennas.log")) == 2
    assert parse_antennas(case("antennas_clean.log")) == 0
    with pytest.raises(FlowError):
        parse_antennas(case("route.log"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        seq_flow.read(str(tmp_path / "5_route_drc.rpt"))


def test_failed_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    (tmp_path / "Makefile").write_text("finish:\n\tfalse\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    with pytest.raises(FlowError):
        seq_flow.main()
    assert " = " not in capsys.readouterr().out
