#!/usr/bin/env python3
"""Figures of one routed design of the flow (flow/run_flow.sh), printed as 'name = number'.

    setup_slack_ns = min over the four Liberty ends of OpenSTA's worst setup slack
    hold_slack_ns  = min over the same ends of the worst hold slack
    violations     = detailed-routing DRC violations + nets with an antenna violation
    leakage_na     = sum over instances of the worst leakage of the cell / V  (decimator only,
                     ff_100C_1v95, the same reading of the Liberty as benches/pd_leakage.py)

The sequencer's names are setup_slack_ns, hold_slack_ns, violations; the decimator's carry the
prefix sinc3_ (sinc3_setup_slack_ns, ..., sinc3_leakage_na).

Usage: flow_figures.py DESIGN FIGURES DRC_REPORT ROUTE_METRICS [LEAKAGE_LIBERTY]
  DESIGN         seq or sinc3
  FIGURES        the 'key value' lines of flow/flow_figures.tcl (one block per corner)
  DRC_REPORT     the detailed router's final report (5_route_drc.rpt; empty when clean)
  ROUTE_METRICS  the route step's metrics (5_2_route.json, key detailedroute__route__drc_errors)
  LEAKAGE_LIBERTY  the Liberty for the leakage line (decimator)
Exits non-zero, printing nothing, when a corner, a figure or a file is missing or garbled.
"""
import json
import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import pd_leakage  # noqa: E402  (the Liberty reading of the power-down bench)

CORNERS = ("ss_n40C_1v60", "ss_100C_1v60", "ff_n40C_1v95", "ff_100C_1v95")
LEAKAGE_CORNER = "ff_100C_1v95"
PREFIX = {"seq": "", "sinc3": "sinc3_"}
# Cells with no transistors (metal and well ties only): the Liberty has no entry for them.
PHYSICAL_ONLY = re.compile(r"sky130_fd_sc_hd__(fill_\d+|tapvpwrvgnd_1)$")


class FlowError(Exception):
    pass


def count(value, what, number):
    """A whole number of line `number`, or FlowError naming what it should count."""
    if not re.fullmatch(r"\d+", value):
        raise FlowError(f"line {number}: {what} is not a count: {value!r}")
    return int(value)


def read_figures(text):
    """The 'key value' lines of flow_figures.tcl: slacks, antenna counts and cell lists."""
    slack = {}
    warnings = {}
    antenna = {}
    cells = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != 2:
            raise FlowError(f"line {number} is not 'key value': {line!r}")
        key, value = parts
        m = re.fullmatch(r"setup_warnings_(\w+)", key)
        if m:
            warnings[m.group(1)] = count(value, "warning count", number)
            continue
        m = re.fullmatch(r"(setup|hold)_(\w+)", key)
        if m:
            try:
                v = float(value)
            except ValueError:
                raise FlowError(f"line {number}: slack is not a number: {value!r}") from None
            if not math.isfinite(v) or abs(v) > 1e6:
                raise FlowError(f"line {number}: no timed path ({value})")
            if (m.group(1), m.group(2)) in slack:
                raise FlowError(f"line {number}: {key} given twice")
            slack[(m.group(1), m.group(2))] = v
            continue
        m = re.fullmatch(r"antenna_nets_(\w+)", key)
        if m:
            antenna[m.group(1)] = count(value, "antenna count", number)
            continue
        m = re.fullmatch(r"cell_(\w+)", key)
        if m:
            cells.setdefault(m.group(1), {})
            cells[m.group(1)][value] = cells[m.group(1)].get(value, 0) + 1
            continue
        raise FlowError(f"line {number}: unknown key {key!r}")
    for c in CORNERS:
        for kind in ("setup", "hold"):
            if (kind, c) not in slack:
                raise FlowError(f"no {kind} slack at {c}")
        if c not in antenna:
            raise FlowError(f"no antenna count at {c}")
        if c not in warnings:
            raise FlowError(f"no check_setup count at {c}")
        if warnings[c]:
            raise FlowError(f"check_setup warns of untimed parts at {c} ({warnings[c]} warnings): no slack is read")
    return slack, antenna, cells


def worst_slack(slack, kind):
    """The smallest slack of one kind over the corners, and its corner."""
    corner = min(CORNERS, key=lambda c: slack[(kind, c)])
    return slack[(kind, corner)], corner


def drc_count(report_text, metrics):
    """Violations of the detailed router: its report's entries, which must agree with its metric."""
    in_report = len(re.findall(r"^\s*violation type:", report_text, re.M))
    if "detailedroute__route__drc_errors" not in metrics:
        raise FlowError("route metrics hold no detailedroute__route__drc_errors")
    in_metric = metrics["detailedroute__route__drc_errors"]
    if not isinstance(in_metric, int) or in_metric < 0:
        raise FlowError(f"route DRC metric is not a count: {in_metric!r}")
    if in_report != in_metric:
        raise FlowError(f"DRC report has {in_report} entries, the route metric {in_metric}")
    return in_metric


def leakage_na(cells, liberty_text):
    """Library leakage of the placed cells (worst state of each), in nA; fillers and taps excluded."""
    cells = {name: n for name, n in cells.items() if not PHYSICAL_ONLY.match(name)}
    worst, volt = pd_leakage.liberty_leakage(liberty_text, cells)
    return 1e3 * pd_leakage.sequencer_leakage_ua(cells, worst, volt)


def figures(design, figures_text, drc_text, metrics, liberty_text=None):
    if design not in PREFIX:
        raise FlowError(f"unknown design {design!r}")
    slack, antenna, cells = read_figures(figures_text)
    setup, setup_corner = worst_slack(slack, "setup")
    hold, hold_corner = worst_slack(slack, "hold")
    antenna_nets = max(antenna.values())
    p = PREFIX[design]
    out = [
        (f"{p}setup_slack_ns", setup, setup_corner),
        (f"{p}hold_slack_ns", hold, hold_corner),
        (f"{p}violations", drc_count(drc_text, metrics) + antenna_nets, ""),
    ]
    if design == "sinc3":
        if liberty_text is None or LEAKAGE_CORNER not in cells:
            raise FlowError("the decimator's leakage needs its Liberty and its cells at " + LEAKAGE_CORNER)
        out.append((f"{p}leakage_na", leakage_na(cells[LEAKAGE_CORNER], liberty_text), LEAKAGE_CORNER))
    return out


def main(argv):
    if len(argv) not in (5, 6):
        print(__doc__, file=sys.stderr)
        return 2
    design, fig_path, drc_path, metrics_path = argv[1:5]
    try:
        with open(fig_path) as f:
            fig_text = f.read()
        with open(drc_path) as f:
            drc_text = f.read()
        with open(metrics_path) as f:
            metrics = json.load(f)
        liberty_text = None
        if len(argv) == 6:
            with open(argv[5]) as f:
                liberty_text = f.read()
        rows = figures(design, fig_text, drc_text, metrics, liberty_text)
    except (OSError, ValueError, FlowError, pd_leakage.LeakageError) as e:
        print(f"flow_figures: {e}", file=sys.stderr)
        return 1
    for name, value, where in rows:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
        if where:
            print(f"flow: {name} from {where}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
