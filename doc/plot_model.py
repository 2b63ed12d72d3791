#!/usr/bin/env python3
"""Plot one model-bench run: SNDR against input amplitude, and the output spectrum at the peak.

Usage: plot_model.py RUN/model.json [OUT_DIR]
Reads the model.json that model/bench.py writes in its run folder and writes
OUT_DIR/sndr_vs_amplitude.png and OUT_DIR/spectrum_peak.png (OUT_DIR defaults to doc/). The
titles name the run's corner, supply, temperature and sample from the file.
"""
import json
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def label(rec):
    seed = rec.get("seed")
    sample = f"mismatch sample {seed}" if seed else "no mismatch"
    return f"model, {rec.get('corner')} {rec.get('vdd')} V {rec.get('temp_c'):g} C, {sample}"


def main(path, out_dir="doc"):
    rec = json.loads(Path(path).read_text())
    out = Path(out_dir)
    pts = rec["sndr_vs_amplitude"]
    peak = rec["peak"]
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    # the coarse sweep (one noise draw a point) and the grid around the peak (its draws averaged)
    for draws, style, name in ((1, "o-", "one draw"), (None, "^-", "grid, draws averaged")):
        sel = sorted((p for p in pts if (p["draws"] == 1) == (draws == 1)), key=lambda p: p["dbfs"])
        if sel:
            n = sel[0]["draws"]
            ax.plot([p["dbfs"] for p in sel], [p["sndr_db"] for p in sel], style, ms=4,
                    label=name if draws == 1 else f"grid, {n} draws averaged")
    ax.plot([peak["dbfs"]], [peak["sndr_db"]], "rs", ms=6,
            label=f"peak {peak['sndr_db']:.1f} dB at {peak['dbfs']:.1f} dBFS")
    ax.axhline(78, color="gray", ls="--", lw=0.8, label="row sndr_peak, 78 dB")
    ax.axhline(80, color="gray", ls=":", lw=0.8, label="row sndr_peak_margin, 80 dB")
    ax.set_xlabel("input amplitude (dBFS, FS = 0.9 V differential)")
    ax.set_ylabel("SNDR, 20 Hz to 4 kHz (dB)")
    ax.set_title(label(rec), fontsize=9)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=8, loc="upper left")
    fig.tight_layout()
    fig.savefig(out / "sndr_vs_amplitude.png")
    spec = rec["spectrum_at_peak"]
    f = np.array(spec["f_hz"])
    db = np.array(spec["db"])
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    ax.semilogx(f[1:], db[1:], lw=0.5)
    ax.axvspan(20, 4000, color="green", alpha=0.08, label="signal band")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("power per bin (dB; a full-scale sine: -3 dB)")
    ax.set_title(f"{label(rec)}\n{spec['n']} samples, Blackman-Harris, "
                 f"tone {peak['dbfs']:.1f} dBFS", fontsize=9)
    ax.set_ylim(-170, 5)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=8, loc="lower right")
    fig.tight_layout()
    fig.savefig(out / "spectrum_peak.png")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    main(*sys.argv[1:])
