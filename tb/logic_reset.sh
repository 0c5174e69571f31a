#!/usr/bin/env bash
# Reset test of the column's logic and the array's (eight columns) in Icarus (tb/logic_reset.sv),
# on the RTL and on the gate-level netlists that `make synth` writes (build/logic/column_counter.syn.v
# and build/logic/conv_ctrl.syn.v under rtl/column_logic.sv as the top, and
# build/logic/array_logic.syn.v, with the kit's cell models primitives.v and sky130_fd_sc_hd.v,
# functional, with a unit delay of 1 ns). Compiles and runs
# into the folder given, or else $SIGNOFF_DIR; prints each unknown output that either run saw and
# then "unknown_outputs = N", the total over both. Exits non-zero when a netlist or the kit's
# models are missing, a netlist is older than what it is synthesised from, a compile or a run
# fails, or a run printed no count or a garbled one.
#
#   bash tb/logic_reset.sh [OUT_DIR]
set -u -o pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=${1:-${SIGNOFF_DIR:-}}
if [[ -z $out ]]; then
  echo "logic_reset: no output folder: give one or set SIGNOFF_DIR" >&2
  exit 2
fi
mkdir -p "$out" && out=$(cd "$out" && pwd) || exit 2
cd "$root" || exit 2

fail() {
  echo "logic_reset: $*" >&2
  exit 1
}

rtl=(rtl/clock_gate.sv rtl/column_counter.sv rtl/conv_ctrl.sv rtl/column_logic.sv
     rtl/array_column.sv rtl/array_logic.sv)
counter_syn=build/logic/column_counter.syn.v
ctrl_syn=build/logic/conv_ctrl.syn.v
array_syn=build/logic/array_logic.syn.v
kit=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/verilog

# the netlists are make synth's; a stale one would test old logic
for f in "$counter_syn" "$ctrl_syn"; do
  [[ -s $f ]] || fail "$f missing: run make synth"
  for src in flow/synth.ys rtl/clock_gate.sv rtl/column_counter.sv rtl/conv_ctrl.sv; do
    [[ $f -nt $src ]] || fail "$f is older than $src: run make synth"
  done
done
# the array's synthesis script is in array_logic.mk
[[ -s $array_syn ]] || fail "$array_syn missing: run make synth"
for src in array_logic.mk rtl/clock_gate.sv rtl/column_counter.sv rtl/conv_ctrl.sv \
           rtl/array_column.sv rtl/array_logic.sv; do
  [[ $array_syn -nt $src ]] || fail "$array_syn is older than $src: run make synth"
done
(( $(grep -c '^module array_logic(' "$array_syn") == 1 )) && grep -qF '\CMP[7] ' "$array_syn" \
  && ! grep -qF '\CMP[8] ' "$array_syn" \
  || fail "$array_syn: want one flat 'module array_logic(' of eight columns"
[[ -n ${PDK_ROOT:-} && -s $kit/primitives.v && -s $kit/sky130_fd_sc_hd.v ]] \
  || fail "the kit's cell models are not in \$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"

# The counter's netlist has its ports split; its module is renamed so that
# tb/column_counter_syn_ports.sv can give column_logic the counter with a bus Q.
renamed=$out/column_counter_syn.v
sed 's/^module column_counter(/module column_counter_syn(/' "$counter_syn" > "$renamed" || exit 1
(( $(grep -c '^module column_counter_syn(' "$renamed") == 1 )) \
  && ! grep -q '^module column_counter(' "$renamed" \
  || fail "$counter_syn: want one 'module column_counter(' line to rename"

# FUNCTIONAL takes the kit's functional models (no specify blocks); UNIT_DELAY is the delay of
# their flip-flops and latches
compile() {
  local view=$1
  shift
  rm -f "$out/logic_reset_$view.vvp"
  iverilog -g2012 "$@" -s logic_reset -o "$out/logic_reset_$view.vvp" \
    > "$out/logic_reset_$view.compile.log" 2>&1 \
    || { cat "$out/logic_reset_$view.compile.log" >&2; fail "compile of the $view view failed"; }
}
compile rtl -Wall "${rtl[@]}" tb/logic_reset.sv
compile gates -DFUNCTIONAL -DUNIT_DELAY=#1 -DARRAY_GATES "$kit/primitives.v" \
  "$kit/sky130_fd_sc_hd.v" "$renamed" tb/column_counter_syn_ports.sv "$ctrl_syn" \
  rtl/column_logic.sv "$array_syn" tb/logic_reset.sv

total=0
for view in rtl gates; do
  log=$out/logic_reset_$view.log
  vvp -n "$out/logic_reset_$view.vvp" "+view=$view" > "$log" 2>&1
  rc=$?
  if (( rc != 0 )); then
    tail -n 20 "$log" >&2
    fail "the $view run exited with $rc"
  fi
  if (( $(grep -cE '^unknown_outputs = [0-9]+$' "$log") != 1
        || $(grep -c '^unknown_outputs' "$log") != 1 )); then
    tail -n 20 "$log" >&2
    fail "the $view run printed no single whole 'unknown_outputs = N' line"
  fi
  n=$(sed -n 's/^unknown_outputs = \([0-9]*\)$/\1/p' "$log")
  (( $(grep -c '^unknown: ' "$log") == n )) \
    || fail "the $view run counted $n unknown outputs but listed $(grep -c '^unknown: ' "$log")"
  grep '^unknown: ' "$log"
  echo "$view: $n unknown outputs"
  total=$((total + n))
done
echo "unknown_outputs = $total"
exit 0
