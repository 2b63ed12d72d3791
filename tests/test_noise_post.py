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


# The netlist that the run simulated: run.sp includes the cells from its own folder (and the kit's
# models by absolute paths, which are not read). hiplet_int1 holds OTA devices (L >= 0.5 um), a
# switch (L = 0.15), a resistor and a bootstrapped switch, a project subcircuit with its own
# short devices; the extracted form names its devices X0, X1, ...
RUN_SP = "* run\n.include /nowhere/models.spice\n.include cells.spice\nX1 a b hiplet_int1\n.end\n"
CELLS = """* cells
.subckt hiplet_bootsw in out vss
XMsw in g out vss sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMc g g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
.ends hiplet_bootsw
.subckt hiplet_int1 vdd vss inp inn refp refn vcmi vcmo vcmfb_ref ib
+ p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b dp dp_b dn dn_b rst rst_b outp outn
+ sp sn gp gn cmc cmg
XCsp tp bp sky130_fd_pr__cap_mim_m3_1 w=10 l=8
XCsn tn bn sky130_fd_pr__cap_mim_m3_1 w=10 l=8
XSIp vdd vss p1 p1_b inp bp hiplet_bootsw
XSIn vdd vss p1 p1_b inn bn hiplet_bootsw
XCdp tp dap sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMDp dap dp refp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMT2n tn p2e sn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XCip1 sp outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCip2 sp outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCip3 sp outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCip4 sp outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCin1 sn outn sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCc cmc outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMRSp sp rst vcmi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 fp gp ts ts sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4
+ pd=120.58 ps=120.58
XMP2 fn gn ts ts sky130_fd_pr__pfet_01v8 w=60 l=0.5
XMKp3 fp cmg vss vss sky130_fd_pr__nfet_01v8 w=1 l=8
XMKn12 fn cmg vss vss sky130_fd_pr__nfet_01v8 w=1 l=8
XMT2p tp p2e sp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XRBp bp brp vss sky130_fd_pr__res_high_po w=0.35 l=19
XRkp1 kp vss vss sky130_fd_pr__res_high_po w=0.35 l=19
XRup1 ib rup1 vss sky130_fd_pr__res_high_po w=0.35 l=19
XSRpo vdd vss p1 p1_b outp crpo hiplet_bootsw
.ends hiplet_int1
.subckt hiplet_int2 a b
XMP1 fp gp ts ts sky130_fd_pr__pfet_01v8 w=16 l=0.5
XMKp1 fp cmg vss vss sky130_fd_pr__nfet_01v8 w=1 l=8
.ends hiplet_int2
"""


def gens(ota_thermal, ota_flicker):
    """Two OTA devices sharing the given variances, and noise that must be left out: a switch of
    x1, a device of x2, and each device's own total (no generator part)."""
    t, f = math.sqrt(ota_thermal / 2), math.sqrt(ota_flicker / 2)
    return {
        f"m.x1.xmp1.{MOS}.id": t, f"m.x1.xmkp3.{MOS}.1overf": f,
        f"m.x1.xmkn12.{MOS}.rd": t, f"m.x1.xmp2.{MOS}.1overf": f,
        f"m.x1.xmp1.{MOS}": 1.0,
        f"m.x1.xmt2p.{MOS}.id": 5e-3, f"m.x1.xsrpo.xmsw.{MOS}.id": 5e-3, "r.x1.xrbp.r0.rn": 5e-3,
        f"m.x2.xmp1.{MOS}.id": 5e-3, f"m.x2.xmkp1.{MOS}.1overf": 5e-3,
    }


LOG = ("noisephase ph1=0 beta = 0.75 cg_ff = 50 ci_ff = 2400\n"
       "noisephase ph1=1 beta = 0.9 cg_ff = 48 ci_ff = 2400\n")
# Cs + Ct = 2400 (1/0.75 - 1/0.9) = 533.33 fF, Cp = 2400 (1/0.9 - 1) + 50 = 316.67 fF: r = 0.59375
R = 0.59375
# the netlist's MIMs: Cs 80 um2 a side, Ci 4 x 100 um2 (p) and 400 um2 (n): Cs/Ci = 0.2, so
# Cs = 480 fF and (Cs + Ct)/Cs = 533.33/480
K = 533.333333 / 480.0


def write(tmp_path, log=LOG, t2=5e-8, t1=2e-8, f2=1e-10, f1=4e-10, extra=None, cells=CELLS):
    (tmp_path / "run.log").write_text(log)
    (tmp_path / "run.sp").write_text(RUN_SP)
    (tmp_path / "cells.spice").write_text(cells)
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
    thermal = math.sqrt(K * K * 5e-8 / 128)
    flicker = abs((1 + R) * 1e-5 - R * 2e-5)
    assert f["ota1_thermal_est_uv"] == pytest.approx(thermal * 1e6, rel=1e-3)
    assert f["ota1_flicker_est_uv"] == pytest.approx(flicker * 1e6, rel=1e-3)


def test_phases_weigh_differently(tmp_path):
    # P2's thermal counts ((Cs + Ct)/Cs)^2, P1's not at all: swapping them changes the figure
    write(tmp_path, t2=2e-8, t1=5e-8)
    _, f = run(tmp_path)
    thermal = math.sqrt(K * K * 2e-8 / 128)
    assert f["ota1_thermal_est_uv"] == pytest.approx(thermal * 1e6, rel=1e-3)
    write(tmp_path, f2=4e-10, f1=1e-10)
    _, f = run(tmp_path)
    assert f["ota1_flicker_est_uv"] == pytest.approx(((1 + R) * 2e-5 - R * 1e-5) * 1e6, rel=1e-3)


def test_unknown_device_fails(tmp_path):
    write(tmp_path, extra={f"m.x1.x99.{MOS}.id": 1e-4})
    r, f = run(tmp_path)
    assert r.returncode != 0 and not f and "not in hiplet_int1's netlist" in r.stdout


def test_extracted_names_split_by_length(tmp_path):
    # the extracted cell renumbers its devices: the split goes by channel length alone
    extracted = CELLS.replace("XMP1 ", "X0 ").replace("XMP2 ", "X1 ").replace("XMKp3 ", "X2 ")
    extracted = extracted.replace("XMKn12 ", "X3 ").replace("XMT2p ", "X4 ")
    names = {"xmp1": "x0", "xmp2": "x1", "xmkp3": "x2", "xmkn12": "x3", "xmt2p": "x4"}
    write(tmp_path, cells=extracted)
    for f in tmp_path.glob("noise_*.raw"):
        text = f.read_text()
        for a, b in names.items():
            text = text.replace(f"x1.{a}.", f"x1.{b}.")
        f.write_text(text)
    r, fig = run(tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    thermal = math.sqrt(K * K * 5e-8 / 128)
    assert fig["ota1_thermal_est_uv"] == pytest.approx(thermal * 1e6, rel=1e-3)


def test_long_switch_would_count(tmp_path):
    # a switch drawn 0.5 um long would be counted as the OTA's: the rule is the length
    write(tmp_path, cells=CELLS.replace("w=2 l=0.15", "w=2 l=0.5"))
    r, f = run(tmp_path)
    # (both x1 switches of 0.15 um that become 0.5 um long carry 2.5e-5 V^2 in P2's file)
    thermal = math.sqrt(K * K * (5e-8 + 2.5e-5) / 128)
    assert f["ota1_thermal_est_uv"] == pytest.approx(thermal * 1e6, rel=1e-3)


def test_cs_over_ci_of_netlist():
    assert npost.cs_over_ci_of_netlist(CELLS) == pytest.approx(0.2, rel=1e-9)
    assert npost.cs_ct_over_cs(npost.phases(LOG), 0.2) == pytest.approx(K, rel=1e-6)


@pytest.mark.parametrize("change", [
    ("XCsn tn bn sky130_fd_pr__cap_mim_m3_1 w=10 l=8", "XCsn tn bn sky130_fd_pr__cap_mim_m3_1 w=10 l=9"),
    ("XMT2p tp p2e sp vss", "XMT2p tp p2e vcmi vss"),           # Cs not switched onto sp
    ("XCip1 sp outp", "XCip1 outp sp"),                         # Ci's plates the other way round
    ("XSIn vdd vss p1 p1_b inn bn", "XSIn vdd vss p1 p1_b inn bx"),  # Cs not fed from the input
    ("XCsp tp bp sky130_fd_pr__cap_mim_m3_1 w=10 l=8", "XCsp tp bp sky130_fd_pr__cap_mim_m3_1 w=10"),
])
def test_cs_or_ci_not_found_fails(tmp_path, change):
    # sides that disagree, a missing Cs or Ci, a MIM without its size: no figure
    write(tmp_path, cells=CELLS.replace(*change))
    r, f = run(tmp_path)
    assert r.returncode != 0 and not f and "ERROR" in r.stdout


def test_netlist_without_int1_fails(tmp_path):
    write(tmp_path, cells=CELLS.replace("hiplet_int1", "hiplet_intx"))
    r, f = run(tmp_path)
    assert r.returncode != 0 and not f and "no subcircuit hiplet_int1" in r.stdout


def test_transistor_without_length_fails(tmp_path):
    write(tmp_path, cells=CELLS.replace("w=60 l=0.5 ad", "w=60 ad"))
    r, f = run(tmp_path)
    assert r.returncode != 0 and not f


def test_no_ota_device_fails(tmp_path):
    write(tmp_path)
    for name in ("wide_p2", "wide_p1", "band_p2", "band_p1"):
        (tmp_path / f"noise_{name}.raw").write_text(raw({f"m.x1.xmt2p.{MOS}.id": 1e-4}))
    r, f = run(tmp_path)
    assert r.returncode != 0 and not f


@pytest.mark.parametrize("name", ["noise_band_p1.raw", "cells.spice", "run.sp"])
def test_missing_file_fails(tmp_path, name):
    # a noise file, the cells' netlist or the deck itself missing: no figure
    write(tmp_path)
    (tmp_path / name).unlink()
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


@pytest.mark.parametrize("names", [("xrkp1", "xrup1"), ("x7", "x8")])
def test_ota_resistors_count_and_kick_resistors_do_not(tmp_path, names):
    # the sinks' degeneration (to vss) and the cascode-gate lift (from ib) are OTA1's noise; the
    # kick resistor (on Cs's bottom plate) is not; the same by connection in an extracted netlist
    # whose devices are renumbered
    rk, ru = names
    cells = CELLS.replace("XRkp1 ", f"{rk.upper()} ").replace("XRup1 ", f"{ru.upper()} ")
    write(tmp_path, cells=cells, extra={f"r.x1.{rk}.r0.rn": 3e-3, f"r.x1.{ru}.r0.rn": 4e-3})
    r, fig = run(tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    # in P2's wideband file: 5e-8 of the transistors, 9e-6 + 1.6e-5 of the two resistors
    thermal = math.sqrt(K * K * (5e-8 + 9e-6 + 1.6e-5) / 128)
    assert fig["ota1_thermal_est_uv"] == pytest.approx(thermal * 1e6, rel=1e-3)


def test_resistor_split_by_connection():
    devs = npost.devices(npost.subckts(CELLS))
    assert devs["xrbp"] == ("res", None)                 # Cs's bottom plate: a kick resistor
    assert devs["xrkp1"] == ("res_ota", None) and devs["xrup1"] == ("res_ota", None)
    # the kick resistor moved off the capacitor's plate would count
    moved = npost.devices(npost.subckts(CELLS.replace("XRBp bp brp", "XRBp bq brp")))
    assert moved["xrbp"] == ("res_ota", None)
