"""Tests of the sleep bench's measurement (benches/measure_sleep.inc) on decks with known waveforms.

en rises at 2 us (the bench's timing). rst falls once after that at a known time, where u1 and u2
(differential) and the two common modes hold known values; an earlier fall of rst, before en,
must not count. The integrators' common modes stand known steps away from vcmo (0.75 V) around
valid's rise. bs carries a known bit pattern, one bit a cycle from valid's rise, whose longest run
of equal bits and ones count in the first 32 cycles are known.
"""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
T = 976.5625e-9
NGSPICE = shutil.which("ngspice")
VDD = 1.8
LOW_NETS = ("vcmi", "s1p", "s1n", "s2p", "s2n")


def pwl(points):
    return "PWL(" + " ".join(f"{t:.9e} {v:.6g}" for t, v in points) + ")"


def steps(level0, changes):
    """A piecewise-constant PWL: level0, then (time, level) steps with 1 ns edges."""
    pts = [(0, level0)]
    for t, v in sorted(changes):
        pts += [(t, pts[-1][1]), (t + 1e-9, v)]
    return pwl(pts)


def deck(t_rel=15e-6, u1=3e-3, u2=-7e-3, t_valid=19e-6, bits=None, early_fall=None, tstop=56e-6,
         cm1=0.0, cm2=0.0, cm1_rel=0.0, cm2_rel=0.0, save_vcmo=True, low=None, unsaved=()):
    """rst: high from 0.5 us, falls at t_rel (None: never); u1, u2: differential values held from
    1 us before t_rel to 1 us after it (about 0.4 V elsewhere), with the common modes at
    0.75 V + cm1_rel, cm2_rel there; the common modes at 0.75 V + cm1, cm2 from 1 us before
    t_valid to 1 us after it (0.75 V elsewhere; vcmo 0.75 V); valid rises at t_valid (None:
    never); bits: bs levels, one a cycle from t_valid. save_vcmo False leaves v(xdut.vcmo) out.
    vcmi and the summing nodes s1p, s1n, s2p, s2n sit at 0.277 V; low maps some of them to
    (time, level): that net steps to level for 100 ns there. unsaved: nets of those five left out
    of the saved vectors."""
    rst = [(0.5e-6, VDD)]
    if early_fall is not None:
        rst += [(early_fall, 0.0), (early_fall + 0.2e-6, VDD)]
    if t_rel is not None:
        rst += [(t_rel, 0.0)]
    far = 0.4
    lines_u = []
    for name, ud, cv, cr in (("u1", u1, cm1, cm1_rel), ("u2", u2, cm2, cm2_rel)):
        # (differential, common mode - 0.75 V) in each stretch
        dif = [(0.0, far, 0.0)]
        if t_rel is not None:
            dif += [(t_rel - 1e-6, ud, cr), (t_rel + 1e-6, far, 0.0)]
        if t_valid is not None:
            dif += [(t_valid - 1e-6, far, cv), (t_valid + 1e-6, far, 0.0)]
        dif.sort()
        p_ch = [(t, 0.75 + c + d / 2) for t, d, c in dif[1:]]
        n_ch = [(t, 0.75 + c - d / 2) for t, d, c in dif[1:]]
        lines_u.append(f"V{name}p {name}p 0 {steps(0.75 + far / 2, p_ch)}")
        lines_u.append(f"V{name}n {name}n 0 {steps(0.75 - far / 2, n_ch)}")
    valid = [] if t_valid is None else [(t_valid, VDD)]
    bs = []
    if t_valid is not None and bits is not None:
        # each bit from 20 ns after its cycle starts (y settles early in P1)
        bs = [(t_valid + k * T + 20e-9, VDD * b) for k, b in enumerate(bits)]
    saves = "v(vdd) v(bs) v(valid) v(xdut.rst) v(xdut.u1p) v(xdut.u1n) v(xdut.u2p) v(xdut.u2n)"
    if save_vcmo:
        saves += " v(xdut.vcmo)"
    lines_low = []
    for net in LOW_NETS:
        ch = []
        if low and net in low:
            t, v = low[net]
            ch = [(t, v), (t + 100e-9, 0.277)]
        lines_low.append(f"V{net} {net} 0 {steps(0.277, ch)}")
        if net not in unsaved:
            saves += f" v(xdut.{net})"
    return "\n".join([
        "known waveforms for the sleep measurement",
        f"VDD vdd 0 {VDD}",
        f"Vvalid valid 0 {steps(0.0, valid)}",
        f"Vbs bs 0 {steps(0.0, bs)}",
        ".subckt fake_top",
        f"Vrst rst 0 {steps(0.0, rst)}",
        *lines_u,
        *lines_low,
        "Vcmo vcmo 0 0.75",
        ".ends",
        "Xdut fake_top",
        f".save {saves}",
        f".tran 20n {tstop:.6e} 0 20n",
        ".control",
        "run",
        ".endc",
        f".include {ROOT}/benches/measure_sleep.inc",
        ".end",
        "",
    ])


def run(tmp_path, text):
    if NGSPICE is None:
        pytest.fail("ngspice is not installed: the measurement cannot be tested")
    p = tmp_path / "s.sp"
    p.write_text(text)
    r = subprocess.run([NGSPICE, "-b", str(p)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    return r, dict(re.findall(r"^(\w+) = (\S+)$", r.stdout, re.M))


# 40 bits: within the first 32 the longest run is 4 ones (bits 9 to 12); bits 29 to 39 are all
# zeros, of which only 29 to 31 (a run of 3) lie within the 32
BITS_A = [1, 0, 1, 0, 0, 1, 0, 1, 0, 1, 1, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 1, 0, 0, 1, 1, 0, 1] + [0] * 11
# the other order: the longest run (5 zeros) at bits 25 to 29, a run of 3 ones early
BITS_B = [1, 1, 1, 0, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 1, 0, 1, 0, 0, 1, 0, 1, 0, 1, 1, 0, 0, 0, 0, 0, 1, 0] + [1] * 8


def test_known_release_and_bits(tmp_path):
    r, f = run(tmp_path, deck(bits=BITS_A))
    assert float(f["u1_rel_mv"]) == pytest.approx(3.0, abs=0.01), r.stdout[-2000:]
    assert float(f["u2_rel_mv"]) == pytest.approx(-7.0, abs=0.01)
    assert float(f["u_rel_mv"]) == pytest.approx(7.0, abs=0.01)
    assert float(f["run_max"]) == 4
    assert float(f["ones32"]) == sum(BITS_A[:32])


def test_worst_in_the_other_order(tmp_path):
    # the larger magnitude on u1 (negative), the longest run late in the 32 bits
    _, f = run(tmp_path, deck(u1=-9e-3, u2=2e-3, bits=BITS_B))
    assert float(f["u_rel_mv"]) == pytest.approx(9.0, abs=0.01)
    assert float(f["u1_rel_mv"]) == pytest.approx(-9.0, abs=0.01)
    assert float(f["run_max"]) == 5
    assert float(f["ones32"]) == sum(BITS_B[:32])


def test_alternating_bits_give_one(tmp_path):
    _, f = run(tmp_path, deck(bits=[1, 0] * 20))
    assert float(f["run_max"]) == 1
    assert float(f["ones32"]) == 16


def test_fall_before_en_does_not_count(tmp_path):
    # rst pulses low at 1 us (en still low), with u1 and u2 at 0.4 V then
    _, f = run(tmp_path, deck(early_fall=1.0e-6, bits=BITS_A))
    assert float(f["u_rel_mv"]) == pytest.approx(7.0, abs=0.01)


def test_no_release_prints_no_state(tmp_path):
    r, f = run(tmp_path, deck(t_rel=None, bits=BITS_A))
    assert "u1_rel_mv" not in f and "u2_rel_mv" not in f and "u_rel_mv" not in f
    assert "ERROR: int_rst did not fall" in r.stdout
    assert float(f["run_max"]) == 4


def test_no_valid_prints_no_bits(tmp_path):
    r, f = run(tmp_path, deck(t_valid=None))
    assert "run_max" not in f and "ones32" not in f
    assert "ERROR: valid did not rise" in r.stdout


def test_run_too_short_prints_no_bits(tmp_path):
    # valid at 30 us: the 32nd bit's sample (61.0 us) lies after the run's end (56 us)
    r, f = run(tmp_path, deck(t_valid=30e-6, bits=BITS_A))
    assert "run_max" not in f
    assert "ERROR: the run ends before 32 cycles after valid" in r.stdout


# The common mode at valid, as the wake bench defines it (benches/measure_cm.inc): the worse of
# the two integrators' |common mode - vcmo| at valid's rise, whatever the sign.


def test_cm_at_valid_within_the_row(tmp_path):
    # 12 mV on INT1, -5 mV on INT2: 12 mV, under the 30 mV of sleep_cm_at_valid
    r, f = run(tmp_path, deck(bits=BITS_A, cm1=12e-3, cm2=-5e-3))
    assert float(f["cm_err_mv"]) == pytest.approx(12.0, abs=0.01), r.stdout[-2000:]
    assert "ERROR" not in r.stdout


def test_cm_at_valid_worse_on_the_second_integrator(tmp_path):
    # the other order and a negative sign: 3 mV on INT1, -45 mV on INT2 gives 45 mV (over 30)
    _, f = run(tmp_path, deck(bits=BITS_A, cm1=3e-3, cm2=-45e-3))
    assert float(f["cm_err_mv"]) == pytest.approx(45.0, abs=0.01)


def test_cm_at_valid_worse_on_the_first_integrator(tmp_path):
    _, f = run(tmp_path, deck(bits=BITS_A, cm1=-33e-3, cm2=8e-3))
    assert float(f["cm_err_mv"]) == pytest.approx(33.0, abs=0.01)


def test_cm_at_release_for_reading(tmp_path):
    # signed common modes at int_rst's release; the release's values do not reach cm_err_mv
    _, f = run(tmp_path, deck(bits=BITS_A, cm1_rel=205e-3, cm2_rel=-18e-3, cm1=2e-3, cm2=1e-3))
    assert float(f["cm1_rel_mv"]) == pytest.approx(205.0, abs=0.01)
    assert float(f["cm2_rel_mv"]) == pytest.approx(-18.0, abs=0.01)
    assert float(f["cm_err_mv"]) == pytest.approx(2.0, abs=0.01)
    # the differential values at the release are unchanged by the common modes
    assert float(f["u_rel_mv"]) == pytest.approx(7.0, abs=0.01)


def test_missing_vcmo_prints_no_cm(tmp_path):
    # vcmo not saved: no common-mode figure (never a zero), and an ERROR line
    r, f = run(tmp_path, deck(bits=BITS_A, cm1=12e-3, save_vcmo=False))
    assert "cm_err_mv" not in f and "cm1_rel_mv" not in f
    assert "ERROR: the common mode could not be read at valid" in r.stdout


def test_no_valid_prints_no_cm(tmp_path):
    r, f = run(tmp_path, deck(t_valid=None, cm1=12e-3))
    assert "cm_err_mv" not in f
    assert "ERROR: valid did not rise" in r.stdout


# The lowest voltage of vcmi and the four summing nodes over the run (v_min, volts, signed).


def test_v_min_on_a_summing_node(tmp_path):
    # s1n dips to -0.35 V at 3 us, vcmi to -0.12 V at 2.5 us: -0.35 V
    r, f = run(tmp_path, deck(bits=BITS_A, low={"s1n": (3e-6, -0.35), "vcmi": (2.5e-6, -0.12)}))
    assert float(f["v_min"]) == pytest.approx(-0.35, abs=2e-3), r.stdout[-2000:]


def test_v_min_in_the_other_order(tmp_path):
    # vcmi the lower (-0.42 V), a summing node of INT2 the higher (-0.15 V)
    _, f = run(tmp_path, deck(bits=BITS_A, low={"s2p": (2.5e-6, -0.15), "vcmi": (3e-6, -0.42)}))
    assert float(f["v_min"]) == pytest.approx(-0.42, abs=2e-3)


def test_v_min_on_the_last_net(tmp_path):
    # s2n, the last net read, dips to -0.21 V late in the run, after valid
    _, f = run(tmp_path, deck(bits=BITS_A, low={"s2n": (40e-6, -0.21), "s1p": (3e-6, -0.1)}))
    assert float(f["v_min"]) == pytest.approx(-0.21, abs=2e-3)


def test_v_min_above_ground_keeps_its_sign(tmp_path):
    # every net at or above 0.12 V: the figure is positive, not a magnitude
    _, f = run(tmp_path, deck(bits=BITS_A, low={"s1p": (3e-6, 0.12)}))
    assert float(f["v_min"]) == pytest.approx(0.12, abs=2e-3)


def test_v_min_missing_net_prints_no_figure(tmp_path):
    # s2p not saved: no v_min (never a value from the four others), and an ERROR line
    r, f = run(tmp_path, deck(bits=BITS_A, low={"s1p": (3e-6, -0.3)}, unsaved=("s2p",)))
    assert "v_min" not in f
    assert "v_min is not measured" in r.stdout
