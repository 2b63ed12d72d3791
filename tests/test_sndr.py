"""Tests of model/sndr.py, the model's SNDR measurement, on signals with known answers."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import sndr  # noqa: E402

FS = 1.024e6
N = 2 ** 17                     # df = 7.8125 Hz
# counted bins of the band for N = 2^17: 20 Hz is bin 2.56, under the window's DC lobe (bins 0 to
# 4), so the band runs from bin 5 to bin 512 (4000 Hz), less the tone's 9 bins
COUNTED = 512 - 5 + 1 - 9


def sine_noise(amp, sigma, k, n=N, dc=0.0, seed=7):
    rng = np.random.default_rng(seed)
    t = np.arange(n)
    return dc + amp * np.sin(2 * np.pi * k * t / n + 0.3) + sigma * rng.standard_normal(n)


def expected_db(amp, sigma, n=N, counted=COUNTED):
    # white noise of variance sigma^2 puts 2 sigma^2 / N in each one-sided bin
    return 10 * np.log10((amp ** 2 / 2) / (2 * sigma ** 2 / n * counted))


@pytest.mark.parametrize("k", [134.0, 134.37])       # on a bin, and off a bin (leaks)
def test_known_sine_and_noise(k):
    amp, sigma = 0.5, 0.5 * 10 ** (-70 / 20) * np.sqrt(N / (4 * COUNTED))
    s, a, k0 = sndr.sndr_signal(sine_noise(amp, sigma, k))
    assert s == pytest.approx(expected_db(amp, sigma), abs=0.6)
    assert expected_db(amp, sigma) == pytest.approx(70.0, abs=0.01)
    assert a == pytest.approx(20 * np.log10(amp), abs=0.05)
    assert k0 == round(k)


def test_noise_factor_two_moves_three_db():
    amp, sigma = 0.5, 1e-4
    s1, _, _ = sndr.sndr_signal(sine_noise(amp, sigma, 134))
    s2, _, _ = sndr.sndr_signal(sine_noise(amp, sigma * np.sqrt(2), 134))
    assert s1 - s2 == pytest.approx(3.01, abs=0.6)


@pytest.mark.parametrize("window", ["rect", "hann"])
def test_other_window_misses(monkeypatch, window):
    # a tone off a bin: with a rectangular or a Hann window the leakage, not the noise, sets the
    # figure, and the known answer above is missed by more than its tolerance
    amp, sigma = 0.5, 0.5 * 10 ** (-70 / 20) * np.sqrt(N / (4 * COUNTED))
    other = {"rect": lambda n: np.ones(n),
             "hann": lambda n: 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(n) / n)}[window]
    monkeypatch.setattr(sndr, "blackman_harris", other)
    s, _, _ = sndr.sndr_signal(sine_noise(amp, sigma, 134.37))
    assert abs(s - expected_db(amp, sigma)) > 1.0


@pytest.mark.parametrize("band", [(20.0, 2000.0), (20.0, 8000.0)])
def test_wrong_band_edge_misses(band):
    amp, sigma = 0.5, 1e-4
    s, _, _ = sndr.sndr_signal(sine_noise(amp, sigma, 134), band=band)
    assert abs(s - expected_db(amp, sigma)) > 2.0


def test_dc_is_not_noise():
    amp, sigma = 0.5, 1e-4
    s0, _, _ = sndr.sndr_signal(sine_noise(amp, sigma, 134))
    s1, _, _ = sndr.sndr_signal(sine_noise(amp, sigma, 134, dc=0.2))
    assert s1 == pytest.approx(s0, abs=0.05)


def test_bins_of_the_band():
    assert sndr.band_bins(N) == (5, 512)
    assert sndr.band_bins(2 ** 16) == (5, 256)


def test_runs_average_their_noise():
    amp, sigma = 0.5, 1e-4
    a = 2 * (sine_noise(amp, sigma, 134, seed=1) > 0) - 1
    runs = [sine_noise(amp, sigma, 134, seed=s) for s in (1, 2)]
    ps = [sndr.powers(r) for r in runs]
    bits = [(r > 0).astype(np.int8) for r in runs]
    pb = [sndr.powers(2.0 * b - 1) for b in bits]
    s, _ = sndr.sndr_runs(bits)
    assert s == pytest.approx(10 * np.log10((pb[0][0] + pb[1][0]) / (pb[0][1] + pb[1][1])), abs=1e-9)
    assert len(a) == N and ps[0][2] == 134


def test_runs_in_other_bins_fail():
    b1 = (sine_noise(0.5, 1e-3, 134) > 0).astype(np.int8)
    b2 = (sine_noise(0.5, 1e-3, 150) > 0).astype(np.int8)
    with pytest.raises(sndr.SndrError):
        sndr.sndr_runs([b1, b2])


def bitstream(n=2 ** 16):
    return (sine_noise(0.5, 0.3, 67, n=n) > 0).astype(np.int8)


def test_bitstream_gives_a_figure():
    s, a = sndr.sndr_db(bitstream())
    assert np.isfinite(s) and np.isfinite(a)


@pytest.mark.parametrize("bad", [
    np.array([], dtype=np.int8),                        # empty
    bitstream()[:4000],                                 # too short for the band
    np.where(bitstream() == 1, 2, 0),                   # values other than 0 and 1
    np.where(bitstream() == 1, 1, -1),                  # +-1 in place of 0/1
    np.concatenate([bitstream()[:-1].astype(float), [np.nan]]),   # a NaN
    np.stack([bitstream(), bitstream()]),               # not one-dimensional
    np.array(["0", "1"] * 32768),                       # text
])
def test_bad_bitstream_raises(bad):
    with pytest.raises(sndr.SndrError):
        sndr.sndr_db(bad)


def test_empty_runs_raise():
    with pytest.raises(sndr.SndrError):
        sndr.sndr_runs([])


@pytest.mark.parametrize("order", [1, -1])
def test_peak_either_order(order):
    points = [(-6, 78.2), (-4, 79.1), (-3, 78.9)][::order]
    assert sndr.peak(points) == (-4, 79.1)


def test_peak_of_two_unequal_both_orders():
    assert sndr.peak([(-5, 70.0), (-4, 71.0)]) == (-4, 71.0)
    assert sndr.peak([(-4, 71.0), (-5, 70.0)]) == (-4, 71.0)


@pytest.mark.parametrize("points", [[], [(-4, float("nan")), (-3, 70.0)], [(-3, 70.0), (-4, float("inf"))]])
def test_peak_bad_points_raise(points):
    with pytest.raises(sndr.SndrError):
        sndr.peak(points)
