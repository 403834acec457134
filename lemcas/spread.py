"""Spread of the 256-cycle SNDR reading on the ideal loop."""

import sys

import numpy as np

from lemcas import ideal, sndr

STEP_V = 1e-4
PHASES = 96
START_STATES = 64


def reading(phase=ideal.PHASE, v1_start=0.0, amplitude=0.5, gain=None):
    cycles = ideal.STARTUP_CYCLES + ideal.MEASURED_CYCLES
    record = ideal.simulate(ideal.stimulus(cycles, amplitude, phase=phase), gain=gain, start=(v1_start, 0.0, 0.0))
    return sndr.sndr_db(ideal.output(record)[ideal.STARTUP_CYCLES:])


def long_record(cycles=1 << 16, amplitude=0.5, gain=None):
    settle = 1024
    record = ideal.simulate(ideal.stimulus(cycles + settle, amplitude), gain=gain)
    return sndr.sndr_db(ideal.output(record)[settle:])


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
    return 0


if __name__ == "__main__":
    sys.exit(main())
