"""Model driver and the parameters it takes from block runs."""

import math
import re
import subprocess

import numpy as np
import pytest
from scipy.signal import lfilter

from lemcas import cancel, ideal, model, model_blocks, records, sndr

from conftest import ROOT

CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def built():
    print("building the model")
    subprocess.run(["make", "-C", str(ROOT), "model"], check=True, capture_output=True)
    return model.BINARY


# Block runs

def test_failed_start_stops_the_runs_already_started(monkeypatch, tmp_path):
    started = []

    class Run:
        def __init__(self):
            self.killed = False

        def kill(self):
            self.killed = True

        def wait(self):
            return -9

    def start(command, **options):
        if started:
            raise OSError(2, "No such file or directory")
        started.append(Run())
        return started[-1]

    monkeypatch.setattr(model_blocks.subprocess, "Popen", start)
    with pytest.raises(model_blocks.BlockError, match="cannot start ngspice"):
        model_blocks.run_decks(["first.sp", "second.sp"], tmp_path)
    print("runs started before the failure:", len(started))
    assert len(started) == 1 and started[0].killed


# Amplifier figures

@pytest.mark.parametrize("name", ["model_ota_rising.log", "model_ota_falling.log"])
def test_amplifier_figures_pick_the_worst(name):
    figures = model_blocks.read_amplifiers((CASES / name).read_text())
    print(name, figures)
    assert figures["int1"]["gain_db"] == pytest.approx(59.9)
    assert figures["int2"]["gain_db"] == pytest.approx(60.3)
    assert figures["int3"]["gain_db"] == pytest.approx(61.3)
    assert figures["int1"]["gm"] == pytest.approx(3e-3)
    assert figures["int1"]["slew_current"] == pytest.approx(150e-6)
    assert figures["int2"]["slew_current"] == pytest.approx(80e-6)
    assert figures["int3"]["slew_current"] == pytest.approx(35e-6)


def test_amplifier_run_with_a_missed_point_fails():
    text = (CASES / "model_ota_rising.log").read_text().replace("gain points 9", "gain points 8")
    with pytest.raises(model_blocks.BlockError, match="8 of 9"):
        model_blocks.read_amplifiers(text)


def test_amplifier_run_without_gm_fails():
    text = "\n".join(line for line in (CASES / "model_ota_rising.log").read_text().splitlines()
                     if not line.startswith("gm int2"))
    with pytest.raises(model_blocks.BlockError, match="int2: no positive gm"):
        model_blocks.read_amplifiers(text)


def test_amplifier_run_with_a_garbled_gain_fails():
    text = (CASES / "model_ota_rising.log").read_text().replace("gain int3 0 61.5000", "gain int3 0 61.5O00")
    with pytest.raises(model_blocks.BlockError, match="not a number"):
        model_blocks.read_amplifiers(text)


def test_drive_of_the_wrong_sign_fails():
    text = (CASES / "model_ota_rising.log").read_text().replace("drive int1 0.4 1.600000E-04", "drive int1 0.4 -1.600000E-04")
    with pytest.raises(model_blocks.BlockError, match="sign"):
        model_blocks.read_amplifiers(text)


# Flash thresholds

def test_trip_points_in_reference_units():
    trips = model_blocks.read_trips((CASES / "model_flash.log").read_text())
    assert trips[0] == pytest.approx(-0.170550 / 0.4)
    assert trips[3] == pytest.approx(-0.0000195312 / 0.4)
    assert trips[6] == pytest.approx(0.170511 / 0.4)


def test_missing_trip_point_fails():
    text = (CASES / "model_flash.log").read_text().replace("trip_p1 = 5.681080e+01\n", "")
    with pytest.raises(model_blocks.BlockError, match="6 of 7"):
        model_blocks.read_trips(text)


def test_trip_points_out_of_order_fail():
    text = (CASES / "model_flash.log").read_text().replace("trip_p1 = 5.681080e+01", "trip_p1 = -5.681080e+01")
    with pytest.raises(model_blocks.BlockError, match="do not rise"):
        model_blocks.read_trips(text)


def test_wide_trip_bracket_fails():
    text = (CASES / "model_flash.log").read_text().replace("trip_bracket_mv = 3.906250e-02", "trip_bracket_mv = 5")
    with pytest.raises(model_blocks.BlockError, match="bracket"):
        model_blocks.read_trips(text)


# Capacitors

def integrators(cap="typ"):
    text = (CASES / "model_integrators.spice").read_text()
    return model_blocks.integrator_capacitors(text, text, text, text, cap)


def test_capacitor_ratios_feedback_and_load():
    small = 1.5e-15 * 100 + 40e-18 * 40
    large = 1.5e-15 * 400 + 40e-18 * 80
    result = integrators()
    print(result)
    assert result["int1"]["ratios"] == [pytest.approx(small / large)]
    assert result["int2"]["ratios"] == [pytest.approx(1.0), pytest.approx(1.0)]
    assert result["int3"]["ratios"] == [pytest.approx(1.0), pytest.approx(1.0)]
    parasitic = model_blocks.SUMMING_PARASITIC
    assert result["int1"]["feedback"] == pytest.approx(large / (large + small + parasitic))
    series = large * (small + parasitic) / (large + small + parasitic)
    assert result["int1"]["load"] == pytest.approx(1e-12 + small + series)


def test_worst_case_capacitors_scale_the_area_only():
    small = 1.1 * 1.5e-15 * 100 + 40e-18 * 40
    large = 1.1 * 1.5e-15 * 400 + 40e-18 * 80
    assert integrators("wcs")["int1"]["ratios"][0] == pytest.approx(small / large)


def test_drawn_ratios_near_the_table():
    int1 = (ROOT / "circuits" / "lemcas_int1.spice").read_text()
    int2 = (ROOT / "circuits" / "lemcas_int2.spice").read_text()
    int3 = (ROOT / "circuits" / "lemcas_int3.spice").read_text()
    cmfb = (ROOT / "circuits" / "lemcas_cmfb.spice").read_text()
    result = model_blocks.integrator_capacitors(int1, int2, int3, cmfb)
    assert result["int1"]["ratios"][0] == pytest.approx(0.25, rel=2e-3)
    assert result["int2"]["ratios"] == pytest.approx([1.0, 0.5], rel=2e-3)
    assert result["int3"]["ratios"] == pytest.approx([0.5, 0.5], rel=2e-3)
    assert result["int1"]["feedback"] == pytest.approx(0.77, abs=0.02)


def test_missing_subcircuit_fails():
    text = (CASES / "model_integrators.spice").read_text()
    with pytest.raises(model_blocks.BlockError, match="no subcircuit lemcas_int2"):
        model_blocks.integrator_capacitors(text, "", text, text)


# Offsets

def test_offsets_are_fixed_draws_of_their_sigma():
    first, second = model_blocks.offsets(), model_blocks.offsets()
    assert first == second
    draws = [model_blocks.offsets(seed)[1] for seed in range(200)]
    spread = np.std(np.concatenate(draws))
    assert spread == pytest.approx(model_blocks.MISMATCH_SIGMA_V["flash_offset"], rel=0.1)


# Parameter files

def test_parameters_round_trip(tmp_path):
    path = model.write_parameters(tmp_path / "p.txt", model.ideal_parameters(), ["ideal loop"])
    assert model.read_parameters(path) == model.ideal_parameters()


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read the parameter file"):
        model.read_parameters(tmp_path / "none.txt")


@pytest.mark.parametrize("line, message", [
    ("int1_gain_db 6O.0", "not a number"),
    ("int1_gain_db", "not a name and a number"),
    ("int1_gain_db 60 61", "not a name and a number"),
])
def test_garbled_parameter_file_fails(tmp_path, line, message):
    path = model.write_parameters(tmp_path / "p.txt", model.ideal_parameters())
    text = path.read_text().replace("int1_gain_db 400.0", line)
    path.write_text(text)
    with pytest.raises(model.ModelError, match=message):
        model.read_parameters(path)


def test_parameter_file_with_a_missing_entry_fails(tmp_path):
    values = model.ideal_parameters()
    path = tmp_path / "p.txt"
    path.write_text("".join(f"{name} {value!r}\n" for name, value in values.items() if name != "int2_gm"))
    with pytest.raises(model.ModelError, match="no value for int2_gm"):
        model.read_parameters(path)


def test_model_stops_on_a_garbled_file(built, tmp_path):
    path = model.write_parameters(tmp_path / "p.txt", model.ideal_parameters())
    path.write_text(path.read_text().replace("int3_gm 1000.0", "int3_gm 1e3x"))
    result = subprocess.run([str(built), f"+params={path}", f"+dump={tmp_path / 'd.txt'}"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "line" in result.stdout + result.stderr and "int3_gm 1e3x" in result.stdout + result.stderr


def test_model_stops_on_a_missing_file(built, tmp_path):
    result = subprocess.run([str(built), f"+params={tmp_path / 'none.txt'}", f"+dump={tmp_path / 'd.txt'}"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot open the parameter file" in result.stdout + result.stderr


def test_model_stops_on_an_unknown_entry(built, tmp_path):
    path = model.write_parameters(tmp_path / "p.txt", model.ideal_parameters())
    path.write_text(path.read_text() + "int4_gm 1.0\n")
    result = subprocess.run([str(built), f"+params={path}", f"+dump={tmp_path / 'd.txt'}"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "unknown parameter int4_gm" in result.stdout + result.stderr


# Loop against known answers

def test_ideal_parameters_read_the_ideal_sndr(built, tmp_path):
    path = model.write_parameters(tmp_path / "p.txt", model.ideal_parameters())
    outputs, references = [], []
    for record in records.RECORDS:
        dump = model.run(tmp_path, path, phase=record.phase, tag=record.name)
        simulated = ideal.simulate(ideal.stimulus(model.CYCLES, phase=record.phase))
        assert np.array_equal(dump.y1, (simulated.y1 > 0).astype(int))
        bits = np.concatenate(([0, 0], (simulated.y1 > 0).astype(int)))
        counts = np.concatenate(([0, 0], simulated.count))
        references.append(cancel.reference(bits, counts, previous_y1=-1)[2:] / cancel.SCALE)
        outputs.append(dump.output)
    reading, expected = model.pooled_sndr_db(outputs), model.pooled_sndr_db(references)
    print(f"model {reading:.3f} dB, ideal loop {expected:.3f} dB")
    assert reading == pytest.approx(expected, abs=1e-9)


def test_pole_follows_the_charge_balance():
    gain = 100.0
    total = ideal.CAPACITOR_SUMS[0]
    assert model.pole(40.0, total) == pytest.approx((1 + 1 / gain) / (1 + (1 + total) / gain), abs=1e-15)
    assert model.pole(40.0, total) == pytest.approx(ideal.poles(gain)[0], abs=4e-5)


def test_forty_db_moves_the_leak_as_the_formula_says(built, tmp_path):
    values = model.ideal_parameters()
    values["int1_gain_db"] = 40.0
    path = model.write_parameters(tmp_path / "p.txt", values)
    dump = model.run(tmp_path, path, cycles=64, shorted=True, start=(0.3, 0.0, 0.0))
    v1 = dump.states[:, 0]
    y1 = 2.0 * dump.y1 - 1
    # v1[n] = p v1[n-1] - w y1[n-1], with w = 0.25 / (1 + 1.25 / A)
    weight = 0.25 / (1 + 1.25 / 100)
    leak = (v1[1:] + weight * y1[:-1]) / v1[:-1]
    expected = model.pole(40.0, 0.25)
    print(f"pole {np.median(leak):.6f}, formula 1 - S/A = {1 - 0.25 / 100:.6f}")
    assert np.allclose(leak[np.abs(v1[:-1]) > 0.05], expected, atol=1e-9)
    assert expected == pytest.approx(1 - 0.25 / 100, abs=4e-5)


def test_settling_error_of_a_slow_first_integrator(built, tmp_path):
    # Linear settling only: 3 time constants leave exp(-3) of every step
    values = model.ideal_parameters()
    values.update({"int1_gm": 1e-3, "int1_load": 1e-12, "int1_feedback": 1.0, "phase_time": 3e-9})
    path = model.write_parameters(tmp_path / "p.txt", values)
    dump = model.run(tmp_path, path, cycles=32, shorted=True, start=(0.01, 0.0, 0.0))
    v1 = dump.states[:, 0]
    y1 = 2.0 * dump.y1 - 1
    target = v1[:-1] - 0.25 * y1[:-1]
    ratio = (target - v1[1:]) / (target - v1[:-1])
    assert np.allclose(ratio, math.exp(-3), atol=1e-9)


def test_slewing_limits_the_step(built, tmp_path):
    # 2 I / C over 0.4 V is 0.5 reference a ns, so 0.1 ns moves v1 by 0.05 at most
    values = model.ideal_parameters()
    values.update({"int1_slew_current": 1e-4, "int1_load": 1e-12, "int1_gm": 1.0, "phase_time": 0.1e-9})
    path = model.write_parameters(tmp_path / "p.txt", values)
    dump = model.run(tmp_path, path, cycles=8, shorted=True, start=(0.0, 0.0, 0.0))
    steps = np.abs(np.diff(dump.states[:, 0]))
    print("v1 steps", steps)
    assert np.allclose(steps, 0.05, rtol=1e-6)


# Noise

def test_noise_terms_to_per_sample_rms():
    terms = {"int1_ktc": 4e-10, "int1_white": 0.0, "int2_ktc": 0.0, "int2_white": 0.0,
             "int1_flicker": 0.0, "int2_flicker": 0.0}
    figures = model.noise_parameters(terms)
    assert figures["noise_white_rms"] == pytest.approx(math.sqrt(16 * 4e-10) / 0.4)
    assert figures["noise_flicker_rms"] == 0.0


def test_flicker_share_matches_a_simulated_process():
    generator = np.random.default_rng(3)
    length = 1 << 18
    total = np.zeros(length)
    for index in range(model.FLICKER_SECTIONS):
        a = math.exp(-2 * math.pi * 1e3 * 10 ** (index / 2) / 16e6)
        drive = math.sqrt((1 - a * a) / model.FLICKER_SECTIONS)
        state = generator.normal(0.0, math.sqrt(1 / model.FLICKER_SECTIONS))
        noise = generator.normal(0.0, drive, length)
        total += lfilter([1.0], [1.0, -a], noise, zi=[a * state])[0]
    power = np.abs(np.fft.rfft(total)) ** 2 * 2 / length ** 2
    frequency = np.fft.rfftfreq(length, 1 / 16e6)
    band = (frequency >= 1e3) & (frequency <= 500e3)
    measured = power[band].sum() / np.var(total)
    print(f"in-band share {measured:.3f}, formula {model.flicker_share():.3f}")
    assert measured == pytest.approx(model.flicker_share(), rel=0.2)


def test_white_noise_reaches_the_band_at_its_level(built, tmp_path):
    # With the input shorted, Y holds the input noise delayed plus the shaped quantization noise
    values = model.ideal_parameters()
    values["noise_white_rms"] = 0.01
    path = model.write_parameters(tmp_path / "p.txt", values)
    # A Hann window keeps the shaped noise above the band from leaking into it
    window = sndr.periodic_hann(4096)
    frequency = np.fft.rfftfreq(4096, 1 / 16e6)
    powers = []
    for seed in range(1, 9):
        dump = model.run(tmp_path, path, cycles=4096 + 32, shorted=True, seed=seed)
        spectrum = np.abs(np.fft.rfft(dump.output[32:] * window)) ** 2 * 2 / np.sum(window ** 2) / 4096
        powers.append(spectrum[(frequency > 0) & (frequency <= 500e3)].sum())
    in_band = float(np.mean(powers))
    print(f"in-band {in_band:.3e} against {0.01 ** 2 / 16:.3e}")
    assert in_band == pytest.approx(0.01 ** 2 / 16, rel=0.15)


def test_seeds_give_different_noise(built, tmp_path):
    values = model.ideal_parameters()
    values["noise_white_rms"] = 1e-3
    path = model.write_parameters(tmp_path / "p.txt", values)
    first = model.run(tmp_path, path, seed=1, tag="a").states[:, 0]
    again = model.run(tmp_path, path, seed=1, tag="b").states[:, 0]
    other = model.run(tmp_path, path, seed=2, tag="c").states[:, 0]
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


# Figures

def test_dynamic_range_from_noise_limited_levels():
    levels = [-80, -70, -60, -50, -40, -30, -6]
    readings = [level + 75 for level in levels[:-1]] + [66.0]
    assert model.dynamic_range_db(levels, readings) == pytest.approx(75.0)


def test_dynamic_range_needs_two_readings():
    with pytest.raises(model.ModelError, match="fewer than two"):
        model.dynamic_range_db([-80, -6], [-5.0, 66.0])


def test_best_code_of_a_known_leak(built, tmp_path):
    # 40 dB in int1 and int2 leaves a residue near 1.75/A, about code 18
    values = model.ideal_parameters()
    values["int1_gain_db"] = 40.0
    values["int2_gain_db"] = 40.0
    path = model.write_parameters(tmp_path / "p.txt", values)
    dumps = model.sine_records(tmp_path, path, calibrate=False, count=16)
    best, readings = model.best_code(dumps)
    print(f"best code {best}, {readings[best]:.2f} dB against {readings[0]:.2f} dB at code 0")
    assert 12 <= best <= 24
    assert readings[best] > readings[0] + 3


def test_garbled_dump_fails(tmp_path):
    path = tmp_path / "d.txt"
    path.write_text("1 3 5120 0 0.1 0.2 0.3\n1 3 51x20 0 0.1 0.2 0.3\n")
    with pytest.raises(model.ModelError, match="cannot read the model dump"):
        model.read_dump(path, 2)


def test_short_dump_fails(tmp_path):
    path = tmp_path / "d.txt"
    path.write_text("1 3 5120 0 0.1 0.2 0.3\n")
    with pytest.raises(model.ModelError, match="rows of 7"):
        model.read_dump(path, 2)


def test_bench_without_its_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main(["bench"]) == 1


def test_estimator_is_the_projects(tmp_path):
    output = 0.5 * np.sin(2 * np.pi * 187.5e3 * np.arange(288) / 16e6) + 1e-4 * np.random.default_rng(1).normal(size=288)
    assert model.record_sndr_db(output) == sndr.record_sndr_db(output, startup=32)


def test_parameter_names_match_the_loop():
    text = (ROOT / "model" / "lemcas_loop.sv").read_text()
    listed = re.search(r"string names\[NAMES\] = '\{(.*?)\};", text, flags=re.DOTALL).group(1)
    stored = re.search(r"function automatic void store(.*?)endfunction", text, flags=re.DOTALL).group(1)
    names = re.findall(r'"(\w+)"', listed)
    labels = re.findall(r'^\s*"(\w+)":', stored, flags=re.MULTILINE)
    count = int(re.search(r"localparam int NAMES = (\d+);", text).group(1))
    print(f"{len(names)} names listed, {len(labels)} stored, NAMES = {count}")
    assert tuple(names) == model.PARAMETERS
    assert tuple(labels) == model.PARAMETERS
    assert count == len(model.PARAMETERS)
