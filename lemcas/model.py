"""Driver of the behavioural model: parameters, runs and figures."""

import fcntl
import math
import os
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lemcas import cancel, ideal, model_blocks, records, sndr

ROOT = Path(__file__).resolve().parent.parent
BINARY = ROOT / "build" / "model" / "lemcas_model"

REFERENCE_V = 0.4
OVERSAMPLING = 16
STARTUP = ideal.STARTUP_CYCLES
CYCLES = ideal.STARTUP_CYCLES + ideal.MEASURED_CYCLES

# Parameter file entries, in the order the loop lists them
PARAMETERS = (
    "int1_gain_db", "int1_ratio", "int1_gm", "int1_load", "int1_feedback", "int1_slew_current",
    "int2_gain_db", "int2_ratio", "int2_dac_ratio", "int2_gm", "int2_load", "int2_feedback",
    "int2_slew_current",
    "int3_gain_db", "int3_ratio_y1", "int3_ratio_flash", "int3_gm", "int3_load", "int3_feedback",
    "int3_slew_current",
    "phase_time", "latch_offset",
    "flash_threshold_0", "flash_threshold_1", "flash_threshold_2", "flash_threshold_3",
    "flash_threshold_4", "flash_threshold_5", "flash_threshold_6",
    "noise_white_rms", "noise_flicker_rms", "noise_seed",
)

# Flicker sections of the loop: equal variance, corners two a decade from 1 kHz
FLICKER_SECTIONS = 9
FLICKER_LOWEST = 1e3
FLICKER_FROM = 1e3

# Levels of the dynamic-range sweep in dBFS; those at or below NOISE_LIMITED set the figure
DR_LEVELS = (-80.0, -70.0, -60.0, -50.0, -40.0, -30.0, -20.0, -10.0, -6.0)
NOISE_LIMITED = -40.0

# Start states of the median, reference units, drawn once
MEDIAN_STATES = 32
MEDIAN_SEED = 7
MEDIAN_SPREAD = 1e-3

# Records with noise for every pooled figure after calibration
NOISE_RECORDS = 64


class ModelError(RuntimeError):
    pass


# Parameter sets

def ideal_parameters():
    """The ideal loop of the coefficient table: no leak, full settling, no noise."""
    values = {"phase_time": 24e-9, "latch_offset": 0.0, "noise_white_rms": 0.0,
              "noise_flicker_rms": 0.0, "noise_seed": 1}
    for name in model_blocks.INTEGRATORS:
        values.update({f"{name}_gain_db": 400.0, f"{name}_gm": 1e3, f"{name}_load": 1e-12,
                       f"{name}_feedback": 1.0, f"{name}_slew_current": 1e3})
    values.update({"int1_ratio": ideal.G1, "int2_ratio": ideal.G2, "int2_dac_ratio": ideal.G2_DAC,
                   "int3_ratio_y1": ideal.G3_Y1, "int3_ratio_flash": ideal.G3_Y2})
    for index, level in enumerate(ideal.FLASH_LEVELS):
        values[f"flash_threshold_{index}"] = float(level)
    return values


def check_parameters(values, source="the parameters"):
    missing = [name for name in PARAMETERS if name not in values]
    unknown = sorted(set(values) - set(PARAMETERS))
    if missing:
        raise ModelError(f"{source} has no value for {', '.join(missing)}")
    if unknown:
        raise ModelError(f"{source} has unknown entries {', '.join(unknown)}")
    for name in PARAMETERS:
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{source}: {name} is not a finite number ({value!r})")
    for name in model_blocks.INTEGRATORS:
        for key in ("gain_db", "gm", "load", "slew_current", "feedback"):
            if not values[f"{name}_{key}"] > 0:
                raise ModelError(f"{source}: {name}_{key} must be positive")
        if values[f"{name}_feedback"] > 1:
            raise ModelError(f"{source}: {name}_feedback must not exceed 1")
    thresholds = [values[f"flash_threshold_{index}"] for index in range(7)]
    if any(later <= earlier for earlier, later in zip(thresholds, thresholds[1:])):
        raise ModelError(f"{source}: the flash thresholds must rise")
    if values["noise_white_rms"] < 0 or values["noise_flicker_rms"] < 0:
        raise ModelError(f"{source}: noise must not be negative")
    seed = values["noise_seed"]
    if seed != int(seed) or not 0 <= seed < 2 ** 53:
        raise ModelError(f"{source}: noise_seed must be a whole number")


def write_parameters(path, values, notes=()):
    """Write a checked parameter file, "name value" a line, with notes as comments."""
    check_parameters(values)
    lines = [f"# {note}" for note in notes]
    for name in PARAMETERS:
        value = values[name]
        text = str(int(value)) if name == "noise_seed" else repr(float(value))
        lines.append(f"{name} {text}")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def read_parameters(path):
    """Read and check a parameter file, failing with the line that is wrong."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read the parameter file {path}: {error.strerror}") from None
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise ModelError(f"{path} line {number} is not a name and a number: {line.strip()}")
        name, word = words
        if name in values:
            raise ModelError(f"{path} sets {name} twice")
        try:
            values[name] = float(word)
        except ValueError:
            raise ModelError(f"{path} line {number}: {word} is not a number") from None
    check_parameters(values, str(path))
    return values


def pole(gain_db, ratio_sum):
    """Charge-balance pole of an integrator, as the loop computes it."""
    gain = 10 ** (gain_db / 20)
    return (1 + 1 / gain) / (1 + (1 + ratio_sum) / gain)


# Noise

def flicker_share(sample_rate=ideal.SAMPLE_RATE, low=FLICKER_FROM, high=ideal.BANDWIDTH):
    """Share of the loop's flicker variance that falls from low to high (one-sided)."""
    frequency = np.geomspace(low, high, 4001)
    omega = 2 * np.pi * frequency / sample_rate
    density = np.zeros_like(frequency)
    for index in range(FLICKER_SECTIONS):
        a = math.exp(-2 * math.pi * FLICKER_LOWEST * 10 ** (index / 2) / sample_rate)
        drive = (1 - a * a) / FLICKER_SECTIONS
        density += 2 * drive / np.abs(1 - a * np.exp(-1j * omega)) ** 2 / sample_rate
    return float(np.trapezoid(density, frequency))


def noise_parameters(terms):
    """Per-sample input-referred white and flicker rms, in reference units, from in-band V^2 terms.

    White terms fold evenly to half the clock rate, so a sample carries the oversampling ratio
    times its in-band power. The flicker process is scaled to put the in-band flicker power into
    the band that the noise estimate integrates.
    """
    white = sum(terms[name] for name in ("int1_ktc", "int1_white", "int2_ktc", "int2_white"))
    flicker = terms["int1_flicker"] + terms["int2_flicker"]
    if white < 0 or flicker < 0:
        raise ModelError("a noise term is negative")
    return {"noise_white_rms": math.sqrt(white * OVERSAMPLING) / REFERENCE_V,
            "noise_flicker_rms": math.sqrt(flicker / flicker_share()) / REFERENCE_V}


def scaled_noise(values, factor):
    result = dict(values)
    result["noise_white_rms"] *= factor
    result["noise_flicker_rms"] *= factor
    return result


# Runs

@dataclass
class Dump:
    y1: np.ndarray
    count: np.ndarray
    y: np.ndarray
    code: int
    states: np.ndarray

    @property
    def output(self):
        """Cancelled output in reference units."""
        return self.y / cancel.SCALE

    def recancel(self, code):
        """Output of the same decisions under another code, as lemcas_cancel computes it."""
        bits = np.concatenate(([0, 0], self.y1))
        counts = np.concatenate(([0, 0], self.count))
        return cancel.reference(bits, counts, code, previous_y1=-1)[2:] / cancel.SCALE


def build(root=ROOT):
    """Make the model binary if a source changed.

    Corners of one run can start together, so the make is held under a lock to keep two builds
    out of the same folder.
    """
    folder = Path(root, "build", "model")
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / ".build.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        result = subprocess.run(["make", "--no-print-directory", "-s", "-C", str(root), "model"],
                                capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError("the model build failed:\n" + result.stdout + result.stderr)


def run(folder, parameters_path=None, cycles=CYCLES, amplitude=0.5, frequency=ideal.TONE,
        phase=ideal.PHASE, shorted=False, start=(0.0, 0.0, 0.0), calibrate=False,
        seed=None, binary=None, tag="run"):
    """Run the model once and read its dump."""
    binary = binary or BINARY
    if not Path(binary).exists():
        raise ModelError(f"the model binary {binary} is missing (make model)")
    if parameters_path is not None:
        read_parameters(parameters_path)
    dump = Path(folder, f"{tag}.txt")
    arguments = [str(binary), f"+dump={dump}", f"+cycles={cycles}", f"+amplitude={amplitude!r}",
                 f"+frequency={frequency!r}", f"+phase={phase!r}"]
    arguments += [f"+v1_start={start[0]!r}", f"+v2_start={start[1]!r}", f"+v3_start={start[2]!r}"]
    if parameters_path is not None:
        arguments.append(f"+params={parameters_path}")
    if shorted:
        arguments.append("+shorted")
    if calibrate:
        arguments.append("+calibrate")
    if seed is not None:
        arguments.append(f"+noise_seed={seed}")
    result = subprocess.run(arguments, capture_output=True, text=True)
    if result.returncode != 0:
        message = (result.stdout + result.stderr).strip().splitlines()
        raise ModelError(f"the model stopped: {' '.join(message[-3:])}")
    return read_dump(dump, cycles)


def read_dump(path, cycles):
    """Rows of y1, count, y, code and v1 to v3."""
    try:
        table = np.loadtxt(path, dtype=float, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read the model dump {path}: {error}") from None
    if table.shape != (cycles, 7):
        raise ModelError(f"{path} holds {table.shape} values where {cycles} rows of 7 were expected")
    integers = table[:, :4]
    if not np.array_equal(integers, np.round(integers)):
        raise ModelError(f"{path}: y1, count, y and code must be whole numbers")
    codes = set(table[:, 3].astype(int).tolist())
    if len(codes) != 1:
        raise ModelError(f"{path}: the code moved during the record ({sorted(codes)})")
    return Dump(table[:, 0].astype(np.int64), table[:, 1].astype(np.int64), table[:, 2],
                int(table[0, 3]), table[:, 4:])


# Figures

def record_sndr_db(output, startup=STARTUP):
    return sndr.record_sndr_db(output, startup=startup)


def pooled_sndr_db(outputs, startup=STARTUP):
    return sndr.pooled_sndr_db(outputs, startup=startup)


def median_states(count=MEDIAN_STATES, seed=MEDIAN_SEED, spread=MEDIAN_SPREAD):
    generator = np.random.default_rng(seed)
    return [tuple(float(value) for value in generator.uniform(-spread, spread, 3)) for _ in range(count)]


def dynamic_range_db(levels, readings, limit=NOISE_LIMITED):
    """Extrapolated level, below full scale, at which the SNDR falls to 0 dB.

    Where noise sets the SNDR it rises one for one with the level, so each such reading less its
    level estimates the dynamic range; the median of those at or below limit is returned.
    """
    pairs = [(level, reading) for level, reading in zip(levels, readings) if level <= limit]
    estimates = [reading - level for level, reading in pairs if math.isfinite(reading) and reading > 0]
    if len(estimates) < 2:
        raise ModelError(f"fewer than two noise-limited readings at or below {limit} dBFS")
    return float(np.median(estimates))


def best_code(dumps):
    """Code of the highest pooled SNDR over all 64, from the same decisions."""
    readings = [pooled_sndr_db([dump.recancel(code) for dump in dumps]) for code in range(64)]
    return int(np.argmax(readings)), readings


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# Block runs

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_CAP", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"{', '.join(missing)} must be set, as signoff sets them for a command bench")
    return {name: os.environ[name] for name in names}


def corner_parameters(settings, root=ROOT):
    """Simulate the blocks at this corner and turn their figures into model parameters."""
    folder = Path(settings["SIGNOFF_DIR"])
    header, netlist = settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]
    model_blocks.write_spiceinit(folder)
    notes = [f"corner {settings['SIGNOFF_CORNER']}, from this folder's block runs"]

    # Simulate the amplifiers at each integrator's bias, the flash trip points and the noise of
    # int1 and int2 side by side
    decks = [model_blocks.render("ota.sp", folder, header, netlist, root),
             model_blocks.bench_deck("flash_trip", folder, header, netlist, root),
             model_blocks.bench_deck("noise", folder, header, netlist, root)]
    amplifier_text, flash_text, _ = model_blocks.run_decks(decks, folder)
    amplifiers = model_blocks.read_amplifiers(amplifier_text)
    trips = model_blocks.read_trips(flash_text)
    terms = model_blocks.noise_terms(folder, netlist, float(settings["SIGNOFF_TEMP"]))

    # capacitors: int1 as extracted, the others from their schematics
    cells = Path(netlist).read_text()
    try:
        cmfb = cells if ".subckt lemcas_cmfb" in cells.lower() else Path(root, "circuits", "lemcas_cmfb.spice").read_text()
        int2 = Path(root, "circuits", "lemcas_int2.spice").read_text()
        int3 = Path(root, "circuits", "lemcas_int3.spice").read_text()
    except OSError as error:
        raise ModelError(f"cannot read a schematic: {error}") from None
    capacitors = model_blocks.integrator_capacitors(cells, int2, int3, cmfb, settings["SIGNOFF_CAP"])

    # offsets drawn once with a fixed seed
    latch, flash = model_blocks.offsets()

    values = {"phase_time": 24e-9, "latch_offset": latch / REFERENCE_V, "noise_seed": 1}
    for name in model_blocks.INTEGRATORS:
        values[f"{name}_gain_db"] = amplifiers[name]["gain_db"]
        values[f"{name}_gm"] = amplifiers[name]["gm"]
        values[f"{name}_slew_current"] = amplifiers[name]["slew_current"]
        values[f"{name}_load"] = capacitors[name]["load"]
        values[f"{name}_feedback"] = capacitors[name]["feedback"]
    values["int1_ratio"] = capacitors["int1"]["ratios"][0]
    values["int2_ratio"], values["int2_dac_ratio"] = capacitors["int2"]["ratios"]
    values["int3_ratio_y1"], values["int3_ratio_flash"] = capacitors["int3"]["ratios"]
    for index in range(7):
        values[f"flash_threshold_{index}"] = trips[index] + flash[index] / REFERENCE_V
    values.update(noise_parameters(terms))

    # log what went in
    for name in model_blocks.INTEGRATORS:
        figures = amplifiers[name]
        print(f"model: {name} amplifier {figures['gain_db']:.2f} dB lowest over its swing, "
              f"gm {figures['gm'] * 1e3:.3f} mS, slew current {figures['slew_current'] * 1e6:.1f} uA", flush=True)
        print(f"model: {name} ratios {', '.join(f'{r:.5f}' for r in capacitors[name]['ratios'])}, "
              f"feedback factor {capacitors[name]['feedback']:.3f}, load {capacitors[name]['load'] * 1e12:.3f} pF", flush=True)
    print("model: flash trip points " + ", ".join(f"{trip * REFERENCE_V * 1e3:.2f}" for trip in trips) + " mV", flush=True)
    print("model: noise terms " + ", ".join(f"{key} {math.sqrt(value) * 1e6:.1f}" for key, value in terms.items())
          + " uVrms", flush=True)
    for key, source in model_blocks.MISMATCH_SOURCE.items():
        notes.append(f"{key} sigma {model_blocks.MISMATCH_SIGMA_V[key] * 1e3:.2f} mV from the {source}")
    return values, notes


# Benches

def sine_records(folder, path, calibrate, count=None, amplitude=0.5, tag="sine"):
    """Records at phases spread over a period, each run with its own noise seed."""
    dumps = []
    for index, record in enumerate(records.records(count or NOISE_RECORDS)):
        dumps.append(run(folder, path, amplitude=amplitude, phase=record.phase, calibrate=calibrate,
                         seed=index + 1, tag=f"{tag}{index}"))
    return dumps


def model_bench(settings):
    folder = Path(settings["SIGNOFF_DIR"])
    build()
    values, notes = corner_parameters(settings)
    path = write_parameters(folder / "model_params.txt", values, notes)
    quiet = write_parameters(folder / "model_params_nonoise.txt", scaled_noise(values, 0.0), notes + ["noise off"])

    # with noise, after the calibration in the logic
    dumps = sine_records(folder, path, calibrate=True, tag="cal")
    for index, dump in enumerate(dumps):
        print(f"model: calibrated record {index} ends on code {dump.code}, "
              f"{record_sndr_db(dump.output):.2f} dB", flush=True)
    sndr_cal = pooled_sndr_db([dump.output for dump in dumps])

    # without noise, the transistor records' stimuli and start states, nominal code
    quiet_dumps = [run(folder, quiet, phase=record.phase, start=(record.v1_start, record.v2_start, record.v3_start),
                       tag=record.name) for record in records.RECORDS]
    for record, dump in zip(records.RECORDS, quiet_dumps):
        print(f"model: {record.name} without noise {record_sndr_db(dump.output):.2f} dB", flush=True)
    sndr_nonoise = pooled_sndr_db([dump.output for dump in quiet_dumps])
    readings = [record_sndr_db(run(folder, quiet, start=state, tag="state").output) for state in median_states()]
    median = float(np.median(readings))

    # dynamic range from a sweep of the input level
    levels, sweep = [], []
    for level in DR_LEVELS:
        amplitude = 10 ** (level / 20)
        level_dumps = sine_records(folder, path, calibrate=True, amplitude=amplitude, tag="level")
        levels.append(level)
        sweep.append(pooled_sndr_db([dump.output for dump in level_dumps]))
        print(f"model: {level:.0f} dBFS reads {sweep[-1]:.2f} dB", flush=True)
    dr = dynamic_range_db(levels, sweep)

    cpu = cpu_seconds()
    print(f"model: every figure below comes from the behavioural model at {settings['SIGNOFF_CORNER']} "
          f"with this corner's block runs; the bench took {cpu:.1f} s of CPU", flush=True)
    print(f"sndr_cal_db = {sndr_cal:.3f}")
    print(f"sndr_nonoise_db = {sndr_nonoise:.3f}")
    print(f"sndr_nonoise_median_db = {median:.3f}")
    print(f"dr_db = {dr:.3f}")
    print(f"cpu_s = {cpu:.1f}")


def calibration_case(values):
    """The case of the calibration row: 40 dB in both stage-1 integrators, int3's branches 1 % high."""
    case = dict(values)
    case["int1_gain_db"] = 40.0
    case["int2_gain_db"] = 40.0
    case["int3_ratio_y1"] *= 1.01
    case["int3_ratio_flash"] *= 1.01
    return case


def calibration_gain(folder, path, tag):
    """Pooled SNDR after calibration less that at the nominal code, and the code of each search."""
    nominal = sine_records(folder, path, calibrate=False, tag=f"{tag}_nominal")
    calibrated = sine_records(folder, path, calibrate=True, tag=f"{tag}_cal")
    before = pooled_sndr_db([dump.output for dump in nominal])
    after = pooled_sndr_db([dump.output for dump in calibrated])
    codes = [dump.code for dump in calibrated]
    return after - before, before, after, codes, nominal


def model_cal_bench(settings):
    folder = Path(settings["SIGNOFF_DIR"])
    build()
    values, notes = corner_parameters(settings)
    case = calibration_case(values)
    notes = notes + ["calibration case: int1 and int2 at 40 dB, int3's ratios 1 % high"]
    path = write_parameters(folder / "model_cal_params.txt", case, notes)

    gain, before, after, codes, nominal = calibration_gain(folder, path, "full")
    print(f"model: nominal code {before:.2f} dB, after calibration {after:.2f} dB, codes {codes}", flush=True)
    best, readings = best_code(nominal)
    print(f"model: sine-driven sweep peaks at code {best} with {readings[best]:.2f} dB "
          f"(code 0 {readings[0]:.2f} dB)", flush=True)

    figures = {}
    for label, factor in (("half_noise", 0.5), ("double_noise", 2.0)):
        scaled = write_parameters(folder / f"model_cal_{label}.txt", scaled_noise(case, factor), notes + [f"noise times {factor}"])
        figures[label] = calibration_gain(folder, scaled, label)
        print(f"model: noise times {factor}: codes {figures[label][3]}, "
              f"{figures[label][1]:.2f} dB nominal, {figures[label][2]:.2f} dB after calibration", flush=True)

    cpu = cpu_seconds()
    print(f"model: every figure below comes from the behavioural model at {settings['SIGNOFF_CORNER']} "
          f"in the calibration case; the bench took {cpu:.1f} s of CPU", flush=True)
    print(f"gain_db = {gain:.3f}")
    print(f"cal_code = {codes[0]}")
    print(f"best_code = {best}")
    for label in ("half_noise", "double_noise"):
        print(f"cal_code_{label} = {figures[label][3][0]}")
        print(f"gain_{label}_db = {figures[label][0]:.3f}")
    print(f"cpu_s = {cpu:.1f}")


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    benches = {"bench": model_bench, "cal": model_cal_bench}
    if len(arguments) != 1 or arguments[0] not in benches:
        print("usage: python3 -m lemcas.model bench|cal", file=sys.stderr)
        return 2
    try:
        benches[arguments[0]](environment())
    except (ModelError, model_blocks.BlockError, sndr.MeasurementError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
