"""Tests of benches/noise_post.py, the noise bench's sampled-noise estimate, on files with known values."""
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import noise_post as npost  # noqa: E402

MOS = "msky130_fd_pr__nfet_01v8"


def raw(entries):
    """An ASCII raw file of ngspice's integrated noise with {generator path: rms volts}."""
    names = ["v(onoise_total)"] + [f"v(onoise_total.{k})" for k in entries]
    values = [math.sqrt(sum(v * v for v in entries.values()))] + list(entries.values())
    lines = ["Title: test", "Plotname: Integrated Noise", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{i}\t{n}\tvoltage" for i, n in enumerate(names)]
    lines += ["Values:", f" 0\t{values[0]:.15e}"] + [f"\t{v:.15e}" for v in values[1:]]
    return "\n".join(lines) + "\n"


def gens(ota_thermal, ota_flicker):
    """Two OTA devices sharing the given variances, and noise that must be left out: a switch of
    x1, a device of x2, and each device's own total (no generator part)."""
    t, f = math.sqrt(ota_thermal / 2), math.sqrt(ota_flicker / 2)
    return {
        f"m.x1.xmp1.{MOS}.id": t, f"m.x1.xmkp3.{MOS}.1overf": f,
        f"m.x1.xmkn12.{MOS}.rd": t, f"m.x1.xmp2.{MOS}.1overf": f,
        f"m.x1.xmp1.{MOS}": 1.0,
        f"m.x1.xmt2p.{MOS}.id": 5e-3, f"m.x1.xsrpo.xmsw.{MOS}.id": 5e-3,
        f"m.x2.xmp1.{MOS}.id": 5e-3, f"m.x2.xmkp1.{MOS}.1overf": 5e-3,
    }


LOG = ("noisephase ph1=0 beta = 0.75 cg_ff = 50 ci_ff = 2400\n"
       "noisephase ph1=1 beta = 0.9 cg_ff = 48 ci_ff = 2400\n")
# Cs = 2400 (1/0.75 - 1/0.9) = 533.33 fF, Cp = 2400 (1/0.9 - 1) + 50 = 316.67 fF: r = 0.59375
R = 0.59375


def write(tmp_path, log=LOG, t2=5e-8, t1=2e-8, f2=1e-10, f1=4e-10, extra=None):
    (tmp_path / "run.log").write_text(log)
    for name, (t, f) in {"wide_p2": (t2, 1e-9), "wide_p1": (t1, 1e-9),
                         "band_p2": (1e-12, f2), "band_p1": (1e-12, f1)}.items():
        g = gens(t, f)
        g.update(extra or {})
        (tmp_path / f"noise_{name}.raw").write_text(raw(g))


def run(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    r = subprocess.run([sys.executable, str(ROOT / "benches/noise_post.py")], env=env,
                       capture_output=True, text=True, timeout=60)
    figures = {}
    for line in r.stdout.splitlines():
        if " = " in line and not line.startswith(("info", "ERROR")):
            k, v = line.split(" = ")
            figures[k] = float(v)
    return r, figures


def test_cp_over_cs():
    ph = npost.phases(LOG)
    assert npost.cp_over_cs(ph) == pytest.approx(R, rel=1e-9)


def test_known_answer(tmp_path):
    write(tmp_path)
    r, f = run(tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    thermal = math.sqrt(((1 + R) ** 2 * 5e-8 + R * R * 2e-8) / 128)
    flicker = abs((1 + R) * 1e-5 - R * 2e-5)
    assert f["ota1_thermal_est_uv"] == pytest.approx(thermal * 1e6, rel=1e-3)
    assert f["ota1_flicker_est_uv"] == pytest.approx(flicker * 1e6, rel=1e-3)


def test_phases_weigh_differently(tmp_path):
    # P2's thermal counts (1 + r)^2, P1's r^2: swapping them changes the figure
    write(tmp_path, t2=2e-8, t1=5e-8)
    _, f = run(tmp_path)
    thermal = math.sqrt(((1 + R) ** 2 * 2e-8 + R * R * 5e-8) / 128)
    assert f["ota1_thermal_est_uv"] == pytest.approx(thermal * 1e6, rel=1e-3)
    write(tmp_path, f2=4e-10, f1=1e-10)
    _, f = run(tmp_path)
    assert f["ota1_flicker_est_uv"] == pytest.approx(((1 + R) * 2e-5 - R * 1e-5) * 1e6, rel=1e-3)


def test_unknown_device_fails(tmp_path):
    write(tmp_path, extra={f"m.x1.x99.{MOS}.id": 1e-4})
    r, f = run(tmp_path)
    assert r.returncode != 0 and not f and "neither an OTA device nor a switch" in r.stdout


def test_no_ota_device_fails(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    for name in ("wide_p2", "wide_p1", "band_p2", "band_p1"):
        (tmp_path / f"noise_{name}.raw").write_text(raw({f"m.x1.xmt2p.{MOS}.id": 1e-4}))
    r, f = run(tmp_path)
    assert r.returncode != 0 and not f


def test_missing_file_fails(tmp_path):
    write(tmp_path)
    (tmp_path / "noise_band_p1.raw").unlink()
    r, f = run(tmp_path)
    assert r.returncode != 0 and not f


def test_missing_phase_line_fails(tmp_path):
    write(tmp_path, log=LOG.splitlines()[0] + "\n")
    r, f = run(tmp_path)
    assert r.returncode != 0 and not f


def test_garbled_value_fails(tmp_path):
    write(tmp_path)
    p = tmp_path / "noise_wide_p2.raw"
    p.write_text(p.read_text().replace("e-", "x-", 1))
    r, f = run(tmp_path)
    assert r.returncode != 0 and not f


def test_feedback_factors_out_of_order_fail(tmp_path):
    write(tmp_path, log=LOG.replace("beta = 0.75", "beta = 0.95"))
    r, f = run(tmp_path)
    assert r.returncode != 0 and not f
