#!/usr/bin/env bash
# Own checks, printed by CI and gating no row: flash trip points, clock timing, the amplifier at
# int2's and int3's bias and the switches at the three corners, the noise table by device group,
# and the mismatch of the stage-1 latch, the amplifier and the capacitor ratios over 30 samples.
# They run under their own configuration name (benches/own_checks.toml) so that CI can run them
# beside signoff run.
# The switch bench probes the bootstrapped gates inside int1, which the flat extraction does not
# name, so it and the capacitor ratios read the schematic. A check that cannot run stops the
# script with an error.
set -euo pipefail
cd "$(dirname "$0")/.."
config=benches/own_checks.toml
for corner in tt ss_cold ff_hot; do
    for bench in flash_trip clockgen_check ota_bias; do
        signoff sim "$config" "$bench" --corner "$corner"
    done
    signoff sim "$config" switch --corner "$corner" --schematic
done
signoff sim "$config" switch --corner ff_hot --at temp=-40 --schematic

# Name each device group's share of the amplifiers' white noise, which only the schematic can
signoff sim "$config" noise --corner ff_hot --at temp=85 --schematic
for bench in latch_offset ota_offset; do
    signoff sim "$config" "$bench" --corner tt --samples 30
done
signoff sim "$config" cap_ratio --corner tt --samples 30 --schematic
