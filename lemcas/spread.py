"""Spread of the 256-cycle SNDR reading on the ideal loop."""

import sys

import numpy as np
from scipy import signal

from lemcas import ideal, records, sndr

STEP_V = 1e-4
PHASES = 96
START_STATES = 64


def reading(phase=ideal.PHASE, v1_start=0.0, amplitude=0.5, gain=None):
    cycles = ideal.STARTUP_CYCLES + ideal.MEASURED_CYCLES
    record = ideal.simulate(ideal.stimulus(cycles, amplitude, phase=phase), gain=gain, start=(v1_start, 0.0, 0.0))
    return sndr.sndr_db(ideal.output(record)[ideal.STARTUP_CYCLES:])


def lowpass_fit_reading(output, taps=33, cutoff=0.6e6, startup=ideal.STARTUP_CYCLES):
    """SNDR of a causal FIR lowpass and a sine fit, the filter warmed up on the start-up cycles.

    Kept to show why the pooled Hann estimator is used: with no more history than the start-up
    cycles, the lowpass leaves the noise of its transition band in the residual.
    """
    coefficients = signal.firwin(taps, cutoff, fs=ideal.SAMPLE_RATE, window=("kaiser", 8))
    filtered = np.convolve(output, coefficients)[:len(output)][startup:]
    n = np.arange(filtered.size)
    omega = 2 * np.pi * ideal.TONE / ideal.SAMPLE_RATE
    basis = np.column_stack([np.sin(omega * n), np.cos(omega * n), np.ones(n.size)])
    fit, *_ = np.linalg.lstsq(basis, filtered, rcond=None)
    residual = filtered - basis @ fit
    return 10 * np.log10((fit[0] ** 2 + fit[1] ** 2) / 2 / np.mean(residual ** 2))


def long_record(cycles=1 << 16, amplitude=0.5, gain=None):
    settle = 1024
    record = ideal.simulate(ideal.stimulus(cycles + settle, amplitude), gain=gain)
    return sndr.sndr_db(ideal.output(record)[settle:])


def pooled_reading(chosen, offsets, gain=None):
    """Pooled SNDR of the chosen records, each started with v1 moved by its offset."""
    cycles = ideal.STARTUP_CYCLES + ideal.MEASURED_CYCLES
    outputs = []
    for record, offset in zip(chosen, offsets):
        start = (record.v1_start + offset, record.v2_start, record.v3_start)
        run = ideal.simulate(ideal.stimulus(cycles, phase=record.phase), gain=gain, start=start)
        outputs.append(ideal.output(run))
    return sndr.pooled_sndr_db(outputs, ideal.STARTUP_CYCLES)


def false_failure(chosen, trials=200, bound_db=3.0, seed=20260316, gain=None):
    """Share of trials in which two readings of the same records differ by more than bound_db.

    A faithful model and the transistors part on a record within the first few cycles, as two
    runs of one loop do whose start states differ by a fraction of STEP_V. Each trial starts both
    readings of every record at its own random such offset.
    """
    generator = np.random.default_rng(seed)
    step = STEP_V / ideal.REFERENCE_V
    misses = 0
    for _ in range(trials):
        first = pooled_reading(chosen, generator.uniform(-step, step, len(chosen)), gain)
        second = pooled_reading(chosen, generator.uniform(-step, step, len(chosen)), gain)
        misses += abs(first - second) > bound_db
    return misses / trials


def main():
    step = STEP_V / ideal.REFERENCE_V

    reference = long_record()
    print(f"long record, {1 << 16} cycles: {reference:.2f} dB", flush=True)

    # Sweep the stimulus phase, with a neighbour start state at each
    phases = 2 * np.pi * np.arange(PHASES) / PHASES
    at_zero = np.array([reading(phase) for phase in phases])
    beside = np.array([reading(phase, step) for phase in phases])
    print(f"{PHASES} phases: min {at_zero.min():.1f}, median {np.median(at_zero):.1f}, max {at_zero.max():.1f} dB", flush=True)
    print(f"phases within 1.5 dB of the long record: {np.mean(abs(at_zero - reference) <= 1.5):.0%}")
    print(f"phases whose two start states 0.1 mV apart differ by over 3 dB: {np.mean(abs(at_zero - beside) > 3):.0%}", flush=True)

    # Step the start state of v1 at the fixed phase
    states = np.array([reading(v1_start=index * step) for index in range(START_STATES)])
    print(f"fixed phase, {START_STATES} start states 0.1 mV apart: min {states.min():.1f}, median {np.median(states):.1f}, max {states.max():.1f} dB")
    print(f"fixed phase, neighbours that differ by over 3 dB: {np.mean(abs(np.diff(states)) > 3):.0%}")
    print(f"fixed phase, start states within 1.5 dB of the long record: {np.mean(abs(states - reference) <= 1.5):.0%}")

    # Try the lowpass and sine fit on the same start states
    cycles = ideal.STARTUP_CYCLES + ideal.MEASURED_CYCLES
    for taps in (17, 33):
        fitted = np.array([lowpass_fit_reading(ideal.output(ideal.simulate(ideal.stimulus(cycles), start=(index * step, 0.0, 0.0))), taps)
                           for index in range(START_STATES)])
        print(f"lowpass of {taps} taps and sine fit: median {np.median(fitted):.1f} dB, standard deviation {fitted.std():.2f} dB")
    print(f"Hann window: median {np.median(states):.1f} dB, standard deviation {states.std():.2f} dB")

    # Count how often two faithful readings of K pooled records part by over 3 dB
    for count in (1, 2, 3, 4, 6, 8, 10):
        share = false_failure(records.records(count))
        print(f"{count:2d} pooled records: two readings part by over 3 dB in {100 * share:.1f} % of trials", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
