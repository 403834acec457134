"""Noise estimate from integrator spectra."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lemcas import noise

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = np.logspace(0, 9, 901)


def spectrum(white=0.0, flicker=0.0):
    return FREQUENCY, np.sqrt(white + flicker / FREQUENCY)


def write(path, frequency, density):
    path.write_text("frequency onoise\n" + "".join(f"{f:.9e} {d:.9e}\n" for f, d in zip(frequency, density)))


def test_white_noise_counts_its_in_band_share():
    print("white floor of 1e-16 V^2/Hz up to 1 GHz")
    terms = noise.input_noise(spectrum(white=1e-16), spectrum(), 27)
    expected = 1e-16 * (1e9 - 1e3) / 16 * noise.charge_referral(noise.CS1, noise.CF1, noise.CP1) ** 2
    assert terms["int1_white"] == pytest.approx(expected, rel=1e-3)
    assert terms["int1_flicker"] == pytest.approx(0, abs=expected * 1e-6)


def test_flicker_noise_is_not_divided_by_the_oversampling_ratio():
    print("flicker coefficient 1e-12 V^2, counted from 1 kHz to 500 kHz")
    terms = noise.input_noise(spectrum(flicker=1e-12), spectrum(), 27)
    refer = noise.charge_referral(noise.CS1, noise.CF1, noise.CP1) ** 2
    assert terms["int1_flicker"] == pytest.approx(1e-12 * math.log(500) * refer, rel=1e-3)


def test_doubled_density_reads_four_times_the_power():
    single = noise.input_noise(spectrum(1e-16, 1e-12), spectrum(1e-16, 1e-12), 85)
    double = noise.input_noise(spectrum(4e-16, 4e-12), spectrum(4e-16, 4e-12), 85)
    for name in ("int1_white", "int1_flicker", "int2_ota"):
        assert double[name] == pytest.approx(4 * single[name], rel=1e-6)


def test_ktc_terms_match_hand_figures():
    print("kT/C of int1 at 85 C is about 28 uVrms, int2 about 22 uVrms")
    terms = noise.input_noise(spectrum(1e-30), spectrum(1e-30), 85)
    assert math.sqrt(terms["int1_ktc"]) * 1e6 == pytest.approx(27.8, rel=0.01)
    assert math.sqrt(terms["int2_ktc"]) * 1e6 == pytest.approx(21.8, rel=0.02)
    cold = noise.input_noise(spectrum(1e-30), spectrum(1e-30), -40)
    assert cold["int1_ktc"] < terms["int1_ktc"]


def test_charge_referral_of_int1():
    print("with no parasitic, int1 output noise refers to the input through Cf / (Cf + Cs)")
    assert noise.charge_referral(1.6e-12, 6.4e-12, 0) == pytest.approx(0.8)
    assert noise.charge_referral(1.6e-12, 6.4e-12, 0.25e-12) > 0.8
    print("int2 adds its DAC capacitor to the charge at the node")
    assert noise.charge_referral(0.8e-12, 0.8e-12, 0, 0.4e-12) == pytest.approx(0.4 / 1.0 * 1.5)


def test_spectrum_below_the_band_is_left_out():
    print("a steep rise below 1 kHz does not reach the flicker or white terms")
    steep = FREQUENCY, np.sqrt(1e-16 + 1e-12 / FREQUENCY + 1e-9 / FREQUENCY ** 3)
    plain = noise.input_noise(spectrum(1e-16, 1e-12), spectrum(), 27)
    rising = noise.input_noise(steep, spectrum(), 27)
    assert rising["int1_flicker"] == pytest.approx(plain["int1_flicker"], rel=0.02)
    assert rising["int1_white"] == pytest.approx(plain["int1_white"], rel=0.02)


def test_shaping_gain_of_int2_path():
    assert noise.shaping_gain(16, 0.25) == pytest.approx(0.01285, rel=0.01)


def test_total_is_the_sum():
    terms = noise.input_noise(spectrum(3e-16, 2e-12), spectrum(5e-16, 1e-12), 85)
    parts = sum(value for name, value in terms.items() if name != "total")
    assert terms["total"] == pytest.approx(parts)


def test_missing_and_garbled_spectra_fail(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(tmp_path / "absent.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(empty)
    garbled = tmp_path / "garbled.txt"
    write(garbled, *spectrum(1e-16))
    garbled.write_text(garbled.read_text().replace("e-08", "x-08", 3))
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(garbled)


def run_post(folder, temperature="85"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_TEMP=temperature)
    return subprocess.run([sys.executable, str(ROOT / "benches/noise_post.py")], env=environment,
                          capture_output=True, text=True)


def test_post_script_prints_the_total(tmp_path):
    write(tmp_path / "noise_int1.txt", *spectrum(1e-16, 1e-12))
    write(tmp_path / "noise_int2.txt", *spectrum(1e-16, 1e-12))
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    expected = noise.input_noise(spectrum(1e-16, 1e-12), spectrum(1e-16, 1e-12), 85)["total"]
    assert float(figures["inband_uvrms"]) == pytest.approx(math.sqrt(expected) * 1e6, rel=1e-3)


def test_post_script_fails_without_its_spectra(tmp_path):
    write(tmp_path / "noise_int1.txt", *spectrum(1e-16))
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "noise_int2.txt" in done.stderr
