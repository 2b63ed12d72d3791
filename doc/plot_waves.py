#!/usr/bin/env python3
"""Plot the whole-modulator waveforms of one dc-bench run (doc/waves_tt.png).

Usage: plot_waves.py RUN/modulator.raw OUT.png
Reads the ngspice binary raw file that benches/modulator_dc.inc writes and draws: the wake-up
(en, bias_ok, clk_en, int_rst, valid), both integrators' differential outputs and common modes
with vcmo, and a zoom of four clock cycles after valid (phases, outputs, comparator, bs).
"""
import sys

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_raw(path):
    """{name: array} of a real ngspice binary raw file."""
    with open(path, "rb") as f:
        data = f.read()
    head_end = data.index(b"Binary:\n") + len(b"Binary:\n")
    lines = data[:head_end].decode("latin-1").splitlines()
    nvar = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
    npts = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
    i = lines.index("Variables:")
    names = [lines[i + 1 + k].split()[1] for k in range(nvar)]
    values = np.frombuffer(data[head_end:head_end + 8 * nvar * npts], dtype="<f8")
    if values.size != nvar * npts:
        raise ValueError(f"{path}: truncated raw file")
    values = values.reshape(npts, nvar)
    return {n.lower(): values[:, k] for k, n in enumerate(names)}


def main(raw, out):
    w = read_raw(raw)
    t = w["time"] * 1e6
    g = lambda n: w[f"v(xdut.{n})"] if f"v(xdut.{n})" in w else w[f"xdut.{n}"]
    v = lambda n: w[f"v({n})"] if f"v({n})" in w else w[n]
    u1 = g("u1p") - g("u1n")
    u2 = g("u2p") - g("u2n")
    fig, ax = plt.subplots(4, 1, figsize=(9, 10))
    ax[0].plot(t, v("en"), label="en")
    ax[0].plot(t, g("bias_ok") + 0.02, label="bias_ok")
    ax[0].plot(t, g("clk_en") + 0.04, label="clk_en")
    ax[0].plot(t, g("rst") + 0.06, label="int_rst")
    ax[0].plot(t, v("valid") + 0.08, label="valid")
    ax[0].set_xlim(0, 30)
    ax[0].set_ylabel("V")
    ax[0].set_title("Wake-up (first 30 us)")
    ax[0].legend(loc="right", fontsize=7)
    ax[1].plot(t, u1, lw=0.5, label="u1 (INT1, diff)")
    ax[1].plot(t, u2, lw=0.5, label="u2 (INT2, diff)")
    ax[1].set_ylabel("V")
    ax[1].set_title("Integrator outputs, differential")
    ax[1].legend(loc="right", fontsize=7)
    ax[2].plot(t, (g("u1p") + g("u1n")) / 2, lw=0.5, label="u1 common mode")
    ax[2].plot(t, (g("u2p") + g("u2n")) / 2, lw=0.5, label="u2 common mode")
    ax[2].plot(t, g("vcmo"), lw=0.5, label="vcmo")
    ax[2].plot(t, g("vcmi"), lw=0.5, label="vcmi")
    ax[2].set_ylabel("V")
    ax[2].set_title("Common modes and references")
    ax[2].legend(loc="right", fontsize=7)
    tv = t[np.argmax(v("valid") > 0.5 * v("valid").max())]
    z = (t > tv + 10) & (t < tv + 10 + 4 * 0.9765625)
    ax[3].plot(t[z], g("p1")[z], label="p1")
    ax[3].plot(t[z], g("p2")[z] + 0.05, label="p2")
    ax[3].plot(t[z], g("y")[z] * 0.5 + 2.0, label="y (scaled)")
    ax[3].plot(t[z], v("bs")[z] * 0.5 + 3.0, label="bs (scaled)")
    ax[3].plot(t[z], u1[z] + 1.0, label="u1 + 1 V")
    ax[3].plot(t[z], u2[z] + 1.0, label="u2 + 1 V")
    ax[3].set_xlabel("time (us)")
    ax[3].set_title("Four cycles, 10 us after valid")
    ax[3].legend(loc="right", fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
