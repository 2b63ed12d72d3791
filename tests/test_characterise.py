"""Tests of model/characterise.py's measurement on known data: the gain sweep's table and range,
the step's a1, slew rate and time constant, the deck text it builds and the files it reads."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import characterise as ch  # noqa: E402


def sweep_halves(a0=4000.0, vos=1e-3, knee=1.05, a0_2=3000.0):
    """The two half sweeps (columns U, u1, e1, u2, e2) of OTAs of gain a0 and a0_2 within +-knee,
    falling to 20 beyond it: with the laws u = U + e, e = vos - u/A(u)."""
    def half(us):
        rows = []
        for U in us:
            cols = [U]
            for a, off in ((a0, vos), (a0_2, -vos)):
                # solve u = U + e(u), e(u) = off - u/a inside the knee, steeper outside
                u = U
                for _ in range(200):
                    over = max(abs(u) - knee, 0.0) * math.copysign(1.0, u)
                    e = off - u / a - over / 20.0
                    u = U + e
                cols += [u, e]
            rows.append(cols)
        return np.array(rows).T
    up = half(np.round(np.arange(0, 1.2 + 1e-9, 0.1), 9))
    dn = half(-np.round(np.arange(0, 1.2 + 1e-9, 0.1), 9))
    return up, dn


def test_gain_table_known_ota():
    up, dn = sweep_halves()
    g = ch.gain_table(up, dn)
    assert g["1"]["a0"] == pytest.approx(4000.0, rel=1e-3)
    assert g["2"]["a0"] == pytest.approx(3000.0, rel=1e-3)
    # e at U = 0: the offset seen with the loop closed at unity, vos (1 - 1/A)
    assert g["1"]["vos"] == pytest.approx(1e-3 * (1 - 1 / 4000.0), abs=1e-8)
    assert g["2"]["vos"] == pytest.approx(-1e-3 * (1 - 1 / 3000.0), abs=1e-8)
    # the last point within the knee, 1.0 V, ends the range (gain 100 or more on each side)
    assert g["1"]["range"] == pytest.approx(1.0, abs=0.01)
    grid, e = g["1"]["grid"], g["1"]["e"]
    assert np.allclose(np.diff(grid), grid[1] - grid[0])
    assert np.interp(0.5, grid, e) == pytest.approx(1e-3 - 0.5 / 4000, abs=1e-7)


def test_gain_table_either_order_of_sides():
    # a weaker negative side: the range is the smaller side's
    up, dn = sweep_halves(knee=1.05)
    up2, dn2 = sweep_halves(knee=0.85)
    g = ch.gain_table(up, dn2)
    assert g["1"]["range"] == pytest.approx(0.8, abs=0.01)
    g = ch.gain_table(up2, dn)
    assert g["1"]["range"] == pytest.approx(0.8, abs=0.01)


@pytest.mark.parametrize("at", [[3], [7], [7, 8]])
def test_gain_table_drops_points_off_the_curve(at):
    # points of the sweep that landed 3.5 to 25 mV off the curve (as seen under ngbehavior=hsa),
    # near the middle or the end of the range, alone or two together: dropped, and the figures
    # are those of the clean sweep
    up, dn = sweep_halves()
    clean = ch.gain_table(up, dn)
    for k in at:
        dn[2, k] += 3.5e-3 * k
        dn[1, k] += 3.5e-3 * k
    g = ch.gain_table(up, dn)
    assert g["1"]["dropped"] == len(at) and clean["1"]["dropped"] == 0
    assert g["1"]["range"] == pytest.approx(clean["1"]["range"])
    assert g["1"]["a0"] == pytest.approx(clean["1"]["a0"], rel=1e-6)
    assert g["2"]["dropped"] == 0


def test_gain_table_last_point_short_dropped():
    # the outermost level's output landed short of the one inside it (seen at ss/85 C/1.62 V:
    # u2 0.978 V at U = 1.1 V after 0.999 V at 1.0 V): dropped, not a failure
    up, dn = sweep_halves()
    clean = ch.gain_table(up, dn)
    up[3, -1] = up[3, -2] - 0.02
    up[4, -1] = up[4, -1] - 0.1
    g = ch.gain_table(up, dn)
    assert g["2"]["dropped"] == 1 and g["2"]["range"] == pytest.approx(clean["2"]["range"])


def test_gain_table_too_many_off_fails():
    # seven of the thirteen points of one side off the curve: more than the six allowed
    up, dn = sweep_halves()
    for k in range(2, 9):
        dn[2, k] += 5e-3 * k
        dn[1, k] += 5e-3 * k
    with pytest.raises(ch.CharError):
        ch.gain_table(up, dn)


def gain_log(skip=None, twice=None):
    up, dn = sweep_halves()
    lines = []
    for half in (up, dn):
        for col in half.T:
            if abs(col[0] - round(col[0], 1)) > 1e-9 or (col[0] == 0 and half is dn):
                continue
            if round(abs(col[0]), 1) not in (0.0,) + ch.GAIN_POINTS or col[0] == skip:
                continue
            text = "gainpt " + " ".join(f"{x:.9g}" for x in col)
            lines += [text, text] if col[0] == twice else [text]
    return "noise\n" + "\n".join(lines) + "\nchar done\n"


def test_gain_points_read():
    up, dn = ch.gain_points(gain_log())
    assert up[0].tolist() == [0.0] + list(ch.GAIN_POINTS)
    assert dn[0].tolist() == [0.0] + [-u for u in ch.GAIN_POINTS]
    assert up.shape == (5, 1 + len(ch.GAIN_POINTS))
    g = ch.gain_table(up, dn)
    assert g["1"]["a0"] == pytest.approx(4000.0, rel=1e-3)


@pytest.mark.parametrize("kind", ["missing", "twice"])
def test_gain_points_incomplete_fail(kind):
    log = gain_log(skip=-0.9) if kind == "missing" else gain_log(twice=0.6)
    with pytest.raises(ch.CharError):
        ch.gain_points(log)


def test_gain_table_wrong_sign_fails():
    up, dn = sweep_halves()
    up[2], dn[2] = -up[2], -dn[2]
    with pytest.raises(ch.CharError):
        ch.gain_table(up, dn)


def step_wave(a1=0.25, slew=10e6, tau=25e-9, fsv=0.9, c_int=1.36, a0=4000.0, kick=0.0, t_kick=10e-9):
    """u1 of the step: the bottom plates move by -2 FS at T_STEP; u1 first moves the wrong way by
    kick (V) in t_kick, then slews at slew until it is slew*tau from its end (0.25 V of the 0.45 V
    step with the defaults), then settles with tau; e = -u1/a0."""
    t = np.arange(0, ch.T_END + 1e-12, 0.5e-9)
    du = -a1 * (-2 * fsv) / (1 + c_int / a0)
    knee = slew * tau
    tk = t_kick if kick > 0 else 0.0
    t_s = tk + (du + kick - knee) / slew
    x = t - ch.T_STEP
    u = np.where(x < 0, 0.0,
                 np.where(x < tk, -kick * x / max(tk, 1e-18),
                          np.where(x < t_s, -kick + slew * (x - tk), du - knee * np.exp(-(x - t_s) / tau))))
    sel = np.where(t < ch.T_STEP, 1.8, -1.8)
    return t, u, -u / a0, sel, np.full_like(t, fsv), du, t_s


def test_step_known():
    t, u, e, sel, fsv, du, t_s = step_wave()
    f = ch.step_figures(t, u, e, sel, fsv, 1.36)
    assert f["a1"] == pytest.approx(0.25, rel=1e-4)
    assert f["slew"] == pytest.approx(10e6, rel=0.02)
    assert f["tau"] == pytest.approx(25e-9, rel=0.03)
    t_law = t_s + 25e-9 * math.log(10e6 * 25e-9 / (0.0005 * du))
    assert f["t_settle_step"] == pytest.approx(t_law, abs=1.5e-9)
    assert f["t_kick"] == pytest.approx(0.0, abs=2e-9)


def test_step_slew_after_a_wrong_way_kick():
    # a kick of 0.3 V the wrong way in 10 ns (30 V/us, the steepest slope of the step) and a
    # recovery that slews at 8 V/us: the slew rate is the recovery's, not the kick's
    t, u, e, sel, fsv, du, t_s = step_wave(slew=8e6, kick=0.3)
    f = ch.step_figures(t, u, e, sel, fsv, 1.36)
    assert f["slew"] == pytest.approx(8e6, rel=0.03)
    grid = np.arange(ch.T_STEP, ch.T_END, 0.5e-9)
    ug = np.interp(grid, t, u)
    assert np.max(np.abs(ug[8:] - ug[:-8])) / 4e-9 == pytest.approx(30e6, rel=0.03)
    assert f["tau"] == pytest.approx(25e-9, rel=0.03)
    # the law's time from the step's start, slewing the whole step from 0: what the kick cost
    t_law = (du - 8e6 * 25e-9) / 8e6 + 25e-9 * math.log(8e6 * 25e-9 / (0.0005 * du))
    t_true = t_s + 25e-9 * math.log(8e6 * 25e-9 / (0.0005 * du))
    assert f["t_kick"] == pytest.approx(t_true - t_law, abs=2e-9)
    assert f["t_kick"] > 30e-9


@pytest.mark.parametrize("slew", [5e6, 12e6])
def test_step_slew_follows_the_recovery(slew):
    # a slower or faster recovery after the same kick reads as such (not a fixed figure)
    f = ch.step_figures(*step_wave(slew=slew, tau=15e-9, kick=0.3)[:5], 1.36)
    assert f["slew"] == pytest.approx(slew, rel=0.03)


def test_step_slower_is_slower():
    f1 = ch.step_figures(*step_wave(tau=20e-9)[:5], 1.36)
    f2 = ch.step_figures(*step_wave(tau=40e-9)[:5], 1.36)
    assert f2["tau"] > 1.8 * f1["tau"]


def test_step_without_swap_fails():
    t, u, e, sel, fsv, _, _ = step_wave()
    with pytest.raises(ch.CharError):
        ch.step_figures(t, u, e, np.full_like(t, 1.8), fsv, 1.36)


def test_step_unsettled_fails():
    t, u, e, sel, fsv, _, _ = step_wave(tau=300e-9)
    with pytest.raises(ch.CharError):
        ch.step_figures(t, u, e, sel, fsv, 1.36)


def test_wrdata(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text(" v-sweep u1 e1\n 0.0 1.0 2.0\n 0.1 1.5 2.5\n 0.2 2.0 3.0\n")
    d = ch.read_wrdata(p, 2)
    assert d.shape == (3, 3) and d[2, 1] == 2.5
    p.write_text(" 0.0 1.0 2.0\n 0.1 1.5 x\n 0.2 2.0 3.0\n")
    with pytest.raises(ch.CharError):
        ch.read_wrdata(p, 2)
    with pytest.raises(ch.CharError):
        ch.read_wrdata(tmp_path / "none.txt", 2)


def test_figure_once():
    assert ch.figure("x\nvos_comp_mv = -1.5\n", "vos_comp_mv") == -1.5
    for text in ("", "vos_comp_mv = 1\nvos_comp_mv = 2\n", "vos_comp_mv = nan\n"):
        with pytest.raises(ch.CharError):
            ch.figure(text, "vos_comp_mv")


# a schematic netlist of the two integrators (instances of the cells, hierarchical inner nets)
# and one with INT1 extracted flat (inner nets named INSTANCE_NET), as signoff writes them
SCHEMATIC_CELLS = """.subckt hiplet_int1 vdd vss outp outn
Xsrpo vdd vss p1 p1_b outp crpo hiplet_bootsw
Xsrno vdd vss p1 p1_b outn crno hiplet_bootsw
.ends
.subckt hiplet_int2 vdd vss outp outn
Xsrpo vdd vss p1 p1_b outp crpo hiplet_bootsw
.ends
"""
EXTRACTED_CELLS = """.subckt hiplet_int1 vdd vss outp outn
X11 xsrpo_gm p1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X12 outp xsrpo_g crpo vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X13 outn XSRNO_G crno vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.subckt hiplet_int2 vdd vss outp outn
Xsrpo vdd vss p1 p1_b outp crpo hiplet_bootsw
.ends
"""


def cells(tmp_path, text=SCHEMATIC_CELLS):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return str(path)


def test_int_deck_changes_only_its_lines(tmp_path):
    deck = ch.int_deck("/h.spice", cells(tmp_path))
    assert ".include /h.spice" in deck and ".include " + cells(tmp_path) in deck
    for line in ("E1tpw w1tp s1p usw 0 -0.5", "E1tnw w1tn s1n usw 0 0.5", "V1tp g1p w1tp dc 0 ac 0",
                 "E2tpw w2tp s2p usw 0 -0.5", "Vusw usw 0 0", "noise v(s1p,s1n) V1tp dec 20 1 1g 1"):
        assert line in deck
    assert "alter @l1lp[inductance]=1e3" in deck
    assert "V1tp g1p s1p" not in deck and "$ROOT" not in deck


def test_int_deck_fails_when_a_line_is_gone(monkeypatch, tmp_path):
    real = ch._bench_text
    monkeypatch.setattr(ch, "_bench_text",
                        lambda name: real(name).replace("Vdn dn 0 0", "Vdn dn 0 0.1"))
    with pytest.raises(ch.CharError):
        ch.int_deck("/h.spice", cells(tmp_path))


def test_int_deck_laws_reach_the_schematic_inner_nets(tmp_path):
    deck = ch.int_deck("/h.spice", cells(tmp_path))
    assert "Lb0 db0 x1.xsrpo.g 1e12" in deck and "Lb1 db1 x1.xsrno.g 1e12" in deck
    assert "Lb4 db4 x2.xsrpo.g 1e12" in deck


def test_int_deck_laws_reach_the_extracted_inner_nets(tmp_path):
    # INT1 flat: its laws go to the flat names (any case in the netlist); INT2 keeps its own
    deck = ch.int_deck("/h.spice", cells(tmp_path, EXTRACTED_CELLS))
    assert "Lb0 db0 x1.xsrpo_g 1e12" in deck and "Lb1 db1 x1.xsrno_g 1e12" in deck
    assert "x1.xsrpo.g" not in deck and "x1.xsrno.g" not in deck
    assert "Lb4 db4 x2.xsrpo.g 1e12" in deck and "Lb2 db2 x2.xsip.g 1e12" in deck
    # a law on a pin (no inner net) is left as it is
    assert "Lb7 db7 x1.p1bt 1e12" in deck


def test_int_deck_without_an_integrator_fails(tmp_path):
    with pytest.raises(ch.CharError):
        ch.int_deck("/h.spice", cells(tmp_path, SCHEMATIC_CELLS.split(".subckt hiplet_int2")[0]))
    with pytest.raises(OSError):
        ch.int_deck("/h.spice", str(tmp_path / "missing.spice"))


def test_comp_deck():
    deck = ch.comp_deck("/h.spice", "/n.spice")
    assert "$ROOT" not in deck and ".include" not in deck.split(".include /n.spice", 1)[1]
    assert deck.count("\n.end\n") == 1 and deck.splitlines()[0].startswith("*")
    # the search inlined, cut to 7 halvings, at reltol 1e-5; its figure line kept
    assert "while (const.k < 7) & (const.bad = 0)" in deck and "const.k < 9" not in deck
    assert ".options reltol=1e-5 vntol=1e-9 abstol=1e-14" in deck and "reltol=1e-6" not in deck
    assert 'echo "vos_comp_mv = $&vos_comp_mv"' in deck


def test_comp_deck_fails_when_its_line_is_gone(monkeypatch):
    text = ch._bench_text
    monkeypatch.setattr(ch, "_bench_text", lambda name: text(name).replace("const.k < 9", "const.k < 8"))
    with pytest.raises(ch.CharError):
        ch.comp_deck("/h.spice", "/n.spice")


HEADER = """* ss temp=85.0 vdd=1.62
.param mismatch_factor=1
.include /pdk/libs.tech/combined/continuous/models_fet.spice
.include /pdk/libs.tech/combined/corners/ss.spice
.include /pdk/libs.tech/combined/corners/ss/specialized_cells.spice
.option seed=1
.temp 85.0
.param vdd=1.62
"""


def test_header_of_the_corner():
    ch.check_header(HEADER, "ss", "85", "1.62")


@pytest.mark.parametrize("process, temp, vdd", [("ff", 85, 1.62), ("ss", -40, 1.62), ("ss", 85, 1.98)])
def test_header_of_another_corner_fails(process, temp, vdd):
    with pytest.raises(ch.CharError):
        ch.check_header(HEADER, process, temp, vdd)


def test_header_without_temperature_fails():
    with pytest.raises(ch.CharError):
        ch.check_header(HEADER.replace(".temp 85.0\n", ""), "ss", 85, 1.62)


def test_gain_levels_one_side_thin_fails():
    # the deck's 13 levels: four of the six on one side off the curve leave two there (3 needed)
    up, dn = ch.gain_points(gain_log())
    for k in (1, 2, 3, 4):
        dn[2, k] += 5e-3 * k
        dn[1, k] += 5e-3 * k
    with pytest.raises(ch.CharError):
        ch.gain_table(up, dn)
    up, dn = ch.gain_points(gain_log())
    for k in (1, 3):                      # two off on one side: dropped, the figures stand
        dn[2, k] += 5e-3 * k
        dn[1, k] += 5e-3 * k
    assert ch.gain_table(up, dn)["1"]["dropped"] == 2


# ---- INT2's capacitor ratios from its feedback factors and its part of the step

# Ci2 500 fF, Cs2 + Ct2 125 + 5 fF, Cd2 62.5 fF (as the DAC's step sees it), gate 20 fF, Cp2'
# (without the gate) 30 fF: b1 = Ci/(Ci + Cp'), b2f = Ci/(Ci + Cp' + Cs + Ct + Cd)
CI2, CS2, CT2, CD2, CG2, CPP2 = 500e-15, 125e-15, 5e-15, 62.5e-15, 20e-15, 30e-15
B1 = CI2 / (CI2 + CPP2)
B2F = CI2 / (CI2 + CPP2 + CS2 + CT2 + CD2)
INT2_LOG = (f"int2phase ph1=0 beta = {B2F:.9f} cg_ff = {CG2 * 1e15:g} ci_ff = {CI2 * 1e15:g}\n"
            f"int2phase ph1=1 beta = {B1:.9f} cg_ff = {CG2 * 1e15:g} ci_ff = {CI2 * 1e15:g}\n")


def int2_step(b2=CD2 / CI2, a0=3000.0, fsv=0.9):
    """(du2, de2, dvb) of INT2's step: the DAC's bottom plates move by -2 FS."""
    c_int = 1 / B2F + CG2 / CI2
    du2 = b2 * 2 * fsv / (1 + c_int / a0)
    return du2, -du2 / a0, -2 * fsv


def test_int2_known_answer():
    f = ch.int2_figures(ch.int2_phases(INT2_LOG), *int2_step(), 0.25)
    assert f["b2"] == pytest.approx(0.125, rel=1e-6)
    assert f["a2"] == 0.25 and f["ct2_over_ci2"] == pytest.approx(5 / 500, rel=1e-5)
    assert f["cs2_f"] == pytest.approx(125e-15, rel=1e-6) and f["ci2_f"] == pytest.approx(CI2)
    assert f["c2_int"] == pytest.approx((CI2 + CPP2 + CS2 + CT2 + CD2 + CG2) / CI2, rel=1e-6)
    assert f["c2_hold"] == pytest.approx((CI2 + CPP2 + CG2) / CI2, rel=1e-6)


def test_int2_larger_dac_reads_larger_b2():
    # a DAC step 4 % larger reads as such, and leaves less for the parasitic
    f0 = ch.int2_figures(ch.int2_phases(INT2_LOG), *int2_step(), 0.25)
    f1 = ch.int2_figures(ch.int2_phases(INT2_LOG), *int2_step(b2=0.13), 0.25)
    assert f1["b2"] == pytest.approx(0.13, rel=1e-6)
    assert f1["ct2_over_ci2"] == pytest.approx(f0["ct2_over_ci2"] - 0.005, rel=1e-5)


def test_int2_feedback_factors_that_disagree_fail():
    # an a2 of 0.3 leaves a negative parasitic: the feedback factors and the netlist disagree
    with pytest.raises(ch.CharError):
        ch.int2_figures(ch.int2_phases(INT2_LOG), *int2_step(), 0.3)


@pytest.mark.parametrize("log", [INT2_LOG.splitlines()[0],                       # P1 missing
                                 INT2_LOG.replace("ph1=0 beta = ", "ph1=0 beta = 0.99 x"),  # garbled
                                 INT2_LOG.replace(f"{B2F:.9f}", "0.95")])         # out of order
def test_int2_phases_bad_fail(log):
    with pytest.raises(ch.CharError):
        ch.int2_phases(log)


def test_int2_step_that_did_not_move_fails():
    with pytest.raises(ch.CharError):
        ch.int2_figures(ch.int2_phases(INT2_LOG), 0.0, 0.0, -1.8, 0.25)


def test_int_deck_measures_int2(tmp_path):
    deck = ch.int_deck("/h.spice", cells(tmp_path))
    assert deck.count('echo "int2phase ph1=$ph') == 1
    # INT2's injection runs after INT1's sources are back at 0 and before the noise analyses
    assert deck.index("alter @i1tn[acmag]=0") < deck.index("alter @v2tp[acmag]=1") < deck.index("noise v(s1p,s1n)")
    assert "v(u2p)-v(u2n) v(g2p)-v(g2n)" in deck
