#!/usr/bin/env python3
"""Post step of the noise bench: OTA1's in-band input-referred noise, estimated from .noise.

The deck (benches/noise.sp) leaves, in $SIGNOFF_DIR, four ASCII raw files of ngspice's integrated
noise (one value a generator): noise_wide_p2.raw and noise_wide_p1.raw (1 Hz to 1 GHz, summing node
of INT1 in P2 and in P1) and noise_band_p2.raw, noise_band_p1.raw (20 Hz to 4 kHz), and in run.log
one line 'noisephase ph1=0 beta = B cg_ff = G ci_ff = C' (P2) and one with ph1=1 (P1).

    r = Cp/Cs = (Ci (1/b1 - 1) + Cg)/(Ci (1/b2 - 1/b1))   (feedback factors b2 in P2, b1 in P1;
                                                   OTA gate Cg and Ci measured by the deck)
    k = (Cs + Ct)/Cs = Ci (1/b2 - 1/b1) / Cs     (Cs + Ct: what joins the summing node in P2)
    thermal^2 = k^2 t2 / OSR                      (t2: wideband thermal variance of OTA1's devices
                                                   at the summing node in P2)
    flicker^2 = ((1 + r) sqrt(f2) - r sqrt(f1))^2 (f: in-band flicker variance of OTA1's devices)

The thermal referral is charge balance on the integrator as it is: its summing node is never
reset. With Cs the sampling capacitor, Ct its top plate's parasitic (it joins the summing node in
P2 only), Cp the summing node's own capacitance and Ci the integrating capacitor, and v1[n], v2[n]
the OTA's input noise held at the end of P1 and of P2, the charges of the summing node (P1: Cp,
Ci; P2: Cp, Ci, Cs, Ct, with the top plate's charge from P1) give the output at the end of P1

    u1[n+1] = u1[n] + (Cs/Ci)(x - y) + ((Cs + Ct)/Ci) v2[n] + (1 + Cp/Ci)(v1[n+1] - v1[n]):

Cp's charge returns each cycle, and the P1 sample enters only as a first difference (out of
band). Referred to x (divided by Cs/Ci) the P2 sample counts (Cs + Ct)/Cs; white, its in-band
part is 1/OSR of its variance. The feedback factors give Cs + Ct = Ci (1/b2 - 1/b1) (in P2 the
top plate and Cs join the summing node, in P1 neither does). Cs alone is not seen from the
summing node (Cs and Ct both end on AC ground in P2): the model's characterisation
(model/characterise.py) takes Cs = a1 Ci from its step's gain a1; the noise bench, which runs no
step, takes Cs/Ci as the ratio of MIM capacitor area in the netlist that the run simulated
(cs_over_ci_of_netlist: Ci the capacitors from the summing pin to the output pin, Cs those whose
top plate a transistor switches onto the summing pin), both sides alike. The flicker term keeps
the form of the first cut (with r as above); for flicker both phases' samples are nearly the
same, and it reduces to the OTA's own in-band flicker.

A generator counts as OTA1's when its device, inside the bench's instance x1 of hiplet_int1, is a
MOS transistor of channel length 0.5 um or more, or a resistor none of whose two terminals is a
MIM capacitor's plate. OTA1's transistors (pair, tail, sources, sinks, cascodes, bias diodes and
their dummies) are all that long, and every switch of the integrator (top-plate, reference,
reset and CMFB switches, the bootstrapped switches, the bootstrapped phases of the CMFB switches and
the reset short) is 0.15 to 0.35 um. The
integrator's resistors are all drawn alike (res_high_po, w 0.35, l 19 um), so they are told apart
by what they join: the kick resistors join a sampling capacitor's bottom plate to its reference
switches and are left out (their noise is the sampled kT/C of the budget); the OTA's bias and
degeneration resistors (the sinks' source degeneration to vss, the cascode-gate lift from the ib
pin) touch no capacitor and count. Capacitors are left out. The lengths are
read from the netlist that the run simulated (run.sp and the files it includes from its own
folder), so the split holds for the schematic and for the extracted layout, whose devices are
renumbered. A generator whose device is not in that netlist, a netlist without hiplet_int1, or
files with no OTA device, or a netlist in which Cs or Ci cannot be found, fail the run. Prints
ota1_thermal_est_uv and ota1_flicker_est_uv;
exits non-zero, printing no figure, when anything is missing or cannot be read.
"""
import math
import os
import re
import sys

OSR = 128
OTA_MIN_L = 0.5                   # um: OTA1's devices are this long or longer, its switches shorter
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.I | re.M)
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


def joined_lines(text):
    """The lines of a SPICE text in lower case, each continuation line ('+') joined to its line."""
    lines = []
    for line in text.lower().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckts(text):
    """{subcircuit: [(instance, cell, {parameter: value}, [nodes])]} of the X lines of each
    .subckt in a SPICE text (lower case, continuation lines joined)."""
    lines = joined_lines(text)
    cells, current = {}, None
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt" and len(words) > 1:
            current = cells.setdefault(words[1], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            nodes = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            if not nodes:
                raise NoiseError(f"instance line without a cell: {line!r}")
            current.append((words[0], nodes[-1], params, nodes[:-1]))
    return cells


def devices(cells, cell="hiplet_int1", prefix=""):
    """{path inside the instance of cell: (kind, channel length in um)} of every kit device under
    it (kind mos, res, res_ota or cap; res_ota a resistor of the OTA: no terminal on a MIM plate
    of its own cell), through the project's own subcircuits."""
    if cell not in cells:
        raise NoiseError(f"no subcircuit {cell} in the netlist of the run")
    plates = {n for _, child, _, nodes in cells[cell] if "cap_mim" in child for n in nodes[:2]}
    found = {}
    for inst, child, params, nodes in cells[cell]:
        path = prefix + inst
        if child in cells:
            found.update(devices(cells, child, path + "."))
        elif child.startswith("sky130_fd_pr__"):
            kind = "mos" if "fet" in child else "res" if "res" in child else "cap" if "cap" in child else None
            if kind is None:
                raise NoiseError(f"device {path} is of a kit cell {child} that the split does not know")
            length = params.get("l")
            if kind == "mos" and (length is None or not re.fullmatch(NUMBER, length)):
                raise NoiseError(f"transistor {path} has no numeric length (l={length})")
            if kind == "res" and len(nodes) >= 2 and not plates & set(nodes[:2]):
                kind = "res_ota"
            found[path] = (kind, float(length) if kind == "mos" else None)
        else:
            raise NoiseError(f"instance {path} is of a cell {child} that is neither the project's nor the kit's")
    return found


def netlist_text(read):
    """The netlist of the run: run.sp and the files that it includes from its own folder, each
    read by read(name) (the kit's model files, named by absolute paths, are not read)."""
    text = read("run.sp")
    parts = [text]
    for name in INCLUDE.findall(text):
        name = name.strip("\"'")
        if not os.path.isabs(name):
            parts.append(read(name))
    return "\n".join(parts)


def netlist(read):
    """The devices of hiplet_int1 in the netlist of the run (see netlist_text)."""
    return devices(subckts(netlist_text(read)))


def ota_variances(values, devs):
    """(thermal, flicker) variance in V^2 of OTA1's generators in one integrated-noise file; devs:
    the devices of hiplet_int1 under the bench's instance x1 (see netlist)."""
    thermal = flicker = 0.0
    seen = 0
    for name, rms in values.items():
        found = generator(name)
        if found is None:
            continue
        device, kind = found
        if not device.startswith("x1."):
            continue
        path = device[3:]
        if path not in devs and "." in path:
            path = path.rsplit(".", 1)[0]       # a kit subcircuit's inner element (r0 of a resistor)
        if path not in devs:
            raise NoiseError(f"device {device} of the noise file is not in hiplet_int1's netlist")
        dev_kind, length = devs[path]
        if (dev_kind == "mos" and length >= OTA_MIN_L) or dev_kind == "res_ota":
            seen += 1
            if kind == "1overf":
                flicker += rms * rms
            else:
                thermal += rms * rms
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


def cs_ct_over_cs(ph, cs_over_ci):
    """(Cs + Ct)/Cs: Cs + Ct = Ci (1/b2 - 1/b1) from the two phases, Cs = cs_over_ci Ci."""
    b2, _, ci = ph["0"]
    b1 = ph["1"][0]
    if not 0.01 < cs_over_ci < 1.0:
        raise NoiseError(f"Cs/Ci {cs_over_ci} out of range")
    k = (1 / b2 - 1 / b1) / cs_over_ci
    if not 0.9 < k < 2.0:
        raise NoiseError(f"(Cs + Ct)/Cs = {k:.3f} from the feedback factors and Cs/Ci {cs_over_ci:.4f}: "
                         "the capacitance joining the summing node in P2 is not Cs and a parasitic")
    return k


def estimate(ph, devs, cs_over_ci, wide2, wide1, band2, band1):
    """(thermal rms V, flicker rms V) from the phases' capacitances, hiplet_int1's devices, Cs/Ci
    and the four files' values. The P1 file's thermal variance is read (its devices checked) but
    does not enter: the P1 sample reaches the output only as a first difference."""
    r = cp_over_cs(ph)
    k = cs_ct_over_cs(ph, cs_over_ci)
    t2, _ = ota_variances(wide2, devs)
    ota_variances(wide1, devs)
    _, f2 = ota_variances(band2, devs)
    _, f1 = ota_variances(band1, devs)
    thermal = k * k * t2 / OSR
    flicker = ((1 + r) * math.sqrt(f2) - r * math.sqrt(f1)) ** 2
    return math.sqrt(thermal), math.sqrt(flicker)


# the integrators' ports by position (hiplet_int1 and hiplet_int2 alike): inputs, outputs, summing pins
PORTS = {"inp": 2, "inn": 3, "outp": 24, "outn": 25, "sp": 26, "sn": 27}


def cs_over_ci_of_netlist(text, cell="hiplet_int1"):
    """Cs/Ci of cell from the MIM capacitors among its own devices (the schematic's or the flat
    extracted cell's): on each side, Ci = the area of the MIMs from the summing pin to the output
    pin (ports by position), Cs = the area of the MIMs whose top plate (first node) a transistor
    joins to the summing pin by its drain and source and whose bottom plate shares a device with
    the input pin (the input switch: INT2's DAC halves on the same top plate are not Cs). The
    two sides must agree within 1 %. The ratio of areas is that of capacitance where Cs and Ci
    are drawn of the same unit (both integrators)."""
    lines = joined_lines(text)
    ports, body, inside = None, [], False
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", cell]:
            ports, inside = words[2:], True
        elif inside and words and words[0] == ".ends":
            inside = False
        elif inside and words and words[0].startswith("x"):
            body.append(words)
    if ports is None:
        raise NoiseError(f"no subcircuit {cell} in the netlist of the run")
    if len(ports) <= max(PORTS.values()):
        raise NoiseError(f"{cell} has {len(ports)} ports, too few for its summing and output pins")
    pin = {k: ports[i] for k, i in PORTS.items()}
    mims, switched, joined = [], [], []
    for words in body:
        nodes = [w for w in words[1:] if "=" not in w]
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        model = nodes[-1] if nodes else ""
        if "cap_mim" in model:
            try:
                area = float(params["w"]) * float(params["l"])
            except (KeyError, ValueError):
                raise NoiseError(f"MIM capacitor without a numeric w and l: {' '.join(words)}")
            mims.append((nodes[0], nodes[1], area))
        elif "fet" in model and len(nodes) >= 5:
            switched.append({nodes[0], nodes[2]})
        if "cap_mim" not in model:
            joined.append(set(nodes[:-1]))
    ratios = []
    for s, o, i in (("sp", "outp", "inp"), ("sn", "outn", "inn")):
        ci = sum(a for t, b, a in mims if (t, b) == (pin[s], pin[o]))
        tops = {(ds - {pin[s]}).pop() for ds in switched if pin[s] in ds and len(ds) == 2}
        fed = {n for nodes in joined if pin[i] in nodes for n in nodes}
        cs = sum(a for t, b, a in mims if t in tops and b in fed and (t, b) != (pin[s], pin[o]))
        if ci <= 0 or cs <= 0:
            raise NoiseError(f"no Cs or no Ci found on the {s} side of {cell} (Cs {cs:g}, Ci {ci:g} um2)")
        ratios.append(cs / ci)
    if abs(ratios[0] - ratios[1]) > 0.01 * max(ratios):
        raise NoiseError(f"Cs/Ci differs between the sides: {ratios[0]:.4f} and {ratios[1]:.4f}")
    return 0.5 * (ratios[0] + ratios[1])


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
        text = netlist_text(load)
        devs = devices(subckts(text))
        cs_ci = cs_over_ci_of_netlist(text)
        k = cs_ct_over_cs(ph, cs_ci)
        thermal, flicker = estimate(ph, devs, cs_ci, *files)
    except NoiseError as e:
        print(f"ERROR: {e}")
        return 1
    print(f"info noise: Cp/Cs {r:.3f} (feedback factor P2 {ph['0'][0]:.4f}, P1 {ph['1'][0]:.4f}, "
          f"gate {ph['0'][1] * 1e15:.1f} fF, Ci {ph['0'][2] * 1e15:.0f} fF); Cs/Ci {cs_ci:.4f} "
          f"(MIM area of the netlist), (Cs + Ct)/Cs {k:.4f}")
    print(f"ota1_thermal_est_uv = {thermal * 1e6:.3f}")
    print(f"ota1_flicker_est_uv = {flicker * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
