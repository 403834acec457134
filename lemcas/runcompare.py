"""Agreement of two modulator runs of one netlist under different solver settings."""

import sys

import numpy as np

PERIOD = 62.5e-9
CODE_NAMES = ["y1", *(f"t{index}" for index in range(7))]
STATE_NAMES = ["v1p", "v1n", "v2p", "v2n", "v3p", "v3n"]


class CompareError(ValueError):
    pass


def short_name(column):
    """v(xdut.v1p) -> v1p, v(t3) -> t3."""
    name = column[2:-1] if column.startswith("v(") and column.endswith(")") else column
    return name.split(".")[-1]


def read_wave(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise CompareError(f"cannot read {path}: {error}") from error
    if not header or header[0] != "time":
        raise CompareError(f"{path} has no time column")
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise CompareError(f"{path} has {data.shape[1]} columns under {len(header)} names")
    wave = {short_name(name): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in CODE_NAMES + STATE_NAMES if name not in wave]
    if missing:
        raise CompareError(f"{path} lacks {', '.join(missing)}")
    if np.any(np.diff(wave["time"]) <= 0):
        raise CompareError(f"{path} has time points out of order")
    return wave


def phase_end_times(cycles, period=PERIOD, lead=1e-9):
    """Just before each clock edge, where every integrator has settled for that phase."""
    return np.arange(1, 2 * cycles + 1) * period / 2 - lead


def code_times(cycles, period=PERIOD):
    """A quarter period after each falling clock edge, while the quantizers hold their codes."""
    return np.arange(cycles) * period + period / 4


def sample(wave, name, times):
    if times[-1] > wave["time"][-1]:
        raise CompareError(f"the run ends at {wave['time'][-1]:g} s, before {times[-1]:g} s")
    return np.interp(times, wave["time"], wave[name])


def compare(reference, trial, cycles, vdd, period=PERIOD):
    """Largest difference of each differential integrator output at the phase ends, and code misses."""
    ends = phase_end_times(cycles, period)
    result = {}
    for stage in (1, 2, 3):
        differences = []
        for wave in (reference, trial):
            differences.append(sample(wave, f"v{stage}p", ends) - sample(wave, f"v{stage}n", ends))
        result[f"v{stage}_max_uv"] = float(np.max(np.abs(differences[1] - differences[0])) * 1e6)

    strobes = code_times(cycles, period)
    misses = 0
    for name in CODE_NAMES:
        levels = [sample(wave, name, strobes) > vdd / 2 for wave in (reference, trial)]
        misses += int(np.count_nonzero(levels[0] != levels[1]))
    result["code_misses"] = misses
    return result


def main(argv):
    if len(argv) != 5:
        sys.exit("usage: runcompare.py REFERENCE TRIAL CYCLES VDD")
    try:
        result = compare(read_wave(argv[1]), read_wave(argv[2]), int(argv[3]), float(argv[4]))
    except CompareError as error:
        sys.exit(f"runcompare: {error}")
    for name, value in result.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    main(sys.argv)
