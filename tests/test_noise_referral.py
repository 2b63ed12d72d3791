"""OTA1's thermal-noise referral (benches/noise_post.py) against a charge-level integrator run
inside the ideal second-order loop.

The integrator here is charges on nodes, not the model's equation: the summing node (Cp to ground,
Ci to the output), the sampling capacitor Cs (top plate t with its parasitic Ct; bottom plate at
x in P1 and at the DAC's y FS in P2), the top plate on vcmi (0) in P1 and on the summing node in
P2, never reset. The OTA is ideal but for its input noise: at the end of each phase it holds the
summing node at the noise sample of that phase (v1 in P1, v2 in P2), and the output is what
conserves the charge of the summing node's island:

    P1 end:  Cp v1 + Ci (v1 - o1) = q_s                    (q_s: the island's charge after P2)
    P2 end:  (Cp + Ct) v2 + Cs (v2 - y FS) + Ci (v2 - o2) = q_s + (-Cs x)     (t joined to it)

INT2 is the ideal one, u2 += a2 o1 - b2 y FS, y = sign(u2). The model (model/hiplet_model.py)
runs the same tone with the referred white input noise of variance k^2 t2 per sample,
k = (Cs + Ct)/Cs, i.e. in-band thermal^2 = k^2 t2 / OSR as noise_post.estimate gives it.
"""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import noise_post  # noqa: E402
from model.hiplet_model import Params, modulate, run  # noqa: E402
from model.sndr import powers  # noqa: E402

N = 2 ** 18
K_TONE = 257
FS = 0.9
OSR = 128
CI = 2.4e-12
CS = 0.6e-12                     # a1 = 0.25
CT = 0.07 * CS                   # the top plate's parasitic, about that of the extracted INT1
CP = 0.4 * CS                    # Cp/Cs = 0.4
SIGMA = 1e-3                     # V rms, the OTA's sampled thermal noise in each phase (t1 = t2):
                                 # in band about 25 times the quantisation noise
SEEDS = (1, 2, 3)


def charge_loop(x, cs, ct, ci, cp, sigma, seed, a2=0.25, b2=0.125, sigma1=None):
    """Bits (1 for y = +1) of the ideal loop with the charge-level first integrator; the OTA's
    noise of rms sigma at the end of P2 and sigma1 (default sigma) at the end of P1."""
    rng = np.random.default_rng(seed)
    sigma1 = sigma if sigma1 is None else sigma1
    v1 = (sigma1 * rng.standard_normal(len(x))).tolist()
    v2 = (sigma * rng.standard_normal(len(x))).tolist()
    xv = (np.asarray(x) * FS).tolist()
    q_s = 0.0                       # the summing node's island: output 0 with no noise
    u2 = 0.0
    bits = np.empty(len(x), dtype=np.int8)
    for n in range(len(x)):
        # P1: the summing node alone (Cp, Ci) at v1; the top plate on 0, the bottom plate on x
        o1 = v1[n] + (cp * v1[n] - q_s) / ci
        q_t = -cs * xv[n]
        y = 1.0 if u2 >= 0.0 else -1.0
        bits[n] = 1 if y > 0 else 0
        # P2: the top plate joins the island; bottom plate on y FS; summing node at v2
        q = q_s + q_t
        o2 = v2[n] + ((cp + ct) * v2[n] + cs * (v2[n] - y * FS) - q) / ci
        q_s = cp * v2[n] + ci * (v2[n] - o2)      # the top-plate switch opens: the island keeps this
        u2 += a2 * o1 - b2 * y * FS
    return bits


def tone(dbfs=-6.0):
    return 10 ** (dbfs / 20) * np.sin(2 * np.pi * K_TONE * np.arange(N) / N)


def in_band_noise(bit_runs):
    """The in-band noise power (FS^2) averaged over the runs, and the tone's bin."""
    got = [powers(2.0 * b - 1.0) for b in bit_runs]
    return float(np.mean([g[1] for g in got]))


def model_noise(*inband_v):
    """The model's in-band noise with each of the given in-band thermal noises (one pass)."""
    ps = [Params(a1=CS / CI, ota1_thermal_v=v) for v in inband_v for _ in SEEDS]
    bits = run([tone()] * len(ps), ps, [10 + s for _ in inband_v for s in SEEDS])
    n = len(SEEDS)
    return [in_band_noise(bits[i * n:(i + 1) * n]) for i in range(len(inband_v))]


@pytest.fixture(scope="module")
def model_new_and_old():
    b2 = CI / (CI + CS + CT + CP)
    b1 = CI / (CI + CP)
    k = noise_post.cs_ct_over_cs({"0": (b2, 0.0, CI), "1": (b1, 0.0, CI)}, CS / CI)
    r = CP / CS
    return model_noise(referred(k), math.sqrt(((1 + r) ** 2 + r * r) * SIGMA ** 2 / OSR))


@pytest.fixture(scope="module")
def charge_noise():
    return in_band_noise(charge_loop(tone(), CS, CT, CI, CP, SIGMA, s) for s in SEEDS)


def referred(k):
    return math.sqrt(k * k * SIGMA ** 2 / OSR)


def test_charge_loop_is_the_ideal_loop_without_noise():
    # no noise and no parasitics: the same bits as the model's ideal loop
    x = tone()[:4096]
    assert np.array_equal(charge_loop(x, CS, 0.0, CI, 0.0, 0.0, 1), modulate(x, Params()))
    # parasitics without noise change nothing either (charge is conserved, the OTA ideal)
    assert np.array_equal(charge_loop(x, CS, CT, CI, CP, 0.0, 1), modulate(x, Params()))


def test_referral_agrees_with_charge_level_loop(charge_noise, model_new_and_old):
    # the feedback factors of this integrator as the noise deck measures them: b2 with Cs, Ct
    # and Cp on the summing node, b1 with Cp alone (the gate is in Cp here)
    b2 = CI / (CI + CS + CT + CP)
    b1 = CI / (CI + CP)
    ph = {"0": (b2, 0.0, CI), "1": (b1, 0.0, CI)}
    k = noise_post.cs_ct_over_cs(ph, CS / CI)
    assert k == pytest.approx((CS + CT) / CS, rel=1e-9)
    new = model_new_and_old[0]
    assert 10 * math.log10(charge_noise / new) == pytest.approx(0.0, abs=0.5)


def test_old_referral_is_far_from_it(charge_noise, model_new_and_old):
    # the first cut's ((1 + r)^2 t2 + r^2 t1)/OSR with r = Cp/Cs: about 2.6 dB more noise here
    old = model_new_and_old[1]
    assert 10 * math.log10(old / charge_noise) >= 1.5


def test_p1_sample_is_out_of_band():
    # the charge-level loop with noise in P1 alone reads within 1 dB of the noiseless loop in band
    # (its first difference is shaped out of the band); with it in P2 alone, over 10 dB above
    x = tone()
    quiet = in_band_noise([charge_loop(x, CS, CT, CI, CP, 0.0, 1)])
    only_p1 = in_band_noise([charge_loop(x, CS, CT, CI, CP, 0.0, 1, sigma1=SIGMA)])
    only_p2 = in_band_noise([charge_loop(x, CS, CT, CI, CP, SIGMA, 1, sigma1=0.0)])
    assert 10 * math.log10(only_p1 / quiet) < 1.0
    assert 10 * math.log10(only_p2 / quiet) > 10.0
