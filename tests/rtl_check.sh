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

# Run the logic bench in Icarus against the model's cases
echo "== logic bench: benches/logic.py"
if "${PYTHON:-python3}" "$root/benches/logic.py" > "$work/logic.out" 2> "$work/logic.err" &&
  grep -qx 'failures = 0' "$work/logic.out" && grep -qx 'unknown_outputs = 0' "$work/logic.out"; then
  passed=$((passed + 1))
  echo "   passed ($(grep -x 'checks = [0-9]*' "$work/logic.out"))"
else
  failed=$((failed + 1))
  tail -n 20 "$work/logic.err"
  cat "$work/logic.out"
  echo "   FAILED"
fi

# Lint with Verilator
step "verilator lint" verilator --lint-only -Wall "$rtl"

# Read with slang and synthesise in Yosys
step "yosys read_slang and synth" yosys -q -p "read_slang $rtl; synth -top estrab_cal; check -assert"

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
