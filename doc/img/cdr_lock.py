"""Writes doc/img/cdr_lock.png from the training trace that the model bench leaves in its run folder: the sampling
phase that the CDR holds on the model, the phase code and the equaliser codes from reset to lock."""
import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = Path(__file__).resolve().parent
CENTRE = 0.5  # UI from the phase grid's first point to the model's chosen sample time
COLUMNS = ("word", "alpha", "tap", "pi", "theta", "locked")


def read_trace(path):
    """The trace's columns as arrays; theta is in UI from the model's chosen sample time. The words sent before the
    front end first samples at a phase (the reset's) carry no phase and are left out; a trace without the CDR's
    columns, or with a word without a phase after the first, is refused."""
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows or any(name not in rows[0] for name in COLUMNS):
        raise SystemExit(f"{path} holds no trace with the columns {', '.join(COLUMNS)}")
    first = next((index for index, row in enumerate(rows) if row["theta"] != ""), len(rows))
    rows = rows[first:]
    if not rows:
        raise SystemExit(f"{path} has no word with a phase")
    try:
        columns = {name: np.array([float(row[name]) for row in rows]) for name in COLUMNS}
    except ValueError:
        raise SystemExit(f"{path} has a word without a phase") from None
    columns["theta"] = columns["theta"] - CENTRE
    return columns


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default="build/signoff/gompae/spec/model/tt")
    parser.add_argument("--source", required=True, help="the run that wrote the folder, printed under the plot")
    args = parser.parse_args()
    trace = read_trace(Path(args.folder) / "training_trace.csv")
    words = trace["word"]

    figure, axes = plt.subplots(3, 1, figsize=(7, 5.2), sharex=True, dpi=90, gridspec_kw={"height_ratios": [2, 1, 1]})
    axes[0].plot(words, trace["theta"], color="tab:blue", linewidth=0.8)
    axes[0].axhline(0, color="grey", linewidth=0.6, linestyle="--")
    axes[0].set_ylabel("phase from the\nmodel's centre (UI)")
    axes[1].plot(words, trace["pi"], color="tab:purple", linewidth=0.6)
    axes[1].set_ylabel("PI code")
    axes[2].step(words, trace["alpha"], where="post", color="tab:green", label="alpha code")
    axes[2].step(words, trace["tap"], where="post", color="tab:red", label="DFE tap")
    axes[2].legend(fontsize=7, loc="upper right")
    axes[2].set_xlabel("word from reset release")
    locked = words[trace["locked"] > 0]
    if len(locked):
        for axis in axes:
            axis.axvline(locked[0], color="black", linewidth=0.6, linestyle=":")
    axes[0].set_title("model bench, tt, 14 dB cable: the CDR from its starting phase to lock (dotted)", fontsize=10)
    figure.tight_layout()
    figure.text(0.01, 0.005, f"source: {args.source}", fontsize=7, color="0.35")
    figure.savefig(HERE / "cdr_lock.png")


if __name__ == "__main__":
    main()
