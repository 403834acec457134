#!/usr/bin/env bash
# Crossing corners
# Runs each block's shortest bench once at the corners in benches/crossings.toml and keeps every
# run's log in build/crossings, because signoff sim prints only the first figures of a bench.
set -euo pipefail
cd "$(dirname "$0")/.."
out=build/crossings
mkdir -p "$out"

declare -A temperature=([ss_low_hot_bcs]=85 [ff_low_hot_bcs]=85 [ss_cold_bcs]=-40 [ff_hot_wcs]=85 [ss_high_cold]=-40)
for corner in ss_low_hot_bcs ff_low_hot_bcs ss_cold_bcs ff_hot_wcs ss_high_cold; do
    for bench in ota_dc ota_bias ota_loop int1_step switch bias_startup flash_trip clockgen_check; do
        echo "== $corner $bench"
        # Read the switches on int1's schematic, as the own checks do, since the flat extraction
        # renames the bootstrapped gates that the bench probes
        view=()
        [ "$bench" = switch ] && view=(--schematic)
        signoff sim benches/crossings.toml "$bench" --corner "$corner" --at "temp=${temperature[$corner]}" "${view[@]}" | grep '^row' || true
        log=$(ls build/signoff/lemcas_crossings.sim.$bench/spec/$bench/*/run.log)
        grep -E '^[a-z0-9_]+ = [-0-9.e+]+$' $log > "$out/${corner}_$bench.txt" || { echo "no figures in $log"; exit 1; }
    done
done
echo "figures in $out"
