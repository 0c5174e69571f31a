#!/usr/bin/env bash
# Compiles and runs the array's logic bench around the real-number model
# (tb/array_logic_bench.sv, 512 columns) into the folder given, or else $SIGNOFF_DIR. Prints each
# failure, what the bench printed, and then its figures "checks = M" and "failures = N". Exits
# non-zero when the compile or the run fails, or the run printed no figure or a garbled one: a
# bench that never finished is never a pass. Failed checks alone exit 0, with the count in the
# figure.
#
#   bash tb/array_logic_bench.sh [OUT_DIR]
set -u -o pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=${1:-${SIGNOFF_DIR:-}}
if [[ -z $out ]]; then
  echo "array_logic_bench: no output folder: give one or set SIGNOFF_DIR" >&2
  exit 2
fi
mkdir -p "$out" && out=$(cd "$out" && pwd) || exit 2
cd "$root" || exit 2

sources=(rtl/clock_gate.sv rtl/column_counter.sv rtl/conv_ctrl.sv rtl/array_column.sv
         rtl/array_logic.sv model/ramp_gen_model.sv model/comparator_model.sv
         model/pixel_model.sv tb/array_logic_bench.sv)
vvp_file=$out/array_logic_bench.vvp
log=$out/array_logic_bench.log
rm -f "$vvp_file" "$log"

# ARRAY_BENCH_N sets a smaller array while the bench itself is worked on
params=()
[[ -n ${ARRAY_BENCH_N:-} ]] && params=(-P "array_logic_bench.N=$ARRAY_BENCH_N")

if ! iverilog -g2012 -Wall -I model -s array_logic_bench "${params[@]}" -o "$vvp_file" \
     "${sources[@]}" > "$out/array_logic_bench.compile.log" 2>&1; then
  cat "$out/array_logic_bench.compile.log" >&2
  echo "array_logic_bench: compile failed" >&2
  exit 1
fi

# the model runs at its design values: no plusargs
t0=$SECONDS
vvp -n "$vvp_file" > "$log" 2>&1
rc=$?
if (( rc != 0 )); then
  tail -n 20 "$log" >&2
  echo "array_logic_bench: vvp exited with $rc" >&2
  exit 1
fi

# exactly one line of each figure, each whole; any other line that starts with a figure's name
# is garbled
n_fail=$(grep -cE '^failures = [0-9]+$' "$log")
n_checks=$(grep -cE '^checks = [0-9]+$' "$log")
n_named=$(grep -cE '^(failures|checks)\b' "$log")
if (( n_fail != 1 || n_checks != 1 || n_named != 2 )); then
  tail -n 20 "$log" >&2
  echo "array_logic_bench: want one 'checks = M' and one 'failures = N' line, found $n_checks" \
       "and $n_fail, and $((n_named - n_checks - n_fail)) garbled" >&2
  exit 1
fi

grep -vE '^(failures|checks) = |\$finish called' "$log"
echo "run time $((SECONDS - t0)) s"
grep -E '^checks = ' "$log"
grep -E '^failures = ' "$log"
exit 0
