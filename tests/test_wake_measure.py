"""Tests of the wake bench's measurement (benches/measure_wake.inc) on decks with known waveforms.

valid rises once in each of the three wake windows at a known time; the integrators' output
common modes are stepped so that each wake has a known error against vcmo (0.75 V), the larger
one on u2 in one wake and on u1 in another; bs and valid are low, or high on purpose, at the
five samples taken while en is low. rst falls once in each window (int_rst's release) and vcmi
stands a known step away from that window's settled value around it; bumps of known size and
sign on a common mode, after a valid or before a release, test the common mode read at the P2
ends while converting. Each deck hands the
measurement its windows and sample instants as benches/wake.sp does after its run (vectors
t_en, t_from, t_to, t_low; -1 for a wake that the run did not reach).
"""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
T = 976.5625e-9
W0, W1 = 30.234375e-6, 58.28125e-6   # the ends of the windows of wakes 0 and 1 in these decks
# the timing that benches/wake.sp computes from its run and hands to the measurement: en rises,
# the windows in which each wake's valid and int_rst release are sought, the held-low samples
T_EN = (4.002e-6, 32.236375e-6, 83.28125e-6)
T_FROM = (4e-6, 32.234375e-6, 63.28125e-6)
T_TO = (W0, W1, 109.28125e-6)
T_LOW = (1.25 * T, 2.25 * T, 3.25 * T, 31.25 * T, 32.25 * T)
NGSPICE = shutil.which("ngspice")


def pwl(points):
    return "PWL(" + " ".join(f"{t:.9e} {v:.6g}" for t, v in points) + ")"


def steps(level0, changes):
    """A piecewise-constant PWL: level0, then (time, level) steps with 1 ns edges."""
    pts = [(0, level0)]
    for t, v in changes:
        pts += [(t, pts[-1][1]), (t + 1e-9, v)]
    return pwl(pts)


def bump_steps(bumps, which):
    """The (time, level) steps of the bumps on one integrator's common mode."""
    return [step for a, b, k, e in bumps if k == which for step in ((a, 0.75 + e), (b, 0.75))]


def deck(rises=(22.002e-6, 47.236375e-6, 93.28125e-6), u1_err=(5e-3, 20e-3, 1e-3), u2_err=(12e-3, 3e-3, 1e-3),
         bs_high_at=None, valid_high_at=None, releases=(12e-6, 40e-6, 87e-6),
         vcmi_settled=(0.28, 0.27, 0.29), vcmi_dev=(0.0, 0.0, 0.0), t_to=T_TO, t_low=T_LOW, bumps=()):
    """valid rises at each time in `rises` (None: not in that wake) and falls at the windows' ends, W0 and W1;
    rst is high from the start, at W0 and at W1, and falls at each time in `releases`
    (None: not in that wake); vcmi is vcmi_settled[k] in wake k's window, and vcmi_settled[k] +
    vcmi_dev[k] from 1 us before to 1 us after that wake's release. bumps: (start, end, 1 or 2,
    error) more common-mode errors of u1 or u2, away from the 4 us around each valid."""
    valid = [(t, 1.8) for t in rises if t is not None]
    valid += [(W0, 0.0), (W1, 0.0)]
    if valid_high_at is not None:
        valid += [(valid_high_at - 50e-9, 1.8), (valid_high_at + 50e-9, 0.0)]
    valid.sort()
    # common modes: each wake's error holds from 2 us before its valid to 2 us after
    u1 = [(t - 2e-6, 0.75 + e) for t, e in zip(rises, u1_err) if t is not None]
    u2 = [(t - 2e-6, 0.75 + e) for t, e in zip(rises, u2_err) if t is not None]
    u1 = sorted(u1 + [(t + 2e-6, 0.75) for t in rises if t is not None] + bump_steps(bumps, 1))
    u2 = sorted(u2 + [(t + 2e-6, 0.75) for t in rises if t is not None] + bump_steps(bumps, 2))
    bs = [] if bs_high_at is None else [(bs_high_at - 50e-9, 1.8), (bs_high_at + 50e-9, 0.0)]
    rst = sorted([(t, 0.0) for t in releases if t is not None] + [(W0, 1.8), (W1, 1.8)])
    vcmi = [(W0, vcmi_settled[1]), (W1, vcmi_settled[2])]
    for t, v0, dv in zip(releases, vcmi_settled, vcmi_dev):
        if t is not None:
            vcmi += [(t - 1e-6, v0 + dv), (t + 1e-6, v0)]
    vcmi.sort()
    timing = (("t_en", T_EN), ("t_from", T_FROM), ("t_to", t_to), ("t_low", t_low))
    return "\n".join([
        "known waveforms for the wake measurement",
        "VDD vdd 0 1.8",
        f"Vvalid valid 0 {steps(0.0, valid)}",
        f"Vbs bs 0 {steps(0.0, bs)}",
        ".subckt fake_top",
        f"Vu1p u1p 0 {steps(0.75, u1)}",
        f"Vu1n u1n 0 {steps(0.75, u1)}",
        f"Vu2p u2p 0 {steps(0.75, u2)}",
        f"Vu2n u2n 0 {steps(0.75, u2)}",
        "Vcmo vcmo 0 0.75",
        f"Vrst rst 0 {steps(1.8, rst)}",
        f"Vcmi vcmi 0 {steps(vcmi_settled[0], vcmi)}",
        ".ends",
        "Xdut fake_top",
        ".save v(vdd) v(bs) v(valid) v(xdut.u1p) v(xdut.u1n) v(xdut.u2p) v(xdut.u2n) v(xdut.vcmo)"
        " v(xdut.rst) v(xdut.vcmi)",
        ".tran 20n 109.28125u 0 20n",
        ".control",
        "run",
        *(f"let {name} = vector({len(v)})" for name, v in timing),
        *(f"let {name}[{k}] = {x!r}" for name, v in timing for k, x in enumerate(v)),
        ".endc",
        f".include {ROOT}/benches/measure_wake.inc",
        ".end",
        "",
    ])


def run(tmp_path, text):
    if NGSPICE is None:
        pytest.fail("ngspice is not installed: the measurement cannot be tested")
    p = tmp_path / "w.sp"
    p.write_text(text)
    r = subprocess.run([NGSPICE, "-b", str(p)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    return r, dict(re.findall(r"^(\w+) = (\S+)$", r.stdout, re.M))


def test_known_wakes(tmp_path):
    # t_valid: 18.0, 15.0, 10.0 us; worst cm error: wake 0 on u2 (12 mV), wake 1 on u1 (20 mV)
    r, f = run(tmp_path, deck())
    assert float(f["t_valid_us"]) == pytest.approx(18.0, abs=0.01), r.stdout[-2000:]
    assert float(f["cm_err_mv"]) == pytest.approx(20.0, abs=0.01)
    assert float(f["pd_highs"]) == 0


def test_worst_wake_in_the_other_order(tmp_path):
    # the slowest wake last and the largest error on u2, in wake 2
    _, f = run(tmp_path, deck(rises=(18.002e-6, 47.236375e-6, 103.28125e-6), u1_err=(5e-3, 2e-3, 7e-3),
                              u2_err=(3e-3, 4e-3, 25e-3)))
    assert float(f["t_valid_us"]) == pytest.approx(20.0, abs=0.01)
    assert float(f["cm_err_mv"]) == pytest.approx(25.0, abs=0.01)


def test_error_below_vcmo_counts(tmp_path):
    _, f = run(tmp_path, deck(u1_err=(-15e-3, 2e-3, 1e-3), u2_err=(3e-3, 4e-3, 1e-3)))
    assert float(f["cm_err_mv"]) == pytest.approx(15.0, abs=0.01)


def test_missing_wake_prints_no_figure(tmp_path):
    r, f = run(tmp_path, deck(rises=(22.002e-6, None, 93.28125e-6)))
    assert "t_valid_us" not in f and "cm_err_mv" not in f
    assert "ERROR: valid did not rise in wake 1" in r.stdout


@pytest.mark.parametrize("kw", [{"bs_high_at": 2 * T + 0.25 * T}, {"valid_high_at": 31 * T + 0.25 * T}])
def test_high_while_en_low_is_counted(tmp_path, kw):
    _, f = run(tmp_path, deck(**kw))
    assert float(f["pd_highs"]) == 1


def test_vcmi_at_release(tmp_path):
    # 20 mV low in wake 0 (against 0.28 V), 5 mV high in wake 1, 8 mV low in wake 2
    r, f = run(tmp_path, deck(vcmi_dev=(-20e-3, 5e-3, -8e-3)))
    assert float(f["vcmi_rel_mv"]) == pytest.approx(20.0, abs=0.05), r.stdout[-2000:]
    lines = re.findall(r"^wake (\d): int_rst released at (\S+) us, vcmi (\S+) V, (\S+) mV from its settled (\S+) V",
                       r.stdout, re.M)
    got = {int(k): [float(x) for x in rest] for k, *rest in lines}
    assert got[0] == pytest.approx([12.0, 0.26, -20.0, 0.28], abs=0.01)
    assert got[1] == pytest.approx([40.0, 0.275, 5.0, 0.27], abs=0.01)
    assert got[2] == pytest.approx([87.0, 0.282, -8.0, 0.29], abs=0.01)


def test_vcmi_worst_wake_in_the_other_order(tmp_path):
    # the largest departure last and above the settled value; the earlier ones smaller
    _, f = run(tmp_path, deck(vcmi_dev=(-6e-3, -3e-3, 31e-3)))
    assert float(f["vcmi_rel_mv"]) == pytest.approx(31.0, abs=0.05)


def test_vcmi_settled_value_is_the_wakes_own(tmp_path):
    # vcmi at each release equals the previous window's settled value: 10 mV and 20 mV off its own
    _, f = run(tmp_path, deck(vcmi_settled=(0.28, 0.27, 0.29), vcmi_dev=(0.0, 0.01, -0.02)))
    assert float(f["vcmi_rel_mv"]) == pytest.approx(20.0, abs=0.05)


def test_common_mode_while_converting(tmp_path):
    # at zero error between the valids the worst P2-end error is the largest error at a valid,
    # 20 mV (u1, wake 1); a bump of -35 mV on u2 in wake 0's conversion (25 to 26 us, after
    # valid at 22 us) sets it, and one of +50 mV on u1 before wake 1's release (35 to 36 us, the
    # release at 40 us) is not read; cm_err_mv stays 20 mV
    r, f = run(tmp_path, deck())
    assert float(f["cm_conv_mv"]) == pytest.approx(20.0, abs=0.01), r.stdout[-2000:]
    r, f = run(tmp_path, deck(bumps=((25e-6, 26e-6, 2, -35e-3), (35e-6, 36e-6, 1, 50e-3))))
    assert float(f["cm_conv_mv"]) == pytest.approx(35.0, abs=0.01), r.stdout[-2000:]
    assert float(f["cm_err_mv"]) == pytest.approx(20.0, abs=0.01)
    lines = re.findall(r"^wake (\d): common mode - vcmo at (\d+) P2 ends while converting: u1 (\S+) to (\S+) mV, "
                       r"u2 (\S+) to (\S+) mV, worst (\S+) mV", r.stdout, re.M)
    got = {int(k): [float(x) for x in rest] for k, *rest in lines}
    # wake 0: P2 ends from 12 us (the first at 12.207 us) to W0 (the last at 29.785 us): 19
    assert got[0] == pytest.approx([19, 0.0, 5.0, -35.0, 12.0, 35.0], abs=0.01)
    assert got[1][1:] == pytest.approx([0.0, 20.0, 0.0, 3.0, 20.0], abs=0.01)


def test_common_mode_while_converting_worst_wake_last(tmp_path):
    # the largest error in the last wake, above vcmo on u1, after its valid (95 to 96 us)
    _, f = run(tmp_path, deck(bumps=((95e-6, 96e-6, 1, 27e-3), (25e-6, 26e-6, 2, -22e-3))))
    assert float(f["cm_conv_mv"]) == pytest.approx(27.0, abs=0.01)


def test_missing_release_prints_no_vcmi_figure(tmp_path):
    r, f = run(tmp_path, deck(releases=(12e-6, None, 87e-6), vcmi_dev=(-20e-3, 0.0, 0.0)))
    assert "vcmi_rel_mv" not in f
    assert "cm_conv_mv" not in f
    assert "ERROR: rst did not fall in wake 1" in r.stdout
    assert float(f["t_valid_us"]) == pytest.approx(18.0, abs=0.01)


def test_wake_not_reached_prints_no_figure(tmp_path):
    # the bench hands -1 for a window that its run did not reach
    r, f = run(tmp_path, deck(t_to=(W0, W1, -1)))
    assert "t_valid_us" not in f and "cm_err_mv" not in f and "vcmi_rel_mv" not in f
    assert "cm_conv_mv" not in f
    assert "ERROR: valid did not rise in wake 2" in r.stdout


def test_held_low_sample_not_read_prints_no_figure(tmp_path):
    # a sample instant outside the run cannot be read: no pd_highs
    r, f = run(tmp_path, deck(t_low=T_LOW[:4] + (-1.0,)))
    assert "pd_highs" not in f
    assert "ERROR: bs or valid could not be read while en was low" in r.stdout
