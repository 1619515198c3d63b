#!/usr/bin/env python3
# ---------------------------------------------------------------------------
#  flow.py   runs vt_ctrl through the stock OpenROAD flow
# ---------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
WORK     = ROOT / "build" / "flow"
RESULTS  = WORK / "results" / "ihp-sg13g2" / "vt_ctrl" / "base"
LOGS     = WORK / "logs" / "ihp-sg13g2" / "vt_ctrl" / "base"
REPORTS  = WORK / "reports" / "ihp-sg13g2" / "vt_ctrl" / "base"
CORES    = 2

# Synchroniser instances by their flattened names
SYNCHRONISERS = ["reset_sync", "cal_sync", "test_sync", "window_sync",
                 "counter.gate_sync", "counter.ack_sync"]

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")


class FlowError(Exception):
    pass


# ---------------------------------------------------------------------------
#  Synchroniser structure
# ---------------------------------------------------------------------------

def parse_netlist(text):
    """Instances of the flat netlist as (cell, name, {pin: net})."""
    body = re.sub(r"//.*", "", text)
    cells = []
    statement = re.compile(r"(\\\S+|\w+)\s+(\\\S+|\w+)\s*\((.*?)\);", re.S)
    pin = re.compile(r"\.(\w+)\s*\(\s*(.*?)\s*\)\s*(?:,|$)", re.S)
    for match in statement.finditer(body):
        cell, name, ports = match.groups()
        if cell in ("module", "input", "output", "wire", "assign", "inout"):
            continue
        cells.append((cell, name, {p: n.strip() for p, n in pin.findall(ports)}))
    return cells


def is_flop(cell):
    return re.match(r"sg13g2_(dfr|sdf|dll|dfp)", cell) is not None


def check_synchronisers(text, names):
    """Failures: a synchroniser whose first flop drives anything but its second."""
    cells = parse_netlist(text)
    failures = []
    for name in names:
        net = "\\" + name + ".meta"
        drivers = [c for c in cells if is_flop(c[0]) and c[2].get("Q", "").rstrip() == net]
        if len(drivers) != 1:
            failures.append(f"{name}: {len(drivers)} flops drive {net}")
            continue
        first = drivers[0]
        loads = [c for c in cells if c is not first and net in
                 (n.rstrip() for pin, n in c[2].items() if pin != "Q")]
        if len(loads) != 1 or not is_flop(loads[0][0]) or loads[0][2].get("D", "").rstrip() != net:
            failures.append(f"{name}: {net} drives {[c[1] for c in loads]}")
        elif loads[0][2].get("CLK") != first[2].get("CLK"):
            failures.append(f"{name}: the two stages have different clocks")
    return failures


# ---------------------------------------------------------------------------
#  Reports
# ---------------------------------------------------------------------------

def parse_timing(text):
    """Worst slack of each corner and the rule counts from timing.tcl's log."""
    if "=== end" not in text:
        raise FlowError("timing session stopped early")
    slack = {}
    for corner in ("slow", "fast"):
        values = []
        for delay in ("max", "min"):
            section = re.search(rf"=== checks {corner} {delay}\n(.*?)\n=== ", text, re.S)
            if not section:
                raise FlowError(f"no {corner} {delay} section")
            found = [float(m.group(1)) for m in map(SLACK.match, section.group(1).splitlines()) if m]
            if not found:
                raise FlowError(f"no slack in the {corner} {delay} checks")
            values.extend(found)
        slack[corner] = min(values)
    counts = {}
    for key in ("max_slew_violations", "max_capacitance_violations",
                "max_fanout_violations", "nets_over_fanout"):
        match = re.search(rf"^{key} (\d+)$", text, re.M)
        if not match:
            raise FlowError(f"no {key} line")
        counts[key] = int(match.group(1))
    return slack, counts


def route_counts(metrics):
    """Route DRC and antenna counts from the detailed-route json."""
    try:
        drc = int(metrics["detailedroute__route__drc_errors"])
        antenna = int(metrics["detailedroute__antenna__violating__nets"])
    except (KeyError, TypeError, ValueError) as error:
        raise FlowError(f"route json lacks {error}")
    return drc, antenna


def route_log_drc(text):
    """Violations that the detailed router's last iteration left."""
    found = re.findall(r"Number of violations = (\d+)", text)
    if not found:
        raise FlowError("no violation count in the detailed-route log")
    return int(found[-1])


# ---------------------------------------------------------------------------
#  Run
# ---------------------------------------------------------------------------

def run(command, log):
    with open(log, "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"{command[0]} exited with {done.returncode}, see {log}")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    environment = dict(os.environ, NUM_CORES=str(CORES))
    environment.pop("PDK", None)

    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}", f"NUM_CORES={CORES}", "finish"]
    with open(WORK / "make.log", "w") as output:
        done = subprocess.run(make, stdout=output, stderr=subprocess.STDOUT, env=environment)
    if done.returncode != 0:
        raise FlowError(f"the flow exited with {done.returncode}, see {WORK / 'make.log'}")
    for name in ("1_2_yosys.v", "6_final.odb", "6_final.spef"):
        if not (RESULTS / name).is_file():
            raise FlowError(f"the flow wrote no {name}")

    synchroniser_failures = check_synchronisers((RESULTS / "1_2_yosys.v").read_text(), SYNCHRONISERS)
    for failure in synchroniser_failures:
        print(f"FAIL synchroniser {failure}")

    timing_log = WORK / "timing.log"
    environment.update(FLOW_RESULTS=str(RESULTS), FLOW_SDC=str(FLOW_DIR / "vt_ctrl.sdc"))
    with open(timing_log, "w") as output:
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1",
                               str(FLOW_DIR / "timing.tcl")],
                              stdout=output, stderr=subprocess.STDOUT, env=environment)
    if done.returncode != 0:
        raise FlowError(f"the timing session exited with {done.returncode}, see {timing_log}")
    slack, counts = parse_timing(timing_log.read_text())

    metrics = json.loads((LOGS / "5_2_route.json").read_text())
    drc, antenna = route_counts(metrics)
    log_drc = route_log_drc((LOGS / "5_2_route.log").read_text())
    if log_drc != drc:
        raise FlowError(f"route log gives {log_drc} violations and its json {drc}")

    fanout = max(counts["max_fanout_violations"], counts["nets_over_fanout"])
    violations = (drc + antenna + counts["max_slew_violations"]
                  + counts["max_capacitance_violations"] + fanout + len(synchroniser_failures))
    print(f"route_drc = {drc}")
    print(f"antenna_nets = {antenna}")
    print(f"max_slew = {counts['max_slew_violations']}")
    print(f"max_capacitance = {counts['max_capacitance_violations']}")
    print(f"max_fanout = {fanout}")
    print(f"synchroniser_failures = {len(synchroniser_failures)}")
    print(f"violations = {violations}")
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, json.JSONDecodeError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
