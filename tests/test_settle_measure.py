"""Tests of the settle bench's measurement (benches/measure_settle.inc) on decks with known waveforms.

Plain sources stand for INT1: u1 (= v(u1p) - v(u1n)) sits at +0.56 V until the step's P2 starts
at t0 = 14165.156 ns, jumps the wrong way by a kick, falls linearly to 1 mV above +0.11 V at t0 + tx
and reaches +0.11 V 20 ns later, so that it last leaves the +-0.225 mV band at t0 + tx + 15.5 ns.
Each summing node dips to a known level inside that P2 (and deeper before it, outside the window).
tx, the kick and the dips move with the input common mode (.param vcm) in either direction, so that
the worst of the three common modes is taken in both orders.
"""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NGSPICE = shutil.which("ngspice")
T0 = 14165.156e-9


def deck(sgn=1, step=-0.45, with_s1n=True, start=0.56):
    """tx = 300 ns + sgn * (vcm - 0.9) * 1000 ns, kick 0.3 V + sgn * (vcm - 0.9), n-side dip
    -0.1 V - sgn * (vcm - 0.9), p-side dip at 0 V; a -0.5 V dip of both 100 ns before P2."""
    fin = start + step
    t = lambda ns: f"{T0 + ns * 1e-9:.6e}"
    tt = lambda ns: "{" + t(ns) + "+tx}"
    u = (f"PWL(0 {start} {t(0)} {start} {t(2)} {{{start}+kick}} {tt(0)} {fin + 1e-3:.6f} "
         f"{tt(20)} {fin:.6f} 15u {fin:.6f})")
    dip = lambda level: (f"PWL(0 0.25 {t(-110)} 0.25 {t(-100)} -0.5 {t(-90)} 0.25 {t(0)} 0.25 "
                         f"{t(5)} {level} {t(15)} 0.25 15u 0.25)")
    lines = [
        "known waveforms for the settle measurement",
        ".param vcm=0.9 sg=%d" % sgn,
        ".param tx={300n + sg*(vcm-0.9)*1000n} kick={0.3 + sg*(vcm-0.9)}",
        "Vu1n u1n 0 0.5",
        f"Eu1p u1p u1n pwlv 0 1",
        f"Vpwl pwlv 0 {u}",
        f"Vs1p s1p 0 {dip(0)}",
    ]
    if with_s1n:
        lines.append(f"Vs1n s1n 0 {dip('{-0.1 - sg*(vcm-0.9)}')}")
    lines += [
        "* INT1's supply (20 uA) and bias input (0.8 uA)",
        "Vdd1 vdd1 0 1.8",
        "Rdd1 vdd1 0 90k",
        "Vb b0 0 0.8",
        "Rb b0 b 1meg",
        "Vib1 b 0 0",
        f".include {ROOT}/benches/measure_settle.inc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def run(tmp_path, text):
    if NGSPICE is None:
        pytest.fail("ngspice is not installed: the measurement cannot be tested")
    p = tmp_path / "s.sp"
    p.write_text(text)
    r = subprocess.run([NGSPICE, "-b", str(p)], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", r.stdout, re.M))
    return r, figures


@pytest.mark.parametrize("sgn", [1, -1])
def test_worst_of_three_common_modes(tmp_path, sgn):
    r, f = run(tmp_path, deck(sgn))
    # worst tx is 350 ns (vcm 0.95 for sgn 1, 0.85 for sgn -1): last exit at 365.5 ns
    assert float(f["t_settle_ns"]) == pytest.approx(365.5, abs=2.5), r.stdout[-3000:]
    # worst dip -0.15 V on the n side (inside P2; the -0.5 V dip before P2 is outside the window)
    assert float(f["vsum_min_v"]) == pytest.approx(-0.15, abs=1e-3)
    # worst kick 0.35 V
    assert float(f["kick_mv"]) == pytest.approx(350, abs=1)
    assert "ERROR" not in r.stdout


def test_no_step_prints_no_figure(tmp_path):
    r, f = run(tmp_path, deck(step=0.0))
    assert not {"t_settle_ns", "vsum_min_v", "kick_mv"} & set(f)
    assert "not within 10 % of -0.45 V" in r.stdout


def test_step_of_the_wrong_sign_prints_no_figure(tmp_path):
    r, f = run(tmp_path, deck(step=0.45, start=0.11))
    assert not {"t_settle_ns", "vsum_min_v", "kick_mv"} & set(f)


def test_missing_summing_node_prints_no_figure(tmp_path):
    r, f = run(tmp_path, deck(with_s1n=False))
    assert "vsum_min_v" not in f and "t_settle_ns" not in f
