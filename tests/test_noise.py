"""Noise estimate from the amplifiers' own device contributions."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lemcas import noise

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = np.logspace(0, 9, 91)


def raw_text(columns, frequency=FREQUENCY):
    """An ASCII ngspice raw file holding a noise summary: name -> density (V/sqrt(Hz))."""
    names = ["frequency"] + list(columns)
    rows = [frequency] + [np.broadcast_to(density, frequency.shape) for density in columns.values()]
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(frequency)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(frequency)):
        lines.append(f" {point}\t{rows[0][point]:.15e}")
        lines += [f"\t{row[point]:.15e}" for row in rows[1:]]
    return "\n".join(lines) + "\n"


def amplifier(path="xint1.xota", pair=0.0, sink=0.0, flicker=0.0, leak=0.0):
    """Contributions of a small amplifier: white power per device, flicker K of S = K/f."""
    base = f"onoise_n.{path}"
    return {
        f"{base}.xmp1.nsg13_lv_pmos": np.sqrt(pair / 2 + flicker / FREQUENCY),
        f"{base}.xmp1.nsg13_lv_pmos_idid": math.sqrt(pair / 2),
        f"{base}.xmp2.nsg13_lv_pmos_idid": math.sqrt(pair / 2),
        f"{base}.xmp2.nsg13_lv_pmos_igs": np.sqrt(leak / FREQUENCY ** 2),
        f"{base}.xmn1.nsg13_lv_nmos_idid": math.sqrt(sink),
        f"{base}.xmn1.nsg13_lv_nmos_flicker": np.sqrt(flicker / FREQUENCY),
        f"{base}.xmn1.nsg13_lv_nmos_igig": 0.0,
        f"onoise_n.xint3.xota.xmn1.nsg13_lv_nmos_idid": 1.0,
        "onoise_spectrum": 1.0,
    }


def spectra(tmp_path, name="int1.raw", **kind):
    path = tmp_path / name
    path.write_text(raw_text(amplifier(**kind)))
    return noise.amplifier_spectra(*noise.read_raw(path), "xint1.xota")


def test_sources_are_sorted_by_kind(tmp_path):
    print("white from idid of every device, flicker apart, gate leakage and other amplifiers left out")
    frequency, parts = spectra(tmp_path, pair=2e-16, sink=3e-16, flicker=1e-12, leak=1e-6)
    assert parts["white"] == pytest.approx(np.full_like(frequency, 5e-16), rel=1e-9)
    assert parts["pair_white"] == pytest.approx(np.full_like(frequency, 2e-16), rel=1e-9)
    assert parts["flicker"] == pytest.approx(1e-12 / frequency, rel=1e-9)
    assert parts["leakage"] == pytest.approx(1e-6 / frequency ** 2, rel=1e-9)


def test_white_shares_by_device_group(tmp_path):
    print("pair and sinks at 2e-16 and 6e-16 V^2/Hz, then the other way round")
    frequency, parts = spectra(tmp_path, pair=2e-16, sink=6e-16)
    assert noise.white_shares(frequency, parts) == pytest.approx({"pair": 25.0, "sinks": 75.0})
    frequency, parts = spectra(tmp_path, pair=6e-16, sink=2e-16)
    assert noise.white_shares(frequency, parts) == pytest.approx({"pair": 75.0, "sinks": 25.0})


def test_device_groups_of_the_amplifier():
    print("boosters, followers and the fold reference apart from the bias legs of the same prefix")
    assert noise.device_group("xmb1a") == "boosters"
    assert noise.device_group("xmfrs") == "boosters"
    assert noise.device_group("xmrb") == "boosters"
    assert noise.device_group("xmbn") == "bias"
    assert noise.device_group("xmrht") == "bias"
    assert noise.device_group("xmpc2") == "pmos_cascodes"
    assert noise.device_group("xmpct") == "bias"
    assert noise.device_group("xmnc1") == "nmos_cascodes"
    assert noise.device_group("xmpl1") == "loads"


def test_noise_factor_is_all_devices_over_the_pair(tmp_path):
    frequency, parts = spectra(tmp_path, pair=2e-16, sink=6e-16)
    assert noise.noise_factor(frequency, parts) == pytest.approx(4.0, rel=1e-6)
    frequency, parts = spectra(tmp_path, pair=6e-16, sink=2e-16)
    assert noise.noise_factor(frequency, parts) == pytest.approx(4 / 3, rel=1e-6)


def test_white_noise_counts_its_in_band_share(tmp_path):
    print("white floor of 1e-16 V^2/Hz up to 1 GHz, a sixteenth of it in band")
    first = spectra(tmp_path, pair=1e-16)
    second = spectra(tmp_path, "int2.raw", pair=1e-30)
    terms = noise.input_noise(first, second, 27)
    refer = noise.charge_referral(noise.CS1, noise.CF1, noise.CP1) ** 2
    assert terms["int1_white"] == pytest.approx(1e-16 * (1e9 - 1) / 16 * refer, rel=1e-6)
    assert terms["int1_flicker"] == 0


def test_flicker_noise_is_taken_whole_over_the_band(tmp_path):
    print("flicker coefficient 1e-12 V^2, counted from 1 kHz to 500 kHz")
    first = spectra(tmp_path, pair=1e-30, flicker=1e-12)
    terms = noise.input_noise(first, first, 27)
    refer = noise.charge_referral(noise.CS1, noise.CF1, noise.CP1) ** 2
    assert terms["int1_flicker"] == pytest.approx(1e-12 * math.log(500) * refer, rel=0.01)


def test_flicker_of_int2_is_shaped():
    print("K/f times |1 - z^-1|^2 / g1^2 integrates to about K 2 pi^2 (f2^2 - f1^2) / (fs g1)^2")
    frequency = np.logspace(3, math.log10(500e3), 2001)
    shaped = noise.in_band(frequency, 1e-12 / frequency, noise.G1)
    expected = 1e-12 * 2 * math.pi ** 2 * (500e3 ** 2 - 1e3 ** 2) / (16e6 * noise.G1) ** 2
    assert shaped == pytest.approx(expected, rel=0.02)
    assert shaped < noise.in_band(frequency, 1e-12 / frequency)


def test_ktc_terms_match_hand_figures(tmp_path):
    print("kT/C of int1 at 85 C is 19.7 uVrms (Cs1 = 3.2 pF), int2 17.8 uVrms (Cs2 = 1.2 pF, 0.6 pF DAC)")
    quiet = spectra(tmp_path, pair=1e-30)
    terms = noise.input_noise(quiet, quiet, 85)
    assert math.sqrt(terms["int1_ktc"]) * 1e6 == pytest.approx(19.66, rel=0.005)
    assert math.sqrt(terms["int2_ktc"]) * 1e6 == pytest.approx(17.81, rel=0.005)
    cold = noise.input_noise(quiet, quiet, -40)
    assert cold["int1_ktc"] < terms["int1_ktc"]


def test_doubled_density_reads_four_times_the_power(tmp_path):
    single = spectra(tmp_path, pair=1e-16, flicker=1e-12)
    double = spectra(tmp_path, "double.raw", pair=4e-16, flicker=4e-12)
    once = noise.input_noise(single, single, 85)
    twice = noise.input_noise(double, double, 85)
    for name in ("int1_white", "int1_flicker", "int2_white", "int2_flicker"):
        assert twice[name] == pytest.approx(4 * once[name], rel=1e-6)


def test_charge_referral_of_int1():
    print("with no parasitic, int1 output noise refers to the input through Cf / (Cf + Cs)")
    assert noise.charge_referral(3.2e-12, 12.8e-12, 0) == pytest.approx(0.8)
    assert noise.charge_referral(3.2e-12, 12.8e-12, 0.5e-12) > 0.8
    print("int2 adds its DAC capacitor to the charge at the node")
    assert noise.charge_referral(1.2e-12, 1.2e-12, 0, 0.6e-12) == pytest.approx(1.2 / 3.0 * 1.5)


def test_shaping_gain_of_int2_path():
    assert noise.shaping_gain(16, 0.25) == pytest.approx(0.01285, rel=0.01)


def test_total_is_the_sum(tmp_path):
    first = spectra(tmp_path, pair=3e-16, flicker=2e-12)
    second = spectra(tmp_path, "int2.raw", pair=5e-16, flicker=1e-12)
    terms = noise.input_noise(first, second, 85)
    parts = sum(value for name, value in terms.items() if name != "total")
    assert terms["total"] == pytest.approx(parts)


def test_unknown_source_and_absent_amplifier_fail(tmp_path):
    columns = amplifier(pair=1e-16)
    columns["onoise_n.xint1.xota.xmn1.nsg13_lv_nmos_mystery"] = 1e-9
    path = tmp_path / "odd.raw"
    path.write_text(raw_text(columns))
    with pytest.raises(noise.NoiseError, match="mystery"):
        noise.amplifier_spectra(*noise.read_raw(path), "xint1.xota")
    path.write_text(raw_text(amplifier(pair=1e-16)))
    with pytest.raises(noise.NoiseError, match="xint2.xota"):
        noise.amplifier_spectra(*noise.read_raw(path), "xint2.xota")


def test_missing_and_garbled_spectra_fail(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "absent.raw")
    good = raw_text(amplifier(pair=1e-16))
    for name, text in (("empty.raw", ""),
                       ("short.raw", good[: len(good) // 2]),
                       ("word.raw", good.replace("e-09", "x-09", 1)),
                       ("header.raw", good.replace("No. Points: 91", "No. Points: many"))):
        path = tmp_path / name
        path.write_text(text)
        with pytest.raises(noise.NoiseError):
            noise.read_raw(path)


def run_post(folder, temperature="85"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_TEMP=temperature)
    return subprocess.run([sys.executable, str(ROOT / "benches/noise_post.py")], env=environment,
                          capture_output=True, text=True)


def test_post_script_prints_each_term_and_the_total(tmp_path):
    (tmp_path / "noise_int1.raw").write_text(raw_text(amplifier(pair=1e-16, sink=2e-16, flicker=1e-12)))
    (tmp_path / "noise_int2.raw").write_text(raw_text(amplifier("xint2.xota", pair=1e-16, flicker=1e-12)))
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}
    first = noise.amplifier_spectra(*noise.read_raw(tmp_path / "noise_int1.raw"), "xint1.xota")
    second = noise.amplifier_spectra(*noise.read_raw(tmp_path / "noise_int2.raw"), "xint2.xota")
    expected = noise.input_noise(first, second, 85)
    assert figures["inband_uvrms"] == pytest.approx(math.sqrt(expected["total"]) * 1e6, rel=1e-3)
    assert figures["int1_white_uvrms"] == pytest.approx(math.sqrt(expected["int1_white"]) * 1e6, rel=1e-3)
    assert figures["int1_noise_factor"] == pytest.approx(3.0, rel=1e-3)
    assert figures["int2_noise_factor"] == pytest.approx(1.0, rel=1e-3)
    assert figures["int1_white_pair_pct"] == pytest.approx(100 / 3, rel=1e-3)
    assert figures["int1_white_sinks_pct"] == pytest.approx(200 / 3, rel=1e-3)
    assert figures["int2_white_pair_pct"] == pytest.approx(100, rel=1e-3)


def test_post_script_fails_without_its_spectra(tmp_path):
    (tmp_path / "noise_int1.raw").write_text(raw_text(amplifier(pair=1e-16)))
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "noise_int2.raw" in done.stderr


EXTRACTED = """* lemcas_int1, extracted
.subckt lemcas_int1 vdd vss gatep gaten outp outn
X0 xota_foldn gatep xota_tail xota_tail sg13_lv_pmos w=8u l=0.3u
X1 xota_foldp gaten xota_tail xota_tail sg13_lv_pmos w=8u l=0.3u
X2 xota_foldn cmcota vss vss sg13_lv_nmos w=8u l=0.5u
X3 botp xinputp_gate inp vss sg13_lv_nmos w=6u l=0.13u
X4 sump gatep vss
+ vss sg13_lv_nmos w=1u l=0.13u
C0 outp vss 1f
.ends
.subckt lemcas_int2 vdd vss
X0 xota_tail gatep xota_x vdd sg13_lv_pmos w=8u l=0.3u
.ends
"""


def test_extracted_amplifier_by_its_nets():
    print("an extraction with a pair, a sink, a switch and a device on the gate port alone")
    members, pair = noise.extracted_amplifier(EXTRACTED, "lemcas_int1")
    assert members == {"x0", "x1", "x2"}
    assert pair == {"x0", "x1"}


def test_extracted_amplifier_needs_its_cell_and_pair():
    print("a netlist without the cell, and one without an input pair")
    with pytest.raises(noise.NoiseError, match="no subcircuit"):
        noise.extracted_amplifier(EXTRACTED, "lemcas_int3")
    without_pair = EXTRACTED.replace("gatep xota_tail", "vss xota_tail").replace("gaten xota_tail", "vss xota_tail")
    with pytest.raises(noise.NoiseError, match="input pair"):
        noise.extracted_amplifier(without_pair, "lemcas_int1")


def test_extracted_spectra_keep_only_the_amplifier(tmp_path):
    print("pair 2e-16, sink 6e-16 and a switch of 1e-12 V^2/Hz on a flat extraction")
    base = "onoise_n.xint1"
    columns = {
        f"{base}.x0.nsg13_lv_pmos_idid": math.sqrt(1e-16),
        f"{base}.x1.nsg13_lv_pmos_idid": math.sqrt(1e-16),
        f"{base}.x2.nsg13_lv_nmos_idid": math.sqrt(6e-16),
        f"{base}.x3.nsg13_lv_nmos_idid": math.sqrt(1e-12),
    }
    path = tmp_path / "flat.raw"
    path.write_text(raw_text(columns))
    members, pair = noise.extracted_amplifier(EXTRACTED, "lemcas_int1")
    frequency, kinds = noise.amplifier_spectra(*noise.read_raw(path), "xint1", pair=pair, members=members)
    assert kinds["white"] == pytest.approx(np.full_like(frequency, 8e-16))
    assert kinds["pair_white"] == pytest.approx(np.full_like(frequency, 2e-16))
    assert noise.noise_factor(frequency, kinds) == pytest.approx(4.0)
    with pytest.raises(noise.NoiseError, match="no device groups"):
        noise.white_shares(frequency, kinds)
