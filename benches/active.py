#!/usr/bin/env python3
"""The active-current bench with the drawn cells' parasitics (command bench `active`, row
i_active_drawn).

The dc bench simulates the copies of hiplet_bootsw and hiplet_bootph outside the drawn first
integrator (INT2's switches and bootstrapped phases, the reset switches in INT2's hiplet_rstsw, the
common-mode presets) as their schematics, which carry no boot-capacitor bottom plate and no wire:
the drawn cells' extraction supplies those. Its co-simulated sequencer draws no supply current.
This bench runs the same whole-macro deck with both counted:

- the cells: the run's netlist (SIGNOFF_NETLIST), in which signoff gives hiplet_int1,
  hiplet_bootsw and hiplet_bootph as their extractions (the bench lists them in `cell`) ahead
  of the schematics that name them; ngspice keeps the first definition of a subcircuit and
  ignores a later one with a warning, so every instance of the two cells in the macro is the
  extracted one. The bench checks that the definitions kept are those extractions (parasitic
  capacitors present) and fails otherwise;
- the macro (blocks/hiplet_top.spice), the dc bench's sources, numerics and measurement at
  +0.5 FS (benches/modulator_dc.inc with xin = 0.5, benches/measure_dc.inc), inlined with $ROOT
  set to the project's root, the sequencer's co-simulation copied into the run's folder, with
  one change: the truncation tolerance of ngspice's XSPICE default (xtrtol 1) in place of the dc
  bench's 7. With 7 the gate copy's counter missed increments (its valid rose 4 cycles after
  the co-simulated one, at tt; the same gates alone on an ideal clock did so with xtrtol 7 and
  50 ns steps and not with either alone): timesteps too coarse for the flip-flops' internal
  nodes. With 1 it runs in step (1 ns apart) and the run takes about 1.6 times as long;
- a copy of the sequencer's gate netlist (build/rtl/hiplet_seq_hd.v, from `make rtl`) in kit
  cells on its own supply source Vseq at vdd, driven by the macro's own clk_seq, en and
  bias_ok nets (its clock pins load clk_seq as the sequencer's do), each output loaded by the
  kit cells that hiplet_top puts after the co-simulated sequencer (buf_2, and inv_1 on int_rst)
  on a third source that is not counted (hiplet_top's own copies of them are), each net with an
  estimated wire load of 1 fF a pin it reaches (about 10 um of metal 1-2 a connection).

It prints, over the 192 cycles after valid that the dc bench averages:

    i_vdd_ua        average vdd current of the macro (the dc bench's i_active_ua, on this netlist)
    i_seq_ua        average current of the sequencer's gates from Vseq
    i_active_ua     their sum: the row's figure
    seq_valid_lag_ns  the gate copy's valid rise less the macro's (both count the same clock)
    t_valid_us, ones_density, u1cm_v, u2cm_v  as the dc bench

Exits non-zero, printing no i_active_ua, when ngspice fails, a figure is missing, the extracted
cells are not the ones kept, or the gate copy's valid does not rise within a cycle of the macro's.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
DRAWN = ("hiplet_bootsw", "hiplet_bootph")
SEQ_NETLIST = ROOT / "build/rtl/hiplet_seq_hd.v"
SEQ_VVP = ROOT / "build/rtl/hiplet_seq.vvp"
WIRE_FF_PER_PIN = 1.0
# the loads that hiplet_top puts on each co-simulated output (kit cells, input pin A)
OUTPUT_LOADS = {"clk_en": ["sky130_fd_sc_hd__buf_2"],
                "int_rst": ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1"],
                "valid": ["sky130_fd_sc_hd__buf_2"]}
SUPPLY_PINS = {"vpwr": "vdd_seq", "vpb": "vdd_seq", "vgnd": "vss", "vnb": "vss"}
# output pins of the kit cells, which a netlist may leave open (conb_1's unused LO, say)
OUTPUT_PINS = {"x", "y", "q", "q_n", "hi", "lo"}


class BenchError(Exception):
    pass


def subckt_blocks(text):
    """[(name, [port], [line])] of every .subckt in a SPICE text, in order (continuations joined)."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    blocks, current = [], None
    for line in lines:
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt":
            current = (words[1].lower(), [w.lower() for w in words[2:] if "=" not in w], [])
            blocks.append(current)
        elif key == ".ends":
            current = None
        elif current is not None:
            current[2].append(line)
    return blocks


def kept_definitions(text):
    """{subcircuit: (ports, lines)} as ngspice keeps them: the first definition of each name."""
    kept = {}
    for name, ports, lines in subckt_blocks(text):
        kept.setdefault(name, (ports, lines))
    return kept


def check_drawn_kept(text, names=DRAWN):
    """Each drawn cell's kept definition is its extraction: it holds parasitic capacitors (C lines),
    which the schematics of these cells have none of."""
    kept = kept_definitions(text)
    for name in names:
        if name not in kept:
            raise BenchError(f"the run's netlist has no subcircuit {name}")
        if not any(line.split()[0].lower().startswith("c") for line in kept[name][1]):
            raise BenchError(f"the first {name} in the run's netlist has no parasitic capacitor: "
                             "it is the schematic, not the extraction")


def inline(path, root):
    """A file's text with $ROOT set and each `.include $ROOT/...` line replaced by that file."""
    out = []
    for line in Path(path).read_text().splitlines():
        line = line.replace("$ROOT", str(root))
        m = re.match(r"^\s*\.include\s+(\S+)\s*$", line, re.I)
        if m and Path(m.group(1)).is_file() and str(root) in m.group(1):
            out.append(inline(m.group(1), root))
        else:
            out.append(line)
    return "\n".join(out)


def verilog_gates(text):
    """(ports, [(cell, instance, {pin: net})], {alias: net}) of a Yosys netlist of one module
    (write_verilog -noattr): named connections only; a bit select n[i] becomes the net n_i."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    m = re.search(r"\bmodule\s+\w+\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not m:
        raise BenchError("no module in the sequencer's netlist")
    ports = [p.strip() for p in m.group(1).split(",") if p.strip()]
    body = m.group(2)

    def net(expr):
        expr = expr.strip()
        b = re.fullmatch(r"(\w+)\s*\[\s*(\d+)\s*\]", expr)
        if b:
            return f"{b.group(1)}_{b.group(2)}"
        if not re.fullmatch(r"\w+", expr):
            raise BenchError(f"the sequencer's netlist connects an expression: {expr!r}")
        return expr

    gates = []
    for cell, inst, conns in re.findall(r"\b(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\)\s*;",
                                        body, re.S):
        pins = dict((p.lower(), net(n)) for p, n in re.findall(r"\.(\w+)\s*\(([^()]*)\)", conns))
        gates.append((cell, inst, pins))
    aliases = {}
    for lhs, rhs in re.findall(r"\bassign\s+([^=;]+?)\s*=\s*([^;]+?)\s*;", body):
        aliases[net(lhs)] = net(rhs)
    other = re.sub(r"\b(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\)\s*;", "", body, flags=re.S)
    other = re.sub(r"\b(input|output|wire|assign)\b[^;]*;", "", other)
    if other.strip():
        raise BenchError(f"the sequencer's netlist has lines this bench does not read: "
                         f"{other.strip()[:80]!r}")
    if not gates:
        raise BenchError("the sequencer's netlist has no kit cell")
    return ports, gates, aliases


def seq_subckt(verilog, kit_ports, name="hiplet_seq_gates"):
    """SPICE lines of the sequencer's gates: .subckt NAME <module ports> vdd_seq vss, each gate an
    X line in its kit cell's port order, supplies on vdd_seq and vss, and an estimated wire load
    of WIRE_FF_PER_PIN on each net for every gate pin on it."""
    ports, gates, aliases = verilog_gates(verilog)

    def resolve(n):
        seen = set()
        while n in aliases and n not in seen:
            seen.add(n)
            n = aliases[n]
        return n

    lines = [f".subckt {name} {' '.join(ports)} vdd_seq vss"]
    pins_on = {}
    for cell, inst, pins in gates:
        order = kit_ports.get(cell.lower())
        if order is None:
            raise BenchError(f"no subcircuit {cell} in the run's netlist (list it in the bench's cell)")
        nodes = []
        for port in order:
            if port in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[port])
            elif port in pins:
                n = resolve(pins[port])
                nodes.append(n)
                pins_on[n] = pins_on.get(n, 0) + 1
            elif port in OUTPUT_PINS:
                nodes.append(f"nc_{re.sub(r'[^A-Za-z0-9]', '', inst)}_{port}")
            else:
                raise BenchError(f"{inst} ({cell}): input pin {port} is not connected")
        extra = set(pins) - set(order)
        if extra:
            raise BenchError(f"{inst} ({cell}): pins {sorted(extra)} are not the kit cell's")
        lines.append(f"X{re.sub(r'[^A-Za-z0-9]', '', inst)} {' '.join(nodes)} {cell}")
    for alias, target in aliases.items():
        if alias in ports and resolve(target) != alias:
            lines.append(f"Vtie_{alias} {alias} {resolve(target)} 0")
    for i, (n, count) in enumerate(sorted(pins_on.items())):
        lines.append(f"Cw{i} {n} vss {WIRE_FF_PER_PIN * count:g}f")
    lines.append(f".ends {name}")
    return "\n".join(lines)


def deck(header, netlist_text, seq_lines, root, vvp_name):
    """The bench's deck text."""
    body = inline(root / "benches/modulator_dc.inc", root)
    cosim = re.findall(r'sim_args=\["[^"]*"\]', body)
    if len(cosim) != 1:
        raise BenchError(f"expected one d_cosim sim_args in the macro, found {len(cosim)}")
    body = body.replace(cosim[0], f'sim_args=["./{vvp_name}"]')
    if body.count("set xtrtol=7") != 1:
        raise BenchError("expected the dc bench's 'set xtrtol=7' once in its deck")
    body = body.replace("set xtrtol=7", "set xtrtol=1")
    loads = []
    for out, cells in OUTPUT_LOADS.items():
        for k, cell in enumerate(cells):
            loads.append(f"Xl_{out}_{k} seq_{out} vss vss vdd_load vdd_load l_{out}_{k} {cell}")
    return f"""Hiplet active current with the drawn cells' parasitics and the sequencer's gates
.include {header}
{netlist_text}
{seq_lines}
.param xin=0.5
{body}
* the sequencer's gates, on Vseq, on the macro's own input nets
Vseq vdd_seq 0 {{vdd}}
Vload vdd_load 0 {{vdd}}
Xseqg xdut.clk_seq en xdut.bias_ok seq_clk_en seq_int_rst seq_valid vdd_seq vss hiplet_seq_gates
{chr(10).join(loads)}
.save i(Vseq) v(seq_valid)
.control
let seq_valid_lag_ns = -1e9
if tvalid > 0
  let t0 = tvalid + 0.5 * tclk
  let t1 = tvalid + (ncount + 0.5) * tclk
  let iseq = 1
  meas tran iseq avg i(Vseq) from=$&t0 to=$&t1
  if iseq < 0
    let i_seq_ua = -iseq * 1e6
    echo "i_seq_ua = $&i_seq_ua"
  end
  let tvs = -1
  meas tran tvs when v(seq_valid)=vth rise=1
  if tvs > 0
    let seq_valid_lag_ns = (tvs - tvalid) * 1e9
    echo "seq_valid_lag_ns = $&seq_valid_lag_ns"
  end
end
.endc
.end
"""


def figure(text, name):
    found = re.findall(r"^" + re.escape(name) + r" = (" + NUMBER + r")\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"expected one '{name} = ...' line in the run's log, found {len(found)}")
    return float(found[0])


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        run_dir = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as e:
        print(f"ERROR: the bench's environment is incomplete: {e}")
        return 1
    try:
        netlist_text = netlist.read_text()
        check_drawn_kept(netlist_text)
        kit = {name: ports for name, (ports, _) in kept_definitions(netlist_text).items()
               if name.startswith("sky130_fd_sc_hd__")}
        if not SEQ_NETLIST.is_file() or not SEQ_VVP.is_file():
            raise BenchError("build/rtl/hiplet_seq_hd.v or hiplet_seq.vvp is missing: run make rtl")
        seq_lines = seq_subckt(SEQ_NETLIST.read_text(), kit)
        shutil.copy(SEQ_VVP, run_dir / "seq.vvp")
        text = deck(header, netlist_text, seq_lines, ROOT, "seq.vvp")
    except (BenchError, OSError) as e:
        print(f"ERROR: {e}")
        return 1
    (run_dir / "active.sp").write_text(text)
    log = run_dir / "active.log"
    with open(log, "w") as f:
        r = subprocess.run(["ngspice", "-b", "active.sp"], cwd=run_dir, stdout=f,
                           stderr=subprocess.STDOUT)
    out = log.read_text(errors="replace")
    bad = [line for line in out.splitlines()
           if re.match(r"\s*(error|ERROR)\b", line) or "aborted" in line.lower()
           or "transient op started" in line.lower()]
    try:
        if r.returncode != 0 or bad:
            raise BenchError(f"ngspice (exit {r.returncode}): " + "; ".join(bad[:3]))
        i_vdd = figure(out, "i_active_ua")
        i_seq = figure(out, "i_seq_ua")
        lag = figure(out, "seq_valid_lag_ns")
        others = {name: figure(out, name) for name in ("t_valid_us", "ones_density", "u1cm_v", "u2cm_v")}
    except BenchError as e:
        print(f"ERROR: {e}")
        return 1
    tclk_ns = 976.5625
    if abs(lag) > tclk_ns:
        print(f"ERROR: the sequencer's gates raise valid {lag:.1f} ns from the macro's: "
              "they do not run in step with it, so their current is not the macro's state")
        return 1
    for name, value in others.items():
        print(f"{name} = {value:.6g}")
    print(f"seq_valid_lag_ns = {lag:.3f}")
    print(f"i_vdd_ua = {i_vdd:.4f}")
    print(f"i_seq_ua = {i_seq:.4f}")
    print(f"i_active_ua = {i_vdd + i_seq:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
