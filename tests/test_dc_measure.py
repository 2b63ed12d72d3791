"""Tests of the dc benches' measurement (benches/measure_dc.inc) on decks with known waveforms.

Each deck drives the vectors that the measurement reads with plain sources: valid rises at a
known time, bs repeats a known bit pattern, a resistor draws a known vdd current, and fixed
sources stand for the integrators' outputs. ngspice runs the deck with the measurement
included, as the dc and dcneg benches do.
"""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
T = 976.5625e-9
NGSPICE = shutil.which("ngspice")


def deck(pattern, t_valid=10e-6, t_stop=200e-6, r_load="50k", valid_rises=True):
    """A deck whose bs repeats `pattern` (1 = high), one bit a clock cycle from t_valid."""
    n = len(pattern)
    # bs for bit k of the pattern: a pulse train of period n*T for each high bit
    lines = []
    for k, bit in enumerate(pattern):
        if bit:
            start = t_valid + (k + 0.1) * T
            lines.append(f"Vb{k} bs{k} bs{k+1} PULSE(0 1.8 {start:.6e} 1n 1n {T - 2e-9:.6e} {n * T:.6e})")
        else:
            lines.append(f"Vb{k} bs{k} bs{k+1} 0")
    lines.append(f"Vbend bs{n} 0 0")
    return "\n".join([
        "known waveforms for the dc measurement",
        "VDD vdd 0 1.8",
        f"Rload vdd 0 {r_load}",
        f"Vvalid valid 0 PWL(0 0 {t_valid:.6e} 0 {t_valid + 1e-9:.6e} 1.8)" if valid_rises else "Vvalid valid 0 0",
        "* bs is the series sum of one pulse train per high bit",
        *lines,
        "Rbs bs0 0 1meg",
        "Ebs bs 0 bs0 0 1",
        ".subckt fake_top",
        "Vu1p u1p 0 0.80",
        "Vu1n u1n 0 0.70",
        "Vu2p u2p 0 0.75",
        "Vu2n u2n 0 0.65",
        ".ends",
        "Xdut fake_top",
        ".save v(vdd) v(bs) v(valid) i(VDD) v(xdut.u1p) v(xdut.u1n) v(xdut.u2p) v(xdut.u2n)",
        f".tran 20n {t_stop:.6e} 0 20n",
        ".control",
        "run",
        ".endc",
        f".include {ROOT}/benches/measure_dc.inc",
        ".end",
        "",
    ])


def run(tmp_path, text):
    if NGSPICE is None:
        pytest.fail("ngspice is not installed: the measurement cannot be tested")
    p = tmp_path / "m.sp"
    p.write_text(text)
    r = subprocess.run([NGSPICE, "-b", str(p)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", r.stdout, re.M))
    return r, figures


def test_known_pattern(tmp_path):
    r, f = run(tmp_path, deck([1, 1, 1, 0]))
    assert float(f["ones_density"]) == pytest.approx(0.75, abs=1e-9), r.stdout[-2000:]
    assert float(f["t_valid_us"]) == pytest.approx(9.0, abs=0.01)
    assert float(f["i_active_ua"]) == pytest.approx(36.0, rel=1e-3)
    assert float(f["u1cm_v"]) == pytest.approx(0.75, abs=1e-6)
    assert float(f["u2cm_v"]) == pytest.approx(0.70, abs=1e-6)


@pytest.mark.parametrize("pattern, density", [([1, 0], 0.5), ([0, 0, 0, 1], 0.25), ([1, 1, 1, 1, 1, 1, 1, 0], 0.875)])
def test_other_patterns(tmp_path, pattern, density):
    _, f = run(tmp_path, deck(pattern))
    assert float(f["ones_density"]) == pytest.approx(density, abs=1e-9)


def test_current_scales_with_the_load(tmp_path):
    _, f = run(tmp_path, deck([1, 0], r_load="25k"))
    assert float(f["i_active_ua"]) == pytest.approx(72.0, rel=1e-3)


def test_valid_never_rising_prints_no_figure(tmp_path):
    r, f = run(tmp_path, deck([1, 1, 1, 0], valid_rises=False))
    assert "ones_density" not in f and "t_valid_us" not in f and "i_active_ua" not in f
    assert "ERROR: valid never rose" in r.stdout


def test_run_too_short_prints_no_density(tmp_path):
    r, f = run(tmp_path, deck([1, 1, 1, 0], t_stop=150e-6))
    assert "ones_density" not in f and "i_active_ua" not in f
    assert float(f["t_valid_us"]) == pytest.approx(9.0, abs=0.01)
    assert "ERROR: the run ends before 192 cycles" in r.stdout
