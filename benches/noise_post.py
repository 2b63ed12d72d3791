#!/usr/bin/env python3
"""Post step of the noise bench: OTA1's in-band input-referred noise, estimated from .noise.

The deck (benches/noise.sp) leaves, in $SIGNOFF_DIR, four ASCII raw files of ngspice's integrated
noise (one value a generator): noise_wide_p2.raw and noise_wide_p1.raw (1 Hz to 1 GHz, summing node
of INT1 in P2 and in P1) and noise_band_p2.raw, noise_band_p1.raw (20 Hz to 4 kHz), and in run.log
one line 'noisephase ph1=0 beta = B cg_ff = G ci_ff = C' (P2) and one with ph1=1 (P1).

    r = Cp/Cs = (Ci (1/b1 - 1) + Cg)/(Ci (1/b2 - 1/b1))   (feedback factors b2 in P2, b1 in P1;
                                                   OTA gate Cg and Ci measured by the deck)
    thermal^2 = ((1 + r)^2 t2 + r^2 t1) / OSR     (t: wideband thermal variance of OTA1's devices)
    flicker^2 = ((1 + r) sqrt(f2) - r sqrt(f1))^2 (f: in-band flicker variance of OTA1's devices)

A generator counts as OTA1's when its device is one of hiplet_int1's OTA devices (x1.xmi, x1.xmm*,
x1.xmpd, x1.xmpcd, the tail x1.xmt<n>, the pair x1.xmp1/2, the top sources x1.xms[pn]<n>, the
cascodes x1.xmpc1/2 and x1.xmnc1/2, the sinks x1.xmk[pn]<n>); flicker is the '1overf' generator,
thermal every other one. Any other device under x1 must be one of its switches (top-plate,
reference, reset and CMFB switches, bootstrapped and reset-short subcircuits, the bottom-plate
resistors): a device that is neither, or a file with no OTA device, fails the run (the names no
longer match the circuit). Prints ota1_thermal_est_uv and ota1_flicker_est_uv; exits non-zero,
printing no figure, when anything is missing or cannot be read.
"""
import math
import os
import re
import sys

OSR = 128
OTA = re.compile(r"^x1\.(xmi|xmm\w+|xmpd|xmpcd|xmt\d+|xmp[12]|xms[pn]\d+|xmpc[12]|xmnc[12]|xmk[pn]\d+)$")
SWITCH = re.compile(r"^x1\.(xmt[12][pn]|xmpr[pn]|xmnr[pn]|xmrs[pn]|xmr[pn][cr]|xs\w+\..*|xrs\..*|xrb[pn]\w*)$")
TOTAL = re.compile(r"^v\(onoise_total\.(.+)\)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class NoiseError(Exception):
    pass


def read_raw(text):
    """{name: value} of a one-point ASCII raw file."""
    lines = text.split("\n")
    try:
        start = lines.index("Variables:") + 1
        stop = lines.index("Values:")
    except ValueError:
        raise NoiseError("not an ASCII raw file (no Variables:/Values:)")
    names = []
    for line in lines[start:stop]:
        parts = line.split("\t")
        if len(parts) < 3:
            raise NoiseError(f"garbled variable line {line!r}")
        names.append(parts[2])
    values = []
    for line in lines[stop + 1:]:
        if line.strip():
            token = line.split()[-1]
            if not re.fullmatch(NUMBER, token):
                raise NoiseError(f"garbled value {token!r}")
            values.append(float(token))
    if len(values) != len(names) or not names:
        raise NoiseError(f"{len(names)} variables but {len(values)} values")
    return dict(zip(names, values))


def generator(name):
    """(device, generator) of an integrated-noise entry, or None for a total (device or circuit).

    ngspice names a MOS generator 'onoise_total.m.x1.xmp1.msky130_fd_pr__pfet_01v8.id' (the
    device's own total has no last part) and any other one 'onoise_total.r.x1.xr1.r0.rn'."""
    m = TOTAL.match(name)
    if not m:
        return None
    parts = m.group(1).split(".")
    model = [i for i, p in enumerate(parts) if p.startswith("msky130_fd_pr__")]
    if model:
        i = model[0]
        if i + 1 >= len(parts):
            return None
        return ".".join(parts[1:i]), parts[i + 1]
    if len(parts) < 3:
        return None
    return ".".join(parts[1:-1]), parts[-1]


def ota_variances(values):
    """(thermal, flicker) variance in V^2 of OTA1's generators in one integrated-noise file."""
    thermal = flicker = 0.0
    seen = 0
    for name, rms in values.items():
        found = generator(name)
        if found is None:
            continue
        device, kind = found
        if not device.startswith("x1."):
            continue
        if OTA.match(device):
            seen += 1
            if kind == "1overf":
                flicker += rms * rms
            else:
                thermal += rms * rms
        elif not SWITCH.match(device):
            raise NoiseError(f"device {device} is neither an OTA device nor a switch of hiplet_int1")
    if seen == 0:
        raise NoiseError("no OTA device of hiplet_int1 in the noise file")
    return thermal, flicker


def phases(log_text):
    """{'0': (beta, cg, ci), '1': ...}: feedback factor, gate and integrating capacitance (F) that
    the deck printed for P2 (ph1=0) and P1 (ph1=1)."""
    out = {}
    for ph in ("0", "1"):
        found = re.findall(r"^noisephase ph1=" + ph + r" beta = (\S+) cg_ff = (\S+) ci_ff = (\S+)\s*$",
                           log_text, re.M)
        if len(found) != 1 or not all(re.fullmatch(NUMBER, x) for x in found[0]):
            raise NoiseError(f"expected one 'noisephase ph1={ph} beta = ... cg_ff = ... ci_ff = ...' line, found {found}")
        beta, cg, ci = (float(x) for x in found[0])
        out[ph] = (beta, cg * 1e-15, ci * 1e-15)
    b2, b1 = out["0"][0], out["1"][0]
    if not (0 < b2 < b1 < 1):
        raise NoiseError(f"feedback factors out of order: P2 {b2}, P1 {b1} (need 0 < b2 < b1 < 1)")
    if not all(0 <= out[ph][1] < out[ph][2] for ph in out) or out["0"][2] <= 0:
        raise NoiseError(f"gate or integrating capacitance out of range: {out}")
    return out


def cp_over_cs(ph):
    """Cp/Cs from the two phases: Cs = Ci (1/b2 - 1/b1), Cp = Ci (1/b1 - 1) + Cg (gate, P2)."""
    b2, cg, ci = ph["0"]
    b1 = ph["1"][0]
    return (ci * (1 / b1 - 1) + cg) / (ci * (1 / b2 - 1 / b1))


def estimate(r, wide2, wide1, band2, band1):
    """(thermal rms V, flicker rms V) from Cp/Cs and the four files' values."""
    t2, _ = ota_variances(wide2)
    t1, _ = ota_variances(wide1)
    _, f2 = ota_variances(band2)
    _, f1 = ota_variances(band1)
    thermal = ((1 + r) ** 2 * t2 + r * r * t1) / OSR
    flicker = ((1 + r) * math.sqrt(f2) - r * math.sqrt(f1)) ** 2
    return math.sqrt(thermal), math.sqrt(flicker)


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    try:
        def load(name):
            path = os.path.join(run_dir, name)
            try:
                with open(path) as f:
                    return f.read()
            except OSError as e:
                raise NoiseError(f"cannot read {path}: {e}")
        ph = phases(load("run.log"))
        r = cp_over_cs(ph)
        files = [read_raw(load(f"noise_{kind}_{ph}.raw")) for kind, ph in
                 (("wide", "p2"), ("wide", "p1"), ("band", "p2"), ("band", "p1"))]
        thermal, flicker = estimate(r, *files)
    except NoiseError as e:
        print(f"ERROR: {e}")
        return 1
    print(f"info noise: Cp/Cs {r:.3f} (feedback factor P2 {ph['0'][0]:.4f}, P1 {ph['1'][0]:.4f}, "
          f"gate {ph['0'][1] * 1e15:.1f} fF, Ci {ph['0'][2] * 1e15:.0f} fF)")
    print(f"ota1_thermal_est_uv = {thermal * 1e6:.3f}")
    print(f"ota1_flicker_est_uv = {flicker * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
