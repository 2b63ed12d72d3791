"""Tests of model/hiplet_model.py: the ideal loop's figures, and each error term moving the figures
the right way."""
import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.hiplet_model import Params, flicker, modulate, run  # noqa: E402
from model.sndr import sndr_db, spectrum  # noqa: E402

N = 2 ** 18
K = 257
FS = 0.9


def tone(dbfs, n=N):
    return 10 ** (dbfs / 20) * np.sin(2 * np.pi * K * np.arange(n) / n)


def gain_table(a0, vos=0.0, span=1.2, step=0.05):
    """A virtual-ground error table of constant gain a0 and offset vos."""
    u = np.round(np.arange(-span, span + 1e-9, step), 9)
    return dict(e1_u=tuple(u), e1_v=tuple(vos - u / a0))


HOT = Params(temp_k=358.15, cs1_f=0.06e-12)
# every (parameters, amplitude, seed) whose SNDR the tests below read: run as one pass of the
# model (hiplet_model.run), a record each, so that the tests cost one 2^18-cycle loop
CASES = ([(Params(), -6, 1), (Params(), -40, 1), (Params(), -3, 1)]
         + [(Params(**gain_table(a)), -6, 1) for a in (4000.0, 10.0, 30.0)]
         + [(Params(ota1_thermal_v=50e-6), -6, k) for k in (1, 2, 3)]
         + [(HOT, -6, k) for k in (1, 2, 3)]
         + [(dataclasses.replace(HOT, temp_k=233.15), -6, k) for k in (1, 2)]
         + [(Params(ota1_flicker_v=50e-6), -6, 1)]
         + [(Params(slew_rate=40e6, tau=25e-9, t_p2=470e-9), -6, 1),
            (Params(slew_rate=0.5e6, tau=25e-9, t_p2=470e-9), -6, 1)]
         + [(Params(u1_range=0.3), -3, 1)])
_SNDR = {}


@pytest.fixture(scope="module", autouse=True)
def _all_cases():
    bits = run([tone(a) for _, a, _ in CASES], [p for p, _, _ in CASES], [k for _, _, k in CASES])
    for (p, a, k), b in zip(CASES, bits):
        _SNDR[(repr(p), a, k)] = sndr_db(b)[0]
    yield
    _SNDR.clear()


def sndr(p, dbfs=-6, seed=1):
    """SNDR (dB) of the model with parameters p on a tone of dbfs, noise seed seed: from the pass
    of CASES, or a run of its own if it is not there."""
    key = (repr(p), dbfs, seed)
    if key not in _SNDR:
        _SNDR[key] = sndr_db(modulate(tone(dbfs), p, seed=seed))[0]
    return _SNDR[key]


def test_ideal_peak_sqnr():
    # the plan gives about 84.5 dB near -6 dBFS (2^17 samples, Blackman window); here 2^18 samples
    # and the 4-term Blackman-Harris window: within 1.5 dB of it, and 52 dB at -40 dBFS within 3
    assert sndr(Params(), -6) == pytest.approx(84.5, abs=1.5)
    assert sndr(Params(), -40) == pytest.approx(52.0, abs=3.0)


def test_api_and_output():
    x = tone(-6, 1000)
    b = modulate(x, Params(), seed=3, u0=(0.1, -0.05))
    assert b.dtype == np.int8 and b.shape == (1000,) and set(np.unique(b)) <= {0, 1}
    # the ideal loop is noiseless: the seed does not matter, the start does
    assert np.array_equal(b, modulate(x, Params(), seed=9, u0=(0.1, -0.05)))
    assert not np.array_equal(modulate(x, Params(), u0=(0.0, 0.5)), modulate(x, Params(), u0=(0.0, -0.5)))


def test_ideal_loop_bits_from_zero():
    # y = +1 at u2 = 0 exactly; x = 0.5: (u1, u2) = (-0.125, -0.125) -> -1,
    # (0.25, -0.03125) -> -1, (0.625, 0.15625) -> +1
    assert list(modulate(np.full(4, 0.5))) == [1, 0, 0, 1]


def test_first_bits_from_a_known_state():
    # u2 = 0.1 FS > 0: y = +1 first; u1 = 0, x = 0: u1 -> -0.25, u2 -> 0.1 - 0.125 = -0.025: y = -1
    b = modulate(np.zeros(2), Params(), u0=(0.0, 0.1))
    assert list(b) == [1, 0]


@pytest.mark.parametrize("x, ones", [(0.5, 0.75), (-0.5, 0.25), (0.0, 0.5)])
def test_dc_density(x, ones):
    b = modulate(np.full(20000, x), Params())
    assert b.mean() == pytest.approx(ones, abs=2e-4)


@pytest.mark.parametrize("vos_mv", [9.0, -9.0])
def test_ota_offset_shifts_density(vos_mv):
    # with c_int - c_hold = a1 (Ct = Cp = 0) an offset vos enters as x + vos/FS: 9 mV is 0.01 FS,
    # 0.005 of ones-density, its sign with it
    p = Params(**gain_table(1e9, vos_mv * 1e-3), c1_hold=1.0, c1_int=1.25)
    b = modulate(np.full(40000, 0.5), p)
    assert b.mean() == pytest.approx(0.75 + 0.5 * vos_mv * 1e-3 / FS, abs=3e-4)


def test_finite_gain_lowers_sndr():
    # the integrator leaks by about a1/A: harmless at 4000 (72 dB), a few dB at 10, where the leak
    # (0.025) reaches pi/OSR (2.9 dB with 2^18 samples, seed 1)
    ideal = sndr(Params())
    assert sndr(Params(**gain_table(4000.0))) == pytest.approx(ideal, abs=1.5)
    assert sndr(Params(**gain_table(10.0))) < ideal - 2.0
    assert sndr(Params(**gain_table(10.0))) < sndr(Params(**gain_table(30.0))) - 1.5


def test_thermal_noise_sets_sndr():
    # 50 uV in band on a -6 dBFS tone (0.101 V^2): 76.1 dB, with the ideal loop's 0.37e-9 V^2
    # (84.5 dB): about 75.5 dB
    p = Params(ota1_thermal_v=50e-6)
    s = np.mean([sndr(p, seed=k) for k in (1, 2, 3)])
    assert s == pytest.approx(10 * np.log10(0.10125 / (2.5e-9 + 0.37e-9)), abs=1.0)


def test_ktc_noise_sets_sndr():
    # 4kT/(Cs OSR) at 358 K and 0.06 pF: 2.57e-9 V^2, about 75.7 dB with quantisation
    p = Params(temp_k=358.15, cs1_f=0.06e-12)
    s = np.mean([sndr(p, seed=k) for k in (1, 2, 3)])
    kt = 4 * 1.380649e-23 * 358.15 / 0.06e-12 / 128
    assert s == pytest.approx(10 * np.log10(0.10125 / (kt + 0.37e-9)), abs=1.0)


def test_colder_is_quieter():
    hot = HOT
    cold = dataclasses.replace(hot, temp_k=233.15)
    assert np.mean([sndr(cold, seed=k) for k in (1, 2)]) > np.mean([sndr(hot, seed=k) for k in (1, 2)]) + 1.0


def test_flicker_in_band_power():
    v = flicker(N, 20e-6, np.random.default_rng(5))
    f, p = spectrum(v)
    assert np.sqrt(np.sum(p[(f >= 20) & (f <= 4000)])) == pytest.approx(20e-6, rel=0.1)
    # 1/f: the octave 100 to 200 Hz holds about as much power as 1 to 2 kHz
    low = np.sum(p[(f >= 100) & (f < 200)])
    high = np.sum(p[(f >= 1000) & (f < 2000)])
    assert low / high == pytest.approx(1.0, rel=0.5)


def test_flicker_lowers_sndr():
    assert sndr(Params(ota1_flicker_v=50e-6)) < sndr(Params()) - 5.0


def test_slow_settling_lowers_sndr():
    ok = Params(slew_rate=40e6, tau=25e-9, t_p2=470e-9)
    slow = Params(slew_rate=0.5e6, tau=25e-9, t_p2=470e-9)
    assert sndr(ok) == pytest.approx(sndr(Params()), abs=1.0)
    assert sndr(slow) < sndr(Params()) - 10.0


def test_output_range_clips():
    # u1 reaches about 0.7 V at -3 dBFS; held within 0.3 V the loop distorts
    assert sndr(Params(u1_range=0.3), -3) < sndr(Params(), -3) - 10.0


@pytest.mark.parametrize("x", [np.array([0.1, np.nan]), np.zeros((2, 2))])
def test_bad_input_raises(x):
    with pytest.raises(ValueError):
        modulate(x, Params())


def test_noise_is_seeded():
    p = Params(ota1_thermal_v=30e-6)
    a = modulate(tone(-6, 4096), p, seed=4)
    assert np.array_equal(a, modulate(tone(-6, 4096), p, seed=4))
    assert not np.array_equal(a, modulate(tone(-6, 4096), p, seed=5))


def test_run_is_modulate_record_by_record():
    # a pass of several records gives each record's bits as modulate alone does, whatever the
    # other records' parameters
    x = tone(-6, 3000)
    ps = [Params(ota1_thermal_v=30e-6), Params(**gain_table(1000.0), slew_rate=5e6, tau=30e-9),
          Params(u1_range=0.2)]
    bits = run([x, x, x], ps, [4, 5, 6])
    for b, p, k in zip(bits, ps, (4, 5, 6)):
        assert np.array_equal(b, modulate(x, p, seed=k))


def test_settling_law_known_points():
    from model.hiplet_model import _settle
    inf = np.inf
    # linear: 0.1 V with knee 0.25 V and tau 25 ns over 50 ns: 0.1 (1 - e^-2)
    assert _settle(np.array([0.1]), np.array([10e6]), np.array([0.25]), np.array([1 / 25e-9]), 50e-9)[0] == \
        pytest.approx(0.1 * (1 - np.exp(-2.0)))
    # slewing then linear: 0.45 V, slew 10 V/us, knee 0.25: 20 ns of slewing, 30 ns linear
    assert _settle(np.array([-0.45]), np.array([10e6]), np.array([0.25]), np.array([1 / 25e-9]), 50e-9)[0] == \
        pytest.approx(-(0.45 - 0.25 * np.exp(-30 / 25)))
    # slewing all the time, and the ideal (infinite slew, no tau)
    assert _settle(np.array([0.45]), np.array([1e6]), np.array([0.025]), np.array([1 / 25e-9]), 50e-9)[0] == \
        pytest.approx(0.05)
    assert _settle(np.array([0.45]), np.array([inf]), np.array([0.0]), np.array([inf]), 50e-9)[0] == 0.45
