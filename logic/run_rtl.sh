#!/usr/bin/env bash
# Calibration logic benches in Icarus
set -euo pipefail

for tool in iverilog vvp; do
  command -v "$tool" > /dev/null || { echo "error: $tool is not on PATH"; exit 1; }
done

root=$(pwd)
out=${SIGNOFF_DIR:-$root/build/logic}
design=$root/logic/gw_cal.sv
defines=(-DFUNCTIONAL -DUNIT_DELAY=)

# The RTL instantiates the kit's clock-gate cell, so both runs read the kit's functional cell models.
kit=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
[ -s "$kit/sky130_fd_sc_hd.v" ] || { echo "error: no kit cell models in $kit"; exit 1; }

# run the routed gate netlist instead, with --gates
if [ "${1:-}" = "--gates" ]; then
  design=$root/cells/gw_cal.v
  defines=(-DGATE_LEVEL -DFUNCTIONAL -DUNIT_DELAY=#0.1)
  out=$out/gates
fi
sources=("$design" "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v")
[ -s "$design" ] || { echo "error: $design is missing or empty"; exit 1; }
mkdir -p "$out"

# compile and run one bench, keeping its log
run_bench() {
  local name=$1
  echo "compile $name"
  if ! iverilog -g2012 -Wall -Wno-timescale "${defines[@]}" -o "$out/$name.vvp" "$root/logic/tb/$name.sv" "${sources[@]}" \
      > "$out/$name.compile.log" 2>&1; then
    cat "$out/$name.compile.log"
    echo "error: $name does not compile"
    exit 1
  fi
  echo "run $name"
  if ! vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1; then
    tail -20 "$out/$name.log"
    echo "error: $name stopped with an error"
    exit 1
  fi
  if grep -q "VVP ERROR\|^ERROR" "$out/$name.log"; then
    grep "VVP ERROR\|^ERROR" "$out/$name.log" | head -5
    echo "error: $name reported a simulator error"
    exit 1
  fi
}

# read exactly one figure line from a log
figure() {
  local name=$1 log=$2 lines
  lines=$(grep -cE "^$name = [0-9]+$" "$log" || true)
  if [ "$lines" != 1 ]; then
    echo "error: $log holds $lines lines '$name = N', expected 1" >&2
    exit 1
  fi
  grep -E "^$name = [0-9]+$" "$log" | awk '{print $3}'
}

run_bench gw_cal_tb
run_bench gw_cal_reset_tb

# show what failed and the case lines without their figure names
grep -E "^(FAIL|case) " "$out/gw_cal_tb.log" || true
grep -E "^FAIL " "$out/gw_cal_reset_tb.log" || true
grep -E "cases run$|checks of" "$out/gw_cal_tb.log" "$out/gw_cal_reset_tb.log" | sed 's/^.*log://'

failures=$(figure failures "$out/gw_cal_tb.log")
unknown=$(figure reset_unknown_outputs "$out/gw_cal_reset_tb.log")

echo "failures = $failures"
echo "reset_unknown_outputs = $unknown"
