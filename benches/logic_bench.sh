#!/usr/bin/env bash
# Self-checking bench of lemcas_logic around the behavioural loop
set -euo pipefail
cd "$(dirname "$0")/.."

build="${SIGNOFF_DIR:-build/logic_bench}"
mkdir -p "$build"

for tool in verilator make python3; do
    command -v "$tool" >/dev/null || { echo "logic_bench: $tool is not installed" >&2; exit 1; }
done

echo "building logic_bench_tb in $build"
make --no-print-directory -B LOGIC_BENCH_BUILD="$build" "$build/logic_bench_tb" > "$build/build.log" 2>&1 \
    || { tail -n 30 "$build/build.log"; echo "logic_bench: the Verilator build failed" >&2; exit 1; }

echo "running the search on the loop of benches/logic_bench.params"
"$build/logic_bench_tb" +params=benches/logic_bench.params \
    +trace="$build/trace.txt" +decisions="$build/decisions.txt" | tee "$build/run.log"
grep -q "edges recorded" "$build/run.log" || { echo "logic_bench: the simulation did not finish" >&2; exit 1; }

python3 -m lemcas.logic_check "$build/trace.txt" "$build/decisions.txt"
