#!/usr/bin/env bash
# Reset test of lemcas_logic in Icarus
set -euo pipefail
cd "$(dirname "$0")/.."

build="${SIGNOFF_DIR:-build/reset_test}"
mkdir -p "$build"

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "reset_test: $tool is not installed" >&2; exit 1; }
done

echo "building lemcas_logic_reset_tb"
iverilog -g2012 -Wall -s lemcas_logic_reset_tb -o "$build/lemcas_logic_reset_tb.vvp" \
    rtl/lemcas_cancel.sv rtl/lemcas_calibration.sv rtl/lemcas_logic.sv tests/lemcas_logic_reset_tb.sv

echo "running lemcas_logic_reset_tb"
vvp -n "$build/lemcas_logic_reset_tb.vvp" | tee "$build/reset_test.log"
grep -Eq '^unknown_outputs = [0-9]+$' "$build/reset_test.log" || { echo "reset_test: no unknown_outputs figure" >&2; exit 1; }
