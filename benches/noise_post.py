#!/usr/bin/env python3
"""LEMCAS noise estimate from the noise deck's spectra."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lemcas.noise import (NoiseError, amplifier_spectra, extracted_amplifier, input_noise,  # noqa: E402
                          noise_factor, read_raw, white_shares)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    temperature = os.environ.get("SIGNOFF_TEMP")
    if not folder or temperature is None:
        sys.exit("noise_post: SIGNOFF_DIR and SIGNOFF_TEMP must be set")
    try:
        print("noise_post: reading the int1 and int2 spectra", file=sys.stderr)
        names, values = read_raw(Path(folder, "noise_int1.raw"))
        if any(name.startswith("onoise_n.xint1.xota.") for name in names):
            first = amplifier_spectra(names, values, "xint1.xota")
        else:
            # the drawn int1 is flat, so its amplifier is found in the extracted netlist
            print("noise_post: int1 is extracted, taking its amplifier from cells.spice", file=sys.stderr)
            netlist = Path(folder, "cells.spice").read_text()
            members, pair = extracted_amplifier(netlist, "lemcas_int1")
            first = amplifier_spectra(names, values, "xint1", pair=pair, members=members)
        second = amplifier_spectra(*read_raw(Path(folder, "noise_int2.raw")), "xint2.xota")
        terms = input_noise(first, second, float(temperature))
    except (NoiseError, ValueError, OSError) as error:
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

    # share of each device group where the amplifier is a schematic
    try:
        for label, (frequency, spectra) in (("int1", first), ("int2", second)):
            if "groups" not in spectra:
                print(f"noise_post: {label} is extracted, its device groups are read on the schematic",
                      file=sys.stderr)
                continue
            for group, share in white_shares(frequency, spectra).items():
                print(f"{label}_white_{group}_pct = {share:.2f}")
    except NoiseError as error:
        sys.exit(f"noise_post: {error}")


if __name__ == "__main__":
    main()
