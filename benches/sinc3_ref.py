#!/usr/bin/env python3
"""Reference words of the sinc3 decimator (rtl/hiplet_sinc3.sv), and the stimulus of its bench.

The decimator's arithmetic, written as a filter rather than as its registers:

    x[n]  = +1 for bit 1, -1 for bit 0, counted from n = 0 at the first sample with valid high,
            and 0 before it (the registers start at zero on every release)
    h     = coefficients of (1 + z^-1 + ... + z^-(R-1))^3, R = 128 (382 taps, sum 2^21)
    y[m]  = sum over k of h[k] x[n_m - k],   n_m = R (m + 1) - 1
    pcm   = min(max(floor((y + 2^5) / 2^6), -32768), 32767)     (16-bit, full scale 2^21)

Words m >= 2 are flagged (pcm_valid); the first at n = 383. The stream is cut into runs of
valid high; each run starts afresh.

    python3 benches/sinc3_ref.py OUTDIR      writes OUTDIR/sinc3_stim.txt (one line a clk cycle:
                                             valid bs) and OUTDIR/sinc3_expect.txt (one line a
                                             word: cycle pcm), and prints the word count
"""
import os
import sys

import numpy as np

R = 128
PCM_W = 16
SHIFT = 3 * 7 - (PCM_W - 1)  # 2^21 full scale to 2^15 counts
FIRST_WORD = 2  # words before this one hold a partial window


class StreamError(Exception):
    pass


def kernel(r=R):
    """sinc3 taps: the box of r ones convolved with itself three times."""
    box = np.ones(r, dtype=np.int64)
    return np.convolve(np.convolve(box, box), box)


def pcm_of(y):
    """16-bit word of a sinc3 output: rounded half up, saturated at full scale."""
    q = (int(y) + (1 << (SHIFT - 1))) >> SHIFT
    return max(-(1 << (PCM_W - 1)), min((1 << (PCM_W - 1)) - 1, q))


def run_outputs(bits):
    """Flagged sinc3 outputs (index in the run, y) of one run of valid-high samples."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.isin(bits, (0, 1)).all():
        raise StreamError("bits must be a 1-D sequence of 0 and 1")
    x = 2 * bits.astype(np.int64) - 1
    h = kernel()
    words = []
    m = FIRST_WORD
    while R * (m + 1) - 1 < len(x):
        n = R * (m + 1) - 1
        lo = max(0, n - len(h) + 1)
        y = int(np.dot(h[: n - lo + 1], x[lo : n + 1][::-1]))
        words.append((n, y))
        m += 1
    return words


def run_words(bits):
    """Flagged words (index in the run, pcm) of one run of valid-high samples."""
    return [(n, pcm_of(y)) for n, y in run_outputs(bits)]


def expected(valid, bs):
    """Every flagged word of a whole stream: (cycle, pcm), the cycle being the sample's."""
    valid = np.asarray(valid)
    bs = np.asarray(bs)
    if valid.shape != bs.shape or valid.ndim != 1:
        raise StreamError("valid and bs must be 1-D and of equal length")
    if not (np.isin(valid, (0, 1)).all() and np.isin(bs, (0, 1)).all()):
        raise StreamError("valid and bs must be 0 or 1")
    if (bs[valid == 0] != 0).any():
        raise StreamError("bs is high while valid is low (bs = y AND valid)")
    out = []
    n = 0
    while n < len(valid):
        if not valid[n]:
            n += 1
            continue
        start = n
        while n < len(valid) and valid[n]:
            n += 1
        out += [(start + i, w) for i, w in run_words(bs[start:n])]
    return out


def stimulus():
    """The bench's stream: model bitstreams, full scale both ways, and resets mid-stream."""
    sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
    from model.hiplet_model import Params, modulate

    fs = 1.024e6
    pieces = []  # (valid, bs) pieces

    def idle(n):
        pieces.append((np.zeros(n, np.int8), np.zeros(n, np.int8)))

    def run(bits):
        pieces.append((np.ones(len(bits), np.int8), np.asarray(bits, np.int8)))

    t = np.arange(16 * R)
    idle(37)
    run(modulate(0.5 * np.sin(2 * np.pi * 1000.0 * t / fs), Params(), seed=1))  # -6 dBFS, 1 kHz
    idle(77)  # valid low mid-stream (cut 0 samples into a word: at a word boundary)
    run(modulate(np.full(9 * R + 77, 0.5), Params(), seed=1))  # +0.5 FS, cut 77 into a word
    idle(3)
    run(modulate(np.full(7 * R, -0.7), Params(), seed=1))
    idle(1)  # one cycle low
    run(np.ones(6 * R, np.int8))  # all ones: +full scale, saturates at 32767
    idle(5)
    run(np.zeros(6 * R, np.int8))  # all zeros: -full scale, -32768
    idle(10)
    run(modulate(0.9 * np.sin(2 * np.pi * 3000.0 * t[: 10 * R] / fs), Params(), seed=1))
    idle(200)
    valid = np.concatenate([p[0] for p in pieces])
    bs = np.concatenate([p[1] for p in pieces])
    return valid, bs


def write(outdir):
    valid, bs = stimulus()
    words = expected(valid, bs)
    os.makedirs(outdir, exist_ok=True)
    with open(os.path.join(outdir, "sinc3_stim.txt"), "w") as f:
        f.writelines(f"{v} {b}\n" for v, b in zip(valid, bs))
    with open(os.path.join(outdir, "sinc3_expect.txt"), "w") as f:
        f.writelines(f"{c} {w}\n" for c, w in words)
    return len(valid), len(words)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    cycles, words = write(sys.argv[1])
    print(f"sinc3 stimulus: {cycles} cycles, {words} flagged words")
