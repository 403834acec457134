"""In-band input-referred noise of the first two integrators."""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
SAMPLE_RATE = 16e6
BANDWIDTH = 500e3
FLICKER_FROM = 1e3

# capacitors and weights of the coefficient table
CS1 = 1.6e-12
CF1 = 6.4e-12
CS2 = 0.8e-12
CDAC2 = 0.4e-12
CF2 = 0.8e-12
G1 = 0.25

# summing-node parasitics, mostly the OTA input pair's gate, an estimate until extraction
CP1 = 0.25e-12
CP2 = 0.25e-12


class NoiseError(ValueError):
    pass


def read_spectrum(path):
    """Frequency and output noise density (V/sqrt(Hz)) from a two-column ngspice wrdata file."""
    try:
        rows = [line.split() for line in open(path).read().splitlines() if line.strip()]
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror}") from None
    if rows and not _numbers(rows[0]):
        rows = rows[1:]
    if len(rows) < 10:
        raise NoiseError(f"{path} holds {len(rows)} rows of noise data, too few for a spectrum")
    for number, row in enumerate(rows, 1):
        if len(row) < 2 or not _numbers(row[:2]):
            raise NoiseError(f"{path}: row {number} is not two numbers: {' '.join(row)[:60]}")
    data = np.array([[float(row[0]), float(row[1])] for row in rows])
    frequency, density = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data)) or np.any(density < 0) or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path}: frequencies must rise and densities be finite and positive")
    return frequency, density


def _numbers(words):
    try:
        [float(word) for word in words]
    except ValueError:
        return False
    return True


def split_flicker(frequency, density, lower=FLICKER_FROM, upper=100e3):
    """White floor and flicker coefficient K of S(f) = W + K / f, fitted from lower to upper."""
    low = (frequency >= lower) & (frequency <= upper)
    if np.count_nonzero(low) < 3:
        raise NoiseError(f"the spectrum needs three points from {lower:g} Hz to {upper:g} Hz to separate flicker noise")
    power = density[low] ** 2
    design = np.column_stack([np.ones(np.count_nonzero(low)), 1 / frequency[low]])
    (white, flicker), *_ = np.linalg.lstsq(design, power, rcond=None)
    return max(white, 0.0), max(flicker, 0.0)


def shaping_gain(oversampling, weight):
    """In-band share of white noise shaped by (1 - z^-1) and referred back through weight."""
    edge = math.pi / oversampling
    # (1/pi) * integral of 4 sin^2(w/2) dw over 0..edge
    return (edge - math.sin(edge)) * 2 / math.pi / weight ** 2


def integrator_terms(frequency, density, oversampling, flicker_from=FLICKER_FROM, bandwidth=BANDWIDTH):
    """White output variance and in-band flicker variance at the output.

    Both start at flicker_from. Below it the bench's spectrum rises faster than 1/f, and
    that part lies outside the signal band.
    """
    if bandwidth <= flicker_from:
        raise NoiseError("the flicker band must start below the signal band")
    _, flicker = split_flicker(frequency, density, flicker_from)
    kept = frequency >= flicker_from
    white_density = np.clip(density[kept] ** 2 - flicker / frequency[kept], 0, None)
    white = np.trapezoid(white_density, frequency[kept])
    return white, flicker * math.log(bandwidth / flicker_from)


def charge_referral(sampling, feedback, parasitic, others=0.0):
    """Input-referred noise per volt of output noise, for an integrator in its integrating phase.

    The OTA noise at the summing node is the output noise times the feedback factor. The
    charge that it leaves on every capacitor at the node, divided by the sampling
    capacitor, is the input-referred error of that cycle.
    """
    total = sampling + others + parasitic
    return feedback / (feedback + total) * total / sampling


def input_noise(first, second, temperature_c, sample_rate=SAMPLE_RATE, bandwidth=BANDWIDTH):
    """Components and total of the in-band input-referred noise, in V^2.

    first and second are (frequency, density) at the differential outputs of int1 and int2
    in their integrating phase. White noise folds evenly up to half the clock rate, so only
    its in-band share counts. Flicker noise already lies in band and is taken whole.
    """
    oversampling = sample_rate / (2 * bandwidth)
    kt = BOLTZMANN * (temperature_c + 273.15)
    shaped = shaping_gain(oversampling, G1)

    white1, flicker1 = integrator_terms(*first, oversampling)
    white2, flicker2 = integrator_terms(*second, oversampling)
    refer1 = charge_referral(CS1, CF1, CP1) ** 2
    refer2 = charge_referral(CS2, CF2, CP2, CDAC2) ** 2
    terms = {
        "int1_ktc": 4 * kt / (CS1 * oversampling),
        "int1_white": white1 * refer1 / oversampling,
        "int1_flicker": flicker1 * refer1,
        "int2_ktc": 4 * kt * (CS2 + CDAC2) / CS2 ** 2 * shaped,
        # int2 flicker is shaped too, and is bounded here by the band average of the shaping
        "int2_ota": (white2 * shaped + flicker2 * shaped * oversampling) * refer2,
    }
    terms["total"] = sum(terms.values())
    return terms
