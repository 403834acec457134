"""Agreement of two modulator runs."""

import numpy as np
import pytest

from lemcas import runcompare

CYCLES = 8
VDD = 1.2
NAMES = ["y1", *(f"t{index}" for index in range(7)), "v1p", "v1n", "v2p", "v2n", "v3p", "v3n"]


def write(path, shift_v2=0.0, flip_cycle=None, columns=None):
    time = np.linspace(0, CYCLES * runcompare.PERIOD + 1e-9, 4001)
    cycle = np.floor(time / runcompare.PERIOD).astype(int)
    data = {"y1": np.where(cycle % 2 == 0, VDD, 0.0)}
    for index in range(7):
        data[f"t{index}"] = np.where(index < 3, VDD, 0.0) * np.ones_like(time)
    if flip_cycle is not None:
        data["t5"] = np.where(cycle == flip_cycle, VDD, data["t5"])
    ramp = 0.6 + 0.01 * np.sin(time / 1e-7)
    data.update(v1p=ramp, v1n=1.2 - ramp, v2p=ramp + shift_v2 / 2, v2n=1.2 - ramp - shift_v2 / 2,
                v3p=ramp, v3n=1.2 - ramp)
    names = columns or NAMES
    header = ["time"] + [f"v(xdut.{name})" if name.startswith("v") else f"v({name})" for name in names]
    table = np.column_stack([time] + [data[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        np.savetxt(handle, table)
    return path


def test_identical_runs_agree(tmp_path):
    print("comparing a run with itself")
    wave = runcompare.read_wave(write(tmp_path / "a.txt"))
    result = runcompare.compare(wave, wave, CYCLES, VDD)
    assert result == {"v1_max_uv": 0.0, "v2_max_uv": 0.0, "v3_max_uv": 0.0, "code_misses": 0}


def test_known_shift_and_code_miss(tmp_path):
    print("a 30 uV differential shift on v2 and one flipped thermometer bit")
    reference = runcompare.read_wave(write(tmp_path / "a.txt"))
    trial = runcompare.read_wave(write(tmp_path / "b.txt", shift_v2=30e-6, flip_cycle=3))
    result = runcompare.compare(reference, trial, CYCLES, VDD)
    assert result["v2_max_uv"] == pytest.approx(30.0, rel=1e-6)
    assert result["v1_max_uv"] == pytest.approx(0.0, abs=1e-9)
    assert result["code_misses"] == 1
    # swapped order reads the same size
    assert runcompare.compare(trial, reference, CYCLES, VDD)["v2_max_uv"] == pytest.approx(30.0, rel=1e-6)


def test_missing_column_fails(tmp_path):
    print("a record without v3n")
    path = write(tmp_path / "a.txt", columns=NAMES[:-1])
    with pytest.raises(runcompare.CompareError, match="v3n"):
        runcompare.read_wave(path)


def test_garbled_and_short_records_fail(tmp_path):
    print("a garbled record and one that ends early")
    garbled = tmp_path / "g.txt"
    garbled.write_text("time v(y1)\n0 1\n1e-9 abc\n")
    with pytest.raises(runcompare.CompareError):
        runcompare.read_wave(garbled)
    wave = runcompare.read_wave(write(tmp_path / "a.txt"))
    with pytest.raises(runcompare.CompareError, match="ends"):
        runcompare.compare(wave, wave, CYCLES + 4, VDD)
