#!/usr/bin/env python3
"""LEMCAS noise estimate from the noise deck's spectra."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lemcas.noise import NoiseError, amplifier_spectra, input_noise, noise_factor, read_raw  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    temperature = os.environ.get("SIGNOFF_TEMP")
    if not folder or temperature is None:
        sys.exit("noise_post: SIGNOFF_DIR and SIGNOFF_TEMP must be set")
    try:
        print("noise_post: reading the int1 and int2 spectra", file=sys.stderr)
        first = amplifier_spectra(*read_raw(Path(folder, "noise_int1.raw")), "xint1.xota")
        second = amplifier_spectra(*read_raw(Path(folder, "noise_int2.raw")), "xint2.xota")
        terms = input_noise(first, second, float(temperature))
    except (NoiseError, ValueError) as error:
        sys.exit(f"noise_post: {error}")

    # each contribution in uVrms, then the total
    for name, value in terms.items():
        if not value >= 0:
            sys.exit(f"noise_post: the {name} term is {value}")
        label = "inband_uvrms" if name == "total" else f"{name}_uvrms"
        print(f"{label} = {value ** 0.5 * 1e6:.4f}")

    # white-noise factor of each amplifier
    for label, (frequency, spectra) in (("int1", first), ("int2", second)):
        print(f"{label}_noise_factor = {noise_factor(frequency, spectra):.4f}")


if __name__ == "__main__":
    main()
