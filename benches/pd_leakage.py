#!/usr/bin/env python3
"""Post step of the pd bench: power-down current = transistor-level vdd current of the macro
plus the library leakage of the synthesised wake-up sequencer.

    i_pd = i_analog + sum over cells (count * worst leakage power of the cell) / V_lib

The leakage of each cell is the largest of its state-dependent leakage_power values and its
cell_leakage_power in the kit's 100 C Liberty of the run's process (an upper bound at 85 C, as
the plan takes it), divided by that Liberty's nominal voltage.

Reads $SIGNOFF_DIR/run.log (the lines 'i_analog_ua = number', and 'i_early_ua', 'i_late_ua':
the averages over the first and last 3 cycles of the deck's window), build/rtl/hiplet_seq_stat.json
(cell counts, written by `make rtl`) and the Liberty. Prints i_seq_leak_ua and i_pd_ua.
The transistor current counts only when it has settled: the early and late averages agree
within SETTLED_REL of the larger plus SETTLED_ABS_UA (a start away from the operating point
relaxes over many microseconds and reads high).
Exits non-zero when anything is missing, cannot be read or has not settled: no figure is
printed then.
"""
import json
import os
import re
import sys

LIBERTY_OF_PROCESS = {
    "tt": "sky130_fd_sc_hd__tt_100C_1v80.lib",
    "ss": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "ff": "sky130_fd_sc_hd__ff_100C_1v95.lib",
}
POWER_UNITS = {"1nW": 1e-9, "1uW": 1e-6, "1mW": 1e-3, "1pW": 1e-12, "10nW": 1e-8, "100nW": 1e-7}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class LeakageError(Exception):
    pass


SETTLED_REL = 0.1
SETTLED_ABS_UA = 0.001


def logged_value(log_text, name):
    """The single 'name = number' line of the deck's log."""
    found = re.findall(r"^" + re.escape(name) + r"\s*=\s*(\S+)\s*$", log_text, re.M)
    if len(found) != 1:
        raise LeakageError(f"expected one '{name} = number' line, found {len(found)}")
    if not re.fullmatch(NUMBER, found[0]):
        raise LeakageError(f"{name} is not a number: {found[0]!r}")
    return float(found[0])


def analog_current_ua(log_text):
    """The single 'i_analog_ua = number' line of the deck's log."""
    return logged_value(log_text, "i_analog_ua")


def check_settled(early_ua, late_ua):
    """Fails when the early and late averages of the window differ by more than the bound."""
    bound = SETTLED_REL * max(abs(early_ua), abs(late_ua)) + SETTLED_ABS_UA
    if abs(early_ua - late_ua) > bound:
        raise LeakageError(f"the vdd current has not settled: {early_ua:.6g} uA over the first "
                           f"cycles, {late_ua:.6g} uA over the last (bound {bound:.3g} uA)")


def cell_counts(stat_json_text):
    """Cell counts of the one module in Yosys' `stat -json` output."""
    modules = json.loads(stat_json_text)["modules"]
    if len(modules) != 1:
        raise LeakageError(f"expected one module in the statistics, found {len(modules)}")
    counts = next(iter(modules.values()))["num_cells_by_type"]
    if not counts:
        raise LeakageError("the synthesised sequencer has no cells")
    return counts


def liberty_leakage(lib_text, cells):
    """(worst leakage power in W of each named cell, nominal voltage in V)."""
    unit = re.search(r'leakage_power_unit\s*:\s*"?([0-9a-zA-Z]+)"?\s*;', lib_text)
    if not unit or unit.group(1) not in POWER_UNITS:
        raise LeakageError("no known leakage_power_unit in the Liberty")
    scale = POWER_UNITS[unit.group(1)]
    volt = re.search(r"nom_voltage\s*:\s*(" + NUMBER + r")\s*;", lib_text)
    if not volt:
        raise LeakageError("no nom_voltage in the Liberty")
    starts = [(m.start(), m.group(1)) for m in re.finditer(r'\bcell\s*\(\s*"?([\w$]+)"?\s*\)', lib_text)]
    worst = {}
    for i, (pos, name) in enumerate(starts):
        if name not in cells:
            continue
        end = starts[i + 1][0] if i + 1 < len(starts) else len(lib_text)
        body = lib_text[pos:end]
        values = [float(v) for v in re.findall(r"leakage_power\s*\(\s*\)\s*\{[^}]*?value\s*:\s*(" + NUMBER + ")", body)]
        values += [float(v) for v in re.findall(r"cell_leakage_power\s*:\s*(" + NUMBER + ")", body)]
        if not values:
            raise LeakageError(f"cell {name} has no leakage in the Liberty")
        worst[name] = max(values) * scale
    missing = sorted(set(cells) - set(worst))
    if missing:
        raise LeakageError(f"cells not in the Liberty: {', '.join(missing)}")
    return worst, float(volt.group(1))


def sequencer_leakage_ua(counts, worst, volt):
    return sum(n * worst[c] for c, n in counts.items()) / volt * 1e6


def main():
    try:
        run_dir = os.environ["SIGNOFF_DIR"]
        process = os.environ["SIGNOFF_PROCESS"]
        if process not in LIBERTY_OF_PROCESS:
            raise LeakageError(f"no Liberty for process {process!r}")
        lib = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/lib",
                           LIBERTY_OF_PROCESS[process])
        with open(os.path.join(run_dir, "run.log")) as f:
            log = f.read()
        i_analog = analog_current_ua(log)
        check_settled(logged_value(log, "i_early_ua"), logged_value(log, "i_late_ua"))
        with open("build/rtl/hiplet_seq_stat.json") as f:
            counts = cell_counts(f.read())
        with open(lib) as f:
            worst, volt = liberty_leakage(f.read(), counts)
    except (OSError, KeyError, ValueError, LeakageError) as e:
        print(f"pd_leakage: cannot compute the power-down current: {e}", file=sys.stderr)
        return 1
    i_leak = sequencer_leakage_ua(counts, worst, volt)
    print(f"i_seq_leak_ua = {i_leak:.6g}")
    print(f"i_pd_ua = {i_analog + i_leak:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
