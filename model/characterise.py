"""Short block characterisations that give the model its parameters, at one corner and sample.

Two decks, each the kit's header and the run's netlist followed by deck text of the project's
benches, run by ngspice (one thread) in a folder of their own:

1. The integrators (benches/int_ac.inc: INT1 loaded by INT2, both by their pins, biased by
   hiplet_bias, every switch static in one phase, DC laws on the loop-break pins), with eight
   of its lines changed: the four break-point sources of the summing nodes get a series source
   of -U/2 and +U/2 from a level node, so that the laws close each OTA's loop at u = U (the
   integrator's output at the end of P2), and the four DAC select sources swap at T_STEP (y from
   +1 to -1: each bottom plate moves to the other reference through its own switch and kick
   resistor, 2 FS differential). Analyses, in this order:
   - an operating point at each level U (0, +-0.3 to +-1.1 V), in P2: each OTA's virtual-ground
     error e = v(gp) - v(gn) against its output (gain against output level, offset at U = 0,
     output range); points that land off the curve are dropped (gain_table);
   - .tran of the selects' swap, in P2: a1 from the settled step (finite gain taken out), the
     slew rate of the model's settling law (the chord of the recovery after the wrong-way kick,
     from 10 % to 40 % of the way from the kick's extreme to the end), the linear time constant
     (from 1 % to 0.1 % of the step), and the kick time: what the step took to reach 0.05 %
     beyond the law's own time (the wrong-way kick at the swap and its recovery);
   - noise: the noise bench's own .control (benches/noise.sp; both phases), whose lines
     'noisephase' and four noise files benches/noise_post.py reads: OTA1's in-band thermal and
     flicker noise (its functions, imported; the thermal part referred by (Cs + Ct)/Cs with
     Cs + Ct = Ci (1/b2 - 1/b1) from the feedback factors and Cs = a1 Ci from the step), and the
     feedback factors, gate and integrating capacitances, which give c_hold = (Ci + Cp)/Ci and
     c_int = (Ci + Cp + Cs + Ct)/Ci; inside its phase loop the same feedback-factor measurement
     for INT2 (INT2_AC), which with INT2's part of the step (its DAC halves swap with the same
     selects; its input does not move it in P2, Cs2's bottom plates being shorted there) gives
     b2, Ci2, Cs2 = a2 Ci2 (a2 = Cs2/Ci2 from INT2's netlist, the two drawn of one unit),
     c2_hold and c2_int (int2_figures).
2. The comparator (benches/comp_offset.sp with benches/measure_comp_offset.inc, its search cut
   to 7 halvings at reltol 1e-5): vos_comp_mv.

Any ngspice error, an ERROR line, an operating point that fell back on a transient one, a missing
figure or file raises CharError.
"""
import math
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import noise_post  # noqa: E402

T_CLK = 976.5625e-9
T_P2 = T_CLK / 2 - 15e-9         # P2 less the largest non-overlap gap the clock generator may have
GAIN_POINTS = (0.3, 0.6, 0.8, 0.9, 1.0, 1.1)   # V, the levels U of the gain sweep (and 0, and -U)
E_GRID = 0.025                   # V, the model's table of the virtual-ground error
MIN_GAIN = 100.0                 # the output range ends where the incremental gain falls below this
MAX_DROPPED = 6                  # levels of an OTA's 13 that may be dropped as off the curve
MIN_SIDE = 3                     # levels that must be kept on each side of U = 0
T_STEP = 50e-9                   # s, the DAC selects' swap
T_END = 650e-9                   # s, end of the step's transient
# INT2's feedback factors and capacitances in each phase, the same measurement as the noise
# bench's for INT1 (voltage injection at the gates: b = v(s)/v(out) and the gate's capacitance;
# current injection into the summing nodes: Ci), run inside the noise bench's phase loop after
# its INT1 measurement (INT1's sources back at 0)
INT2_AC = """alter @v2tp[acmag]=1
alter @v2tn[acmag]=1
alter @v2tn[acphase]=180
ac lin 1 10k 10k
let w2 = 2*pi*10e3
let beta2 = mag((v(s2p)-v(s2n))/(v(u2p)-v(u2n)))
let cg2 = imag(-(i(v2tp)-i(v2tn))/(v(g2p)-v(g2n)))/w2
set beta2_s = "$&beta2"
set cg2_s = "$&cg2"
alter @v2tp[acmag]=0
alter @v2tn[acmag]=0
alter @i2tp[acmag]=1
alter @i2tn[acmag]=1
alter @i2tn[acphase]=180
ac lin 1 10k 10k
let w2 = 2*pi*10e3
let beta2 = $beta2_s
let cg2 = $cg2_s
let vs2 = v(s2p)-v(s2n)
let vo2 = v(u2p)-v(u2n)
let ci2 = real((2/j(w2) - cg2*vs2)/((vs2 - vo2) + (1/beta2 - 1)*vs2))
let cg2f = cg2*1e15
let ci2f = ci2*1e15
echo "int2phase ph1=$ph beta = $&beta2 cg_ff = $&cg2f ci_ff = $&ci2f"
alter @i2tp[acmag]=0
alter @i2tn[acmag]=0"""

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class CharError(Exception):
    pass


def _bench_text(name):
    return (ROOT / "benches" / name).read_text()


def _swap(text, old, new):
    """text with the one line old replaced by new; the line must be there exactly once."""
    lines = text.split("\n")
    hits = [i for i, line in enumerate(lines) if line.strip() == old]
    if len(hits) != 1:
        raise CharError(f"expected the line '{old}' once in the deck text, found it {len(hits)} times")
    lines[hits[0]] = new
    return "\n".join(lines)


def _control_body(text):
    """The lines inside the .control block of a deck text."""
    m = re.search(r"^\.control\s*$(.*?)^\.endc\s*$", text, re.M | re.S)
    if not m:
        raise CharError("no .control block in the deck text")
    return m.group(1).strip("\n")


def inner_net_names(body, netlist_text):
    """body with each law's inner net x1.INST.NET (INT1) and x2.INST.NET (INT2) renamed to
    xK.INST_NET where that integrator's subcircuit is one flat extracted cell holding the net
    INST_NET: signoff does the same in its own decks' text, and the characterisation deck is
    written here, so without it a law on the extracted INT1 reaches a new dangling node
    (doc/notes/bench-int-ac-inner-net-extracted.md)."""
    try:
        cells = noise_post.subckts(netlist_text)
    except noise_post.NoiseError as e:
        raise CharError(f"the run's netlist: {e}")
    for inst, cell in (("x1", "hiplet_int1"), ("x2", "hiplet_int2")):
        if cell not in cells:
            raise CharError(f"no subcircuit {cell} in the netlist")
        nets = {n for _, _, _, nodes in cells[cell] for n in nodes}
        def rename(m):
            flat = f"{m.group(2)}_{m.group(3)}".lower()
            return f"{inst}.{flat}" if flat in nets else m.group(0)
        body = re.sub(r"\b(" + inst + r")\.(\w+)\.(\w+)\b", rename, body)
    return body


def int_deck(header, netlist):
    """The integrators' characterisation deck."""
    body = inner_net_names(_bench_text("int_ac.inc"), Path(netlist).read_text())
    for side, pin, sign in (("1tp", "1p", "-0.5"), ("1tn", "1n", "0.5"),
                            ("2tp", "2p", "-0.5"), ("2tn", "2n", "0.5")):
        body = _swap(body, f"V{side} g{pin} s{pin} dc 0 ac 0",
                     f"V{side} g{pin} w{side} dc 0 ac 0\nE{side}w w{side} s{pin} usw 0 {sign}")
    # the DAC selects swap in P2 (y from +1 to -1; in P1, ph1 = 1, they stay as they were):
    # dp falls at T_STEP, dn rises 2 ns later (break before make), 1 ns edges
    a, b, c, d = (f"{t * 1e9:.4g}n" for t in (T_STEP, T_STEP + 1e-9, T_STEP + 2e-9, T_STEP + 3e-9))
    body = _swap(body, "Vdp dp 0 {(1-ph1)*vdd}", f"Vdp dp 0 pwl(0 {{(1-ph1)*vdd}} {a} {{(1-ph1)*vdd}} {b} 0)")
    body = _swap(body, "Vdpb dp_b 0 {ph1*vdd}", f"Vdpb dp_b 0 pwl(0 {{ph1*vdd}} {a} {{ph1*vdd}} {b} {{vdd}})")
    body = _swap(body, "Vdn dn 0 0", f"Vdn dn 0 pwl(0 0 {c} 0 {d} {{(1-ph1)*vdd}})")
    body = _swap(body, "Vdnb dn_b 0 {vdd}", f"Vdnb dn_b 0 pwl(0 {{vdd}} {c} {{vdd}} {d} {{ph1*vdd}})")
    noise = _control_body(_bench_text("noise.sp"))
    if "$ROOT" in noise:
        raise CharError("the noise bench's .control names $ROOT")
    noise = _swap(noise, "alter @i1tn[acmag]=0", "alter @i1tn[acmag]=0\n" + INT2_AC)
    inductors = re.findall(r"^(L\w+) \S+ \S+ 1e12\s*$", body, re.M)
    if len(inductors) < 6:
        raise CharError(f"expected the DC laws' 1e12 H inductors in int_ac.inc, found {inductors}")
    alter = "\n".join(f"alter @{name.lower()}[inductance]=1e3" for name in inductors)
    points = " ".join(f"{u:g}" for u in (0.0,) + GAIN_POINTS + tuple(-u for u in GAIN_POINTS))
    return f"""* Hiplet model: characterisation of the integrators (model/characterise.py)
.include {header}
.include {netlist}
{body}
Vusw usw 0 0
.control
set num_threads=1
set filetype=ascii
set wr_singlescale
* ---- in P2 (ph1 = 0): the gain against output level, an operating point at each U. Under
* signoff's settings (ngbehavior=hsa) a .dc sweep gets no help from its previous point (each one
* restarts with gmin stepping) and some points land off the curve (model/characterise.py's
* gain_table drops them). ngspice's default tolerances: reltol 1e-5 with vntol 1e-8 gave the
* same figures to six digits, and with abstol 1e-13 too the first point failed at ff/85 C/1.98 V
foreach uset {points}
  alter @vusw[dc] = $uset
  op
  let gu1 = v(u1p)-v(u1n)
  let ge1 = v(g1p)-v(g1n)
  let gu2 = v(u2p)-v(u2n)
  let ge2 = v(g2p)-v(g2n)
  echo "gainpt $uset $&gu1 $&ge1 $&gu2 $&ge2"
end
alter @vusw[dc] = 0
* ---- the full-scale step (DAC selects swapped at {T_STEP * 1e9:.0f} ns). The DC laws' 1e12 H
* inductors stop the transient at its first step or at the swap; at 1e3 H they are still open
* over the step (over 1 us they pass under 1e-16 C, 1e-4 of the step's charge). ngspice's default
* tolerances: tighter ones (reltol 1e-5) stop it at the swap, and 1e-4 gave the same step to 1 uV
* and the same time constant
{alter}
tran 1n {T_END:.4g} 0 2n
wrdata step.txt v(u1p)-v(u1n) v(g1p)-v(g1n) v(dp)-v(dn) v(refp)-v(refn) v(u2p)-v(u2n) v(g2p)-v(g2n)
* ---- noise: the noise bench's analyses (benches/noise.sp), both phases; each reloads the circuit
{noise}
echo "char done"
.endc
.end
"""


COMP_HALVINGS = 7                # the comparator search's halvings of -128 to +128 mV: 2 mV
COMP_RELTOL = "1e-5"             # the comparator deck's reltol (the bench's 1e-6)


def comp_deck(header, netlist):
    """The comparator offset deck: the comp_offset bench's text after its title line, with its
    search (benches/measure_comp_offset.inc, inlined) cut to COMP_HALVINGS halvings (2 mV in
    place of the bench's 0.5 mV) at reltol COMP_RELTOL (the bench's own note: decisions at 1e-5
    and 1e-6 are monotonic and agree within 1 mV). The model takes the offset as the quantiser's
    threshold on u2, where 2 mV moves nothing (doc/notes/model-peak-grid.md)."""
    text = _bench_text("comp_offset.sp")
    body = text.split("\n", 1)[1]
    search = _bench_text("measure_comp_offset.inc")
    search = _swap(search, "while (const.k < 9) & (const.bad = 0)",
                   f"while (const.k < {COMP_HALVINGS}) & (const.bad = 0)")
    body = _swap(body, ".include $ROOT/benches/measure_comp_offset.inc", search)
    body = _swap(body, ".options reltol=1e-6 vntol=1e-9 abstol=1e-14",
                 f".options reltol={COMP_RELTOL} vntol=1e-9 abstol=1e-14")
    if "$ROOT" in body:
        raise CharError("the comparator deck still names $ROOT")
    body = re.sub(r"^\.end\s*$", "", body, flags=re.M)
    return f"""* Hiplet model: comparator offset (model/characterise.py, benches/comp_offset.sp)
.include {header}
.include {netlist}
{body}
.end
"""


def run_ngspice(deck_text, folder, name):
    """Run one deck in folder; the log text. Raises on a non-zero exit or an error line."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    with open(log, "w") as f:
        r = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=f,
                           stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    # an operating point that failed gmin and source stepping falls back on a transient one,
    # which can leave the circuit anywhere: that counts as a failure too
    bad = [line for line in text.splitlines()
           if re.match(r"\s*(error|ERROR)\b", line) or "simulation interrupted" in line.lower()
           or "aborted" in line.lower() or "source stepping failed" in line.lower()
           or "transient op started" in line.lower()]
    if r.returncode != 0 or bad:
        raise CharError(f"ngspice on {deck} (exit {r.returncode}): " + "; ".join(bad[:3]))
    return text


def read_wrdata(path, ncols):
    """The columns (scale, then ncols vectors) of a wrdata file written with wr_singlescale."""
    path = Path(path)
    if not path.exists():
        raise CharError(f"missing {path.name}")
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not re.fullmatch(NUMBER, words[0]):
            continue                                  # the names line
        if len(words) != ncols + 1 or not all(re.fullmatch(NUMBER, w) for w in words):
            raise CharError(f"{path.name}: garbled line {line!r}")
        rows.append([float(w) for w in words])
    if len(rows) < 3:
        raise CharError(f"{path.name}: {len(rows)} rows")
    return np.array(rows).T


def gain_points(log):
    """The two half sweeps (columns U, u1, e1, u2, e2; U from 0 outwards) from the deck's
    'gainpt U u1 e1 u2 e2' lines: each level once, or CharError."""
    rows = {}
    line = r"^gainpt" + (r" (" + NUMBER + r")") * 5 + r"\s*$"
    for m in re.finditer(line, log, re.M):
        u = float(m.group(1))
        if u in rows:
            raise CharError(f"the gain sweep printed U = {u} twice")
        rows[u] = [float(x) for x in m.groups()]
    want = (0.0,) + GAIN_POINTS
    missing = [u for u in want + tuple(-u for u in GAIN_POINTS) if u not in rows]
    if missing:
        raise CharError(f"the gain sweep printed no point at U = {missing}")
    up = np.array([rows[u] for u in want]).T
    dn = np.array([rows[-u if u else 0.0] for u in want]).T
    return up, dn


def converged(levels, u, e):
    """A mask of the sweep's points that lie on the curve (levels U, outputs u, errors e). On each
    side of U = 0 the output moves further out and the virtual-ground error further from its
    value at U = 0 (the offset) as |U| grows; a point whose error is further from the offset than
    that of a point further out, or whose output is not beyond that of the kept point inside it,
    is one where the operating point landed off the curve (seen under ngbehavior=hsa: the output
    3.5 to 120 mV short of U at one or two levels, the levels on either side on the curve)."""
    keep = np.ones(len(levels), dtype=bool)
    mid = int(np.argmin(np.abs(levels)))
    de = np.abs(e - e[mid])
    du = np.abs(u - u[mid])
    for side in (np.arange(mid + 1, len(levels)), np.arange(mid - 1, -1, -1)):
        smallest = np.inf
        for i in side[::-1]:                           # from the outermost point inwards
            if de[i] > smallest:
                keep[i] = False
            else:
                smallest = de[i]
        reached = 0.0
        for i in side:                                 # from the innermost point outwards
            if keep[i] and du[i] <= reached:
                keep[i] = False
            elif keep[i]:
                reached = du[i]
    return keep


def gain_table(up, dn):
    """From the two half sweeps (columns U, u1, e1, u2, e2): for each OTA the grid, the virtual-
    ground errors on it and the output range (V), the incremental gain at u = 0 (V/V), its offset
    (e at u = 0) and the number of points dropped as unconverged."""
    data = np.concatenate([dn[:, ::-1], up[:, 1:]], axis=1)          # U rising, 0 once
    if not np.all(np.diff(data[0]) > 0):
        raise CharError("the gain sweep is not monotonic in U")
    out = {}
    for name, iu, ie in (("1", 1, 2), ("2", 3, 4)):
        keep = converged(data[0], data[iu], data[ie])
        dropped = int(np.sum(~keep))
        if dropped > MAX_DROPPED:
            raise CharError(f"OTA{name}: {dropped} points of the gain sweep are off the curve "
                            f"(e {np.round(data[ie] * 1e6, 1).tolist()} uV)")
        side = np.sign(data[0][keep])
        if np.sum(side > 0) < MIN_SIDE or np.sum(side < 0) < MIN_SIDE:
            raise CharError(f"OTA{name}: fewer than {MIN_SIDE} levels of the gain sweep kept on a side "
                            f"(e {np.round(data[ie] * 1e6, 1).tolist()} uV)")
        u, e = data[iu][keep], data[ie][keep]
        mid = int(np.argmin(np.abs(data[0][keep])))   # the point at U = 0 (u = the offset)
        du, de = np.diff(u), np.diff(e)
        if not np.all(du > 0):
            raise CharError(f"OTA{name}'s output does not rise with U in the gain sweep")
        if np.any(de >= 0):
            raise CharError(f"OTA{name}'s virtual-ground error does not fall as its output rises "
                            f"(e {np.round(e * 1e6, 1).tolist()} uV): not a negative gain")
        gain = -du / de
        if not (0 < mid < len(u) - 1):
            raise CharError(f"OTA{name}: the gain sweep has no points on both sides of U = 0")
        lo = mid
        while lo > 0 and gain[lo - 1] >= MIN_GAIN:
            lo -= 1
        hi = mid
        while hi < len(gain) and gain[hi] >= MIN_GAIN:
            hi += 1
        if hi - lo < 4:
            raise CharError(f"OTA{name}: gain under {MIN_GAIN} near u = 0 (gains {np.round(gain).tolist()})")
        u_k, e_k = u[lo:hi + 1], e[lo:hi + 1]
        rng = min(-u_k[0], u_k[-1])
        grid = np.linspace(-rng, rng, int(round(2 * rng / E_GRID)) + 1)
        out[name] = {"grid": grid, "e": np.interp(grid, u_k, e_k), "range": rng,
                     "a0": float(0.5 * (gain[mid - 1] + gain[mid])), "vos": float(e[mid]),
                     "dropped": dropped}
    return out


SLEW_FROM, SLEW_TO = 0.1, 0.4     # the part of the recovery whose chord is the slew rate


def recovery_slew(grid, ug, start, final):
    """The slew rate (V/s) of a step from start to final sampled as ug on grid: the chord of the
    recovery from the furthest point the wrong way (the kick at the swap; the start if there is
    none) towards final, between SLEW_FROM and SLEW_TO of that distance. The kick itself (the
    steepest slope of the step, through the summing node's jump) is not the OTA's slewing; the
    recovery's first part is, and its later part is linear settling (from slew x tau before the
    end: 0.2 to 0.26 V of the 0.75 V recovery at tt and ss, so 40 % lies well inside the slewing)."""
    sign = 1.0 if final >= start else -1.0
    progress = sign * (ug - start)
    i_ext = int(np.argmin(progress)) if progress.min() < 0 else 0
    u_ext = ug[i_ext] if progress.min() < 0 else start
    frac = sign * (ug[i_ext:] - u_ext) / (sign * (final - u_ext))
    times = []
    for level in (SLEW_FROM, SLEW_TO):
        k = np.nonzero(frac >= level)[0]
        if len(k) == 0 or k[0] == 0:
            raise CharError(f"the step's recovery does not cross {level:.0%} of its distance")
        k = k[0]
        g0, g1 = grid[i_ext + k - 1], grid[i_ext + k]
        times.append(g0 + (level - frac[k - 1]) * (g1 - g0) / (frac[k] - frac[k - 1]))
    return float((SLEW_TO - SLEW_FROM) * abs(final - u_ext) / (times[1] - times[0]))


def step_figures(t, u1, e1, sel, fsv, c_int):
    """a1, slew rate (V/s) and time constant (s) of the step of u1 that the DAC selects' swap
    (sel = v(dp) - v(dn), from +vdd to -vdd) makes: the bottom plates move by -2 FS
    (fsv = v(refp) - v(refn))."""
    before = t < T_STEP
    after = t > T_END - 50e-9
    if before.sum() < 2 or after.sum() < 2:
        raise CharError("the step's transient does not reach before and after the swap")
    du = u1[after].mean() - u1[before].mean()
    de = e1[after].mean() - e1[before].mean()
    if not (sel[before].min() > 0.5 * sel[0] > 0 and sel[after].max() < -0.5 * sel[0]):
        raise CharError("the DAC selects did not swap from dp to dn")
    dvb = -2.0 * fsv[after].mean()
    a1 = -(du - c_int * de) / dvb
    if not 0.1 < a1 < 0.5:
        raise CharError(f"step gain {a1:.4f}: the integrator did not integrate the step")
    grid = np.arange(T_STEP, T_END, 0.5e-9)
    ug = np.interp(grid, t, u1)
    final = u1[after].mean()
    slew = recovery_slew(grid, ug, u1[before].mean(), final)
    err = np.abs(ug - final)
    def last_above(level):
        idx = np.nonzero(err > level)[0]
        if len(idx) == 0 or idx[-1] >= len(grid) - 1:
            raise CharError(f"the step does not settle within {level * 1e3:.3f} mV")
        return grid[idx[-1]]
    t1 = last_above(0.01 * abs(du))
    t2 = last_above(0.001 * abs(du))
    tau = (t2 - t1) / math.log(10.0)
    if not (0 < tau < 200e-9):
        raise CharError(f"time constant {tau} s out of range")
    t_settle = last_above(0.0005 * abs(du)) - T_STEP
    # the slew-then-linear law's own time to 0.05 % of this step; what the step took beyond it
    # (the kick the wrong way at the swap, and its recovery) is the kick time, taken off P2
    knee = slew * tau
    size = abs(du)
    t_law = ((size - knee) / slew + tau * math.log(knee / (0.0005 * size)) if size > knee
             else tau * math.log(1.0 / 0.0005))
    return {"a1": float(a1), "slew": slew, "tau": float(tau), "step_v": float(du),
            "t_settle_step": float(t_settle), "t_kick": float(max(0.0, t_settle - t_law))}


def int2_phases(log):
    """{'0': (beta, cg, ci), '1': ...} of INT2 from the deck's 'int2phase' lines (P2, P1)."""
    out = {}
    for ph in ("0", "1"):
        found = re.findall(r"^int2phase ph1=" + ph + r" beta = (" + NUMBER + r") cg_ff = (" + NUMBER
                           + r") ci_ff = (" + NUMBER + r")\s*$", log, re.M)
        if len(found) != 1:
            raise CharError(f"expected one 'int2phase ph1={ph} ...' line, found {len(found)}")
        beta, cg, ci = (float(x) for x in found[0])
        out[ph] = (beta, cg * 1e-15, ci * 1e-15)
    if not (0 < out["0"][0] < out["1"][0] < 1) or not all(0 <= out[k][1] < out[k][2] for k in out):
        raise CharError(f"INT2's feedback factors or capacitances out of order: {out}")
    return out


def int2_figures(ph2, du2, de2, dvb, a2):
    """INT2's b2, Cs2 (F), Ci2 (F), the top plates' parasitic Ct2/Ci2, c2_hold and c2_int from its
    phases' feedback factors and gate and integrating capacitances, its step (du2, de2: the
    change of its output and of its virtual-ground error when the DAC selects swap, the bottom
    plates moving by dvb) and a2 = Cs2/Ci2 (the netlist's ratio of the two, drawn of one unit):

        c2_hold = 1/b1 + Cg/Ci2, c2_int = 1/b2f + Cg/Ci2     (b2f in P2, b1 in P1)
        b2 = Cd2/Ci2 = -(du2 - c2_int de2)/dvb                (the DAC's step, finite gain out)
        Ct2/Ci2 = (1/b2f - 1/b1) - a2 - b2                    (what joins the summing node in
                                                               P2 is Cs2 + Cd2 + Ct2)

    a2 is not taken from the feedback factors: they cannot part Cs2 from its top plate's
    parasitic, which would put a2 about 4 % high (0.261 against 0.25 at tt) and INT2's output
    off by several mV a cycle; INT2's input does not move it in the static P2, so no step gives
    it either."""
    b2f, cg, ci = ph2["0"]
    b1 = ph2["1"][0]
    c_int = 1.0 / b2f + cg / ci
    b2 = -(du2 - c_int * de2) / dvb
    ct2 = (1.0 / b2f - 1.0 / b1) - a2 - b2
    if not (0.05 < b2 < 0.3 and 0.1 < a2 < 0.5):
        raise CharError(f"INT2's b2 {b2:.4f} or a2 {a2:.4f} out of range: its step or its netlist failed")
    if not -0.005 < ct2 < 0.1:
        raise CharError(f"INT2's feedback factors leave Ct2/Ci2 = {ct2:.4f} beside a2 {a2:.4f} and "
                        f"b2 {b2:.4f}: they do not agree")
    return {"b2": float(b2), "a2": float(a2), "cs2_f": float(a2 * ci), "ci2_f": float(ci),
            "ct2_over_ci2": float(ct2), "c2_hold": float(1.0 / b1 + cg / ci), "c2_int": float(c_int)}


def figure(text, name):
    found = re.findall(r"^" + re.escape(name) + r" = (" + NUMBER + r")\s*$", text, re.M)
    if len(found) != 1:
        raise CharError(f"expected one '{name} = ...' line, found {len(found)}")
    return float(found[0])


def check_header(text, process, temp_c, vdd):
    """The kit's lines must be those of this corner: the process's corner file, the temperature
    and the supply (kind models does not check that the corners are present; the project does)."""
    found = {
        "process": re.findall(r"^\.include\s+\S*/corners/(\w+)\.spice\s*$", text, re.M),
        "temp": [float(x) for x in re.findall(r"^\.temp\s+(" + NUMBER + r")\s*$", text, re.M)],
        "vdd": [float(x) for x in re.findall(r"^\.param\s+vdd\s*=\s*(" + NUMBER + r")\s*$", text, re.M)],
    }
    want = {"process": [process], "temp": [float(temp_c)], "vdd": [float(vdd)]}
    for key in want:
        if found[key] != want[key]:
            raise CharError(f"the header's {key} is {found[key]}, the run's {want[key]}")


def characterise(header, netlist, folder, temp_c):
    """{name: value} of every parameter of the model at this corner and sample, and the decks'
    run times. header: the kit's lines (a file); netlist: the cells of the run."""
    folder = Path(folder)
    times = {}
    t0 = time.time()
    log = run_ngspice(int_deck(header, netlist), folder, "char_int")
    times["int_s"] = time.time() - t0
    if "char done" not in log:
        raise CharError("the integrators' deck stopped before its end")
    try:
        ph = noise_post.phases(log)
        r = noise_post.cp_over_cs(ph)
        files = [noise_post.read_raw((folder / f"noise_{k}_{p}.raw").read_text())
                 for k, p in (("wide", "p2"), ("wide", "p1"), ("band", "p2"), ("band", "p1"))]
        devs = noise_post.devices(noise_post.subckts(Path(netlist).read_text()))
    except (noise_post.NoiseError, OSError) as e:
        raise CharError(f"noise: {e}")
    b2, cg, ci = ph["0"]
    b1 = ph["1"][0]
    c_hold = 1.0 / b1 + cg / ci
    c_int = 1.0 / b2 + cg / ci
    up, dn = gain_points(log)
    gains = gain_table(up, dn)
    st = read_wrdata(folder / "step.txt", 6)
    step = step_figures(st[0], st[1], st[2], st[3], st[4], c_int)
    before, after = st[0] < T_STEP, st[0] > T_END - 50e-9
    try:
        a2 = noise_post.cs_over_ci_of_netlist(Path(netlist).read_text(), "hiplet_int2")
    except (noise_post.NoiseError, OSError) as e:
        raise CharError(f"INT2's Cs2/Ci2: {e}")
    int2 = int2_figures(int2_phases(log), st[5][after].mean() - st[5][before].mean(),
                        st[6][after].mean() - st[6][before].mean(), -2.0 * st[4][after].mean(), a2)
    # OTA1's thermal noise referred by (Cs + Ct)/Cs, with Cs = a1 Ci from the step
    try:
        k_cs = noise_post.cs_ct_over_cs(ph, step["a1"])
        thermal, flick = noise_post.estimate(ph, devs, step["a1"], *files)
    except noise_post.NoiseError as e:
        raise CharError(f"noise: {e}")
    t0 = time.time()
    clog = run_ngspice(comp_deck(header, netlist), folder, "char_comp")
    times["comp_s"] = time.time() - t0
    vos_comp = figure(clog, "vos_comp_mv") * 1e-3
    return {
        "a1": step["a1"], "ci1_f": ci, "cs1_f": step["a1"] * ci, "cp_over_cs": r,
        "cs_ct_over_cs": k_cs,
        "c1_hold": c_hold, "c1_int": c_int, "c2_hold": int2["c2_hold"], "c2_int": int2["c2_int"],
        "cs2_f": int2["cs2_f"], "ci2_f": int2["ci2_f"], "a2": int2["a2"], "b2": int2["b2"],
        "ct2_over_ci2": int2["ct2_over_ci2"],
        "e1_u": gains["1"]["grid"].tolist(), "e1_v": gains["1"]["e"].tolist(),
        "e2_u": gains["2"]["grid"].tolist(), "e2_v": gains["2"]["e"].tolist(),
        "u1_range": gains["1"]["range"], "u2_range": gains["2"]["range"],
        "a0_1_db": 20 * math.log10(gains["1"]["a0"]), "a0_2_db": 20 * math.log10(gains["2"]["a0"]),
        "sweep_dropped": gains["1"]["dropped"] + gains["2"]["dropped"],
        "vos_ota1_v": gains["1"]["vos"], "vos_ota2_v": gains["2"]["vos"],
        "slew_rate": step["slew"], "tau": step["tau"], "t_p2": T_P2,
        "t_settle_step": step["t_settle_step"], "t_kick": step["t_kick"],
        "ota1_thermal_v": thermal, "ota1_flicker_v": flick,
        "vos_comp_v": vos_comp, "temp_k": float(temp_c) + 273.15,
    }, times
