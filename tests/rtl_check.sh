#!/usr/bin/env bash
# ESTRAB search logic checks
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mktemp -d "${TMPDIR:-/tmp}/rtl_check.XXXXXX")
trap 'rm -rf "$work"' EXIT
export TMPDIR=/tmp
passed=0
failed=0

step() {
  local name=$1
  shift
  echo "== $name: $*"
  if "$@" > "$work/step.log" 2>&1; then
    passed=$((passed + 1))
    echo "   passed"
  else
    failed=$((failed + 1))
    tail -n 20 "$work/step.log"
    echo "   FAILED"
  fi
}

rtl=$root/rtl/estrab_cal.sv
bench=$root/rtl/estrab_cal_tb.sv

# Compile and run the testbench in Icarus
step "icarus compile" iverilog -g2012 -Wall -o "$work/tb.vvp" "$rtl" "$bench"
echo "== icarus run: vvp -n $work/tb.vvp"
if vvp -n "$work/tb.vvp" > "$work/tb.log" 2>&1 && grep -q '^[0-9]* passed, 0 failed$' "$work/tb.log"; then
  passed=$((passed + 1))
  echo "   passed ($(grep -E '^[0-9]+ passed' "$work/tb.log"))"
else
  failed=$((failed + 1))
  grep -E '^FAIL|passed,|FATAL' "$work/tb.log" | tail -n 20
  echo "   FAILED"
fi

# Lint with Verilator
step "verilator lint" verilator --lint-only -Wall "$rtl"

# Read with slang and synthesise in Yosys
step "yosys read_slang and synth" yosys -q -p "read_slang $rtl; synth -top estrab_cal; check -assert"

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
