"""Difference-equation model of the 2-1 cascade loop."""

from dataclasses import dataclass

import numpy as np

SAMPLE_RATE = 16e6
BANDWIDTH = 500e3
TONE = 187.5e3

G1 = 1 / 4
G2 = 1.0
G2_DAC = 1 / 2
G3_Y1 = 1 / 2
G3_Y2 = 1 / 2

D = 2.0
D1 = 1.0

# Sum of Cs/Cf of each integrator, which sets its leak at finite OTA gain
CAPACITOR_SUMS = (1 / 4, 3 / 2, 1.0)

FLASH_LEVELS = np.arange(-3, 4) / 7

# Reference of 0.4 V differential is 1.0
REFERENCE_V = 0.4

# Start-up and measured cycles of a transistor run
STARTUP_CYCLES = 32
MEASURED_CYCLES = 256

# Fixed stimulus phase at cycle 0, a phase where the ideal 256-cycle reading
# and those of start states 0.1 mV away all sit within 1.5 dB of the
# long-record value. Readings at other phases scatter by about 16 dB.
PHASE = 5 * np.pi / 6


@dataclass
class Record:
    x: np.ndarray
    y1: np.ndarray
    count: np.ndarray
    y2: np.ndarray
    v1: np.ndarray
    v2: np.ndarray
    v3: np.ndarray


def stimulus(cycles, amplitude=0.5, frequency=TONE, phase=PHASE):
    """Input sample of each cycle, x[n] = amplitude sin(2 pi f n / fs + phase)."""
    n = np.arange(cycles)
    return amplitude * np.sin(2 * np.pi * frequency * n / SAMPLE_RATE + phase)


def source_phase_degrees(phase=PHASE, sample_offset=0.5 / SAMPLE_RATE, frequency=TONE):
    """Phase of a bench sine source that gives x[n] its model phase.

    Cycle n samples the input at the end of p1, about half a period after it starts.
    """
    return float(np.degrees(phase - 2 * np.pi * frequency * sample_offset))


def poles(gain=None):
    """Integrator poles for an OTA gain (linear), or exactly 1 for an ideal OTA."""
    if gain is None:
        return (1.0, 1.0, 1.0)
    return tuple(1 - total / gain for total in CAPACITOR_SUMS)


def simulate(x, gain=None, flash_gain_error=0.0, start=(0.0, 0.0, 0.0)):
    """Run the loop over the input samples x (reference units)."""
    x = np.asarray(x, dtype=float)
    p1, p2, p3 = poles(gain)
    thresholds = FLASH_LEVELS / (1 + flash_gain_error)

    cycles = len(x)
    v1 = np.empty(cycles)
    v2 = np.empty(cycles)
    v3 = np.empty(cycles)
    y1 = np.empty(cycles)
    count = np.empty(cycles, dtype=int)
    y2 = np.empty(cycles)

    # Hold the state left by cycle n - 1
    s1, s2, s3 = start
    last_y1 = 0.0
    last_y2 = 0.0

    for n in range(cycles):
        # Integrate in p1 and p2 of cycle n
        new1 = p1 * s1 + G1 * (x[n] - last_y1)
        new2 = p2 * s2 + G2 * s1 - G2_DAC * last_y1
        new3 = p3 * s3 + G3_Y1 * (s2 - last_y1) + G3_Y2 * (s2 - last_y2)
        s1, s2, s3 = new1, new2, new3

        # Strobe both quantizers
        last_y1 = 1.0 if s2 > 0 else -1.0
        k = int(np.count_nonzero(s3 > thresholds))
        last_y2 = (2 * k - 7) / 7

        v1[n], v2[n], v3[n] = s1, s2, s3
        y1[n], count[n], y2[n] = last_y1, k, last_y2

    return Record(x, y1, count, y2, v1, v2, v3)


def cancel(y1, y2, code=0):
    """Y = z^-1 Y1 + N(z) (d1 z^-1 Y1 + d Y2), N(z) = (1 - z^-1)(1 - (1 - c) z^-1)."""
    c = code / 1024
    y1 = np.asarray(y1, dtype=float)
    y2 = np.asarray(y2, dtype=float)
    delayed = np.concatenate(([0.0], y1[:-1]))
    u = D1 * delayed + D * y2
    shaped = u.copy()
    shaped[1:] -= (2 - c) * u[:-1]
    shaped[2:] += (1 - c) * u[:-2]
    return delayed + shaped


def output(record, code=0):
    return cancel(record.y1, record.y2, code)
