"""Loop streams for the calibration tests."""

import numpy as np

from lemcas import calibration

FLASH_THRESHOLDS = [(k - 3) / 7 for k in range(7)]


def dithered_loop(cycles, gain_db=40.0, ratio_error=0.01):
    """y1 and count of the loop with its input shorted and the latch threshold dithered.

    Every integrator has the pole of its finite gain, and the flash DAC branch of
    int3 is ratio_error too large.
    """
    gain = 10 ** (gain_db / 20)
    branches = ((0.25, 0.0), (1.0, 0.5), (0.5, 0.5 * (1 + ratio_error)))
    poles, weights = [], []
    for first, second in branches:
        denominator = 1 + (1 + first + second) / gain
        poles.append((1 + 1 / gain) / denominator)
        weights.append((first / denominator, second / denominator))
    dither = calibration.lfsr_bits(cycles)

    v1 = v2 = v3 = 0.0
    last_y1 = last_y2 = 0.0
    bits = np.empty(cycles, dtype=np.int64)
    counts = np.empty(cycles, dtype=np.int64)
    for n in range(cycles):
        v1, v2, v3 = (poles[0] * v1 - weights[0][0] * last_y1,
                      poles[1] * v2 + weights[1][0] * v1 - weights[1][1] * last_y1,
                      poles[2] * v3 + weights[2][0] * (v2 - last_y1) + weights[2][1] * (v2 - last_y2))
        last_y1 = 1.0 if v2 > (1 / 7 if dither[n] else -1 / 7) else -1.0
        k = sum(v3 > level for level in FLASH_THRESHOLDS)
        last_y2 = (2 * k - 7) / 7
        bits[n], counts[n] = int(last_y1 > 0), k
    return bits, counts
