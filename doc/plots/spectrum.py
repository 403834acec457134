"""Output spectrum of the transistor modulator records."""

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import modulator_post  # noqa: E402
from lemcas import sndr  # noqa: E402


def spectrum_db(record):
    """Hann spectrum of the measured cycles in dB of full scale, a full-scale sine at 0 dB."""
    measured = np.asarray(record)[modulator_post.STARTUP_CYCLES:]
    window = sndr.periodic_hann(measured.size)
    power = np.abs(np.fft.rfft(measured * window)) ** 2
    full_scale = (measured.size * np.mean(window) / 2) ** 2
    return 10 * np.log10(np.maximum(power / full_scale, 1e-20))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="modulator run folder holding record*/modulator.txt")
    parser.add_argument("run", help="name of the run, printed under the plot")
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()

    # Read every record of the run
    folders = sorted(arguments.folder.glob("record*/modulator.txt"))
    if not folders:
        sys.exit(f"spectrum: no record*/modulator.txt in {arguments.folder}")
    records = []
    for path in folders:
        print(f"reading {path}", flush=True)
        records.append(modulator_post.analyse_record(modulator_post.read_table(path))[1])
    pooled = sndr.pooled_sndr_db(records, modulator_post.STARTUP_CYCLES)

    # Draw each record's spectrum and the band edge
    measured = modulator_post.MEASURED_CYCLES
    frequency = np.arange(measured // 2 + 1) * sndr.SAMPLE_RATE / measured
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    for index, record in enumerate(records):
        axes.semilogx(frequency[1:] / 1e6, spectrum_db(record)[1:], linewidth=0.8, label=f"record {index}")
    axes.axvline(sndr.BANDWIDTH / 1e6, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBFS (Hann, 256 points)")
    axes.set_ylim(-140, 5)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower right")
    records_read = "one record" if len(records) == 1 else f"{len(records)} records pooled"
    axes.set_title(f"LEMCAS output on transistors, tt, in-band SNDR {pooled:.1f} dB, {records_read}", fontsize=9)
    figure.text(0.01, 0.01, arguments.run, fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(arguments.output)
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
