#!/usr/bin/env python3
"""Post script of the dc bench: model_error, the model's ones-density against the transistors', and
model_state, the model's integrator equations against the transistors' integrator outputs.

After the whole-modulator run (benches/dc.sp), in its folder SIGNOFF_DIR:

1. From the run's own waveforms (modulator.raw: time, v(vdd), v(valid), v(bs), v(xdut.rst),
   v(xdut.u1p), v(xdut.u1n), v(xdut.u2p), v(xdut.u2n)): valid's first rise through vdd/2, the
   release (int_rst's last fall before it), u1 and u2 (differential) at the release, and bs at
   valid + (k + 0.5) T for k = 0 to 191, as benches/measure_dc.inc reads it (its ones_density,
   in run.log, must agree).
2. The model's parameters at this corner: the same block characterisations as the model bench
   (model/characterise.py), with the kit's lines of run.sp before `.include cells.spice` and
   the run's netlist.
3. The model, from the transistors' state at the release with the deck's input x = xin (FS), over
   the same cycles: cycle n of the clock (P1 from (n + 1/2) T) is the model's sample n - r, r the
   release's cycle; the bit read at valid + (k + 1/2) T, at the end of the P1 of valid's
   cycle m plus k (5 ns before p1 falls at tt), is the model's sample m + k - r. The transistors' transient holds no noise, so neither does this model run (kT/C
   and OTA noise off; their seeded run is printed as info).

4. model_state: at each P1 end after the release (v(xdut.p1) falling through vdd/2) the
   transistors' state u1, u2 (differential, read 2 ns before the edge: both integrators hold in
   P1) and the comparator's bit y (v(xdut.y) a quarter cycle later, in the P2 that the bit
   drives). For each of the 192 counted cycles (the P1 end that follows the instant at which
   measure_dc.inc reads bs, whose y must be that bit), the model's integrator equations
   (hiplet_model.step, noise off) are stepped once from the transistors' state at the
   P1 end before, with its y, and compared with the transistors' state at this one:

       model_state_mv = max over the 192 cycles of |u_model - u_transistors|, u1 and u2 (mV)

   Each cycle starts from the transistors' own state (at the first counted cycle, the state
   that the release left, stepped through the cycles before valid by the transistors). A run of
   the equations from the release alone, driven by the transistors' bits, is printed as info but
   not judged: with the bits given, nothing holds the model's state to the transistors', and the
   integrators keep every per-cycle charge that the model leaves out (at tt about 0.2 mV a
   cycle in u1), so u1 drifts by tens of mV over 200 cycles and u2, which integrates u1, by
   hundreds.

Prints model_error = |model ones-density - transistors' ones-density| over the 192 cycles,
model_ones_density, model_state_mv, and the parameters. A missing vector, release or valid edge,
P1 edge or bit, a run too short, y and bs that disagree, a failed characterisation: ERROR and no
figure, exit 1.
"""
import dataclasses
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import characterise, params as mparams, rawfile  # noqa: E402
from model.hiplet_model import modulate, step, track  # noqa: E402

T_CLK = 976.5625e-9
NCOUNT = 192
FS_V = 0.9
VECTORS = ["time", "v(vdd)", "v(valid)", "v(bs)", "v(xdut.rst)", "v(xdut.u1p)", "v(xdut.u1n)",
           "v(xdut.u2p)", "v(xdut.u2n)", "v(xdut.p1)", "v(xdut.y)"]
READ_BEFORE = 2e-9               # s: the state is read this long before P1's falling edge
NUMBER = characterise.NUMBER


class PostError(Exception):
    pass


def crossings(t, v, level, rising):
    """Times at which v crosses level (rising or falling), linearly interpolated."""
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    idx = idx[above[idx + 1] == rising]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def cycle(t):
    """The clock cycle that holds time t (P1 of cycle n starts at (n + 1/2) T)."""
    return int(np.floor((t - 0.5 * T_CLK) / T_CLK))


def transistor_run(w):
    """(release time, u1 and u2 at the release (V), valid's rise, the 192 bits) of a run."""
    t = w["time"]
    if len(t) < 2 or not np.all(np.diff(t) >= 0):
        raise PostError("the run's time vector is empty or not rising")
    vth = 0.5 * w["v(vdd)"][0]
    if vth <= 0.3:
        raise PostError(f"vdd at the start is {2 * vth} V")
    rises = crossings(t, w["v(valid)"], vth, True)
    if len(rises) == 0:
        raise PostError("valid never rose")
    t_valid = rises[0]
    falls = crossings(t, w["v(xdut.rst)"], vth, False)
    falls = falls[falls < t_valid]
    if len(falls) == 0:
        raise PostError("int_rst did not fall before valid rose: no release")
    t_rel = falls[-1]
    t_last = t_valid + (NCOUNT + 0.5) * T_CLK
    if t_last > t[-1]:
        raise PostError("the run ends before 192 cycles after valid")
    ts = t_valid + (np.arange(NCOUNT) + 0.5) * T_CLK
    bits = (np.interp(ts, t, w["v(bs)"]) > vth).astype(np.int8)
    u1 = float(np.interp(t_rel, t, w["v(xdut.u1p)"] - w["v(xdut.u1n)"]))
    u2 = float(np.interp(t_rel, t, w["v(xdut.u2p)"] - w["v(xdut.u2n)"]))
    return t_rel, (u1, u2), t_valid, bits


def model_bits(p, xin, t_rel, u_rel, t_valid, seed=1):
    """The model's 192 bits for the same cycles, from the state at the release."""
    r, m = cycle(t_rel), cycle(t_valid)
    if m < r:
        raise PostError("valid rose before the release")
    n = m - r + NCOUNT
    bits = modulate(np.full(n, xin), p, seed=seed, u0=(u_rel[0] / p.fs_v, u_rel[1] / p.fs_v))
    return bits[m - r:]


def cycle_states(w, t_valid):
    """(P1 ends after the release, u1 and u2 there (V), y of each (+-1), the indices of the 192
    counted cycles' P1 ends) of a run; w as transistor_run reads it."""
    t = w["time"]
    vth = 0.5 * w["v(vdd)"][0]
    falls = crossings(t, w["v(xdut.rst)"], vth, False)
    t_rel = falls[falls < t_valid][-1]
    ends = crossings(t, w["v(xdut.p1)"], vth, False)
    ends = ends[(ends > t_rel) & (ends + 0.25 * T_CLK < t[-1])]
    ts = t_valid + (np.arange(NCOUNT) + 0.5) * T_CLK
    idx = np.searchsorted(ends, ts)
    if len(ends) == 0 or idx[-1] >= len(ends):
        raise PostError("no P1 end after some counted cycles' bits")
    if np.any(ends[idx] - ts > 0.5 * T_CLK) or len(set(idx.tolist())) != NCOUNT:
        raise PostError("the P1 edges do not follow the counted cycles one to one")
    if idx[0] < 1:
        raise PostError("no P1 end between the release and the first counted cycle")
    u1 = np.interp(ends - READ_BEFORE, t, w["v(xdut.u1p)"] - w["v(xdut.u1n)"])
    u2 = np.interp(ends - READ_BEFORE, t, w["v(xdut.u2p)"] - w["v(xdut.u2n)"])
    y = np.where(np.interp(ends + 0.25 * T_CLK, t, w["v(xdut.y)"]) > vth, 1.0, -1.0)
    return ends, u1, u2, y, idx


def model_state(p, xin, u1, u2, y, idx):
    """[(|du1|, |du2|)] in V for the counted cycles idx: the model's integrators (parameters p,
    input xin in FS) stepped once from the transistors' state at the P1 end before, with its y."""
    m1, m2 = step(p, u1[idx - 1], u2[idx - 1], xin, y[idx - 1])
    return np.column_stack((np.abs(m1 - u1[idx]), np.abs(m2 - u2[idx])))


def deck_param(text, name):
    found = re.findall(r"^\.param\s+" + name + r"\s*=\s*(" + NUMBER + r")\s*$", text, re.M | re.I)
    if len(found) != 1:
        raise PostError(f"expected one '.param {name}=...' in run.sp, found {len(found)}")
    return float(found[0])


def header_of(run_sp):
    """The kit's lines of run.sp: those before `.include cells.spice`."""
    lines = run_sp.splitlines()
    stop = [i for i, line in enumerate(lines) if line.strip().lower() == ".include cells.spice"]
    if len(stop) != 1:
        raise PostError("run.sp has no single '.include cells.spice' line")
    return "\n".join(lines[:stop[0]]) + "\n"


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        netlist = os.environ.get("SIGNOFF_NETLIST") or str(run_dir / "cells.spice")
        run_sp = (run_dir / "run.sp").read_text()
        xin = deck_param(run_sp, "xin")
        w = rawfile.read(run_dir / "modulator.raw", VECTORS)
        t_rel, u_rel, t_valid, bits = transistor_run(w)
        density = float(np.mean(bits))
        logged = characterise.figure((run_dir / "run.log").read_text(errors="replace"), "ones_density")
        if abs(logged - density) > 0.5 / NCOUNT:
            raise PostError(f"the bits read here give {density:.5f}, the deck's measure {logged:.5f}")
        folder = run_dir / "model"
        folder.mkdir(exist_ok=True)
        header = folder / "header.spice"
        header.write_text(header_of(run_sp))
        characterise.check_header(header.read_text(), os.environ["SIGNOFF_PROCESS"], temp_c,
                                  os.environ["SIGNOFF_VDD"])
        c, times = characterise.characterise(str(header), netlist, folder, temp_c)
        p = mparams.to_params(c)
        quiet = dataclasses.replace(p, cs1_f=0.0, cs2_f=0.0, ota1_thermal_v=0.0, ota1_flicker_v=0.0)
        mb = model_bits(quiet, xin, t_rel, u_rel, t_valid)
        noisy = float(np.mean(model_bits(p, xin, t_rel, u_rel, t_valid)))
        t0 = time.time()
        ends, u1, u2, y, idx = cycle_states(w, t_valid)
        if not np.array_equal(y[idx] > 0, bits > 0):
            raise PostError("the comparator's y at the counted cycles is not the bits read from bs")
        diff = model_state(quiet, xin, u1, u2, y, idx)
        free1, free2 = track(xin, y[:idx[-1]], quiet, (u1[0], u2[0]))
        t_state = time.time() - t0
    except (KeyError, ValueError, OSError, PostError, rawfile.RawError, characterise.CharError) as e:
        print(f"ERROR: {e}")
        return 1
    model_density = float(np.mean(mb))
    same = int(np.sum(mb == bits))
    print(f"info release at {t_rel * 1e6:.4f} us (cycle {cycle(t_rel)}), u1 {u_rel[0] * 1e3:.3f} mV, "
          f"u2 {u_rel[1] * 1e3:.3f} mV; valid at {t_valid * 1e6:.4f} us (cycle {cycle(t_valid)})")
    print(f"info transistors {int(bits.sum())} of {NCOUNT} ones, model {int(mb.sum())} "
          f"(the same bit in {same} cycles); model with its noise (seed 1): {noisy:.5f}")
    print(f"info model_state: u1 worst {diff[:, 0].max() * 1e3:.4f} mV, rms {np.sqrt(np.mean(diff[:, 0] ** 2)) * 1e3:.4f} mV; "
          f"u2 worst {diff[:, 1].max() * 1e3:.4f} mV, rms {np.sqrt(np.mean(diff[:, 1] ** 2)) * 1e3:.4f} mV "
          f"(one cycle from the transistors' state, {NCOUNT} cycles; {t_state:.2f} s)")
    print(f"info the equations from the release state alone under the transistors' bits (not judged): "
          f"at the last counted cycle u1 {(free1[-1] - u1[idx[-1]]) * 1e3:+.2f} mV, "
          f"u2 {(free2[-1] - u2[idx[-1]]) * 1e3:+.2f} mV from the transistors'")
    print(f"info characterisation run time: {times['int_s']:.1f} s + {times['comp_s']:.1f} s")
    for line in mparams.lines(c):
        print(line)
    print(f"model_ones_density = {model_density:.6f}")
    print(f"model_error = {abs(model_density - density):.6f}")
    print(f"model_state_mv = {diff.max() * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
