"""Calibration search reference, and lemcas_logic in Icarus against it."""

import shutil
import subprocess

import numpy as np
import pytest
from scipy import signal

from conftest import ROOT
from lemcas import calibration, cancel
from loop_streams import dithered_loop


@pytest.fixture(scope="module")
def loop_40db():
    return dithered_loop(calibration.SEARCH_CYCLES + 8)


def float_powers(bits, counts, code, start, length):
    """Power of the lowpassed output at one code, in floating point."""
    y = cancel.after_reset(bits, counts, code)[:-1]
    a = 2.0 ** -calibration.SHIFT
    filtered = y.astype(float)
    for _ in range(calibration.SECTIONS):
        filtered = signal.lfilter([a], [1, a - 1], filtered)
    return float(np.sum(filtered[start:start + length] ** 2))


def test_lfsr_is_maximal():
    bits = calibration.lfsr_bits(2 * calibration.LFSR_PERIOD)
    print(f"ones in one period: {bits[:calibration.LFSR_PERIOD].sum()}")
    assert bits[:calibration.LFSR_PERIOD].sum() == 1 << 15
    assert np.array_equal(bits[:calibration.LFSR_PERIOD], bits[calibration.LFSR_PERIOD:])
    for period in (calibration.LFSR_PERIOD // 3, calibration.LFSR_PERIOD // 5, calibration.LFSR_PERIOD // 17):
        assert not np.array_equal(bits[:period], bits[period:2 * period])


def test_known_code_at_40db(loop_40db):
    found = calibration.search(*loop_40db)
    print(f"40 dB: code {found.code}, steps {[(step.trial, step.keep) for step in found.steps]}")

    # The leak of the first stage is about 1.75/A, 17.9 codes at A = 40 dB
    assert 16 <= found.code <= 20
    assert len(found.steps) == calibration.STEPS
    assert found.cal_en_cycles == calibration.SEARCH_CYCLES
    assert [step.trial & -step.trial for step in found.steps] == [32, 16, 8, 4, 2, 1]


def test_code_halves_with_twice_the_gain():
    found = calibration.search(*dithered_loop(calibration.SEARCH_CYCLES + 1, gain_db=46.0))
    print(f"46 dB: code {found.code}")
    assert 7 <= found.code <= 11


def test_ideal_loop_needs_no_code():
    found = calibration.search(*dithered_loop(calibration.SEARCH_CYCLES + 1, gain_db=200.0, ratio_error=0.0))
    print(f"ideal loop: code {found.code}")
    assert found.code <= 2


def test_decisions_follow_the_lower_power(loop_40db):
    bits, counts = loop_40db
    found = calibration.search(bits, counts)
    for step in found.steps:
        # The squares summed up to this edge are of the lowpass outputs four edges behind y
        start = step.edge - calibration.SAMPLES - 4
        above = float_powers(bits, counts, step.trial, start, calibration.SAMPLES)
        below = float_powers(bits, counts, step.trial - 1, start, calibration.SAMPLES)
        exact = step.power_trial / step.power_below
        print(f"trial {step.trial}: power ratio {exact:.5f} fixed point, {above / below:.5f} floating point")
        assert exact == pytest.approx(above / below, abs=1e-3)
        if abs(above / below - 1) > 2e-3:
            assert step.keep == (above < below)


def test_search_reaches_the_top_code():
    # A loop that needs more than code 63 must end there, not wrap to a low code
    found = calibration.search(*dithered_loop(calibration.SEARCH_CYCLES + 1, gain_db=28.0))
    print(f"28 dB: code {found.code}")
    assert found.code >= 60


def test_running_output_at_fixed_code(loop_40db):
    bits, counts = (stream[:500] for stream in loop_40db)
    for code in (0, 21, 63):
        expected = cancel.after_reset(bits, counts, code)[:-1]
        assert np.array_equal(calibration.running_output(bits, counts, np.full(500, code)), expected)


def test_short_stream_fails(loop_40db):
    bits, counts = loop_40db
    with pytest.raises(ValueError, match="needs"):
        calibration.search(bits[:calibration.SEARCH_CYCLES], counts[:calibration.SEARCH_CYCLES])


def test_garbled_stream_fails(loop_40db):
    bits, counts = (stream.copy() for stream in loop_40db)
    counts[1000] = 8
    with pytest.raises(ValueError, match="count"):
        calibration.search(bits, counts)
    with pytest.raises(ValueError, match="equal-length"):
        calibration.search(bits, counts[:-1])
    with pytest.raises(ValueError, match="integers"):
        calibration.search(bits.astype(float), loop_40db[1])


# lemcas_logic in Icarus

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    target = tmp_path_factory.mktemp("rtl") / "lemcas_logic_tb.vvp"
    sources = [ROOT / "rtl" / name for name in ("lemcas_cancel.sv", "lemcas_calibration.sv", "lemcas_logic.sv")]
    sources.append(ROOT / "tests" / "lemcas_logic_tb.sv")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "lemcas_logic_tb", "-o", str(target), *map(str, sources)],
                   check=True, capture_output=True, text=True)
    return target


def run_logic(testbench, folder, bits, counts, request=1):
    """Outputs after every edge: cal_en dither cal_done y1_out count y code trial phase."""
    stimulus, results = folder / "stimulus.txt", folder / "results.txt"
    words = (1 << np.asarray(counts)) - 1
    stimulus.write_text("".join(f"{bit} {word}\n" for bit, word in zip(bits, words)))
    done = subprocess.run(["vvp", "-n", str(testbench), f"+stimulus={stimulus}", f"+output={results}",
                           f"+request={request}"], capture_output=True, text=True, timeout=600)
    if done.returncode != 0 or "PASS" not in done.stdout:
        raise RuntimeError(f"the testbench failed:\n{done.stdout}{done.stderr}")
    return np.loadtxt(results, dtype=np.int64, ndmin=2)


@needs_icarus
def test_logic_matches_reference(testbench, tmp_path, loop_40db):
    bits, counts = (np.concatenate((stream, stream[:200])) for stream in loop_40db)
    print(f"running {len(bits)} samples through lemcas_logic")
    table = run_logic(testbench, tmp_path, bits, counts)
    cal_en, dither, cal_done, y1_out, count, y, code, trial = table[:, :8].T
    found = calibration.search(bits, counts)

    assert np.array_equal(y1_out, bits) and np.array_equal(count, counts)
    assert cal_en.sum() == calibration.SEARCH_CYCLES and np.all(cal_en[:calibration.SEARCH_CYCLES] == 1)
    end = calibration.SEARCH_CYCLES
    assert np.all(code[:end] == 0) and np.all(code[end:] == found.code)
    assert np.all(cal_done[:end] == 0) and np.all(cal_done[end:] == 1)
    assert np.array_equal(dither[:end], calibration.lfsr_bits(end)) and np.all(dither[end:] == 0)

    # Each trial code as the reference steps through them
    assert [trial[step.edge - 2] for step in found.steps] == [step.trial for step in found.steps]

    codes = np.concatenate(([0], code[:-1]))
    assert np.array_equal(y, calibration.running_output(bits, counts, codes))
    print(f"code {found.code} after {end} cycles, as the reference")


@needs_icarus
def test_logic_without_request(testbench, tmp_path, loop_40db):
    bits, counts = (stream[:300] for stream in loop_40db)
    table = run_logic(testbench, tmp_path, bits, counts, request=0)
    cal_en, dither, cal_done, code = table[:, 0], table[:, 1], table[:, 2], table[:, 6]
    assert not cal_en.any() and not dither.any() and not code.any()
    assert cal_done.all()
    assert np.array_equal(table[:, 5], cancel.after_reset(bits, counts, 0)[:-1])


@needs_icarus
def test_logic_matches_reference_with_clamped_power(testbench, tmp_path):
    # Slow square waves on y1 and the count drive the lowpass far past the clamp
    edges = np.arange(calibration.SEARCH_CYCLES + 50)
    bits = ((edges // 300) % 2).astype(np.int64)
    counts = np.where((edges // 170) % 2 == 1, 7, 0).astype(np.int64)
    table = run_logic(testbench, tmp_path, bits, counts)
    code, trial = table[:, 6], table[:, 7]
    found = calibration.search(bits, counts)
    powers = [(step.power_trial, step.power_below) for step in found.steps]
    print(f"clamped stream: code {found.code}, powers {powers}")
    assert max(max(pair) for pair in powers) >= calibration.SAMPLES * calibration.WORD_MAX ** 2 // 2
    assert [trial[step.edge - 2] for step in found.steps] == [step.trial for step in found.steps]
    assert code[-1] == found.code
