"""The model's equations and its reading of the block simulations."""

import math
from pathlib import Path

import numpy as np
import pytest

from model import benches as b
from model import equations as eq
from model import run
from model.equations import ModelError

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# equations, known answers

def test_normal_tail_at_six_sigma():
    assert eq.normal_tail(6.0) == pytest.approx(9.866e-10, rel=1e-3)


def test_sigmas_of_inverts_the_tail():
    assert eq.sigmas_of(9.866e-10) == pytest.approx(6.0, abs=1e-3)
    assert eq.sigmas_of(eq.normal_tail(3.0)) == pytest.approx(3.0, abs=1e-6)


@pytest.mark.parametrize("probability", [0.0, 0.5, 1.2, -1e-9])
def test_sigmas_of_refuses_a_probability_without_a_tail(probability):
    with pytest.raises(ModelError):
        eq.sigmas_of(probability)


def test_split_from_current_window_and_capacitance():
    # 10 uA for 1 ns into 50 fF is 200 mV
    assert eq.split(10e-6, 50e-15, 1e-9) == pytest.approx(0.2)


def test_replica_time_and_window():
    # 50 fF from 1.2 V to 0.9 V by four cells of 8 uA: 15 fC / 32 uA
    t = eq.replica_time(50e-15, 1.2, 0.9, 4, 8e-6)
    assert t == pytest.approx(0.46875e-9)
    assert eq.window(t, 0.5e-9) == pytest.approx(0.96875e-9)


@pytest.mark.parametrize("model, transistors", [(0.110, 0.100), (0.090, 0.100)])
def test_split_error_either_side(model, transistors):
    assert eq.split_error_pct(model, transistors) == pytest.approx(10.0)


def test_split_error_needs_a_transistor_split():
    with pytest.raises(ModelError):
        eq.split_error_pct(0.1, 0.0)


def test_line_share():
    assert eq.line_share(0.141, 0.156) == pytest.approx(0.9038, rel=1e-3)
    for line, bitline in ((0.2, 0.1), (-0.01, 0.1)):
        with pytest.raises(ModelError):
            eq.line_share(line, bitline)


def test_share_scales_the_split_at_the_amplifier():
    # 120 mV on the bitline, half of it at the amplifier, against 10 mV of offset sigma
    current = 0.120 * 50e-15 / 1e-9
    p = eq.fail_normal_current(current, current * 1e-6, t_window=1e-9, c_bl=50e-15, share=0.5,
                               sigma_window=0.0, offset_mean=0.0, offset_sigma=10e-3)
    assert p == pytest.approx(9.866e-10, rel=0.02)


def test_sigma_upper_bound_for_thirty_samples():
    # chi-square 2.5% point for 29 degrees is 16.047, so sigma x sqrt(29 / 16.047)
    assert eq.sigma_upper(1.0, 30) == pytest.approx(math.sqrt(29 / 16.047), rel=2e-3)
    assert eq.sigma_upper(1.0, 200) < eq.sigma_upper(1.0, 30)


@pytest.mark.parametrize("mean", [2e-3, -2e-3])
def test_mean_upper_takes_either_sign_against_the_read(mean):
    assert eq.mean_upper(mean, 6e-3, 36) == pytest.approx(2e-3 + 1.959964e-3)


@pytest.mark.parametrize("values", [(1e-12, 1e-10), (1e-10, 1e-12)])
def test_worse_takes_the_larger_in_either_order(values):
    assert eq.worse(*values) == 1e-10


@pytest.mark.parametrize("values", [(0.0, 1e-10), (1e-10, float("nan")), (1e-10, 1.0)])
def test_worse_refuses_an_underflow_or_a_garbled_chance(values):
    with pytest.raises(ModelError):
        eq.worse(*values)


READ = dict(t_window=1e-9, c_bl=50e-15, share=1.0)


def test_failure_from_the_offset_alone():
    # 60 mV of split against an offset of 10 mV sigma is 6 sigma
    current = 0.060 * 50e-15 / 1e-9
    p = eq.fail_normal_current(current, current * 1e-6, sigma_window=0.0, offset_mean=0.0,
                               offset_sigma=10e-3, **READ)
    assert p == pytest.approx(9.866e-10, rel=0.02)


def test_failure_from_the_cell_current_alone():
    # a split of 60 mV with a 10 mV sigma from the cell current, the offset negligible
    current = 0.060 * 50e-15 / 1e-9
    p = eq.fail_normal_current(current, current / 6, sigma_window=0.0, offset_mean=0.0,
                               offset_sigma=1e-7, **READ)
    assert p == pytest.approx(9.866e-10, rel=0.02)


def test_offset_mean_moves_the_tail():
    # 70 mV of split, offset mean 10 mV, sigma 10 mV: 6 sigma again
    current = 0.070 * 50e-15 / 1e-9
    p = eq.fail_normal_current(current, current * 1e-6, sigma_window=0.0, offset_mean=10e-3,
                               offset_sigma=10e-3, **READ)
    assert p == pytest.approx(9.866e-10, rel=0.02)


def test_window_spread_adds_to_the_split_spread():
    # 60 mV split; a 1/6 window spread alone gives 10 mV sigma, so 6 sigma
    current = 0.060 * 50e-15 / 1e-9
    p = eq.fail_normal_current(current, current * 1e-6, sigma_window=1e-9 / 6, offset_mean=0.0,
                               offset_sigma=1e-7, **READ)
    assert p == pytest.approx(9.866e-10, rel=0.02)
    assert eq.window_sigma(3e-10, 0.1, 4e-11) == pytest.approx(5e-11)


def test_lognormal_tail_is_lighter_on_the_weak_side():
    current = 0.060 * 50e-15 / 1e-9
    normal = eq.fail_normal_current(current, current / 8, sigma_window=0.0, offset_mean=0.0,
                                    offset_sigma=5e-3, **READ)
    lognormal = eq.fail_lognormal_current(math.log(current), 1 / 8, sigma_window=0.0, offset_mean=0.0,
                                          offset_sigma=5e-3, **READ)
    assert 1e-30 < lognormal < normal / 2


def test_cell_spread_too_wide_for_any_split():
    eq.check_cell_spread(0.1, 1.0)
    with pytest.raises(ModelError):
        eq.check_cell_spread(1 / 6, 1.0)


@pytest.mark.parametrize("samples", [[1.0] * 3, [1.0, 2.0, float("nan")] * 4, [2.0] * 10])
def test_samples_that_give_no_fit(samples):
    with pytest.raises(ModelError):
        eq.mean_and_sigma(samples, "test")


@pytest.mark.parametrize("sign", [1, -1])
def test_skewness_sign(sign):
    # three at 0 and one at 4: mean 1, third moment 3 x (-1) + 27 = 24, variance 3
    assert eq.skewness([0, 0, 0, 4 * sign]) == pytest.approx(sign * 24 / 4 / (3 ** 1.5))


def test_logarithm_needs_positive_samples():
    with pytest.raises(ModelError):
        eq.positive([1.0, 0.0], "test")


# reading the simulations

def test_offsets_are_the_brackets_midpoints(monkeypatch):
    monkeypatch.setattr(b, "AMP_SAMPLES", 3)
    monkeypatch.setattr(b, "OFFSET_TRIALS", 1)
    assert b.read_offsets(case("model_offsets.log"), 1.08) == pytest.approx([-0.000625, 0.005625, -0.0025])


@pytest.mark.parametrize("name", ["model_offsets_unbracketed.log", "model_offsets_garbled.log",
                                  "model_offsets_missing.log"])
def test_offsets_refused(monkeypatch, name):
    monkeypatch.setattr(b, "AMP_SAMPLES", 3)
    monkeypatch.setattr(b, "OFFSET_TRIALS", 1)
    with pytest.raises(ModelError):
        b.read_offsets(case(name), 1.08)


def test_capacitances_read():
    caps = b.read_caps(case("model_caps.log"))
    assert caps["bitline"] == pytest.approx(50e-15)
    assert caps["rbl"] == pytest.approx(49e-15)
    assert caps["sae_gate"] == pytest.approx(20e-15)


@pytest.mark.parametrize("name", ["model_caps_unsettled.log", "model_caps_negative.log",
                                  "model_caps_missing.log"])
def test_capacitances_refused(name):
    with pytest.raises(ModelError):
        b.read_caps(case(name))


def test_transistor_read():
    figures = b.read_transistors(case("model_read.log"), 1.2)
    assert figures["split"] == pytest.approx(0.156)
    assert figures["window"] == pytest.approx(1.25e-9)


@pytest.mark.parametrize("name", ["model_read_wrong_data.log", "model_read_twice.log"])
def test_transistor_read_refused(name):
    with pytest.raises(ModelError):
        b.read_transistors(case(name), 1.2)


def test_cells_read(monkeypatch):
    monkeypatch.setattr(b, "CELL_SAMPLES", 2)
    read, replica = b.read_cells(case("model_cells.log"), 1.2)
    assert read == [8.4e-06, 8.2e-06]
    assert replica == [8.3e-06, 8.1e-06]


def test_cell_that_flipped_is_refused(monkeypatch):
    monkeypatch.setattr(b, "CELL_SAMPLES", 2)
    with pytest.raises(ModelError):
        b.read_cells(case("model_cells_flipped.log"), 1.2)


def test_mismatch_header():
    header = ".lib /pdk/models/cornerMOSlv.lib mos_ss\n.lib /pdk/models/cornerMOShv.lib mos_ss\n.param vdd=1.08\n"
    swapped = b.mismatch_header(header)
    assert "cornerMOSlv.lib mos_ss_mismatch" in swapped
    assert "cornerMOShv.lib mos_ss\n" in swapped
    assert b.supply(header) == pytest.approx(1.08)


def test_header_without_the_section_is_refused():
    with pytest.raises(ModelError):
        b.mismatch_header(case("model_header_nokit.spice"))


def test_wire_loads(tmp_path):
    loads = b.wire_loads()
    assert loads["bitline_fF_per_cell"] > 0
    with pytest.raises(ModelError):
        b.wire_loads(CASES / "model_wire_loads_garbled.txt")


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert run.main() == 1


# the whole evaluation on made-up block figures

def centred(values):
    return values - np.mean(values)


def parameters(offset_mean=0.002):
    rng = np.random.default_rng(1)
    cells = 8e-6 * (1 + 0.03 * rng.standard_normal(200))
    return dict(vdd=1.2, vref=0.9, cell_read=list(cells), cell_replica=list(cells * 0.99),
                caps=dict(bitline=50e-15, rbl=50e-15), delays=list(0.55e-9 + 15e-12 * rng.standard_normal(32)),
                offsets=list(offset_mean + 6e-3 * centred(rng.standard_normal(24))),
                transistors=dict(split=0.150, line_split=0.135, window=1.2e-9, sense=0.55e-9))


def test_evaluation_split_known():
    p = parameters()
    figures = run.evaluate(p)
    i_cell = np.mean(p["cell_read"])
    t = eq.replica_time(50e-15, 1.2, 0.9, 4, np.mean(p["cell_replica"])) + np.mean(p["delays"])
    assert figures["model_split_mv"] == pytest.approx(i_cell * t / 50e-15 * 1e3)
    assert figures["split_err_pct"] == pytest.approx(abs(figures["model_split_mv"] - 150) / 150 * 100)
    assert figures["pfail_bit"] == max(figures["pfail_normal"], figures["pfail_lognormal"])


def test_evaluation_offset_mean_either_sign():
    assert run.evaluate(parameters(0.004))["pfail_bit"] == pytest.approx(
        run.evaluate(parameters(-0.004))["pfail_bit"], rel=1e-9)
    assert run.evaluate(parameters(0.008))["pfail_bit"] > run.evaluate(parameters(0.004))["pfail_bit"]


def test_evaluation_refuses_a_wide_cell_spread():
    p = parameters()
    p["cell_read"] = list(8e-6 * (1 + 0.2 * np.random.default_rng(2).standard_normal(200)))
    with pytest.raises(ModelError):
        run.evaluate(p)
