#!/bin/sh
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
out="${MUTANT_DIR:-$root/build/mutants}"
mkdir -p "$out"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# runs ctrl_tb in the given tree and prints its failure count, or nothing
bench() {
  (cd "$1" && iverilog -g2012 -o ctrl_tb.vvp tb/ctrl_tb.sv rtl/*.sv) > "$2" 2>&1 || return 0
  (cd "$1" && vvp -n ctrl_tb.vvp) >> "$2" 2>&1 || true
  sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$2"
}

# UNPATCHED CONTROL
mkdir -p "$work/control"
cp -r "$root/rtl" "$root/tb" "$work/control/"
failures=$(bench "$work/control" "$out/control.log")
if [ "$failures" != "0" ]; then
  echo "ctrl_tb does not pass on the unpatched tree (failures = ${failures:-none printed}), see $out/control.log" >&2
  exit 1
fi

# MUTANTS
# Each patch goes into its own copy of rtl/ and tb/. A mutant that ctrl_tb does not catch is
# listed as missed without failing the run, while a patch that does not apply or a bench that
# prints no count fails it.
total=0
caught=0
missed=""
for patch in "$root"/tests/faults/ctrl_*.patch "$root"/tests/faults/gear_stuck.patch; do
  name=$(basename "$patch" .patch)
  tree="$work/$name"
  mkdir -p "$tree"
  cp -r "$root/rtl" "$root/tb" "$tree/"
  if ! (cd "$tree" && patch -s -p1 < "$patch") > "$out/$name.log" 2>&1; then
    echo "$name: the patch does not apply, see $out/$name.log" >&2
    exit 1
  fi
  failures=$(bench "$tree" "$out/$name.log")
  if [ -z "$failures" ]; then
    echo "$name: ctrl_tb printed no failure count, see $out/$name.log" >&2
    exit 1
  fi
  total=$((total + 1))
  if [ "$failures" -gt 0 ]; then
    caught=$((caught + 1))
    printf '%-28s caught  failures = %s\n' "$name" "$failures"
  else
    missed="$missed $name"
    printf '%-28s missed\n' "$name"
  fi
done

echo "mutants = $total"
echo "caught = $caught"
echo "missed = $((total - caught))"
for name in $missed; do
  echo "listed miss: $name"
done
