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


class _Tables:
    """For K records at once, each with its own virtual-ground error e(u) and capacitor ratios:
    hold(u) = c_hold e(u), and corr(r) = c_int e(u) at the u that solves u - c_int e(u) = r, both
    by linear interpolation on one uniform grid, held at their end values outside it. The
    solution is tabulated once (r = u - c_int e(u) on the grid, rising since c_int |de/du| is
    about 1e-3), so that a cycle takes u = r + corr(r). An empty table is e = 0 (infinite gain,
    no offset)."""

    def __init__(self, grids, values, c_hold, c_int):
        given = [(np.asarray(g, float), np.asarray(v, float)) for g, v in zip(grids, values) if len(g)]
        self.empty = not given
        if self.empty:
            return
        for g, v in given:
            if len(g) != len(v) or len(g) < 2:
                raise ValueError("an error table needs equal grids of two points or more")
            du = np.diff(g)
            if np.any(du <= 0) or np.max(np.abs(du - du.mean())) > 1e-9 * max(1.0, abs(du.mean())):
                raise ValueError("an error table's grid must be uniform and rising")
        lo = min(g[0] for g, _ in given)
        hi = max(g[-1] for g, _ in given)
        step = min((g[-1] - g[0]) / (len(g) - 1) for g, _ in given)
        grid = np.linspace(lo, hi, int(round((hi - lo) / step)) + 1)
        hold, corr = [], []
        for g, v, ch, ci in zip(grids, values, c_hold, c_int):
            e = np.interp(grid, g, v) if len(g) else np.zeros(len(grid))
            hold.append(ch * e)
            corr.append(np.interp(grid, grid - ci * e, ci * e))
        self.u0, self.inv = grid[0], (len(grid) - 1) / (grid[-1] - grid[0])
        self.top = len(grid) - 1 - 1e-9
        self.offset = np.arange(len(hold)) * len(grid)
        self.hold_v, self.hold_d = self._flat(hold)
        self.corr_v, self.corr_d = self._flat(corr)

    @staticmethod
    def _flat(rows):
        v = np.array(rows)
        d = np.diff(v, axis=1, append=v[:, -1:])
        return v.ravel(), d.ravel()

    def _at(self, values, slopes, u):
        k = np.minimum(np.maximum((u - self.u0) * self.inv, 0.0), self.top)
        i = k.astype(np.intp)
        j = self.offset + i
        return values.take(j) + (k - i) * slopes.take(j)

    def hold(self, u):
        return 0.0 if self.empty else self._at(self.hold_v, self.hold_d, u)

    def corr(self, r):
        return 0.0 if self.empty else self._at(self.corr_v, self.corr_d, r)


def _settle(step, slew, knee, inv_tau, t):
    """The part of a step that the output covers in time t: it slews at slew until it is knee =
    slew*tau from its target, then settles linearly with tau (inv_tau = 1/tau; tau = 0: slewing
    alone, knee 0). The time left for the linear part is t less the slewing's (size - knee)/slew;
    none left, the output has slewed all the time."""
    size = np.abs(step)
    t_lin = t - np.maximum(size - knee, 0.0) / slew
    covered = np.where(t_lin > 0.0, size - np.minimum(size, knee) * np.exp(-t_lin * inv_tau), slew * t)
    return np.sign(step) * covered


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


class Integrators:
    """One clock cycle of the two integrators for K records at once (arrays of K, one element a
    record), each record with its own parameters:

        y     = +1 if u2 >= vos_comp else -1
        INT1: r1 = u1 + a1 (x - y FS) - c1_hold e1(u1);  u1' solves u1' - c1_int e1(u1') = r1;
              then the settling in P2 and the output range
        INT2: r2 = u2 + a2 (u1 + n2) - b2 y FS - c2_hold e2(u2);  u2' solves
              u2' - c2_int e2(u2') = r2; then the output range
    """

    def __init__(self, params):
        params = list(params)

        def col(name):
            return np.array([getattr(p, name) for p in params], dtype=float)
        self.fs, self.a1, self.a2, self.b2 = col("fs_v"), col("a1"), col("a2"), col("b2")
        self.r1, self.r2, self.vcomp = col("u1_range"), col("u2_range"), col("vos_comp_v")
        self.slew, tau, self.t_p2 = col("slew_rate"), col("tau"), col("t_p2")
        self.ideal_settling = bool(np.all((tau <= 0.0) & np.isinf(self.slew)))
        with np.errstate(divide="ignore"):
            self.knee = np.where(tau > 0.0, self.slew * np.maximum(tau, 1e-300), 0.0)
            self.inv_tau = np.where(tau > 0.0, 1.0 / tau, np.inf)
        self.e1 = _Tables([p.e1_u for p in params], [p.e1_v for p in params],
                          col("c1_hold"), col("c1_int"))
        self.e2 = _Tables([p.e2_u for p in params], [p.e2_v for p in params],
                          col("c2_hold"), col("c2_int"))

    def bit(self, u2):
        return np.where(u2 >= self.vcomp, 1.0, -1.0)

    def cycle(self, u1, u2, xv, y, u1_in=0.0):
        """The next (u1, u2) in volts from the state (u1, u2), the input xv (V), the bit y (+-1)
        and INT2's input noise u1_in (V)."""
        # INT1: charge of the sample, finite gain, settling, range
        r1 = u1 + self.a1 * (xv - y * self.fs) - self.e1.hold(u1)
        target = r1 + self.e1.corr(r1)
        if not self.ideal_settling:
            target = u1 + _settle(target - u1, self.slew, self.knee, self.inv_tau, self.t_p2)
        u1_next = np.minimum(np.maximum(target, -self.r1), self.r1)
        # INT2 samples u1[n] (held through P1) and the DAC charge -b2 y
        r2 = u2 + self.a2 * (u1 + u1_in) - self.b2 * y * self.fs - self.e2.hold(u2)
        u2_next = np.minimum(np.maximum(r2 + self.e2.corr(r2), -self.r2), self.r2)
        return u1_next, u2_next


def run(xs, params, seeds, u0=(0.0, 0.0)):
    """Bitstreams (int8 array of K rows; 1 for y = +1) of K records at once: record k has input
    xs[k] (units of FS, one value a cycle, all records of one length), parameters params[k] and
    its noise drawn from default_rng(seeds[k]); all start from u0 = (u1, u2) in units of FS.
    u2 exactly at the threshold decides y = +1."""
    xs = np.asarray(xs, dtype=float)
    params, seeds = list(params), list(seeds)
    if xs.ndim != 2 or not np.all(np.isfinite(xs)):
        raise ValueError("x must be one-dimensional arrays of finite values, of one length")
    if not (len(xs) == len(params) == len(seeds)) or len(xs) == 0:
        raise ValueError("one parameter set and one seed for each record")
    k_rec, n = xs.shape
    loop = Integrators(params)
    xv = np.empty((n, k_rec))
    u1_in = np.empty((n, k_rec))
    for k, (p, seed) in enumerate(zip(params, seeds)):
        x_noise, u1_noise = input_noise(n, p, np.random.default_rng(seed))
        xv[:, k] = xs[k] * p.fs_v + x_noise         # the input in volts, noise included
        u1_in[:, k] = u1_noise
    u1 = u0[0] * loop.fs                            # the state in volts
    u2 = u0[1] * loop.fs
    bits = np.empty((n, k_rec), dtype=np.int8)
    for i in range(n):
        y = loop.bit(u2)
        bits[i] = y > 0
        u1, u2 = loop.cycle(u1, u2, xv[i], y, u1_in[i])
    return np.ascontiguousarray(bits.T)


def modulate(x, params=None, seed=1, u0=(0.0, 0.0)):
    """The bitstream (int8, 1 for y = +1, 0 for y = -1) for the input x (units of FS, one value per
    cycle), from the state u0 = (u1, u2) in units of FS, with params (default: the ideal loop).
    Noise is drawn from default_rng(seed). One record of run."""
    x = np.asarray(x, dtype=float)
    if x.ndim != 1:
        raise ValueError("x must be a one-dimensional array of finite values")
    return run([x], [Params() if params is None else params], [seed], u0)[0]


def track(x, y, params, u0):
    """The integrators' states (u1, u2 in volts, arrays of len(y) + 1: before each cycle and after
    the last) for the input x (FS) and bits y (+-1) given from elsewhere, from u0 = (u1, u2) in
    volts, without noise: the model's equations driven by another loop's bits."""
    y = np.asarray(y, dtype=float)
    if y.ndim != 1 or not np.all(np.abs(y) == 1.0):
        raise ValueError("y must be a one-dimensional array of +1 and -1")
    loop = Integrators([params])
    xv = float(x) * params.fs_v
    u1, u2 = np.empty(len(y) + 1), np.empty(len(y) + 1)
    u1[0], u2[0] = u0
    for k, yk in enumerate(y.tolist()):
        a, b = loop.cycle(np.array([u1[k]]), np.array([u2[k]]), xv, yk)
        u1[k + 1], u2[k + 1] = a[0], b[0]
    return u1, u2


def step(params, u1, u2, x, y):
    """One cycle of the model's integrators without noise from the states (u1, u2) in volts, with
    the input x (FS) and the bits y (+-1): the next (u1, u2) in volts. u1, u2 and y are arrays of
    one length (each element a state of its own, all with the same parameters)."""
    u1, u2, y = (np.asarray(v, dtype=float) for v in (u1, u2, y))
    return Integrators([params]).cycle(u1, u2, float(x) * params.fs_v, y)
