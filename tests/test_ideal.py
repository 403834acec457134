"""Difference-equation model of the loop."""

import numpy as np
import pytest

from lemcas import ideal, sndr

LONG = 1 << 15
SETTLE = 1024


@pytest.fixture(scope="module")
def long_record():
    return ideal.simulate(ideal.stimulus(LONG + SETTLE))


def shaped_residue(record, code=0):
    """Y less the input delayed by two cycles."""
    residue = ideal.output(record, code)
    residue[2:] -= record.x[:-2]
    return residue


def test_first_stage_error_cancels(long_record):
    # E2 alone, third-order shaped, must remain: Y = z^-2 X + 2 (1 - z^-1)^3 E2
    error2 = long_record.y2 - 2 * long_record.v3
    shaped = 2 * np.convolve(error2, [1, -3, 3, -1])[:len(error2)]
    residue = shaped_residue(long_record)
    assert np.max(np.abs(residue[3:] - shaped[3:])) < 1e-12
    print(f"largest E2 {np.max(np.abs(error2)):.3f}, largest E1 {np.max(np.abs(long_record.y1 - 4 * long_record.v2)):.3f}")


def test_third_order_shaping(long_record):
    residue = shaped_residue(long_record)[SETTLE:]
    power = np.abs(np.fft.rfft(residue * sndr.periodic_hann(LONG))) ** 2
    frequency = np.arange(power.size) * ideal.SAMPLE_RATE / LONG

    def level(low):
        return 10 * np.log10(power[(frequency > low) & (frequency < 2 * low)].mean())

    slopes = [level(2 * low) - level(low) for low in (0.5e6, 1e6)]
    print(f"noise rises {slopes[0]:.1f} and {slopes[1]:.1f} dB per octave")
    assert all(15 < slope < 19 for slope in slopes)


def test_long_record_sndr_near_plan(long_record):
    value = sndr.sndr_db(ideal.output(long_record)[SETTLE:])
    print(f"long record at -6 dBFS: {value:.2f} dB")
    assert 68.5 < value < 71.5


def test_swings_near_plan(long_record):
    peaks = [np.max(np.abs(v)) for v in (long_record.v1, long_record.v2, long_record.v3)]
    print("peaks of v1, v2, v3: " + ", ".join(f"{peak:.2f}" for peak in peaks))
    assert peaks == pytest.approx([0.67, 1.0, 0.6], rel=0.1)


def test_wrong_alignment_leaks_first_stage_error(long_record):
    # Without the one-cycle delay on Y1, E1 reaches the output
    u = ideal.D1 * long_record.y1 + ideal.D * long_record.y2
    wrong = long_record.y1 + np.convolve(u, [1, -2, 1])[:len(u)]
    good = sndr.sndr_db(ideal.output(long_record)[SETTLE:])
    bad = sndr.sndr_db(wrong[SETTLE:])
    print(f"aligned {good:.1f} dB, Y1 undelayed {bad:.1f} dB")
    assert bad < good - 10


def test_finite_gain_needs_the_calibrated_term():
    x = ideal.stimulus(LONG + SETTLE)
    record = ideal.simulate(x, gain=100.0)
    nominal = sndr.sndr_db(ideal.output(record, 0)[SETTLE:])
    trimmed = sndr.sndr_db(ideal.output(record, 21)[SETTLE:])
    print(f"40 dB OTA gain: code 0 {nominal:.1f} dB, code 21 {trimmed:.1f} dB")
    assert trimmed > nominal + 6


def test_poles_follow_capacitor_sums():
    assert ideal.poles(1000.0) == pytest.approx((1 - 0.25e-3, 1 - 1.5e-3, 1 - 1e-3))
    assert ideal.poles() == (1.0, 1.0, 1.0)


def test_flash_counts_thresholds():
    # Hold v3 at chosen values through the start state and read the first count
    for v3, count in ((0.01, 4), (-0.01, 3), (0.5, 7), (-0.5, 0), (2.5 / 7, 6)):
        record = ideal.simulate(np.zeros(1), start=(0.0, 0.0, v3))
        assert record.count[0] == count


def test_bench_source_phase():
    # A bench sine sampled half a period into each cycle must give the model input
    n = np.arange(64)
    times = (n + 0.5) / ideal.SAMPLE_RATE
    bench = 0.5 * np.sin(2 * np.pi * ideal.TONE * times + np.radians(ideal.source_phase_degrees()))
    assert np.allclose(bench, ideal.stimulus(64), atol=1e-12)
