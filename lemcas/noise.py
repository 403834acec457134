"""In-band input-referred noise of the first two integrators."""

import math
import re

import numpy as np

BOLTZMANN = 1.380649e-23
SAMPLE_RATE = 16e6
BANDWIDTH = 500e3
FLICKER_FROM = 1e3

# capacitors and weights of the coefficient table
CS1 = 3.2e-12
CF1 = 12.8e-12
CS2 = 1.2e-12
CDAC2 = 0.6e-12
CF2 = 1.2e-12
G1 = 0.25

# Summing-node parasitics, mostly the OTA input pair's gate (0.5 pF at tt from the operating
# point) and the wire estimate, until the layout is extracted
CP1 = 0.55e-12
CP2 = 0.55e-12

# Device noise sources as the kit's PSP and r3_cmc models name them in a .noise summary.
# The gate-to-source and gate-to-drain leakage shot noise (igs, igd) and the junction shot
# noise are left out. In the switched circuit they integrate over one clock period only, while
# a continuous .noise run integrates them on the summing node and reads a 1/f^2 rise.
WHITE_SOURCES = ("idid", "ididedge", "igig", "rbulk", "rdrain", "rgate", "rjund", "rjuns",
                 "rsource", "rwell", "body thermal noise", "end 1 resistance thermal noise",
                 "end 2 resistance thermal noise")
FLICKER_SOURCES = ("flicker", "body 1/f noise")
LEAKAGE_SOURCES = ("igs", "igd", "ibs", "ibd", "end 1 parasitic shot noise",
                   "end 2 parasitic shot noise")


# Device groups of lemcas_ota by instance name, for the share of each in the white noise.
# Devices that match none are the bias legs and replicas.
DEVICE_GROUPS = (
    ("pair", r"xmp[12]"),
    ("tail", r"xmpt"),
    ("sinks", r"xmn[12]"),
    ("nmos_cascodes", r"xmnc[12]"),
    ("boosters", r"xmb[12][tabmo]|xmf(r|rs|n|ns|p|ps)|xmr[stb]"),
    ("pmos_cascodes", r"xmpc[12]"),
    ("loads", r"xmpl[12]"),
)


class NoiseError(ValueError):
    pass


def device_group(device):
    for group, pattern in DEVICE_GROUPS:
        if re.fullmatch(pattern, device):
            return group
    return "bias"


def read_raw(path):
    """Names and values (one row a frequency) of an ASCII ngspice raw file."""
    try:
        text = open(path).read()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror}") from None
    head, found, body = text.partition("Values:")
    if not found:
        raise NoiseError(f"{path} holds no Values section")
    lines = head.splitlines()
    try:
        count = int(_field(lines, "No. Variables"))
        points = int(_field(lines, "No. Points"))
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split("\t")[2] for index in range(count)]
    except (ValueError, IndexError):
        raise NoiseError(f"{path} has a garbled header") from None
    words = body.split()
    if len(words) != points * (count + 1):
        raise NoiseError(f"{path} holds {len(words)} numbers where {points * (count + 1)} were announced")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise NoiseError(f"{path} holds a value that is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise NoiseError(f"{path} has its points out of order")
    values = table[:, 1:]
    if names[0] != "frequency" or points < 10:
        raise NoiseError(f"{path} is not a noise spectrum of at least 10 points")
    if not np.all(np.isfinite(values)) or np.any(values[:, 1:] < 0) or np.any(np.diff(values[:, 0]) <= 0):
        raise NoiseError(f"{path}: frequencies must rise and densities be finite and positive")
    return names, values


def _field(lines, key):
    for line in lines:
        if line.startswith(key + ":"):
            return line.split(":", 1)[1]
    raise ValueError(key)


def amplifier_spectra(names, values, amplifier, pair=("xmp1", "xmp2"), members=None):
    """Output noise power densities (V^2/Hz) of one amplifier's own devices, by kind.

    amplifier is the instance path of the OTA, such as xint1.xota. Returns the frequency and a
    dict with white, flicker and leakage spectra of all its devices and the white spectrum of
    its input pair alone. For a flat extraction, amplifier is the cell's instance (xint1) and
    members names the amplifier's devices in it, as extracted_amplifier gives them.
    """
    prefix = f"onoise_n.{amplifier}."
    if members is not None:
        names = [name if name.startswith(prefix) and name[len(prefix):].split(".")[0] in members
                 else "" for name in names]
    frequency = values[:, 0]
    spectra = {kind: np.zeros_like(frequency) for kind in ("white", "flicker", "leakage", "pair_white")}
    groups = {}
    sources = sorted(WHITE_SOURCES + FLICKER_SOURCES + LEAKAGE_SOURCES, key=len, reverse=True)
    own = [name for name in names if name.startswith(prefix)]
    found = 0
    for column, name in enumerate(names):
        if not name.startswith(prefix):
            continue
        source = next((source for source in sources if name.endswith("_" + source)), None)
        if source is None:
            # a device's own total, whose sources follow it
            if any(other.startswith(name + "_") for other in own):
                continue
            raise NoiseError(f"unknown noise source in {name}")
        device = name[len(prefix):-len(source) - 1]
        power = values[:, column] ** 2
        if source in WHITE_SOURCES:
            spectra["white"] += power
            instance = device.split(".")[0]
            if instance in pair:
                spectra["pair_white"] += power
            if members is None:
                group = device_group(instance)
                groups[group] = groups.get(group, 0) + power
        elif source in FLICKER_SOURCES:
            spectra["flicker"] += power
        else:
            spectra["leakage"] += power
        found += 1
    if not found:
        raise NoiseError(f"the spectrum holds no device contributions under {amplifier}")
    if not np.any(spectra["pair_white"] > 0):
        raise NoiseError(f"the input pair {', '.join(pair)} of {amplifier} makes no white noise")
    if members is None:
        spectra["groups"] = groups
    return frequency, spectra


def extracted_amplifier(netlist, cell, amplifier="xota", gates=("gatep", "gaten")):
    """Devices of one amplifier in a flat extraction of cell, found by the nets they touch.

    Magic names the amplifier's inner nets after its instance (xota_tail), so a device with a
    terminal on such a net belongs to it, and its input pair has the cell's gate ports as gates.
    Returns two sets of lower-case device names: the amplifier's devices and its input pair.
    """
    lines, inside = [], False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].startswith("+") and lines:
            lines[-1] += words[1:]
        elif inside:
            lines.append(words)
    if not lines:
        raise NoiseError(f"the netlist holds no subcircuit {cell}")
    members, pair = set(), set()
    inner = amplifier + "_"
    for words in lines:
        if words[0][0].lower() != "x" or len(words) < 6:
            continue
        terminals = [word.lower() for word in words[1:5]]
        if any(terminal.startswith(inner) for terminal in terminals):
            members.add(words[0].lower())
            if terminals[1] in gates:
                pair.add(words[0].lower())
    if not members or not pair:
        raise NoiseError(f"no devices of {amplifier}, or no input pair, in the extraction of {cell}")
    return members, pair


def shaping(frequency, weight, sample_rate=SAMPLE_RATE):
    """|1 - z^-1|^2 / weight^2 on the unit circle, the path of int2's noise to the input."""
    return (2 * np.sin(np.pi * frequency / sample_rate)) ** 2 / weight ** 2


def shaping_gain(oversampling, weight):
    """In-band share of white noise shaped by (1 - z^-1) and referred back through weight."""
    edge = math.pi / oversampling
    # (1/pi) * integral of 4 sin^2(w/2) dw over 0..edge
    return (edge - math.sin(edge)) * 2 / math.pi / weight ** 2


def in_band(frequency, power, weight=None, lower=FLICKER_FROM, upper=BANDWIDTH):
    """Integral of a power density over the signal band, optionally shaped by int2's path."""
    if not lower < upper:
        raise NoiseError("the band must start below its upper edge")
    kept = (frequency >= lower) & (frequency <= upper)
    if np.count_nonzero(kept) < 3:
        raise NoiseError(f"the spectrum needs three points from {lower:g} Hz to {upper:g} Hz")
    density = power[kept] if weight is None else power[kept] * shaping(frequency[kept], weight)
    return np.trapezoid(density, frequency[kept])


def charge_referral(sampling, feedback, parasitic, others=0.0):
    """Input-referred noise per volt of output noise, for an integrator in its integrating phase.

    The OTA noise at the summing node is the output noise times the feedback factor. The
    charge that it leaves on every capacitor at the node, divided by the sampling
    capacitor, is the input-referred error of that cycle.
    """
    total = sampling + others + parasitic
    return feedback / (feedback + total) * total / sampling


def white_shares(frequency, spectra):
    """Each device group's share of the amplifier's integrated white noise, in percent.

    Only a schematic amplifier has named devices, so a flat extraction has no groups.
    """
    if "groups" not in spectra:
        raise NoiseError("the amplifier's devices carry no names, so it has no device groups")
    total = np.trapezoid(spectra["white"], frequency)
    if not total > 0:
        raise NoiseError("the amplifier makes no white noise")
    return {group: 100 * np.trapezoid(power, frequency) / total
            for group, power in sorted(spectra["groups"].items())}


def noise_factor(frequency, spectra):
    """White noise of all the amplifier's devices over that of its input pair alone."""
    return np.trapezoid(spectra["white"], frequency) / np.trapezoid(spectra["pair_white"], frequency)


def input_noise(first, second, temperature_c, sample_rate=SAMPLE_RATE, bandwidth=BANDWIDTH):
    """Components and total of the in-band input-referred noise, in V^2.

    first and second are (frequency, spectra) of int1's and int2's amplifiers, at their
    differential outputs in the integrating phase. White noise folds evenly up to half the
    clock rate, so only its in-band share counts, while flicker noise already lies in band.
    int2's noise reaches the input through (1 - z^-1) / g1. Switch noise is the kT/C terms.
    """
    oversampling = sample_rate / (2 * bandwidth)
    kt = BOLTZMANN * (temperature_c + 273.15)
    refer1 = charge_referral(CS1, CF1, CP1) ** 2
    refer2 = charge_referral(CS2, CF2, CP2, CDAC2) ** 2
    frequency1, spectra1 = first
    frequency2, spectra2 = second

    terms = {
        "int1_ktc": 4 * kt / (CS1 * oversampling),
        "int1_white": np.trapezoid(spectra1["white"], frequency1) * refer1 / oversampling,
        "int1_flicker": in_band(frequency1, spectra1["flicker"], upper=bandwidth) * refer1,
        "int2_ktc": 4 * kt * (CS2 + CDAC2) / CS2 ** 2 * shaping_gain(oversampling, G1),
        "int2_white": np.trapezoid(spectra2["white"], frequency2) * refer2 * shaping_gain(oversampling, G1),
        "int2_flicker": in_band(frequency2, spectra2["flicker"], G1, upper=bandwidth) * refer2,
    }
    terms["total"] = sum(terms.values())
    return terms
