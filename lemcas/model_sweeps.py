"""Long sweeps of the behavioural model, outside CI."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from lemcas import ideal, model, sndr

LEVELS = tuple(float(level) for level in range(-90, 1, 5))
LEVEL_RECORDS = 16
LONG_CYCLES = 1 << 16
SEEDS = 16
SEED_CYCLES = 4096


def level_sweep(folder, path):
    """Pooled SNDR after calibration at each input level, in dBFS."""
    rows = []
    for level in LEVELS:
        dumps = model.sine_records(folder, path, calibrate=True, count=LEVEL_RECORDS,
                                   amplitude=10 ** (level / 20), tag="level")
        rows.append((level, model.pooled_sndr_db([dump.output for dump in dumps])))
        print(f"sweep: {level:6.1f} dBFS reads {rows[-1][1]:7.2f} dB", flush=True)
    return rows


def long_spectrum(folder, path):
    """SNDR and the largest in-band spur of one long record after calibration."""
    dump = model.run(folder, path, cycles=LONG_CYCLES + model.STARTUP, calibrate=True, tag="long")
    output = dump.output[model.STARTUP:]
    window = sndr.periodic_hann(output.size)
    power = np.abs(np.fft.rfft(output * window)) ** 2
    signal_weights, noise_weights = sndr.spectrum_weights(output.size)
    tone = float(power @ signal_weights)
    band = noise_weights > 0
    spur = float(np.max(power[band]))
    reading = sndr.sndr_db(output)
    spur_dbc = 10 * math.log10(spur / tone)
    print(f"sweep: {LONG_CYCLES} cycles at -6 dBFS, code {dump.code}: {reading:.2f} dB, "
          f"largest in-band bin {spur_dbc:.1f} dBc", flush=True)
    return reading, spur_dbc, dump.code


def calibration_seeds(folder, path):
    """Search result, sine-driven best code and gain for several noise seeds, in the calibration case.

    Each seed gets one record of SEED_CYCLES, long enough that one reading holds 64 in-band bins.
    """
    values = model.calibration_case(model.read_parameters(path))
    case = model.write_parameters(Path(folder, "sweep_cal_case.txt"), values, ["calibration case"])
    cycles = SEED_CYCLES + model.STARTUP
    rows = []
    for seed in range(1, SEEDS + 1):
        phase = ideal.PHASE + 2 * math.pi * seed / SEEDS
        nominal = model.run(folder, case, cycles=cycles, phase=phase, seed=seed, tag="seed_nominal")
        calibrated = model.run(folder, case, cycles=cycles, phase=phase, calibrate=True, seed=seed, tag="seed_cal")
        readings = [sndr.sndr_db(nominal.recancel(code)[model.STARTUP:]) for code in range(64)]
        rows.append((seed, calibrated.code, int(np.argmax(readings)),
                     sndr.sndr_db(calibrated.output[model.STARTUP:]) - readings[0]))
        print(f"sweep: seed {seed} searches to code {rows[-1][1]}, sine best {rows[-1][2]}, "
              f"gain {rows[-1][3]:.2f} dB", flush=True)
    return rows


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Long sweeps of the behavioural model")
    parser.add_argument("parameters", type=Path, help="parameter file of a model bench run")
    parser.add_argument("folder", type=Path, help="folder for the model's dumps")
    options = parser.parse_args(arguments)
    try:
        options.folder.mkdir(parents=True, exist_ok=True)
        model.read_parameters(options.parameters)
        print(f"sweep: behavioural model with {options.parameters}", flush=True)
        levels = level_sweep(options.folder, options.parameters)
        reading, spur, code = long_spectrum(options.folder, options.parameters)
        seeds = calibration_seeds(options.folder, options.parameters)
    except (model.ModelError, sndr.MeasurementError, OSError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1

    peak_level, peak = max(levels, key=lambda row: row[1])
    codes = [row[1] for row in seeds]
    best = [row[2] for row in seeds]
    print(f"peak_sndr_db = {peak:.2f} at {peak_level:.0f} dBFS")
    print(f"long_sndr_db = {reading:.2f}")
    print(f"long_spur_dbc = {spur:.1f}")
    print(f"cal_codes = {min(codes)} to {max(codes)}, median {np.median(codes):.0f}")
    print(f"best_codes = {min(best)} to {max(best)}, median {np.median(best):.0f}")
    print(f"cal_gain_db = {min(row[3] for row in seeds):.2f} to {max(row[3] for row in seeds):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
