"""Behavioural loop in Verilator against the ideal difference equations."""

import subprocess

import numpy as np
import pytest

from lemcas import cancel, ideal

from conftest import ROOT

BINARY = ROOT / "build" / "model" / "lemcas_model"
CYCLES = 400


@pytest.fixture(scope="module")
def binary():
    print("building the model")
    subprocess.run(["make", "-C", str(ROOT), "model"], check=True, capture_output=True)
    return BINARY


def run_model(binary, folder, *arguments):
    dump = folder / "dump.txt"
    subprocess.run([str(binary), f"+dump={dump}", *arguments], check=True, capture_output=True, text=True)
    return np.loadtxt(dump, ndmin=2)[:, :4].astype(np.int64)


def test_ideal_loop_bit_exact(binary, tmp_path):
    rows = run_model(binary, tmp_path, f"+cycles={CYCLES}")
    record = ideal.simulate(ideal.stimulus(CYCLES))
    print(f"{CYCLES} cycles, {np.count_nonzero(record.y1 > 0)} ones in y1")
    assert np.array_equal(rows[:, 0], (record.y1 > 0).astype(int))
    assert np.array_equal(rows[:, 1], record.count)


def test_start_state_bit_exact(binary, tmp_path):
    start = (0.013, -0.21, 0.05)
    rows = run_model(binary, tmp_path, f"+cycles={CYCLES}", "+v1_start=0.013", "+v2_start=-0.21",
                     "+v3_start=0.05", "+phase=1.1")
    record = ideal.simulate(ideal.stimulus(CYCLES, phase=1.1), start=start)
    assert np.array_equal(rows[:, 0], (record.y1 > 0).astype(int))
    assert np.array_equal(rows[:, 1], record.count)


def test_output_follows_cancellation(binary, tmp_path):
    # Reset leaves two empty samples ahead of the first one in the filter
    rows = run_model(binary, tmp_path, f"+cycles={CYCLES}")
    bits = np.concatenate(([0, 0], rows[:, 0]))
    counts = np.concatenate(([0, 0], rows[:, 1]))
    expected = cancel.reference(bits, counts, code=0, previous_y1=-1)[2:]
    assert np.array_equal(rows[:, 2], expected)
    assert np.all(rows[:, 3] == 0)


def test_calibrated_record_keeps_its_code(binary, tmp_path):
    rows = run_model(binary, tmp_path, "+cycles=64", "+calibrate")
    print(f"calibration of the ideal loop ends on code {rows[0, 3]}")
    assert np.all(rows[:, 3] == rows[0, 3])
