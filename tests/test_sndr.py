"""In-band SNDR estimator."""

import subprocess
import sys

import numpy as np
import pytest
from scipy.signal import windows

from conftest import ROOT
from lemcas import ideal, sndr

N = 256
SAMPLES = np.arange(N)
OMEGA = 2 * np.pi * sndr.TONE / sndr.SAMPLE_RATE


def shaped_noise(length, seed, order=3, scale=1e-3):
    white = np.random.default_rng(seed).normal(0.0, scale, length + 64)
    return np.convolve(white, np.poly1d([1, -1]) ** order)[64:64 + length] if order else white[64:]


def ideal_readings(window=None):
    record = ideal.output(ideal.simulate(ideal.stimulus(ideal.STARTUP_CYCLES + ideal.MEASURED_CYCLES)))
    short = sndr.sndr_db(record[ideal.STARTUP_CYCLES:], window=window)
    settle = 1024
    long = ideal.output(ideal.simulate(ideal.stimulus((1 << 16) + settle)))[settle:]
    return short, sndr.sndr_db(long)


def test_harmonic_known_answer():
    # A second harmonic 60 dB down is the only error in band
    record = 0.5 * np.sin(OMEGA * SAMPLES + 0.3) + 0.5e-3 * np.sin(2 * OMEGA * SAMPLES + 1.1)
    assert sndr.sndr_db(record) == pytest.approx(60.0, abs=0.01)


def test_out_of_band_tone_is_ignored():
    record = 0.5 * np.sin(OMEGA * SAMPLES) + 0.1 * np.sin(2 * np.pi * 40 * SAMPLES / N)
    record += 0.5e-3 * np.sin(2 * OMEGA * SAMPLES)
    assert sndr.sndr_db(record) == pytest.approx(60.0, abs=0.1)


def test_shaped_noise_matches_analytic_band_power():
    # Third-order shaped white noise has in-band power sigma^2 / pi * integral of (2 sin(w/2))^6
    sigma = 1e-3
    edge = 2 * np.pi * sndr.BANDWIDTH / sndr.SAMPLE_RATE
    w = np.linspace(0, edge, 20001)
    band_power = sigma ** 2 / np.pi * np.trapezoid((2 * np.sin(w / 2)) ** 6, w)
    expected = 10 * np.log10(0.125 / band_power)

    # Average the noise of a few long records
    length = 1 << 16
    tone = 0.5 * np.sin(2 * np.pi * sndr.TONE * np.arange(length) / sndr.SAMPLE_RATE)
    noise = [10 ** (-sndr.sndr_db(tone + shaped_noise(length, seed, scale=sigma)) / 10) for seed in range(8)]
    measured = -10 * np.log10(np.mean(noise))
    print(f"analytic {expected:.2f} dB, long records {measured:.2f} dB")
    assert measured == pytest.approx(expected, abs=0.3)

    # Short records read slightly low, because the Hann response of the edge bins reaches above the band
    noise = [10 ** (-sndr.sndr_db(0.5 * np.sin(OMEGA * SAMPLES) + shaped_noise(N, seed, scale=sigma)) / 10) for seed in range(200)]
    average = -10 * np.log10(np.mean(noise))
    print(f"mean of 200 short records {average:.2f} dB")
    assert expected - 1.0 < average < expected


def test_tone_6_db_lower_reads_6_db_lower():
    noise = shaped_noise(N, 11)
    full = sndr.sndr_db(0.5 * np.sin(OMEGA * SAMPLES + 0.7) + noise)
    half = sndr.sndr_db(0.25 * np.sin(OMEGA * SAMPLES + 0.7) + noise)
    print(f"-6 dBFS {full:.2f} dB, -12 dBFS {half:.2f} dB")
    assert full - half == pytest.approx(20 * np.log10(2), abs=0.05)


def test_ideal_record_reads_long_record_value():
    short, long = ideal_readings()
    print(f"256 cycles {short:.2f} dB, long record {long:.2f} dB")
    assert short == pytest.approx(long, abs=1.5)


def test_symmetric_window_fails_the_same_test():
    short, long = ideal_readings(window=windows.hann(N, sym=True))
    print(f"symmetric Hann reads {short:.2f} dB against {long:.2f} dB")
    assert abs(short - long) > 1.5


def test_bad_records_raise():
    with pytest.raises(sndr.MeasurementError, match="not coherent"):
        sndr.sndr_db(np.ones(250))
    with pytest.raises(sndr.MeasurementError, match="at least 16"):
        sndr.sndr_db(np.ones(8))
    with pytest.raises(sndr.MeasurementError, match="not finite"):
        sndr.sndr_db(np.r_[np.sin(OMEGA * SAMPLES[:-1]), np.nan])
    with pytest.raises(sndr.MeasurementError, match="no tone"):
        sndr.sndr_db(np.zeros(N))


def run_command(path):
    return subprocess.run([sys.executable, "-m", "lemcas.sndr", str(path)], cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_command_reads_a_record(tmp_path):
    path = tmp_path / "record.txt"
    record = 0.5 * np.sin(OMEGA * SAMPLES) + 0.5e-3 * np.sin(2 * OMEGA * SAMPLES)
    np.savetxt(path, record)
    done = run_command(path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "sndr_db = 60.000"


@pytest.mark.parametrize("content, message", [
    (None, "cannot read"),
    ("", "is empty"),
    ("0.1 0.2\n0.3 abc\n", "not a list of numbers"),
    ("0.1\n" * 100, "not coherent"),
])
def test_command_rejects_bad_input(tmp_path, content, message):
    path = tmp_path / "record.txt"
    if content is not None:
        path.write_text(content)
    done = run_command(path)
    print(done.stderr.strip())
    assert done.returncode != 0
    assert message in done.stderr


def harmonic_record(level_db, length=288):
    samples = np.arange(length)
    return 0.5 * np.sin(OMEGA * samples + 0.3) + 0.5 * 10 ** (level_db / 20) * np.sin(2 * OMEGA * samples + 1.1)


def test_pooled_records_sum_their_powers():
    # Harmonics 60 and 50 dB down pool to 2 / (1e-6 + 1e-5) in power
    quiet, loud = harmonic_record(-60), harmonic_record(-50)
    expected = 10 * np.log10(2 / 1.1e-5)
    assert sndr.pooled_sndr_db([quiet, loud]) == pytest.approx(expected, abs=0.05)
    assert sndr.pooled_sndr_db([loud, quiet]) == pytest.approx(expected, abs=0.05)
    assert sndr.pooled_sndr_db([quiet]) == pytest.approx(60.0, abs=0.01)


def test_pooling_drops_the_start_up_samples():
    record = harmonic_record(-60)
    record[:32] = 5.0
    assert sndr.pooled_sndr_db([record], startup=32) == pytest.approx(60.0, abs=0.01)
    assert sndr.record_sndr_db(record, startup=32) == pytest.approx(60.0, abs=0.01)


@pytest.mark.parametrize("records, message", [
    ([], "no records"),
    ([np.zeros(288), np.zeros(288)], "no tone"),
    ([harmonic_record(-60), harmonic_record(-60, 300)], "differ in length"),
    ([harmonic_record(-60, 20)], "nothing after"),
])
def test_bad_pools_raise(records, message):
    with pytest.raises(sndr.MeasurementError, match=message):
        sndr.pooled_sndr_db(records)
