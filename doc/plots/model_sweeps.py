"""SNDR against level and calibration codes of the model sweeps."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
LEVEL = re.compile(r"sweep:\s+(-?[0-9.]+) dBFS reads\s+(-?[0-9.]+) dB")
SEED = re.compile(r"sweep: seed (\d+) searches to code (\d+), sine best (\d+), gain (-?[0-9.]+) dB")


def read_sweep(path):
    """Levels with their readings, and seeds with their codes, from one sweep's output."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        sys.exit(f"model_sweeps plot: cannot read {path}: {error.strerror}")
    levels = [(float(a), float(b)) for a, b in LEVEL.findall(text)]
    seeds = [(int(a), int(b), int(c), float(d)) for a, b, c, d in SEED.findall(text)]
    if not levels or not seeds:
        sys.exit(f"model_sweeps plot: {path} holds no level sweep or no seeds")
    return levels, seeds


def main():
    parser = argparse.ArgumentParser(description="Plot the model sweeps")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold"])
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "model")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    parser.add_argument("--run", required=True, help="name of the run that made the sweeps, printed on each plot")
    options = parser.parse_args()
    sweeps = {corner: read_sweep(options.folder / f"sweep_{corner}.txt") for corner in options.corners}

    # SNDR against input level
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner, (levels, _) in sweeps.items():
        axes.plot([level for level, _ in levels], [reading for _, reading in levels], marker="o", markersize=3, label=corner)
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("in-band SNDR (dB)")
    axes.set_title(f"Model after calibration, {options.run}", fontsize=8)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(options.out / "model_sndr_level.png")
    print(f"model_sweeps plot: wrote {options.out / 'model_sndr_level.png'}")

    # codes of the search against the sine-driven best
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for offset, (corner, (_, seeds)) in enumerate(sweeps.items()):
        numbers = [seed + 0.15 * offset for seed, *_ in seeds]
        axes.plot(numbers, [code for _, code, _, _ in seeds], "o", markersize=4, label=f"{corner} search")
        axes.plot(numbers, [best for _, _, best, _ in seeds], "x", markersize=4, label=f"{corner} sine best")
    axes.set_xlabel("noise seed")
    axes.set_ylabel("code")
    axes.set_title(f"Calibration case, {options.run}", fontsize=8)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(options.out / "model_cal_codes.png")
    print(f"model_sweeps plot: wrote {options.out / 'model_cal_codes.png'}")


if __name__ == "__main__":
    main()
