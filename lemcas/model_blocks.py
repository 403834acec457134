"""Block runs and netlists that give the behavioural model its parameters."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from lemcas import noise
from lemcas.decks import DeckError, corner_deck

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"

REFERENCE_V = 0.4
INTEGRATORS = ("int1", "int2", "int3")

# cap_cmim of the kit: area and edge terms, the area term scaled by the corner's cap section
CAP_AREA = 1.5e-15
CAP_EDGE = 40e-18
CAP_SCALE = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}

# Summing-node parasitic of every integrator, mostly the amplifier's input pair gate
SUMMING_PARASITIC = noise.CP1

# Offset sigmas of the quantizers from the mismatch runs that CI makes, 30 fixed-seed samples at
# tt on the schematic: the own check latch_offset (-13.1 to 14.9 mV over the samples) and the
# stretch row flash_offset.
MISMATCH_SIGMA_V = {
    "latch_offset": 7.31e-3,
    "flash_offset": 6.0e-3,
}
MISMATCH_SOURCE = {
    "latch_offset": "own check latch_offset, tt, 30 samples, schematic",
    "flash_offset": "row flash_offset, tt, 30 samples, schematic",
}
OFFSET_SEED = 5


class BlockError(RuntimeError):
    pass


def render(template, folder, header, netlist, root=ROOT):
    """Write a deck template into the run folder with its includes filled in."""
    try:
        text = Path(DECKS, template).read_text()
    except OSError as error:
        raise BlockError(f"cannot read the deck template {template}: {error.strerror}") from None
    text = text.replace("@HEADER@", str(header)).replace("@NETLIST@", str(netlist)).replace("@ROOT@", str(root))
    path = Path(folder, template)
    path.write_text(text)
    return path


def bench_deck(bench, folder, header, netlist, root=ROOT):
    """Write one of the project's bench decks into the run folder on this corner's netlist."""
    try:
        text = corner_deck(Path(root, "benches", f"{bench}.sp").read_text(), header, netlist, root)
    except OSError as error:
        raise BlockError(f"cannot read the bench deck {bench}.sp: {error.strerror}") from None
    except DeckError as error:
        raise BlockError(f"{bench}.sp: {error}") from None
    path = Path(folder, f"{bench}.sp")
    path.write_text(text)
    return path


def write_spiceinit(folder):
    """One thread a run and the kit's compiled models, as signoff sets them for its own decks."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"):
        if not Path(kit, name).exists():
            raise BlockError(f"the kit's model {kit / name} is missing")
        lines.append(f"osdi {kit / name}")
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def run_decks(decks, folder):
    """Run decks side by side in batch mode, one ngspice thread each, and return their outputs."""
    started = []
    for deck in map(Path, decks):
        print(f"model: simulating {deck.name}", flush=True)
        try:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                                       stderr=subprocess.STDOUT, text=True)
        except OSError as error:
            # Stop the runs already started, so that a failed start leaves none behind
            for _, running in started:
                running.kill()
                running.wait()
            raise BlockError(f"cannot start ngspice: {error.strerror}") from None
        started.append((deck, process))

    # Wait for every run before judging any, so that none is left behind
    finished = [(deck, process.communicate()[0], process.returncode) for deck, process in started]
    outputs = []
    for deck, text, code in finished:
        log = Path(folder, deck.stem + ".log")
        log.write_text(text)
        if code != 0:
            raise BlockError(f"ngspice stopped with status {code} on {deck.name} (see {log})")
        for line in text.splitlines():
            if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE) or "simulation(s) aborted" in line:
                raise BlockError(f"{deck.name}: {line.strip()} (see {log})")
        outputs.append(text)
    return outputs


def _numbers(words, count, line):
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise BlockError(f"not a number in: {line}") from None
    if len(values) != count or not all(math.isfinite(value) for value in values):
        raise BlockError(f"expected {count} finite numbers in: {line}")
    return values


def read_amplifiers(text, points=9):
    """Lowest DC gain over the swing, gm and slew current of each integrator's amplifier.

    The slew current is the smaller of the two output currents with the input overdriven
    either way.
    """
    gains = {name: [] for name in INTEGRATORS}
    drives = {name: [] for name in INTEGRATORS}
    gm = {}
    reached = None
    for line in text.splitlines():
        words = line.split()
        if len(words) < 3 or words[0] not in ("gain", "gm", "drive"):
            continue
        kind, name = words[0], words[1]
        if kind == "gain" and name == "points":
            reached = int(_numbers(words[2:], 1, line)[0])
            continue
        if name not in INTEGRATORS:
            raise BlockError(f"unknown amplifier in: {line}")
        if kind == "gain":
            gains[name].append(_numbers(words[2:], 2, line))
        elif kind == "gm":
            if name in gm:
                raise BlockError(f"gm of {name} given twice")
            gm[name] = _numbers(words[2:], 1, line)[0]
        else:
            drives[name].append(_numbers(words[2:], 2, line))
    if reached is None:
        raise BlockError("the amplifier run did not report its operating points")
    if reached != points:
        raise BlockError(f"only {reached} of {points} operating points reached their target output")

    result = {}
    for name in INTEGRATORS:
        if len(gains[name]) != points:
            raise BlockError(f"{name}: {len(gains[name])} gain points where {points} were expected")
        if name not in gm or not gm[name] > 0:
            raise BlockError(f"{name}: no positive gm")
        levels = sorted(drives[name])
        if len(levels) != 2 or not levels[0][0] < 0 < levels[1][0]:
            raise BlockError(f"{name}: the drive needs one negative and one positive level")
        if not (levels[0][1] < 0 < levels[1][1]):
            raise BlockError(f"{name}: the output current does not follow the drive's sign")
        result[name] = {
            "gain_db": min(gain for _, gain in gains[name]),
            "gm": gm[name],
            "slew_current": min(abs(current) for _, current in levels),
        }
    return result


def read_trips(text):
    """Flash trip points in reference units, lowest first, from the flash_trip bench's print."""
    names = ("trip_m3", "trip_m2", "trip_m1", "trip_0", "trip_p1", "trip_p2", "trip_p3")
    trips = {}
    bracket = None
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and (words[0] in names or words[0] == "trip_bracket_mv"):
            if words[0] in trips:
                raise BlockError(f"repeated trip point in: {line}")
            value = _numbers(words[2:], 1, line)[0]
            if words[0] == "trip_bracket_mv":
                bracket = value
            else:
                trips[words[0]] = value * 1e-3 / REFERENCE_V
    if len(trips) != 7:
        raise BlockError(f"the flash run gave {len(trips)} of 7 trip points")
    if bracket is None or bracket > 0.1:
        raise BlockError(f"the trip search left a bracket of {bracket} mV, more than 0.1 mV")
    trips = {index: trips[name] for index, name in enumerate(names)}
    values = [trips[index] for index in range(7)]
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise BlockError(f"the trip points do not rise: {values}")
    return values


def subcircuit_lines(text, cell):
    """Instance lines of one subcircuit, continuations joined, lower case."""
    lines, inside, found = [], False, False
    for raw in text.splitlines():
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
            found = found or inside
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("+") and lines:
            lines[-1] += [word.lower() for word in words[1:]]
        elif inside:
            lines.append([word.split(";")[0].lower() for word in words])
    if not found:
        raise BlockError(f"the netlist holds no subcircuit {cell}")
    return lines


def _length(value):
    match = re.fullmatch(r"([0-9.eE+-]+)(u|n|p|f|m)?", value)
    if not match:
        raise BlockError(f"cannot read the length {value}")
    scale = {"u": 1e-6, "n": 1e-9, "m": 1e-3, "p": 1e-12, "f": 1e-15, None: 1.0}[match.group(2)]
    return float(match.group(1)) * scale


def capacitors(text, cell, cap="typ"):
    """(node, node, farads) of every capacitor in cell: the kit's MIM by its size, and plain ones."""
    if cap not in CAP_SCALE:
        raise BlockError(f"unknown capacitor corner {cap}")
    found = []
    for words in subcircuit_lines(text, cell):
        if words[0].startswith("x") and "cap_cmim" in words:
            sizes = dict(word.split("=", 1) for word in words if "=" in word)
            if "w" not in sizes or "l" not in sizes:
                raise BlockError(f"a MIM capacitor without w and l: {' '.join(words)}")
            width, length = _length(sizes["w"]) * 1e6, _length(sizes["l"]) * 1e6
            value = CAP_AREA * CAP_SCALE[cap] * width * length + CAP_EDGE * 2 * (width + length)
            found.append((words[1], words[2], value))
        elif words[0].startswith("c") and len(words) >= 4:
            value = _length(words[3])
            found.append((words[1], words[2], value))
    return found


def between(parts, first, second):
    """Sum of the capacitors joining two nodes."""
    return sum(value for a, b, value in parts if {a, b} == {first, second})


def on_node(parts, node, exclude=()):
    """Sum of the capacitors on a node, less those to the excluded nodes."""
    return sum(value for a, b, value in parts
               if node in (a, b) and (b if a == node else a) not in exclude)


def integrator_capacitors(int1_text, int2_text, int3_text, cmfb_text, cap="typ"):
    """Branch ratios, feedback factors and output loads of the three integrators, each side averaged."""
    cmfb = capacitors(cmfb_text, "lemcas_cmfb", cap)
    sense = (on_node(cmfb, "outp") + on_node(cmfb, "outn")) / 2
    one = capacitors(int1_text, "lemcas_int1", cap)
    two = capacitors(int2_text, "lemcas_int2", cap)
    three = capacitors(int3_text, "lemcas_int3", cap)

    result = {}

    # int1: one capacitor for input and reference, drawn and extracted
    sampling = (between(one, "topp", "botp") + between(one, "topn", "botn")) / 2
    feedback = (between(one, "sumn", "outp") + between(one, "sump", "outn")) / 2
    extra = 0.0 if any("cmcfb" in (a, b) for a, b, _ in one) else sense
    load = (on_node(one, "outp", ("sumn",)) + on_node(one, "outn", ("sump",))) / 2 + extra
    result["int1"] = _integrator(feedback, [sampling], load)

    # int2: v1 branch and its own DAC capacitor
    sampling = (between(two, "topp", "sigbotp") + between(two, "topn", "sigbotn")) / 2
    dac = (between(two, "topp", "dacbotp") + between(two, "topn", "dacbotn")) / 2
    feedback = (between(two, "sumn", "outp") + between(two, "sump", "outn")) / 2
    load = (on_node(two, "outp", ("sumn",)) + on_node(two, "outn", ("sump",))) / 2 + sense
    result["int2"] = _integrator(feedback, [sampling, dac], load)

    # int3: the y1 branch, and seven thermometer units
    branch_y1 = (between(three, "topp", "ybotp") + between(three, "topn", "ybotn")) / 2
    units = sum((between(three, "topp", f"botp{k}") + between(three, "topn", f"botn{k}")) / 2 for k in range(7))
    feedback = (between(three, "sumn", "outp") + between(three, "sump", "outn")) / 2
    load = (on_node(three, "outp", ("sumn",)) + on_node(three, "outn", ("sump",))) / 2 + sense
    result["int3"] = _integrator(feedback, [branch_y1, units], load)
    return result


def _integrator(feedback, branches, load):
    if not feedback > 0 or not all(value > 0 for value in branches):
        raise BlockError(f"an integrator with feedback {feedback} F and branches {branches} F")
    others = sum(branches) + SUMMING_PARASITIC
    return {
        "ratios": [value / feedback for value in branches],
        "feedback": feedback / (feedback + others),
        "load": load + feedback * others / (feedback + others),
    }


def offsets(seed=OFFSET_SEED):
    """Fixed-seed draws of the stage-1 latch offset and the seven flash offsets, in volts."""
    generator = np.random.default_rng(seed)
    latch = float(generator.normal(0.0, MISMATCH_SIGMA_V["latch_offset"]))
    flash = [float(value) for value in generator.normal(0.0, MISMATCH_SIGMA_V["flash_offset"], 7)]
    return latch, flash


def noise_terms(folder, netlist_path, temperature_c):
    """In-band input-referred noise terms (V^2) from the noise run's spectra."""
    try:
        names, values = noise.read_raw(Path(folder, "noise_int1.raw"))
        if any(name.startswith("onoise_n.xint1.xota.") for name in names):
            first = noise.amplifier_spectra(names, values, "xint1.xota")
        else:
            members, pair = noise.extracted_amplifier(Path(netlist_path).read_text(), "lemcas_int1")
            first = noise.amplifier_spectra(names, values, "xint1", pair=pair, members=members)
        second = noise.amplifier_spectra(*noise.read_raw(Path(folder, "noise_int2.raw")), "xint2.xota")
        return noise.input_noise(first, second, temperature_c)
    except (noise.NoiseError, OSError) as error:
        raise BlockError(f"noise: {error}") from None
