"""Bit-exact reference of the calibration search in lemcas_logic."""

from dataclasses import dataclass, field

import numpy as np

# Search timing, in clock cycles
SETTLE = 512
SAMPLES = 4096
STEPS = 6
STEP_CYCLES = SETTLE + SAMPLES
SEARCH_CYCLES = STEPS * STEP_CYCLES

# Lowpass: three sections with pole 1 - 2^-SHIFT, state with FRACTION bits below the LSB of y
SHIFT = 3
SECTIONS = 3
FRACTION = 4

# Squarer input, clamped to WORD bits signed
WORD = 12
WORD_MAX = (1 << (WORD - 1)) - 1
WORD_MIN = -(1 << (WORD - 1))

# Dither source x^16 + x^14 + x^13 + x^11 + 1
SEED = 0xACE1
LFSR_PERIOD = (1 << 16) - 1


@dataclass
class Step:
    trial: int
    power_trial: int
    power_below: int
    keep: bool
    edge: int


@dataclass
class Search:
    code: int
    steps: list = field(default_factory=list)
    cal_en_cycles: int = 0


def lfsr_bits(cycles, seed=SEED):
    """Dither bit after each of the first cycles edges with cal_en high."""
    state = seed
    bits = np.empty(cycles, dtype=np.int64)
    for index in range(cycles):
        feedback = ((state >> 15) ^ (state >> 13) ^ (state >> 12) ^ (state >> 10)) & 1
        state = ((state << 1) | feedback) & 0xFFFF
        bits[index] = feedback
    return bits


def check_streams(y1_bits, counts, cycles):
    """y1 and count as integer vectors of at least cycles samples."""
    bits = np.asarray(y1_bits)
    k = np.asarray(counts)
    if bits.ndim != 1 or k.ndim != 1 or len(bits) != len(k):
        raise ValueError("y1 and the counts must be equal-length vectors")
    if len(bits) < cycles:
        raise ValueError(f"the streams hold {len(bits)} samples, the search needs {cycles}")
    if not (np.issubdtype(bits.dtype, np.integer) and np.issubdtype(k.dtype, np.integer)):
        raise ValueError("y1 and the counts must be integers")
    if np.any((bits != 0) & (bits != 1)) or np.any((k < 0) | (k > 7)):
        raise ValueError("y1 must be 0 or 1 and each count 0 to 7")
    return [int(value) for value in bits], [int(value) for value in k]


def section(state, drive):
    return state + ((drive - state + (1 << (SHIFT - 1))) >> SHIFT)


def clamp(value):
    return min(max(value, WORD_MIN), WORD_MAX)


def search(y1_bits, counts, settle=SETTLE, samples=SAMPLES):
    """Run the search on the samples that lemcas_logic registers on each edge after reset.

    Element n of y1_bits and counts is the sample registered on edge n + 1, as
    y1_out and count show it after that edge. cal_request is high.
    """
    decide = settle + samples - 1
    bits, k = check_streams(y1_bits, counts, STEPS * (settle + samples) + 1)
    result = Search(code=0)

    # Registers as reset leaves them
    started, cal_en = False, False
    phase, probe, trial = 0, 32, 32
    power_trial, power_below = 0, 0
    trial_state, below_state = [0] * SECTIONS, [0] * SECTIONS
    y1_now, count_now, y1_last, u_last, u_before = 0, 0, 0, 0, 0
    y_trial, y_below = 0, 0

    for edge, (bit, ones) in enumerate(zip(bits, k), start=1):
        # Decide from the power summed so far and this cycle's square
        total_trial = power_trial + clamp(trial_state[-1]) ** 2
        total_below = power_below + clamp(below_state[-1]) ** 2
        keep = total_trial < total_below
        kept = trial if keep else trial & ~probe
        last = cal_en and phase == decide and probe == 1

        # Cancel with the trial code and the one below it
        y1_term = 1 if y1_last else -1
        u = 7 * y1_term + 2 * (2 * count_now - 7)
        base = 7168 * y1_term + 1024 * u - 2048 * u_last + 1024 * u_before
        slope = u_last - u_before
        next_trial = base + trial * slope
        next_below = base + ((trial - 1) & 63) * slope

        # Lowpass both copies
        drive_trial, drive_below = y_trial << FRACTION, y_below << FRACTION
        for index in range(SECTIONS):
            old_trial, old_below = trial_state[index], below_state[index]
            trial_state[index] = section(old_trial, drive_trial)
            below_state[index] = section(old_below, drive_below)
            drive_trial, drive_below = old_trial, old_below

        # Step the search
        if not cal_en:
            phase, probe, trial, power_trial, power_below = 0, 32, 32, 0, 0
        elif phase == decide:
            result.steps.append(Step(trial, total_trial, total_below, keep, edge))
            phase, probe, trial = 0, probe >> 1, kept | (probe >> 1)
            power_trial, power_below = 0, 0
        else:
            if phase >= settle:
                power_trial, power_below = total_trial, total_below
            phase += 1

        # Shift the input and cancellation registers
        y_trial, y_below = next_trial, next_below
        y1_last, y1_now, count_now = y1_now, bit, ones
        u_before, u_last = u_last, u

        # Top: cal_en from the first edge until the last decision
        if started:
            cal_en_next = cal_en and not last
        else:
            cal_en_next = True
        if last:
            result.code = kept
        if cal_en_next:
            result.cal_en_cycles += 1
        started, cal_en = True, cal_en_next
        if started and not cal_en and result.steps:
            return result

    raise ValueError("the search did not end within the streams")


def running_output(y1_bits, counts, codes):
    """y after each edge out of reset, with codes[n] the code before edge n + 1.

    Element n of y1_bits and counts is the sample registered on edge n + 1.
    """
    bits = np.asarray(y1_bits, dtype=np.int64)
    k = np.asarray(counts, dtype=np.int64)
    c = np.asarray(codes, dtype=np.int64)
    if not (bits.shape == k.shape == c.shape) or bits.ndim != 1:
        raise ValueError("y1, the counts and the codes must be equal-length vectors")

    # The reset state enters as a sample of y1 = 0 and count 0 with Y1 = -1 before it
    registered = np.concatenate(([0], bits[:-1]))
    ones = np.concatenate(([0], k[:-1]))
    y1_term = 2 * np.concatenate(([0], registered[:-1])) - 1
    u = 7 * y1_term + 2 * (2 * ones - 7)
    u_last = np.concatenate(([0], u[:-1]))
    u_before = np.concatenate(([0, 0], u[:-2]))[:len(u)]
    return 7168 * y1_term + 1024 * u - (2048 - c) * u_last + (1024 - c) * u_before
