"""Generates pi_linearity.png, rx_pi's DNL and INL over the 64 codes at each corner, from the pi bench's curves."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1] / "benches"))

import pi  # noqa: E402

CORNERS = ("tt", "slow", "fast")


def read_curve(path):
    """Phase in s of each code, from a pi_curve.csv that the pi bench wrote."""
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if [int(row["code"]) for row in rows] != list(range(pi.CODES)):
        raise SystemExit(f"{path} does not hold codes 0 to {pi.CODES - 1} in order")
    return np.array([float(row["phase_ps"]) for row in rows]) * 1e-12


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default="build/signoff/gompae/spec/pi", help="the pi bench's corner folders")
    parser.add_argument("--source", required=True, help="the run that wrote the folders, printed under the plot")
    args = parser.parse_args()

    figure, axes = plt.subplots(2, 1, figsize=(7, 4.6), sharex=True, dpi=90)
    for corner, colour in zip(CORNERS, ("tab:blue", "tab:red", "tab:green")):
        _, dnl, inl = pi.linearity(read_curve(Path(args.folder) / corner / "pi_curve.csv"))
        axes[0].step(np.arange(pi.CODES), dnl, where="post", color=colour, linewidth=0.9, label=corner)
        axes[1].plot(np.arange(pi.CODES), inl, color=colour, linewidth=0.9, marker=".", markersize=3, label=corner)
    for axis, limit, name in ((axes[0], 0.5, "DNL (steps)"), (axes[1], 3, "INL (steps)")):
        axis.axhline(limit, color="grey", linewidth=0.6, linestyle="--")
        axis.axhline(-limit, color="grey", linewidth=0.6, linestyle="--")
        axis.set_ylabel(name)
    axes[1].set_ylim(-1, 1)
    axes[1].text(1, 0.8, "limit +-3 steps", fontsize=7, color="0.35")
    for edge in (16, 32, 48):
        for axis in axes:
            axis.axvline(edge, color="0.85", linewidth=0.6)
    axes[0].legend(fontsize=7, ncol=3, loc="lower right")
    axes[1].set_xlabel("code (16 a quadrant, 13.02 ps a step)")
    axes[0].set_title("rx_pi, rising edge of ck against the 0 degree input, pi bench", fontsize=10)
    figure.tight_layout()
    figure.text(0.01, 0.005, f"source: {args.source}", fontsize=7, color="0.35")
    figure.savefig(HERE / "pi_linearity.png")


if __name__ == "__main__":
    main()
