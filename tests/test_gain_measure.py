"""Tests of the gain bench's measurement (benches/measure_gain.inc) on decks with known waveforms.

Plain sources stand for the integrators: u1 (= v(u1p) - v(u1n)) is +0.45 V around the end of P2
of cycle 13 and the end of P1 of cycle 14, and -0.225 V around the end of P2 of cycle 16 and of P1
of cycle 17; u2 is +0.225 V and +0.055 V at the same samples. Each summing-node difference
v(sp) - v(sn) is -u/A with a known A for each integrator and phase, on a 0.27 V common level.
"""
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NGSPICE = shutil.which("ngspice")
# samples: end of P2 of cycles 13 and 16, end of P1 of cycles 14 and 17 (ns)
P2 = (13661.312, 16591.000)
P1 = (14149.875, 17079.562)


def steps(points, t_end=17700.0):
    """PWL text of a signal that holds each (time_ns, value) for +-60 ns and ramps between."""
    pts = [(0.0, points[0][1])]
    for t, v in points:
        pts += [(t - 60, v), (t + 60, v)]
    pts.append((t_end, points[-1][1]))
    return "PWL(" + " ".join(f"{t:.3f}n {v:.9g}" for t, v in pts) + ")"


def deck(a1p2, a1p1, a2p2, a2p1, u1=(0.45, -0.225), u2=(0.225, 0.055), sign=1, with_vcmo=True, vcmo=0.74):
    samples = sorted([(P2[0], 0), (P1[0], 0), (P2[1], 1), (P1[1], 1)])
    u1s = [(t, u1[i]) for t, i in samples]
    u2s = [(t, u2[i]) for t, i in samples]
    gain1 = {P2[0]: a1p2, P2[1]: a1p2, P1[0]: a1p1, P1[1]: a1p1}
    gain2 = {P2[0]: a2p2, P2[1]: a2p2, P1[0]: a2p1, P1[1]: a2p1}
    e1 = [(t, -sign * v / gain1[t]) for t, v in u1s]
    e2 = [(t, -sign * v / gain2[t]) for t, v in u2s]
    lines = [
        "known waveforms for the gain measurement",
        f"Vu1 u1d 0 {steps(u1s)}",
        f"Ve1 e1d 0 {steps(e1)}",
        f"Vu2 u2d 0 {steps(u2s)}",
        f"Ve2 e2d 0 {steps(e2)}",
        "Eu1p u1p 0 vol='0.75+0.5*v(u1d)'",
        "Eu1n u1n 0 vol='0.75-0.5*v(u1d)'",
        "Es1p s1p 0 vol='0.27+0.5*v(e1d)'",
        "Es1n s1n 0 vol='0.27-0.5*v(e1d)'",
        "Eu2p u2p 0 vol='0.75+0.5*v(u2d)'",
        "Eu2n u2n 0 vol='0.75-0.5*v(u2d)'",
        "Es2p s2p 0 vol='0.27+0.5*v(e2d)'",
        "Es2n s2n 0 vol='0.27-0.5*v(e2d)'",
        "* INT1's supply (20 uA) and bias input (0.8 uA)",
        "Vdd1 vdd1 0 1.8",
        "Rdd1 vdd1 0 90k",
        "Vb b0 0 0.8",
        "Rb b0 b 1meg",
        "Vib1 b 0 0",
    ]
    if with_vcmo:
        lines.append(f"Vcmo vcmo 0 {vcmo}")
    lines += [f".include {ROOT}/benches/measure_gain.inc", ".end", ""]
    return "\n".join(lines)


def run(tmp_path, text):
    if NGSPICE is None:
        pytest.fail("ngspice is not installed: the measurement cannot be tested")
    p = tmp_path / "g.sp"
    p.write_text(text)
    r = subprocess.run([NGSPICE, "-b", str(p)], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", r.stdout, re.M))
    return r, figures


@pytest.mark.parametrize("a1p2, a1p1", [(3000, 2000), (2000, 3000)])
def test_end_of_p2_is_the_dc_gain(tmp_path, a1p2, a1p1):
    r, f = run(tmp_path, deck(a1p2, a1p1, 1000, 1500))
    assert float(f["a0_db"]) == pytest.approx(20 * math.log10(a1p2), abs=0.05), r.stdout[-3000:]
    assert float(f["a0_hold_db"]) == pytest.approx(20 * math.log10(a1p1), abs=0.05)
    assert float(f["a0_int2_db"]) == pytest.approx(60.0, abs=0.05)
    assert float(f["a0_int2_hold_db"]) == pytest.approx(20 * math.log10(1500), abs=0.05)


def test_int2_phases_apart(tmp_path):
    r, f = run(tmp_path, deck(10000, 10000, 400, 4000))
    assert float(f["a0_db"]) == pytest.approx(80.0, abs=0.05), r.stdout[-3000:]
    assert float(f["a0_int2_db"]) == pytest.approx(20 * math.log10(400), abs=0.05)
    assert float(f["a0_int2_hold_db"]) == pytest.approx(20 * math.log10(4000), abs=0.05)


def test_no_swing_prints_no_figure(tmp_path):
    r, f = run(tmp_path, deck(2000, 2000, 1000, 1000, u1=(0.0, 0.0)))
    assert not {"a0_db", "a0_int2_db", "a0_hold_db", "a0_int2_hold_db"} & set(f)
    assert "not the planned 0.675 V" in r.stdout


def test_wrong_sign_prints_no_figure(tmp_path):
    r, f = run(tmp_path, deck(2000, 2000, 1000, 1000, sign=-1))
    assert not {"a0_db", "a0_int2_db", "a0_hold_db", "a0_int2_hold_db"} & set(f)
    assert "wrong sign" in r.stdout


def test_missing_vcmo_prints_no_figure(tmp_path):
    r, f = run(tmp_path, deck(2000, 2000, 1000, 1000, with_vcmo=False))
    assert not {"a0_db", "a0_int2_db", "a0_hold_db", "a0_int2_hold_db"} & set(f)


def test_output_common_mode_off_prints_no_figure(tmp_path):
    r, f = run(tmp_path, deck(2000, 2000, 1000, 1000, vcmo=0.68))
    assert not {"a0_db", "a0_int2_db", "a0_hold_db", "a0_int2_hold_db"} & set(f)
    assert "common mode is off vcmo" in r.stdout
