"""Tests of the comparator offset bench's search (benches/measure_comp_offset.inc) on decks whose
comparator is a known threshold: y = vdd when v(inp) - v(inn) is above a set offset.

The search halves -128 to +128 mV nine times (0.5 mV steps), so the figure lies within 0.25 mV
of the set offset; a comparator that does not decide, decides the wrong way round, lies outside
the range, or whose y is not saved, must print no figure.
"""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NGSPICE = shutil.which("ngspice")


def deck(y_expr, save_y=True):
    return "\n".join([
        "known comparator for the offset search",
        ".param vd=0",
        "VDD vdd 0 1.8",
        "Vsp inp 0 {0.75 + vd/2}",
        "Vsn inn 0 {0.75 - vd/2}",
        f"By y 0 V = {y_expr}",
        "Rl y 0 1meg",
        ".save v(vdd) v(y)" if save_y else ".save v(vdd)",
        f".include {ROOT}/benches/measure_comp_offset.inc",
        ".end",
        "",
    ])


def threshold(vos_v):
    return f"(v(inp) - v(inn) > {vos_v}) ? 1.8 : 0"


def run(tmp_path, text):
    if NGSPICE is None:
        pytest.fail("ngspice is not installed: the measurement cannot be tested")
    p = tmp_path / "c.sp"
    p.write_text(text)
    r = subprocess.run([NGSPICE, "-b", str(p)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    return r, dict(re.findall(r"^(\w+) = (\S+)$", r.stdout, re.M))


@pytest.mark.parametrize("vos_mv", [12.3, -37.1, 0.6, 101.9])
def test_known_offset(tmp_path, vos_mv):
    r, f = run(tmp_path, deck(threshold(vos_mv * 1e-3)))
    assert float(f["vos_comp_mv"]) == pytest.approx(vos_mv, abs=0.25), r.stdout[-2000:]


def test_wrong_way_round_prints_nothing(tmp_path):
    r, f = run(tmp_path, deck("(v(inp) - v(inn) < 0.01) ? 1.8 : 0"))
    assert "vos_comp_mv" not in f
    assert "ERROR: y is not low at -128 mV and high at +128 mV" in r.stdout


@pytest.mark.parametrize("expr", ["1.8", "0", threshold(0.15), threshold(-0.2)])
def test_no_decision_or_out_of_range_prints_nothing(tmp_path, expr):
    r, f = run(tmp_path, deck(expr))
    assert "vos_comp_mv" not in f
    assert "ERROR" in r.stdout


def test_missing_y_prints_nothing(tmp_path):
    r, f = run(tmp_path, deck(threshold(0.01), save_y=False))
    assert "vos_comp_mv" not in f
