"""Tests of the offset bench's analyses and measurement (benches/measure_offset.inc) on decks with
known waveforms.

The operating point (op1 = 1) sees a known u1 (the OTA offset), output common mode, bias_ok and
supply current. The transient (op1 = 0) sees u1 step by a (vos - y FS) in each P2, with known a
(step gain) and vos (the integrator's offset), and the DAC select dp or dn high in that P2 for
y = +1 or -1, in the bench's timing (release at 10.5 T, u1 read in mid-P1, selects in mid-P2).
"""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
T = 976.5625e-9
TREL = 10.5 * T
FS = 0.9
NGSPICE = shutil.which("ngspice")


def pwl(points):
    return "PWL(" + " ".join(f"{t:.9e} {v:.9g}" for t, v in points) + ")"


def steps(level0, changes):
    pts = [(0, level0)]
    for t, v in sorted(changes):
        pts += [(t, pts[-1][1]), (t + 1e-9, v)]
    return pwl(pts)


def deck(a=0.2525, vos_int=1.5e-3, ys=(1, -1, 1, -1, 1, -1, 1, -1), vop=2.5e-3, cm_err=3e-3,
         bias_ok=1.8, i_ua=21.0, sel_missing_at=None):
    """u1 = u0 before the release; step n (its P2 from TREL + (n + 0.5) T) adds a (vos - y FS)."""
    u0 = 1e-3
    u, ch, dp, dn = u0, [], [], []
    for n, y in enumerate(ys):
        p2 = TREL + (n + 0.5) * T
        u += a * (vos_int - y * FS)
        ch.append((p2 + 50e-9, u))
        if n == sel_missing_at:
            continue
        sel = dp if y > 0 else dn
        sel += [(p2 + 5e-9, 1.8), (p2 + 0.5 * T - 5e-9, 0.0)]
    # the operating point reads the t = 0 values: u1 = vop there when op1 = 1
    u_start = f"{{op1 * {vop} + (1 - op1) * {u0}}}"
    return "\n".join([
        "known waveforms for the offset measurement",
        ".param op1=1",
        "VDD vdd 0 1.8",
        "Vdd1 vdd1 0 1.8",
        f"Rl vdd1 0 {1.8 / (i_ua * 1e-6):.6g}",
        f"Vok bias_ok 0 {bias_ok}",
        "Vcmo vcmo 0 0.75",
        "Vrp refp 0 1.35",
        "Vrn refn 0 0.45",
        f"Bu1p u1p 0 V = 0.75 + {cm_err} + v(ud)/2",
        f"Bu1n u1n 0 V = 0.75 + {cm_err} - v(ud)/2",
        f"Vud ud 0 PWL(0 {u_start} " + steps(u0, ch)[len("PWL(") + len(f"{0:.9e} {u0:.9g} "):],
        f"Vdp dp 0 {steps(0.0, dp)}",
        f"Vdn dn 0 {steps(0.0, dn)}",
        ".save v(vdd) v(u1p) v(u1n) v(dp) v(dn) v(refp) v(refn) v(vcmo) v(bias_ok) i(Vdd1)",
        f".include {ROOT}/benches/measure_offset.inc",
        ".end",
        "",
    ])


def run(tmp_path, text):
    if NGSPICE is None:
        pytest.fail("ngspice is not installed: the measurement cannot be tested")
    p = tmp_path / "o.sp"
    p.write_text(text)
    r = subprocess.run([NGSPICE, "-b", str(p)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    return r, dict(re.findall(r"^(\w+) = (\S+)$", r.stdout, re.M))


def test_known_offsets_and_gain(tmp_path):
    r, f = run(tmp_path, deck())
    assert float(f["vos_ota1_mv"]) == pytest.approx(2.5, abs=1e-3), r.stdout[-3000:]
    assert float(f["u1cm_err_mv"]) == pytest.approx(3.0, abs=1e-3)
    assert float(f["i_int1_ua"]) == pytest.approx(21.0, rel=1e-3)
    assert float(f["a1"]) == pytest.approx(0.2525, rel=1e-5)
    assert float(f["ratio_err_pct"]) == pytest.approx(1.0, abs=1e-3)
    assert float(f["vos_int1_mv"]) == pytest.approx(1.5, abs=1e-3)


def test_other_signs_and_unequal_counts(tmp_path):
    # gain low, offsets negative, y = -1 first and five of eight steps at -1
    _, f = run(tmp_path, deck(a=0.2480, vos_int=-2.0e-3, vop=-0.7e-3, ys=(-1, -1, 1, -1, 1, -1, 1, -1)))
    assert float(f["vos_ota1_mv"]) == pytest.approx(-0.7, abs=1e-3)
    assert float(f["ratio_err_pct"]) == pytest.approx(-0.8, abs=1e-3)
    assert float(f["vos_int1_mv"]) == pytest.approx(-2.0, abs=1e-3)


@pytest.mark.parametrize("kw,msg", [
    ({"bias_ok": 0.0}, "bias_ok is low"),
    ({"i_ua": 2.0}, "supply current"),
    ({"cm_err": 80e-3}, "common mode"),
    ({"vop": 0.3}, "loop is not closed"),
])
def test_operating_point_off_prints_no_offset(tmp_path, kw, msg):
    r, f = run(tmp_path, deck(**kw))
    assert "vos_ota1_mv" not in f
    assert msg in r.stdout


def test_one_sign_only_prints_no_gain(tmp_path):
    r, f = run(tmp_path, deck(ys=(1,) * 8))
    assert "a1" not in f and "ratio_err_pct" not in f and "vos_int1_mv" not in f
    assert "did not include both" in r.stdout


def test_missing_select_prints_no_gain(tmp_path):
    r, f = run(tmp_path, deck(sel_missing_at=3))
    assert "ratio_err_pct" not in f
    assert "no single DAC select" in r.stdout
