#!/usr/bin/env python3
"""The model bench (command bench `model`): peak SNDR of the model with its parameters from block
runs at this corner and sample.

signoff runs it once for each corner and sample, from the project's root, with SIGNOFF_HEADER (the
kit's lines), SIGNOFF_NETLIST (the cells: INT1 extracted where drawn), SIGNOFF_DIR, SIGNOFF_TEMP
set. It characterises the blocks (model/characterise.py), then runs the model (a sine on FFT bin
257 of 2^18 samples, 1003.9 Hz, so that the band starts at 23.4 Hz), every record of it in one
pass (hiplet_model.run):

- a coarse sweep, one noise draw each, at -60, -40, -20 and -10 dBFS (the curve's low end);
- a fixed grid around the peak, -6 to -1 dBFS in 0.5 dB steps, each point with the same DRAWS
  noise draws (seeds 1 to 6), its SNDR their summed signal over their summed noise. One draw's
  SNDR near the peak spreads by 0.2 to 0.4 dB rms at 2^18 samples (eight seeds at -4 and -3
  dBFS on the parameters of ff 85 C 1.62 V sample 1, 2026-12-24), so six give 0.08 to 0.16 dB,
  under the 0.2 to 1 dB by which the grid's points next to the peak fall; the same seeds at
  every point make their differences closer still. The peak on the grid's end fails the run
  (the peak could lie outside it);
- the noise budget at BUDGET_DBFS (SNDR with each term of the model alone on the ideal loop,
  and all), with the same draws.

It prints:

    sndr_peak_db           the grid's highest SNDR, 20 Hz to 4 kHz (model/sndr.py)
    sndr_peak_amp_dbfs     the tone's measured amplitude there
    the parameters         'name = value' (model/params.py)
    info lines             SNDR against amplitude, the noise budget at BUDGET_DBFS (SNDR
                           with each term of the model alone on the ideal loop), run times

and writes model.json (parameters, SNDR against amplitude, the spectrum at the peak) in
SIGNOFF_DIR. Exits non-zero, printing no figure, when a characterisation or the model fails.
"""
import dataclasses
import json
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import characterise, params as mparams  # noqa: E402
from model.hiplet_model import Params, run  # noqa: E402
from model.sndr import SndrError, peak, sndr_db, sndr_runs, spectrum  # noqa: E402

N = 2 ** 18                     # the window's DC lobe ends at 15.6 Hz: the band starts within a bin of 20 Hz
TONE_BIN = 257                  # 1003.9 Hz, a prime number of periods in the record
COARSE_DBFS = (-60, -40, -20, -10)
GRID_DBFS = tuple(np.round(np.arange(-6.0, -0.99, 0.5), 2).tolist())
DRAWS = (1, 2, 3, 4, 5, 6)      # the noise draws (seeds) of every grid point and budget line
SEED = 1                        # the coarse sweep's draw
BUDGET_DBFS = -3.5              # the budget's amplitude: the grid's middle near every run's peak


def tone(amp_dbfs, n=N, k=TONE_BIN):
    return 10 ** (amp_dbfs / 20.0) * np.sin(2 * np.pi * k * np.arange(n) / n)


def budget_terms(p):
    """{name: parameters}: the ideal loop, each term of the model alone on it, and all."""
    ideal = Params()
    return {
        "ideal loop (quantisation)": ideal,
        "+ kT/C of Cs1 and Cs2": dataclasses.replace(ideal, temp_k=p.temp_k, cs1_f=p.cs1_f,
                                                      cs2_f=p.cs2_f),
        "+ OTA1 thermal": dataclasses.replace(ideal, ota1_thermal_v=p.ota1_thermal_v),
        "+ OTA1 flicker": dataclasses.replace(ideal, ota1_flicker_v=p.ota1_flicker_v),
        "+ finite gain, offsets, ranges, INT2's ratios": dataclasses.replace(
            ideal, e1_u=p.e1_u, e1_v=p.e1_v, e2_u=p.e2_u, e2_v=p.e2_v, c1_hold=p.c1_hold,
            c1_int=p.c1_int, c2_hold=p.c2_hold, c2_int=p.c2_int, u1_range=p.u1_range,
            u2_range=p.u2_range, vos_comp_v=p.vos_comp_v, a1=p.a1, a2=p.a2, b2=p.b2),
        "+ settling": dataclasses.replace(ideal, slew_rate=p.slew_rate, tau=p.tau, t_p2=p.t_p2),
        "all": p,
    }


def sweep(p, coarse=COARSE_DBFS, grid=GRID_DBFS, draws=DRAWS, budget_at=BUDGET_DBFS):
    """(points, budget, bits of the grid's peak with seed draws[0]) of the model with parameters
    p, every record in one pass: points [(set amplitude, measured amplitude, SNDR, draws)] of the
    coarse sweep (one draw) and the grid (draws), budget {name: SNDR at budget_at over draws}."""
    terms = budget_terms(p)
    records = [(a, p, SEED, "coarse") for a in coarse]
    records += [(a, p, k, "grid") for a in grid for k in draws]
    records += [(budget_at, q, k, name) for name, q in terms.items() for k in draws]
    bits = run([tone(a) for a, _, _, _ in records], [q for _, q, _, _ in records],
               [k for _, _, k, _ in records])
    def of(kind, amp):
        return [b for b, (a, _, _, r) in zip(bits, records) if r == kind and a == amp]
    points = []
    for a in coarse:
        s, am = sndr_db(of("coarse", a)[0])
        points.append((a, float(am), float(s), 1))
    for a in grid:
        s, am = sndr_runs(of("grid", a))
        points.append((a, float(am), float(s), len(draws)))
    budget = {name: float(sndr_runs(of(name, budget_at))[0]) for name in terms}
    best_amp, _ = peak([(a, s) for a, _, s, d in points if a in grid])
    if best_amp in (grid[0], grid[-1]):
        raise SndrError(f"the peak lies on the grid's end ({best_amp} dBFS): it may lie beyond it")
    return points, budget, of("grid", best_amp)[0]


def main():
    t_start = time.time()
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        characterise.check_header(Path(header).read_text(), os.environ["SIGNOFF_PROCESS"], temp_c,
                                  os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError, OSError) as e:
        print(f"ERROR: the bench's environment is incomplete: {e}")
        return 1
    except characterise.CharError as e:
        print(f"ERROR: {e}")
        return 1
    try:
        c, times = characterise.characterise(header, netlist, run_dir / "char", temp_c)
    except characterise.CharError as e:
        print(f"ERROR: characterisation: {e}")
        return 1
    t_char = time.time() - t_start
    p = mparams.to_params(c)
    t0 = time.time()
    try:
        points, terms, peak_bits = sweep(p)
        best_amp, best = peak([(a, s) for a, _, s, draws in points if a in GRID_DBFS])
        measured = {a: am for a, am, _, _ in points if a in GRID_DBFS}[best_amp]
        f, pw = spectrum(2.0 * peak_bits - 1.0)
    except (SndrError, ValueError) as e:
        print(f"ERROR: model: {e}")
        return 1
    t_model = time.time() - t0
    for a, am, s, draws in points:
        print(f"info sndr at {a} dBFS (measured {am:.2f} dBFS): {s:.2f} dB, {draws} noise draw(s)")
    for name, s in terms.items():
        print(f"info budget at {BUDGET_DBFS} dBFS, {len(DRAWS)} noise draws: {name}: {s:.2f} dB")
    print(f"info run time: integrators' deck {times['int_s']:.1f} s, comparator's deck "
          f"{times['comp_s']:.1f} s, model {t_model:.1f} s, in all {time.time() - t_start:.1f} s")
    for name in ("1", "2"):
        grid, err = np.array(c[f"e{name}_u"]), np.array(c[f"e{name}_v"])
        at = np.round(np.arange(-1.0, 1.0 + 1e-9, 0.25), 2)
        at = at[np.abs(at) <= grid[-1] + 1e-9]
        table = ", ".join(f"{u:+.2f} V: {np.interp(u, grid, err) * 1e6:.1f}" for u in at)
        print(f"info OTA{name} virtual-ground error e(u) in uV: {table}")
    for line in mparams.lines(c):
        print(line)
    print(f"sndr_peak_amp_dbfs = {measured:.3f}")
    print(f"sndr_peak_db = {best:.3f}")
    keep = f <= 100e3
    record = {
        "corner": os.environ.get("SIGNOFF_CORNER"), "temp_c": temp_c,
        "vdd": os.environ.get("SIGNOFF_VDD"), "seed": os.environ.get("SIGNOFF_SEED"),
        "parameters": {k: v for k, v in c.items()},
        "sndr_vs_amplitude": [{"set_dbfs": a, "dbfs": am, "sndr_db": s, "draws": d}
                              for a, am, s, d in points],
        "peak": {"set_dbfs": best_amp, "dbfs": measured, "sndr_db": best},
        "budget_db": terms, "budget_dbfs": BUDGET_DBFS, "draws": list(DRAWS),
        "spectrum_at_peak": {"n": N, "tone_bin": TONE_BIN, "f_hz": f[keep].round(3).tolist(),
                             "db": (10 * np.log10(pw[keep] + 1e-30)).round(2).tolist()},
        "run_time_s": {"characterisation": t_char, "model": t_model, **times},
    }
    (run_dir / "model.json").write_text(json.dumps(record))
    return 0


if __name__ == "__main__":
    sys.exit(main())
