"""Behavioural model of the Hiplet modulator: the second-order loop with the circuit's errors and noise.

The loop, with x and y in units of full scale (FS = VREFP - VREFN = 0.9 V differential), each
integrator delaying:

    u1[n+1] = u1[n] + a1*(x[n] - y[n])          a1 = b1 = Cs1/Ci1 = 0.25
    u2[n+1] = u2[n] + a2*u1[n] - b2*y[n]        a2 = 0.25, b2 = 0.125
    y[n]    = +1 if u2[n] >= vos_comp else -1

and the circuit's departures from it, each a parameter taken from block runs (model/characterise.py):

- Finite OTA gain, against output level. At the end of each phase the OTA holds its summing
  nodes at the virtual-ground error e(u) = v(sp) - v(sn), a function of its output u (offset
  included: e(0) is the OTA's input offset). Charge conservation on the summing node from the end
  of P1 to the end of P2, with Ci the integrating capacitor, Cp the summing node's own capacitance
  and Ct the parasitic of the sampling capacitor's top plate, gives

      u[n+1] - c_int*e(u[n+1]) = u[n] + a1*(x[n] - y[n]) - c_hold*e(u[n])
      c_hold = (Ci + Cp)/Ci,    c_int = (Ci + Cp + Cs + Ct)/Ci

  (the integrator's leak and gain error, its offset and its distortion), solved by a few
  fixed-point steps since c*e is thousands of times smaller than u.
- Incomplete settling in P2: the output slews at slew_rate until it is slew_rate*tau from its
  target, then settles linearly with time constant tau, for t_p2 seconds.
- Output range: each output is held within its range.
- Noise, referred to the input x (seeded): kT/C of Cs1, 4kT/Cs1 per sample (differential, both
  phases); kT/C of Cs2 (4kT/Cs2) at INT2's input; OTA1's thermal noise, white, from its in-band
  rms (per-sample variance = in-band variance * OSR); OTA1's flicker noise, 1/f, scaled to its
  in-band rms in 20 Hz to 4 kHz.
- Comparator offset: the threshold on u2.

Params() is the ideal loop: no noise, no errors.
"""
import math
from dataclasses import dataclass

import numpy as np

K_BOLTZMANN = 1.380649e-23
FS_V = 0.9                      # full scale, V differential (VREFP - VREFN)
F_CLK = 1.024e6                 # sampling rate, Hz
OSR = 128
BAND = (20.0, 4000.0)           # signal band, Hz


@dataclass
class Params:
    """Parameters of the model; voltages in volts (differential), times in seconds."""
    fs_v: float = FS_V
    a1: float = 0.25                    # Cs1/Ci1 (x and y share Cs1: b1 = a1)
    a2: float = 0.25                    # Cs2/Ci2
    b2: float = 0.125                   # Cd2/Ci2
    # virtual-ground error of each OTA against its output (V against V) on a uniform grid of u;
    # empty: infinite gain, no offset
    e1_u: tuple = ()
    e1_v: tuple = ()
    e2_u: tuple = ()
    e2_v: tuple = ()
    c1_hold: float = 1.0                # (Ci1 + Cp1)/Ci1
    c1_int: float = 1.25                # (Ci1 + Cp1 + Cs1 + Ct1)/Ci1
    c2_hold: float = 1.0
    c2_int: float = 1.375               # (Ci2 + Cs2 + Cd2)/Ci2
    # output ranges (V differential): each output is held within +-range
    u1_range: float = float("inf")
    u2_range: float = float("inf")
    # INT1's settling in P2: slew rate (V/s, differential), linear time constant (s), P2 time (s)
    slew_rate: float = float("inf")
    tau: float = 0.0
    t_p2: float = 0.5 / F_CLK
    # noise: temperature (K); Cs1, Cs2 (F, 0 = no kT/C); OTA1's in-band rms (V)
    temp_k: float = 300.0
    cs1_f: float = 0.0
    cs2_f: float = 0.0
    ota1_thermal_v: float = 0.0
    ota1_flicker_v: float = 0.0
    vos_comp_v: float = 0.0             # comparator offset, referred to u2 (V)


class _Table:
    """e(u) by linear interpolation on a uniform grid, held at its end values outside it."""

    def __init__(self, grid, values):
        self.empty = len(grid) == 0
        if self.empty:
            return
        if len(grid) != len(values) or len(grid) < 2:
            raise ValueError("an error table needs equal grids of two points or more")
        self.u0 = float(grid[0])
        self.du = (float(grid[-1]) - self.u0) / (len(grid) - 1)
        if self.du <= 0 or np.max(np.abs(np.diff(grid) - self.du)) > 1e-9 * max(1.0, abs(self.du)):
            raise ValueError("an error table's grid must be uniform and rising")
        self.v = [float(v) for v in values]
        self.last = len(self.v) - 1

    def __call__(self, u):
        if self.empty:
            return 0.0
        k = (u - self.u0) / self.du
        if k <= 0.0:
            return self.v[0]
        if k >= self.last:
            return self.v[self.last]
        i = int(k)
        return self.v[i] + (k - i) * (self.v[i + 1] - self.v[i])


def _solve(rhs, c_int, e):
    """u with u - c_int*e(u) = rhs. Fixed-point steps: each shrinks the error by c_int*|de/du|
    (about 1.4/A, under 1e-3), so two leave under 1e-6 of e."""
    u = rhs + c_int * e(rhs)
    return rhs + c_int * e(u)


def _settle(step, slew, tau, t):
    """The part of a step that the output covers in time t: slewing, then linear settling."""
    if tau <= 0.0:
        return step if abs(step) <= slew * t else math.copysign(slew * t, step)
    knee = slew * tau                       # the output slews until it is within this of its target
    size = abs(step)
    if size <= knee:
        return step * (1.0 - math.exp(-t / tau))
    t_slew = (size - knee) / slew
    if t_slew >= t:
        return math.copysign(slew * t, step)
    return math.copysign(size - knee * math.exp(-(t - t_slew) / tau), step)


def flicker(n, rms, rng, f_clk=F_CLK, band=BAND):
    """n samples of 1/f noise whose power in the band is rms**2 (V^2): the power of the bins whose
    frequencies lie in the band, as model/sndr.py counts them (at n = 2^18, 23.4 Hz to 4 kHz; the
    bins from 20 to 23.4 Hz hold 3 % of 1/f power in 20 Hz to 4 kHz). A record too short to resolve
    the band is cut from one of 2^14 samples."""
    if rms == 0.0:
        return np.zeros(n)
    m = max(n, 2 ** 14)
    spec = np.fft.rfft(rng.standard_normal(m))
    f = np.fft.rfftfreq(m, 1.0 / f_clk)
    spec[0] = 0.0
    spec[1:] /= np.sqrt(f[1:])
    v = np.fft.irfft(spec, m)
    inband = (f >= band[0]) & (f <= band[1])
    power = 2.0 * np.sum(np.abs(np.fft.rfft(v)[inband]) ** 2) / m ** 2
    return (v * (rms / np.sqrt(power)))[:n]


def input_noise(n, p, rng):
    """Noise referred to the input x (V) and to INT2's input (V), n samples each."""
    kt = K_BOLTZMANN * p.temp_k
    white = 0.0
    if p.cs1_f > 0:
        white += 4.0 * kt / p.cs1_f                 # kT/C of Cs1, both phases, differential
    white += p.ota1_thermal_v ** 2 * OSR            # in-band variance spread over 0 to fs/2
    x_noise = np.sqrt(white) * rng.standard_normal(n) + flicker(n, p.ota1_flicker_v, rng)
    u1_noise = np.zeros(n)
    if p.cs2_f > 0:
        u1_noise = np.sqrt(4.0 * kt / p.cs2_f) * rng.standard_normal(n)
    return x_noise, u1_noise


def integrators(p):
    """One clock cycle of the two integrators with parameters p: a function of the state (u1, u2),
    the input xv and the bit y (V, V, V, +-1) and INT2's input noise u1_in (V) that gives the next
    state (u1, u2) in volts. Used by modulate (the loop) and by track (bits from elsewhere)."""
    fs = p.fs_v
    e1 = _Table(p.e1_u, p.e1_v)
    e2 = _Table(p.e2_u, p.e2_v)
    a1, a2, b2 = p.a1, p.a2, p.b2
    c1h, c1i, c2h, c2i = p.c1_hold, p.c1_int, p.c2_hold, p.c2_int
    r1, r2 = p.u1_range, p.u2_range
    slew, tau, t_p2 = p.slew_rate, p.tau, p.t_p2
    ideal_settling = tau <= 0.0 and slew == float("inf")

    def cycle(u1, u2, xv, y, u1_in=0.0):
        # INT1: charge of the sample, finite gain, settling, range
        target = _solve(u1 + a1 * (xv - y * fs) - c1h * e1(u1), c1i, e1)
        u1_next = target if ideal_settling else u1 + _settle(target - u1, slew, tau, t_p2)
        u1_next = min(max(u1_next, -r1), r1)
        # INT2 samples u1[n] (held through P1) and the DAC charge -b2 y
        target2 = _solve(u2 + a2 * (u1 + u1_in) - b2 * y * fs - c2h * e2(u2), c2i, e2)
        return u1_next, min(max(target2, -r2), r2)
    return cycle


def modulate(x, params=None, seed=1, u0=(0.0, 0.0)):
    """The bitstream (int8, 1 for y = +1, 0 for y = -1) for the input x (units of FS, one value per
    cycle), from the state u0 = (u1, u2) in units of FS, with params (default: the ideal loop).
    Noise is drawn from default_rng(seed). u2 exactly at the threshold decides y = +1."""
    p = Params() if params is None else params
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or not np.all(np.isfinite(x)):
        raise ValueError("x must be a one-dimensional array of finite values")
    n = len(x)
    fs = p.fs_v
    rng = np.random.default_rng(seed)
    x_noise, u1_noise = input_noise(n, p, rng)
    xv = (x * fs + x_noise).tolist()                # the input in volts, noise included
    u1_in = u1_noise.tolist()
    cycle = integrators(p)
    vcomp = p.vos_comp_v
    u1, u2 = u0[0] * fs, u0[1] * fs                 # the state in volts
    bits = np.empty(n, dtype=np.int8)
    for k in range(n):
        y = 1.0 if u2 >= vcomp else -1.0
        bits[k] = 1 if y > 0 else 0
        u1, u2 = cycle(u1, u2, xv[k], y, u1_in[k])
    return bits


def track(x, y, params, u0):
    """The integrators' states (u1, u2 in volts, arrays of len(y) + 1: before each cycle and after
    the last) for the input x (FS) and bits y (+-1) given from elsewhere, from u0 = (u1, u2) in
    volts, without noise: the model's equations driven by another loop's bits."""
    y = np.asarray(y, dtype=float)
    if y.ndim != 1 or not np.all(np.abs(y) == 1.0):
        raise ValueError("y must be a one-dimensional array of +1 and -1")
    cycle = integrators(params)
    xv = float(x) * params.fs_v
    u1, u2 = np.empty(len(y) + 1), np.empty(len(y) + 1)
    u1[0], u2[0] = u0
    for k, yk in enumerate(y.tolist()):
        u1[k + 1], u2[k + 1] = cycle(u1[k], u2[k], xv, yk)
    return u1, u2
