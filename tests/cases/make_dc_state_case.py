#!/usr/bin/env python3
"""Generates tests/cases/dc_state_ideal.raw, the canned waveform of tests/test_dc_post.py's
model_state tests (this script wrote it; run it again to remake it).

A dc run as the transistors would give it if they were the ideal loop, written from the ideal
equations here (not from the model's code):

    y[n]    = +1 if u2[n] >= 0 else -1
    u1[n+1] = u1[n] + a1 (x - y[n]) FS             a1 = 0.25
    u2[n+1] = u2[n] + a2 u1[n] - b2 y[n] FS        a2 = 0.25, b2 = 0.125

with x = 0.5, FS = 0.9 V, from (u1, u2) = (12, -20) mV at the release. The phases as the dc bench
has them at tt: P2 of cycle n from n T + 11 ns to (n + 1/2) T + 8 ns, P1 from (n + 1/2) T + 15 ns
to (n + 1) T + 8 ns (1 ns edges); int_rst falls at 13.5 T + 3 ns, valid rises at 17.5 T + 3 ns;
each integrator moves to its next state in the first 100 ns of P2 and holds it to the next P2;
y changes 5 ns after P1 rises and bs = y AND valid. A binary ngspice raw file of the vectors that
model/dc_post.py reads, with points at the edges only (linear between them).
"""
from pathlib import Path

import numpy as np

T = 976.5625e-9
FS, XIN, A1, A2, B2 = 0.9, 0.5, 0.25, 0.25, 0.125
U_REL = (0.012, -0.020)
RELEASE, VALID, CYCLES = 13.5 * T + 3e-9, 17.5 * T + 3e-9, 212
VDD = 1.8
NS = 1e-9


def states():
    """(u1, u2, y) before each cycle n = 14 ... CYCLES (the first P1 end after the release holds
    the release state)."""
    u1, u2 = [U_REL[0]], [U_REL[1]]
    ys = []
    for _ in range(14, CYCLES + 1):
        y = 1.0 if u2[-1] >= 0 else -1.0
        ys.append(y)
        u1.append(u1[-1] + A1 * (XIN - y) * FS)
        u2.append(u2[-1] + A2 * u1[-2] - B2 * y * FS)
    return np.array(u1), np.array(u2), np.array(ys)


def main(path=Path(__file__).with_name("dc_state_ideal.raw")):
    u1s, u2s, ys = states()

    def state(n):                    # the state held in P1 of cycle n (n >= 13: the release's)
        return (u1s[max(n - 13, 0)], u2s[max(n - 13, 0)], ys[max(n - 13, 0)])

    pts = []                         # (time, p1, u1, u2, y)
    for n in range(CYCLES):
        u1a, u2a, ya = state(n - 1)
        u1b, u2b, yb = state(n)
        p2s, p1s, p1e = n * T + 11 * NS, (n + 0.5) * T + 15 * NS, (n + 1) * T + 8 * NS
        pts += [(p2s, 0, u1a, u2a, ya), (p2s + 100 * NS, 0, u1b, u2b, ya),
                (p1s - 0.5 * NS, 0, u1b, u2b, ya), (p1s + 0.5 * NS, VDD, u1b, u2b, ya),
                (p1s + 4.5 * NS, VDD, u1b, u2b, ya), (p1s + 5.5 * NS, VDD, u1b, u2b, yb),
                (p1e - 0.5 * NS, VDD, u1b, u2b, yb), (p1e + 0.5 * NS, 0, u1b, u2b, yb)]
    pts = [(0.0, 0, U_REL[0], U_REL[1], 1.0)] + pts
    t, p1, u1, u2, y = (np.array(c) for c in zip(*pts))
    rst = np.where((t > 2e-6) & (t < RELEASE), VDD, 0.0)
    valid = np.where(t > VALID, VDD, 0.0)
    yv = np.where(y > 0, VDD, 0.0)
    vectors = {"time": t, "v(vdd)": np.full_like(t, VDD), "v(valid)": valid,
               "v(bs)": np.where(valid > 0, yv, 0.0), "v(xdut.rst)": rst,
               "v(xdut.u1p)": 0.75 + u1 / 2, "v(xdut.u1n)": 0.75 - u1 / 2,
               "v(xdut.u2p)": 0.75 + u2 / 2, "v(xdut.u2n)": 0.75 - u2 / 2,
               "v(xdut.p1)": p1, "v(xdut.y)": yv}
    # the edges of rst and valid fall between points: add points a picosecond either side
    extra = np.concatenate([[RELEASE - 1e-12, RELEASE + 1e-12, VALID - 1e-12, VALID + 1e-12]])
    tt = np.union1d(t, extra)
    out = {}
    for name, v in vectors.items():
        if name in ("v(xdut.rst)", "v(valid)", "v(bs)"):
            continue
        out[name] = np.interp(tt, t, v)
    out["time"] = tt
    out["v(xdut.rst)"] = np.where((tt > 2e-6) & (tt < RELEASE), VDD, 0.0)
    out["v(valid)"] = np.where(tt > VALID, VDD, 0.0)
    out["v(bs)"] = np.where(tt > VALID, out["v(xdut.y)"], 0.0)
    names = ["time"] + [k for k in vectors if k != "time"]
    head = ["Title: canned dc run for model_state (tests/cases/make_dc_state_case.py)",
            "Date: generated", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(tt)}", "Variables:"]
    head += [f"\t{i}\t{k}\t{'time' if k == 'time' else 'voltage'}" for i, k in enumerate(names)]
    data = np.column_stack([out[k] for k in names]).astype("<f8").tobytes()
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + data)
    counted = ys[4:4 + 192]
    print(f"wrote {path} ({len(tt)} points); ones in the 192 counted cycles: {int(np.sum(counted > 0))}")


if __name__ == "__main__":
    main()
