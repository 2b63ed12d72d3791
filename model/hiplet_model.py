"""Hiplet modulator model: placeholder holding the ideal second-order loop only (no errors,
no noise), with the interface of the full model, so that the decimator's bench can draw a
known bitstream from it.

    y[n]    = +1 if u2[n] >= 0 else -1          (bit 1 for +1)
    u1[n+1] = u1[n] + a1 (x[n] - y[n])
    u2[n+1] = u2[n] + a2 u1[n] - b2 y[n]
with a1 = 0.25, a2 = 0.25, b2 = 0.125, x in units of full scale.
"""
from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Params:
    a1: float = 0.25
    a2: float = 0.25
    b2: float = 0.125


def modulate(x, p=Params(), seed=1):
    """Bits (int8 0/1) of the loop for the input x (units of FS); seed is unused (no noise)."""
    u1 = u2 = 0.0
    bits = np.empty(len(x), dtype=np.int8)
    for n, xn in enumerate(np.asarray(x, dtype=float)):
        y = 1.0 if u2 >= 0 else -1.0
        bits[n] = 1 if y > 0 else 0
        u1, u2 = u1 + p.a1 * (xn - y), u2 + p.a2 * u1 - p.b2 * y
    return bits
