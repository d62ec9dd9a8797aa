#!/bin/sh
set -eu
out="${SIGNOFF_DIR:-build/logic}"
params=tests/cases/model_params_typical.txt
mkdir -p "$out"

# FIGURES
# figure NAME LOG STATUS prints the log's one line "NAME = N". A missing or repeated line fails
# the run, and so does a non-zero exit of the simulator unless its figure reports a failure.
figure() {
  count=$(grep -cE "^$1 = [0-9]+\$" "$2" || true)
  if [ "$count" -ne 1 ]; then
    cat "$2" >&2
    echo "logic: $2 holds $count lines '$1 = N', not one" >&2
    exit 1
  fi
  value=$(sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$2")
  if [ "$3" -ne 0 ] && [ "$value" -eq 0 ]; then
    cat "$2" >&2
    echo "logic: the simulation of $2 stopped with status $3" >&2
    exit 1
  fi
  echo "$1 = $value"
}

# BUILD
iverilog -g2012 -o "$out/ctrl_reset_tb.vvp" tb/ctrl_reset_tb.sv rtl/*.sv
iverilog -g2012 -o "$out/logic_tb.vvp" tb/logic_tb.sv model/doglock_model.sv rtl/*.sv
test -f "$params" || { echo "logic: $params is missing" >&2; exit 1; }

# RESET TEST
reset_status=0
vvp -n "$out/ctrl_reset_tb.vvp" > "$out/reset.log" 2>&1 || reset_status=$?

# BENCH AROUND THE MODEL
bench_status=0
/usr/bin/time -f "%U %S" -o "$out/logic_tb.time" \
  vvp -n "$out/logic_tb.vvp" +params="$params" > "$out/logic_tb.log" 2>&1 || bench_status=$?
grep -E '^(case |FAIL)' "$out/logic_tb.log" || true
awk '{ printf "logic_tb took %.2f CPU minutes\n", ($1 + $2) / 60 }' "$out/logic_tb.time"

figure failures "$out/logic_tb.log" "$bench_status"
figure cases "$out/logic_tb.log" "$bench_status"
figure reset_unknowns "$out/reset.log" "$reset_status"
