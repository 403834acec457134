"""Figures of the modulator transient with the co-simulated cancellation."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lemcas import cancel, sndr  # noqa: E402

PERIOD = 62.5e-9
STARTUP_CYCLES = 32
MEASURED_CYCLES = 256
LATENCIES = range(0, 4)

DIGITAL = ["y1", *(f"t{index}" for index in range(7)), *(f"yd{index}" for index in range(cancel.WIDTH))]
ANALOG = ["v1p", "v1n", "v2p", "v2n", "v3p", "v3n", "ivdd", "irefp", "irefn", "vsup", "vrefp", "vrefn"]
COLUMNS = ["time", *DIGITAL, *ANALOG]


class PostError(Exception):
    pass


def column_name(word):
    """Header word to column name, so that v(y1) reads as y1."""
    word = word.strip().lower()
    match = re.fullmatch(r"v\((\w+)\)", word)
    return match[1] if match else word


def read_table(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise PostError(f"cannot read {path}: {error.strerror}") from None
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise PostError(f"{path} is empty")

    names = [column_name(word) for word in lines[0].split()]
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise PostError(f"{path} lacks the columns {' '.join(missing)}")
    if len(lines) < 2:
        raise PostError(f"{path} holds a header and no data")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise PostError(f"{path} line {number} has {len(words)} fields, not {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise PostError(f"{path} line {number} is not all numbers") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise PostError(f"{path} holds a value that is not finite")

    table = {name: data[:, names.index(name)] for name in COLUMNS}
    if np.any(np.diff(table["time"]) < 0):
        raise PostError(f"{path} has time going backwards")
    return table


def logic_levels(table, names, times):
    """Bits of the named nodes at the given times, against half of vsup."""
    threshold = np.interp(times, table["time"], table["vsup"]) / 2
    return np.array([np.interp(times, table["time"], table[name]) > threshold for name in names], dtype=np.int64)


def window_average(time, values, start, stop):
    """Time average on [start, stop] by the trapezoid rule on the simulator's own steps."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    points = np.interp(grid, time, values)
    return np.trapezoid(points, grid) / (stop - start)


def analyse_record(table, vdd=None):
    """Figures of one run, and its cancelled output over the start-up and measured cycles."""
    time = table["time"]
    last = STARTUP_CYCLES + MEASURED_CYCLES
    needed = (last + 1 + max(LATENCIES)) * PERIOD + PERIOD / 4
    if time[0] > PERIOD / 4 or time[-1] < needed:
        cycles = int((time[-1] - PERIOD / 4) / PERIOD)
        raise PostError(f"the record covers about {cycles} cycles, and {last + 1 + max(LATENCIES)} are needed to read the output of cycle {last - 1}")

    if vdd is not None and abs(np.median(table["vsup"]) - vdd) > 0.05 * vdd:
        raise PostError(f"vsup reads {np.median(table['vsup']):.3f} V, not the corner's {vdd:.3f} V")

    # Read the strobed quantizer outputs and y, a quarter period after each falling edge
    cycles = last + max(LATENCIES)
    sample_times = (np.arange(cycles) + 1) * PERIOD + PERIOD / 4
    y1 = logic_levels(table, ["y1"], sample_times)[0]
    thermometer = logic_levels(table, [f"t{index}" for index in range(7)], sample_times)
    counts = thermometer.sum(axis=0)
    weights = 1 << np.arange(cancel.WIDTH, dtype=np.int64)
    words = weights @ logic_levels(table, [f"yd{index}" for index in range(cancel.WIDTH)], sample_times)
    output = cancel.to_signed(words)
    print(f"read {cycles} cycles of y1, t and y", flush=True)

    # Align the output with the reference of the same samples
    expected = cancel.reference(y1[:last], counts[:last], code=0)[STARTUP_CYCLES:]
    matches = [latency for latency in LATENCIES
               if np.array_equal(output[STARTUP_CYCLES + latency:last + latency], expected)]
    if not matches:
        nominal = cancel.LATENCY + 1
        wrong = np.flatnonzero(output[STARTUP_CYCLES + nominal:last + nominal] != expected) + STARTUP_CYCLES
        raise PostError(f"the co-simulated y disagrees with the reference at every latency; at {nominal} cycles it differs "
                        f"in {wrong.size} measured cycles, first at cycle {wrong[0]}")
    latency = matches[0]
    print(f"y matches the reference exactly at a latency of {latency} cycles", flush=True)

    record = output[latency:last + latency] / cancel.SCALE
    figures = {"sndr_db": sndr.sndr_db(record[STARTUP_CYCLES:])}

    # Take the first integrator's swing and the power over the measured cycles
    start, stop = STARTUP_CYCLES * PERIOD, last * PERIOD
    inside = (time >= start) & (time <= stop)
    figures["int1_peak_v"] = float(np.max(np.abs(table["v1p"][inside] - table["v1n"][inside])))
    power = table["vsup"] * table["ivdd"] + table["vrefp"] * table["irefp"] + table["vrefn"] * table["irefn"]
    figures["power_mw"] = 1e3 * window_average(time, power, start, stop)
    return figures, record


def print_figures(figures, tool):
    """Print each figure as 'name = value', or fail if any is not finite."""
    bad = [name for name, value in figures.items() if not np.isfinite(value)]
    if bad:
        print(f"{tool}: {', '.join(bad)} is not finite", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
