"""Tests of model/sndr.py, the model's SNDR measurement, on signals with known answers."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import sndr  # noqa: E402

FS = 1.024e6
N = 2 ** 18                     # df = 3.90625 Hz
# counted bins of the band for N = 2^18: 20 Hz is bin 5.12, above the window's DC lobe (bins 0 to
# 4), so the band runs from bin 6 (23.4 Hz) to bin 1024 (4000 Hz), less the tone's 9 bins
COUNTED = 1024 - 6 + 1 - 9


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
    assert sndr.band_bins(N) == (6, 1024)
    assert sndr.band_bins(2 ** 19) == (11, 2048)


@pytest.mark.parametrize("n", [2 ** 16, 2 ** 17])
def test_record_whose_band_starts_late_fails(n):
    # the DC lobe ends at 78 Hz (2^16) or 31 Hz (2^17): the band would start more than a bin
    # above 20 Hz
    with pytest.raises(sndr.SndrError, match="more than a bin"):
        sndr.band_bins(n)
    with pytest.raises(sndr.SndrError):
        sndr.sndr_signal(sine_noise(0.5, 1e-4, 67 * n // 2 ** 16, n=n))


def one_over_f(n, power, band=(20.0, 4000.0), seed=3):
    """1/f noise whose power in 20 Hz to 4 kHz is power (V^2), built here from its spectrum:
    each bin k >= 1 of amplitude proportional to 1/sqrt(f), random phase; scaled so that the
    continuous 1/f density integrated over the band, ln(f_hi/f_lo) c, is power."""
    rng = np.random.default_rng(seed)
    f = np.fft.rfftfreq(n, 1.0 / FS)
    df = FS / n
    c = power / np.log(band[1] / band[0])          # density c/f: c ln(f_hi/f_lo) in the band
    spec = np.zeros(len(f), dtype=complex)
    # a one-sided bin of power c df / f: |X|^2 = (c df / f) n^2 / 2
    amp = np.sqrt(c * df / f[1:-1] * n * n / 2)
    spec[1:-1] = amp * np.exp(2j * np.pi * rng.random(len(amp)))
    return np.fft.irfft(spec, n)


DRAWS = range(1, 9)


def tone_and(noise):
    return 0.5 * np.sin(2 * np.pi * 257 * np.arange(N) / N) + noise


def read_noise(records, band=(20.0, 4000.0)):
    """The noise power read from several records of one tone, their noise powers averaged as the
    model bench does (one record's reading of 1/f noise spreads by about 10 % rms: the few bins
    near 20 Hz hold much of its power, and the window mixes them with the bins below the band)."""
    return np.mean([sndr.powers(v, band=band)[1] for v in records])


def test_one_over_f_power_read_within_ten_percent():
    # 1/f noise of 30 uV rms in 20 Hz to 4 kHz beside a -6 dBFS tone, eight records: the noise
    # read is within 10 % of 900e-12 V^2 (the band from 23.4 Hz misses 3 %)
    power = (30e-6) ** 2
    assert read_noise(tone_and(one_over_f(N, power, seed=k)) for k in DRAWS) == pytest.approx(power, rel=0.10)
    # the same noise doubled reads double: not a floor of the measure
    assert read_noise(tone_and(np.sqrt(2) * one_over_f(N, power, seed=k)) for k in DRAWS) == \
        pytest.approx(2 * power, rel=0.10)


def test_one_over_f_from_78_hz_would_miss():
    # what the 2^16 record's band (from 78 Hz) would read of the same noise: about a quarter
    # short, outside the 10 % that the record of 2^18 meets
    power = (30e-6) ** 2
    assert read_noise((tone_and(one_over_f(N, power, seed=k)) for k in DRAWS), band=(78.2, 4000.0)) \
        < 0.85 * power


def test_model_flicker_is_read_at_its_power():
    from model.hiplet_model import flicker
    power = (30e-6) ** 2
    records = (tone_and(flicker(N, 30e-6, np.random.default_rng(k))) for k in DRAWS)
    assert read_noise(records) == pytest.approx(power, rel=0.10)


def bitstream(n=2 ** 18):
    return (sine_noise(0.5, 0.3, 257, n=n) > 0).astype(np.int8)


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
    np.array(["0", "1"] * 2 ** 17),                     # text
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
