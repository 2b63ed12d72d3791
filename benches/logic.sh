#!/usr/bin/env bash
# Command bench `logic`: the logic's simulations in Icarus, on which no analog corner bears.
#   failures        the sequencer's self-checking bench (benches/logic/tb_seq.sv) on the RTL
#                   plus the same on the synthesised gate netlist (build/rtl/hiplet_seq_hd.v,
#                   the kit's sky130_fd_sc_hd functional models with unit delays)
#   x_outputs       the reset test (benches/logic/tb_seq_reset.sv): unknown output samples after
#                   reset, RTL plus gate netlist
#   sinc3_failures  the decimator's self-checking bench (benches/logic/tb_sinc3.sv) on its RTL
#                   plus the same on its gate netlist (build/rtl/hiplet_sinc3_hd.v), against
#                   words that benches/sinc3_ref.py computes from the model's bitstreams
# Works in $SIGNOFF_DIR (or build/logic). Exits non-zero, printing no figure, when a tool or a
# file is missing, a gate netlist is older than its RTL (run `make rtl`), a compile or a run
# fails, or a run does not print its figure once.
set -euo pipefail
cd "$(dirname "$0")/.."
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

die() { echo "logic: $*" >&2; exit 1; }
for tool in iverilog vvp python3; do
  command -v "$tool" >/dev/null || die "$tool is not installed"
done
[ -n "${PDK_ROOT:-}" ] || die "PDK_ROOT is not set"
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
for f in rtl/hiplet_seq.sv rtl/hiplet_sinc3.sv build/rtl/hiplet_seq_hd.v build/rtl/hiplet_sinc3_hd.v \
  benches/logic/tb_seq.sv benches/logic/tb_seq_reset.sv benches/logic/tb_sinc3.sv \
  benches/sinc3_ref.py "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"; do
  [ -f "$f" ] || die "$f is missing"
done
for d in seq sinc3; do
  [ "build/rtl/hiplet_${d}_hd.v" -nt "rtl/hiplet_$d.sv" ] || die "build/rtl/hiplet_${d}_hd.v is older than rtl/hiplet_$d.sv (run make rtl)"
done

kit=(-DFUNCTIONAL -DUNIT_DELAY=#1 "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v")
gates=(build/rtl/hiplet_seq_hd.v "${kit[@]}")

# run NAME FIGURE ARGS...: compile ARGS, run, and echo the one value printed as "FIGURE = N".
run() {
  local name=$1 figure=$2
  shift 2
  local plus=()
  while [ $# -gt 0 ] && [ "$1" != "--" ]; do plus+=("$1"); shift; done
  shift
  iverilog -g2012 -o "$out/$name.vvp" "$@" >"$out/$name.compile.log" 2>&1 \
    || { cat "$out/$name.compile.log" >&2; die "$name does not compile"; }
  vvp -n "$out/$name.vvp" "${plus[@]}" >"$out/$name.log" 2>&1 \
    || { tail -n 20 "$out/$name.log" >&2; die "$name failed to run"; }
  local values
  values=$(sed -n "s/^$figure = \([0-9][0-9]*\)\$/\1/p" "$out/$name.log")
  [ "$(printf '%s\n' "$values" | grep -c .)" -eq 1 ] || die "$name printed no single '$figure = N' line"
  echo "$values"
}

f_rtl=$(run seq_rtl failures -- benches/logic/tb_seq.sv rtl/hiplet_seq.sv)
f_gates=$(run seq_gates failures -- benches/logic/tb_seq.sv "${gates[@]}")
x_rtl=$(run reset_rtl x_outputs_run -- benches/logic/tb_seq_reset.sv rtl/hiplet_seq.sv)
x_gates=$(run reset_gates x_outputs_run -- benches/logic/tb_seq_reset.sv "${gates[@]}")
python3 benches/sinc3_ref.py "$out" >"$out/sinc3_ref.log" 2>&1 \
  || { cat "$out/sinc3_ref.log" >&2; die "sinc3_ref.py failed"; }
s_rtl=$(run sinc3_rtl sinc3_failures +STIM="$out/sinc3_stim.txt" +EXPECT="$out/sinc3_expect.txt" \
  -- benches/logic/tb_sinc3.sv rtl/hiplet_sinc3.sv)
s_gates=$(run sinc3_gates sinc3_failures +STIM="$out/sinc3_stim.txt" +EXPECT="$out/sinc3_expect.txt" \
  -- benches/logic/tb_sinc3.sv build/rtl/hiplet_sinc3_hd.v "${kit[@]}")

echo "logic: sequencer bench, RTL $f_rtl and gate netlist $f_gates failures; reset test, RTL $x_rtl and gate netlist $x_gates unknown samples"
echo "logic: $(grep -h '^sequencer checks' "$out/seq_rtl.log")"
echo "logic: $(cat "$out/sinc3_ref.log"); decimator bench, RTL $s_rtl and gate netlist $s_gates failures"
echo "failures = $((f_rtl + f_gates))"
echo "x_outputs = $((x_rtl + x_gates))"
echo "sinc3_failures = $((s_rtl + s_gates))"
