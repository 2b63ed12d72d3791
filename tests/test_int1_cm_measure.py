"""Tests of the int1_cm bench's measurement (benches/measure_int1_cm.inc) on decks with known waveforms.

The outputs carry a known common-mode error at the end of P1 in cycle 26 and other errors just
before and after that window (P1 of cycle 25, P2 of cycle 26), and a differential part that must
cancel; INT1's supply current is a known load stepped outside cycles 22 to 25.
"""
import re
import shutil
import subprocess

import pytest

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
T = 976.5625e-9
NGSPICE = shutil.which("ngspice")


def pwl(level0, changes):
    """A piecewise-constant PWL: level0, then (time, level) steps with 1 ns edges."""
    pts = [(0.0, level0)]
    for t, v in changes:
        pts += [(t, pts[-1][1]), (t + 1e-9, v)]
    return "PWL(" + " ".join(f"{t:.9e} {v:.6g}" for t, v in pts) + ")"


def deck(cm_err=12e-3, before=-30e-3, after=40e-3, diff=0.1, i_in=20e-6, i_out=50e-6, vcmo=True):
    """u1p/u1n: common mode 0.75 V + err; err is `before` from 25 T, cm_err from 26 T + 400 ns
    (P1 of cycle 26, ending 26 T + 483 ns), `after` from 26 T + 490 ns (P2). vdd1's load draws
    i_out outside 22 T .. 26 T and i_in inside."""
    err = [(25 * T, before), (26 * T + 400e-9, cm_err), (26 * T + 490e-9, after)]
    up = pwl(0.75 + diff, [(t, 0.75 + e + diff) for t, e in err])
    un = pwl(0.75 - diff, [(t, 0.75 + e - diff) for t, e in err])
    load = pwl(i_out, [(22 * T, i_in), (26 * T, i_out)])
    lines = [
        "known waveforms for the int1_cm measurement",
        "Vdd1 vdd1 0 1.8",
        f"Iload vdd1 0 {load}",
        f"Vu1p u1p 0 {up}",
        f"Vu1n u1n 0 {un}",
    ]
    if vcmo:
        lines.append("Vcmo vcmo 0 0.75")
    lines += [
        ".tran 1n 25.88u 0 1n",
        ".control",
        "run",
        ".endc",
        f".include {ROOT}/benches/measure_int1_cm.inc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def run(tmp_path, text):
    if NGSPICE is None:
        pytest.fail("ngspice is not installed: the measurement cannot be tested")
    p = tmp_path / "cm.sp"
    p.write_text(text)
    r = subprocess.run([NGSPICE, "-b", str(p)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    return r, dict(re.findall(r"^(\w+) = (\S+)$", r.stdout, re.M))


def test_known_common_mode_and_current(tmp_path):
    _, figures = run(tmp_path, deck())
    assert float(figures["cm_err_mv"]) == pytest.approx(12.0, abs=0.2)
    assert float(figures["i_int1_ua"]) == pytest.approx(20.0, rel=0.01)


def test_negative_error_and_other_values(tmp_path):
    # a negative error reads as its size; the values around the window must not leak in
    _, figures = run(tmp_path, deck(cm_err=-7e-3, before=25e-3, after=-50e-3, i_in=8e-6, i_out=3e-6))
    assert float(figures["cm_err_mv"]) == pytest.approx(7.0, abs=0.2)
    assert float(figures["i_int1_ua"]) == pytest.approx(8.0, rel=0.01)


def test_differential_part_cancels(tmp_path):
    _, figures = run(tmp_path, deck(cm_err=3e-3, diff=0.4))
    assert float(figures["cm_err_mv"]) == pytest.approx(3.0, abs=0.2)


def test_missing_vector_prints_no_figure(tmp_path):
    r, figures = run(tmp_path, deck(vcmo=False))
    assert "cm_err_mv" not in figures and "i_int1_ua" not in figures
    assert "ERROR" in r.stdout
