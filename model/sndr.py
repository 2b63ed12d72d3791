"""SNDR of a bitstream in the signal band (20 Hz to 4 kHz at fs = 1.024 MHz).

    y[n] = 2 bit[n] - 1                          (+-1: full scale)
    Y[k] = FFT(w[n] y[n])                        w: 4-term Blackman-Harris window
    P[k] = 2 |Y[k]|^2 / (N sum(w^2))             one-sided power: a sine of amplitude A sums to A^2/2
    signal = sum of P over the tone's main lobe (peak bin +-4)
    noise and distortion = sum of P over the band's other bins, f_lo <= k df <= f_hi,
                           less the window's DC lobe (k <= 4), which must end below f_lo
    SNDR = 10 log10(signal / (noise and distortion))
    over several runs of one tone (other noise draws): the signal and noise powers each summed

A tone placed on a bin (coherent) falls in 7 bins of this window; off a bin it leaks about -92 dB
at its worst sidelobe. The DC lobe holds bins up to 4 df, which the band starts above: a DC offset
of the bitstream does not count as noise. The band must start within one bin of 20 Hz: a record
whose DC lobe reaches past that (N under 2^18 at 1.024 MHz: 4 df is 78 Hz at 2^16, 31 Hz at
2^17) is refused, since it would leave out the noise between 20 Hz and the lobe's end (a fifth
of a 1/f noise's in-band power at 2^16). At N = 2^18 (df = 3.906 Hz) the band runs from bin 6,
23.4 Hz, to bin 1024, 4000 Hz.
"""
import numpy as np

F_CLK = 1.024e6
BAND = (20.0, 4000.0)
LOBE = 4                    # main-lobe half width of the window, bins
MIN_BAND_BINS = 16          # the band must hold this many bins above the DC lobe


class SndrError(ValueError):
    pass


def blackman_harris(n):
    """The 4-term Blackman-Harris window (periodic form, for spectra)."""
    k = 2.0 * np.pi * np.arange(n) / n
    return 0.35875 - 0.48829 * np.cos(k) + 0.14128 * np.cos(2 * k) - 0.01168 * np.cos(3 * k)


def band_bins(n, f_clk=F_CLK, band=BAND):
    """The FFT bins (first, last) of the band, above the window's DC lobe; the first within one
    bin of the band's lower edge, or SndrError."""
    df = f_clk / n
    lo = max(int(np.ceil(band[0] / df - 1e-9)), LOBE + 1)
    hi = int(np.floor(band[1] / df + 1e-9))
    if lo * df > band[0] + df * (1 + 1e-9):
        raise SndrError(f"{n} samples are too few to start the band at {band[0]:g} Hz: the window's "
                        f"DC lobe ends at {LOBE * df:.1f} Hz, so the band would start at "
                        f"{lo * df:.1f} Hz, more than a bin ({df:.2f} Hz) above it")
    if hi - lo + 1 < MIN_BAND_BINS:
        raise SndrError(f"{n} samples are too few for the band: {max(hi - lo + 1, 0)} bins "
                        f"above the DC lobe, {MIN_BAND_BINS} needed")
    return lo, hi


def spectrum(v, f_clk=F_CLK):
    """(frequencies, one-sided power) of v with the window, a sine of amplitude A summing to A^2/2."""
    n = len(v)
    w = blackman_harris(n)
    y = np.fft.rfft(w * v)
    p = 2.0 * np.abs(y) ** 2 / (n * np.sum(w * w))
    p[0] /= 2.0
    return np.fft.rfftfreq(n, 1.0 / f_clk), p


def powers(v, f_clk=F_CLK, band=BAND):
    """(signal power, noise-and-distortion power, tone bin) of a real sequence v."""
    v = np.asarray(v, dtype=float)
    if v.ndim != 1 or len(v) == 0:
        raise SndrError("the sequence is empty or not one-dimensional")
    if not np.all(np.isfinite(v)):
        raise SndrError("the sequence holds NaN or infinite values")
    lo, hi = band_bins(len(v), f_clk, band)
    _, p = spectrum(v, f_clk)
    k0 = lo + int(np.argmax(p[lo:hi + 1]))
    sig = np.zeros(len(p), dtype=bool)
    sig[max(k0 - LOBE, 0):k0 + LOBE + 1] = True
    band_mask = np.zeros(len(p), dtype=bool)
    band_mask[lo:hi + 1] = True
    ps = float(np.sum(p[sig]))
    pn = float(np.sum(p[band_mask & ~sig]))
    if pn <= 0.0 or ps <= 0.0:
        raise SndrError("no noise or no signal in the band")
    return ps, pn, k0


def sndr_signal(v, f_clk=F_CLK, band=BAND):
    """(SNDR in dB, tone amplitude in dB of full scale, tone bin) of a real sequence v."""
    ps, pn, k0 = powers(v, f_clk, band)
    # the tone's amplitude A = sqrt(2 ps): 20 log10(A) = 10 log10(2 ps)
    return 10.0 * np.log10(ps / pn), 10.0 * np.log10(2.0 * ps), k0


def check_bits(bits):
    """The bitstream as an int8 array of 0 and 1; raises on an empty, garbled or non-1-D input."""
    b = np.asarray(bits)
    if b.ndim != 1 or b.size == 0:
        raise SndrError("the bitstream is empty or not one-dimensional")
    if b.dtype.kind == "f" and not np.all(np.isfinite(b)):
        raise SndrError("the bitstream holds NaN or infinite values")
    if b.dtype.kind not in "biuf" or not np.all((b == 0) | (b == 1)):
        raise SndrError("the bitstream holds values other than 0 and 1")
    return b.astype(np.int8)


def sndr_db(bits, f_clk=F_CLK, band=BAND):
    """(SNDR in dB, tone amplitude in dBFS) of a bitstream of 0 and 1 (1: y = +1)."""
    return sndr_runs([bits], f_clk, band)


def sndr_runs(runs, f_clk=F_CLK, band=BAND):
    """(SNDR in dB, tone amplitude in dBFS) of several bitstreams of one tone (other noise draws):
    their signal powers and their noise powers each summed, so the noise is an average over runs."""
    runs = list(runs)
    if not runs:
        raise SndrError("no bitstream")
    ps = pn = 0.0
    bins = set()
    for bits in runs:
        a, b, k0 = powers(2.0 * check_bits(bits) - 1.0, f_clk, band)
        ps, pn = ps + a, pn + b
        bins.add(k0)
    if len(bins) != 1:
        raise SndrError(f"the runs' tones fall in different bins {sorted(bins)}")
    return 10.0 * np.log10(ps / pn), 10.0 * np.log10(2.0 * ps / len(runs))


def peak(points):
    """(amplitude, SNDR) of the highest SNDR among (amplitude, SNDR) points; the first such point
    where two are equal."""
    points = list(points)
    if not points:
        raise SndrError("no points")
    for amp, value in points:
        if not np.isfinite(value):
            raise SndrError(f"SNDR {value} at {amp} dBFS")
    best = points[0]
    for pt in points[1:]:
        if pt[1] > best[1]:
            best = pt
    return best
