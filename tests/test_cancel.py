"""Cancellation logic in Icarus against its numpy reference."""

import shutil
import subprocess

import numpy as np
import pytest

from conftest import ROOT
from lemcas import cancel, ideal

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    target = tmp_path_factory.mktemp("rtl") / "lemcas_cancel_tb.vvp"
    sources = [ROOT / "rtl" / "lemcas_cancel.sv", ROOT / "tests" / "lemcas_cancel_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "lemcas_cancel_tb", "-o", str(target), *map(str, sources)],
                   check=True, capture_output=True, text=True)
    return target


def run_rtl(testbench, folder, bits, words, code):
    """count and y after every clock edge out of reset."""
    stimulus, results = folder / "stimulus.txt", folder / "results.txt"
    stimulus.write_text("".join(f"{bit} {word}\n" for bit, word in zip(bits, words)))
    done = subprocess.run(["vvp", "-n", str(testbench), f"+stimulus={stimulus}", f"+output={results}", f"+code={code}"],
                          capture_output=True, text=True, timeout=60)
    if done.returncode != 0 or "PASS" not in done.stdout:
        raise RuntimeError(f"the testbench failed:\n{done.stdout}{done.stderr}")
    table = np.loadtxt(results, dtype=np.int64, ndmin=2)
    return table[:, 0], table[:, 1]


def mismatches(bits, words, code, count, y):
    """Cycles where the RTL differs from the reference of the same samples."""
    expected_y = cancel.after_reset(bits, cancel.counts(words), code)
    expected_count = np.concatenate((cancel.counts(words), [cancel.counts(words)[-1]]))
    return np.flatnonzero((y != expected_y) | (count != expected_count))


def loop_stream(cycles=600):
    record = ideal.simulate(ideal.stimulus(cycles))
    bits = ((record.y1 + 1) // 2).astype(np.int64)
    words = (1 << record.count) - 1
    return bits, words


def test_loop_stream_with_code_21(testbench, tmp_path):
    bits, words = loop_stream()
    print(f"running {len(bits)} loop samples at code 21")
    count, y = run_rtl(testbench, tmp_path, bits, words, 21)
    assert len(y) == len(bits) + 1
    assert mismatches(bits, words, 21, count, y).size == 0


def test_loop_stream_with_code_0(testbench, tmp_path):
    bits, words = loop_stream(300)
    count, y = run_rtl(testbench, tmp_path, bits, words, 0)
    assert mismatches(bits, words, 0, count, y).size == 0

    # The reference must also be the model's own cancellation, scaled
    record = ideal.simulate(ideal.stimulus(300))
    exact = cancel.reference(bits, record.count, 0, previous_y1=0) / cancel.SCALE
    assert np.allclose(exact, ideal.output(record), atol=1e-12)


def test_extreme_words_and_codes(testbench, tmp_path):
    generator = np.random.default_rng(7)
    bits = generator.integers(0, 2, 400)
    words = generator.integers(0, 128, 400)
    words[:8] = [0, 127, 0, 127, 127, 0, 0, 127]
    bits[:8] = [1, 0, 1, 0, 0, 1, 1, 0]
    for code in (63, 1):
        count, y = run_rtl(testbench, tmp_path, bits, words, code)
        assert mismatches(bits, words, code, count, y).size == 0
        print(f"code {code}: y spans {y.min()} to {y.max()}")
    assert np.abs(y).max() > 1 << 16


def test_garbled_stream_is_caught(testbench, tmp_path):
    bits, words = loop_stream(300)
    garbled_bits, garbled_words = bits.copy(), words.copy()
    garbled_bits[150] ^= 1
    garbled_words[200] ^= 1 << 3
    count, y = run_rtl(testbench, tmp_path, garbled_bits, garbled_words, 21)
    wrong = mismatches(bits, words, 21, count, y)
    print(f"garbled input differs in cycles {wrong.tolist()}")

    # y1 enters Y one sample late, while count follows t at once
    assert wrong.min() == 150 + 1 + cancel.LATENCY
    assert 200 in wrong


def test_malformed_stimulus_fails(testbench, tmp_path):
    stimulus = tmp_path / "stimulus.txt"
    stimulus.write_text("1 127\n0 x7\n")
    done = subprocess.run(["vvp", "-n", str(testbench), f"+stimulus={stimulus}", f"+output={tmp_path / 'out.txt'}"],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "not two numbers" in done.stdout
