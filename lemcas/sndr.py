"""In-band SNDR of a coherently sampled tone."""

import sys

import numpy as np

SAMPLE_RATE = 16e6
TONE = 187.5e3
BANDWIDTH = 500e3


class MeasurementError(ValueError):
    pass


def periodic_hann(length):
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(length) / length)


def tone_bin(length, sample_rate=SAMPLE_RATE, tone=TONE):
    """FFT bin of the tone, which must fall exactly on a bin."""
    place = tone * length / sample_rate
    bin_ = int(round(place))
    if abs(place - bin_) > 1e-9:
        raise MeasurementError(f"the tone at {tone:g} Hz is not coherent with {length} samples at {sample_rate:g} Hz")
    return bin_


def spectrum_weights(length, sample_rate=SAMPLE_RATE, tone=TONE, bandwidth=BANDWIDTH):
    """Weights of each rfft bin in the signal and in the in-band noise."""
    signal_bin = tone_bin(length, sample_rate, tone)
    edge = bandwidth * length / sample_rate
    if signal_bin < 3 or signal_bin + 2 > edge:
        raise MeasurementError(f"the tone bin {signal_bin} leaves no noise bins in a band of {edge:g} bins")

    signal = np.zeros(length // 2 + 1)
    signal[signal_bin - 1:signal_bin + 2] = 1.0

    # Count the bin on the band edge as half in band
    noise = np.zeros(length // 2 + 1)
    last = int(np.floor(edge))
    noise[2:last + 1] = 1.0
    if abs(edge - last) < 1e-9:
        noise[last] = 0.5
    noise[signal > 0] = 0.0
    return signal, noise


def sndr_db(record, sample_rate=SAMPLE_RATE, tone=TONE, bandwidth=BANDWIDTH, window=None):
    """SNDR in dB of one record, periodic Hann window unless another is given.

    The main lobe of the tone takes three bins and DC takes the first two, so
    the noise is summed over the remaining bins up to the band edge. Harmonics
    in band count as noise.
    """
    values = np.asarray(record, dtype=float)
    if values.ndim != 1 or values.size < 16:
        raise MeasurementError(f"a record needs at least 16 samples in one dimension, not shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("the record holds a value that is not finite")

    if window is None:
        window = periodic_hann(values.size)
    window = np.asarray(window, dtype=float)
    if window.shape != values.shape:
        raise MeasurementError("the window and the record differ in length")

    signal_weights, noise_weights = spectrum_weights(values.size, sample_rate, tone, bandwidth)
    power = np.abs(np.fft.rfft(values * window)) ** 2
    signal = float(power @ signal_weights)
    noise = float(power @ noise_weights)
    if signal <= 0:
        raise MeasurementError("the record holds no tone")
    if noise <= 0:
        return float("inf")
    return 10 * np.log10(signal / noise)


def band_powers(record, sample_rate=SAMPLE_RATE, tone=TONE, bandwidth=BANDWIDTH):
    """Signal and in-band noise power of one record under the periodic Hann window."""
    values = np.asarray(record, dtype=float)
    if values.ndim != 1 or values.size < 16:
        raise MeasurementError(f"a record needs at least 16 samples in one dimension, not shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("the record holds a value that is not finite")
    signal_weights, noise_weights = spectrum_weights(values.size, sample_rate, tone, bandwidth)
    power = np.abs(np.fft.rfft(values * periodic_hann(values.size))) ** 2
    return float(power @ signal_weights), float(power @ noise_weights)


def record_sndr_db(output, startup=32):
    """SNDR of one modulator record, its first startup samples dropped."""
    values = np.asarray(output, dtype=float)
    if values.ndim != 1 or values.size <= startup:
        raise MeasurementError(f"a record of shape {values.shape} holds nothing after {startup} start-up samples")
    return sndr_db(values[startup:])


def pooled_sndr_db(outputs, startup=32):
    """SNDR of several records of equal length, signal and in-band noise powers summed over them.

    Each record keeps its own window, so pooling K records averages the noise over K times the
    in-band bins of one, and the reading scatters less (doc/estimator.md).
    """
    if len(outputs) == 0:
        raise MeasurementError("no records to pool")
    lengths = {np.asarray(output).size for output in outputs}
    if len(lengths) != 1:
        raise MeasurementError(f"the records differ in length: {sorted(lengths)}")
    signal = noise = 0.0
    for output in outputs:
        values = np.asarray(output, dtype=float)
        if values.ndim != 1 or values.size <= startup:
            raise MeasurementError(f"a record of shape {values.shape} holds nothing after {startup} start-up samples")
        part_signal, part_noise = band_powers(values[startup:])
        signal += part_signal
        noise += part_noise
    if signal <= 0:
        raise MeasurementError("the records hold no tone")
    if noise <= 0:
        return float("inf")
    return 10 * np.log10(signal / noise)


def read_record(path):
    """Numbers of a text file, whitespace separated."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    try:
        values = np.array([float(word) for word in text.split()])
    except ValueError as error:
        raise MeasurementError(f"{path} is not a list of numbers ({error})") from None
    if values.size == 0:
        raise MeasurementError(f"{path} is empty")
    return values


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1:
        print("usage: python3 -m lemcas.sndr RECORD.txt", file=sys.stderr)
        return 2
    try:
        value = sndr_db(read_record(arguments[0]))
    except MeasurementError as error:
        print(f"sndr: {error}", file=sys.stderr)
        return 1
    if not np.isfinite(value):
        print("sndr: the record holds no noise in band", file=sys.stderr)
        return 1
    print(f"sndr_db = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
