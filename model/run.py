"""The model testbench, run by signoff from the project's root at each corner."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from model import benches as b  # noqa: E402
from model import equations as eq  # noqa: E402
from model.equations import ModelError  # noqa: E402


def environment():
    values = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value:
            raise ModelError(f"{name} is not set; signoff runs this command")
        values[name] = value
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[name]).is_file():
            raise ModelError(f"{name} names {values[name]}, which is not a file")
    return Path(values["SIGNOFF_DIR"]), Path(values["SIGNOFF_HEADER"]), Path(values["SIGNOFF_NETLIST"])


def simulate(folder, header, netlist):
    """The five block simulations. Returns the parameters of the model and the transistor read."""
    header_text = header.read_text()
    vdd = b.supply(header_text)
    mismatch = folder / "header_mismatch.spice"
    mismatch.write_text(b.mismatch_header(header_text))
    loads = b.wire_loads()
    vref = b.VREF_RATIO * vdd
    c_bitline_wire = 16 * loads["bitline_fF_per_cell"]

    # the cell at the bitline's level halfway through its split, and at RBL's halfway to VREF
    bl_read = vdd - 0.075
    bl_replica = (vdd + vref) / 2
    log = b.run_ngspice(folder, "cells", b.cell_deck(mismatch, netlist, vdd, bl_read, bl_replica))
    cell_read, cell_replica = b.read_cells(log, vdd)

    caps = b.read_caps(b.run_ngspice(folder, "caps", b.caps_deck(header, netlist, vdd, c_bitline_wire)))

    i_replica = b.K_DUMMIES * float(np.mean(cell_replica))
    c_sae = b.C_SAE_WIRE + b.SENSE_AMPS * caps["sae_gate"]
    t_replica = eq.replica_time(caps["rbl"], vdd, vref, b.K_DUMMIES, float(np.mean(cell_replica)))
    log = b.run_ngspice(folder, "comparator", b.comparator_deck(
        mismatch, netlist, vdd, caps["rbl"] - caps["comparator_input"], i_replica, c_sae,
        0.5e-9 + 2 * t_replica + 2e-9))
    delays = b.read_comparators(log, vdd)

    log = b.run_ngspice(folder, "offset", b.offset_deck(mismatch, netlist, vdd, caps["bitline"]))
    offsets = b.read_offsets(log, vdd)

    read_loads = {
        "cbl": c_bitline_wire,
        "cwl": 16 * loads["wordline_fF_per_cell"],
        "crwl": 12 * loads["wordline_fF_per_cell"],
        "csae": b.C_SAE_WIRE + (b.SENSE_AMPS - 1) * caps["sae_gate"],
        "cpch": b.C_PCH_WIRE + (b.PRECHARGES - 5) * caps["precharge_gate"]
        + (b.SENSE_AMPS - 1) * caps["amp_pch_gate"],
    }
    log = b.run_ngspice(folder, "read", b.read_deck(header, netlist, vdd, read_loads))
    transistors = b.read_transistors(log, vdd)
    return dict(vdd=vdd, vref=vref, cell_read=cell_read, cell_replica=cell_replica, caps=caps,
                delays=delays, offsets=offsets, transistors=transistors, t_replica=t_replica)


def evaluate(p):
    """The model's split and read failure from the block figures. Returns the printed figures."""
    caps = p["caps"]
    i_cell, s_cell = eq.mean_and_sigma(p["cell_read"], "cell read current")
    i_dummy, _ = eq.mean_and_sigma(p["cell_replica"], "dummy cell current")
    t_sense, s_delay = eq.mean_and_sigma(p["delays"], "comparator delay")
    os_mean, os_sigma = eq.mean_and_sigma(p["offsets"], "sense offset")
    log_mean, log_sigma = eq.mean_and_sigma(np.log(eq.positive(p["cell_read"], "cell read current")),
                                            "log of the cell read current")

    # nominal split against the transistors
    t_replica = eq.replica_time(caps["rbl"], p["vdd"], p["vref"], b.K_DUMMIES, i_dummy)
    t_window = eq.window(t_replica, t_sense)
    split_model = eq.split(i_cell, caps["bitline"], t_window)
    split_tr = p["transistors"]["split"]
    share = eq.line_share(p["transistors"]["line_split"], split_tr)

    # spreads at the upper ends of their 95% intervals
    n_cell, n_cmp, n_amp = len(p["cell_read"]), len(p["delays"]), len(p["offsets"])
    s_cell_up = eq.sigma_upper(s_cell, n_cell)
    eq.check_cell_spread(s_cell_up, i_cell)
    s_window = eq.window_sigma(t_replica, s_cell_up / i_cell / math.sqrt(b.K_DUMMIES),
                               eq.sigma_upper(s_delay, n_cmp))
    read = dict(t_window=t_window, sigma_window=s_window, c_bl=caps["bitline"], share=share,
                offset_mean=eq.mean_upper(os_mean, os_sigma, n_amp),
                offset_sigma=eq.sigma_upper(os_sigma, n_amp))
    p_normal = eq.fail_normal_current(i_cell, s_cell_up, **read)
    p_lognormal = eq.fail_lognormal_current(log_mean, eq.sigma_upper(log_sigma, n_cell), **read)
    p_fail = eq.worse(p_normal, p_lognormal)

    return {
        "pfail_bit": p_fail,
        "split_err_pct": eq.split_error_pct(split_model, split_tr),
        "pfail_sigma": eq.sigmas_of(p_fail),
        "pfail_normal": p_normal,
        "pfail_lognormal": p_lognormal,
        "model_split_mv": split_model * 1e3,
        "read_split_mv": split_tr * 1e3,
        "read_line_split_mv": p["transistors"]["line_split"] * 1e3,
        "line_share": share,
        "model_window_ns": t_window * 1e9,
        "read_window_ns": p["transistors"]["window"] * 1e9,
        "replica_ns": t_replica * 1e9,
        "sense_ns": t_sense * 1e9,
        "read_sense_ns": p["transistors"]["sense"] * 1e9,
        "sense_sigma_ps": s_delay * 1e12,
        "cell_ua": i_cell * 1e6,
        "cell_sigma_pct": s_cell / i_cell * 100,
        "dummy_ua": i_dummy * 1e6,
        "bitline_ff": caps["bitline"] * 1e15,
        "rbl_ff": caps["rbl"] * 1e15,
        "offset_mean_mv": os_mean * 1e3,
        "offset_sigma_mv": os_sigma * 1e3,
        "cell_skew": eq.skewness(p["cell_read"]),
        "sense_skew": eq.skewness(p["delays"]),
        "offset_skew": eq.skewness(p["offsets"]),
        "cell_samples": n_cell,
        "comparator_samples": n_cmp,
        "amp_samples": n_amp,
    }


def main():
    try:
        folder, header, netlist = environment()
        figures = evaluate(simulate(folder, header, netlist))
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
