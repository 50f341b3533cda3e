#!/usr/bin/env python3
import math
import os
import re
import resource
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW_DIR = os.path.join(ROOT, "flow", "seq")
CONFIG = os.path.join(FLOW_DIR, "config.mk")
PLATFORM = "ihp-sg13g2"
DESIGN = "seq"
VARIANT = "base"
CORNERS = ("slow", "fast")

BUSES = [f"{bus}[{bit}]" for bus in ("RA", "CS", "WD") for bit in range(4)]
STROBES = ["WLEN", "WP", "RDEN"]

# bridges around d_cosim in spice/sequencer.sp
ADC_DELAY_NS = 0.001
DAC_HALF_RAMP_NS = 0.05

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class FlowError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is not a number")
    if not math.isfinite(value):
        raise FlowError(f"{what}: {text}")
    return value


def read(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing {path}")
    with open(path) as handle:
        return handle.read()


# timing reports

def parse_clock(text):
    found = re.findall(r"^clk\s+(\S+)\s+(\S+)\s+(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise FlowError("no single clock line for clk")
    period, rise, fall = (number(value, "clock") for value in found[0])
    if period <= 0 or not rise < fall < rise + period:
        raise FlowError(f"clock waveform {period} {rise} {fall} makes no sense")
    return period, rise, fall


def parse_worst_slack(text, kind):
    found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"no single worst {kind} slack")
    return number(found[0], f"worst {kind} slack")


def parse_arrivals(text):
    arrivals = {}
    current = None
    for line in text.splitlines():
        head = re.match(r"^arrival (port|driver) (\S+)(?: (\S+) (\S+))?\s*$", line)
        if head:
            kind, name, pin, cell = head.groups()
            if (kind, name) in arrivals:
                raise FlowError(f"{name} has more than one {kind}")
            current = {"pin": pin, "cell": cell, "edges": {}}
            arrivals[(kind, name)] = current
            continue
        if line.startswith("(") and current is not None:
            edge = re.match(rf"^\(clk ([\^v])\) r {NUMBER}:{NUMBER} f {NUMBER}:{NUMBER}\s*$", line)
            if not edge:
                raise FlowError(f"unreadable arrival line: {line.strip()}")
            values = [number(value, "arrival") for value in edge.groups()[1:]]
            current["edges"][edge.group(1)] = {"r": values[0:2], "f": values[2:4]}
    return arrivals


def arrival(arrivals, kind, name, clock_edge, transition, late):
    entry = arrivals.get((kind, name))
    if entry is None:
        raise FlowError(f"no arrival at the {kind} of {name}")
    if kind == "driver" and not (entry["cell"] or "").startswith("sg13g2_buf_"):
        raise FlowError(f"{name} is driven by {entry['cell']}, not a kit buffer")
    edges = entry["edges"].get(clock_edge)
    if edges is None:
        raise FlowError(f"no arrival at the {kind} of {name} after clk {clock_edge}")
    side = 1 if late else 0
    if transition == "any":
        pick = max if late else min
        return pick(edges["r"][side], edges["f"][side])
    return edges[transition][side]


def corner_figures(text):
    _, rise_edge, fall_edge = parse_clock(text)
    arrivals = parse_arrivals(text)
    figures = {
        "setup": parse_worst_slack(text, "max"),
        "hold": parse_worst_slack(text, "min"),
    }

    # outputs
    figures["bus"] = max(arrival(arrivals, "port", bus, "^", "any", True) for bus in BUSES)
    figures["strobe_rise"] = min(arrival(arrivals, "port", strobe, "^", "r", False)
                                 for strobe in STROBES)
    figures["awake_rise"] = arrival(arrivals, "port", "AWAKE", "^", "r", False)
    figures["bus"] -= rise_edge
    figures["strobe_rise"] -= rise_edge
    figures["awake_rise"] -= rise_edge
    figures["c2_margin"] = figures["strobe_rise"] - figures["bus"]

    # inputs of the output buffers, all late
    figures["bus_in"] = max(arrival(arrivals, "driver", bus, "^", "any", True)
                            for bus in BUSES) - rise_edge
    figures["strobe_rise_in"] = max(arrival(arrivals, "driver", strobe, "^", "r", True)
                                    for strobe in STROBES) - rise_edge
    figures["strobe_fall_in"] = max(arrival(arrivals, "driver", strobe, "v", "f", True)
                                    for strobe in STROBES) - fall_edge
    return figures


def worst(values):
    if not values:
        raise FlowError("no corner timed")
    return min(values)


# routing reports

def parse_drc(report, route_log):
    count = 0
    for line in report.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise FlowError(f"unreadable line in the DRC report: {line.strip()}")
    found = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log)
    if not found:
        raise FlowError("the detailed router's log gives no violation count")
    if int(found[-1]) != count:
        raise FlowError(f"the DRC report lists {count} violations, the router's log {found[-1]}")
    return count


def parse_antennas(log):
    found = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    if len(found) != 1:
        raise FlowError("no single antenna net count in the check_antennas log")
    return int(found[0])


# flow

def run(command, log_path, env=None, cwd=None):
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        with open(log_path) as log:
            tail = log.read()[-2000:]
        raise FlowError(f"{command[0]} exited with {result.returncode}, log {log_path}:\n{tail}")
    return read(log_path)


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError("FLOW_HOME does not hold the flow's Makefile")
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work_home = os.path.join(signoff_dir or os.path.join(ROOT, "build"), "flow")
    os.makedirs(work_home, exist_ok=True)
    results = os.path.join(work_home, "results", PLATFORM, DESIGN, VARIANT)
    reports = os.path.join(work_home, "reports", PLATFORM, DESIGN, VARIANT)
    logs = os.path.join(work_home, "logs", PLATFORM, DESIGN, VARIANT)

    # make runs in WORK_HOME so that no tool writes into FLOW_HOME
    make = ["make", "-f", os.path.join(flow_home, "Makefile"),
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work_home}"]
    for stage in ("results", "reports", "logs", "objects"):
        shutil.rmtree(os.path.join(work_home, stage, PLATFORM, DESIGN, VARIANT), ignore_errors=True)
    run(make + ["finish"], os.path.join(work_home, "flow.log"), cwd=work_home)

    names = run(make + ["-s"] + [f"print-{corner.upper()}_LIB_FILES" for corner in CORNERS],
                os.path.join(work_home, "libs.log"), cwd=work_home)
    libraries = {}
    for corner in CORNERS:
        found = re.findall(rf"^{corner.upper()}_LIB_FILES: (.*)$", names, re.M)
        if len(found) != 1 or not found[0].split():
            raise FlowError(f"the flow names no {corner} Liberty")
        libraries[corner] = found[0].split()

    for name in ("6_final.v", "6_final.odb", "6_final.gds", "6_final.spef"):
        if not os.path.isfile(os.path.join(results, name)):
            raise FlowError(f"the flow left no {name}")

    # each corner alone
    figures = {}
    for corner in CORNERS:
        env = dict(os.environ, SEQ_LIBS=" ".join(libraries[corner]), SEQ_RESULTS=results,
                   SEQ_SDC=os.path.join(FLOW_DIR, "constraint.sdc"))
        text = run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit",
                    os.path.join(FLOW_DIR, "timing.tcl")],
                   os.path.join(reports, f"seq_timing_{corner}.log"), env=env, cwd=work_home)
        figures[corner] = corner_figures(text)

    # routing
    violations = parse_drc(read(os.path.join(reports, "5_route_drc.rpt")),
                           read(os.path.join(logs, "5_2_route.log")))
    antenna_report = os.path.join(reports, "seq_antennas.rpt")
    env = dict(os.environ, SEQ_RESULTS=results, SEQ_ANTENNA_REPORT=antenna_report)
    antenna_log = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                       os.path.join(FLOW_DIR, "antennas.tcl")],
                      os.path.join(reports, "seq_antennas.log"), env=env, cwd=work_home)
    read(antenna_report)
    antennas = parse_antennas(antenna_log)

    slow, fast = figures["slow"], figures["fast"]
    delay = slow["bus_in"] - ADC_DELAY_NS - DAC_HALF_RAMP_NS
    lines = [
        ("setup_slack_ns", worst([figures[corner]["setup"] for corner in CORNERS])),
        ("hold_slack_ns", worst([figures[corner]["hold"] for corner in CORNERS])),
        ("violations", violations + antennas),
        ("drc_violations", violations),
        ("antenna_violations", antennas),
    ]
    for corner in CORNERS:
        lines += [
            (f"setup_slack_{corner}_ns", figures[corner]["setup"]),
            (f"hold_slack_{corner}_ns", figures[corner]["hold"]),
        ]
    lines += [
        ("bus_late_ns", slow["bus"]),
        ("strobe_rise_early_ns", slow["strobe_rise"]),
        ("awake_rise_early_ns", slow["awake_rise"]),
        ("c2_margin_ns", slow["c2_margin"]),
        ("bus_late_fast_ns", fast["bus"]),
        ("strobe_rise_early_fast_ns", fast["strobe_rise"]),
        ("awake_rise_early_fast_ns", fast["awake_rise"]),
        ("c2_margin_fast_ns", fast["c2_margin"]),
        ("cosim_delay_ns", delay),
        ("strobe_rise_delay_ns", slow["strobe_rise_in"] - slow["bus_in"]),
        ("strobe_fall_delay_ns", slow["strobe_fall_in"] - slow["bus_in"]),
        ("flow_cpu_s", sum(resource.getrusage(resource.RUSAGE_CHILDREN)[:2])),
    ]
    for name, value in lines:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
