"""Writes doc/img/training.png from the training trace and doc/img/bathtub.png from the bathtub that the model
bench leaves in its run folder."""
import argparse
import csv
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = Path(__file__).resolve().parent


COLUMNS = ("word", "alpha", "tap", "error_sign")


def read_trace(path):
    """The columns that the plot draws; the CDR's phase columns, blank on words sent before the front end samples at
    a phase, are left to the lock plot."""
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows or any(name not in rows[0] for name in COLUMNS):
        raise SystemExit(f"{path} holds no trace with the columns {', '.join(COLUMNS)}")
    try:
        return {name: np.array([float(row[name]) for row in rows]) for name in COLUMNS}
    except ValueError:
        raise SystemExit(f"{path} has a word with a column that is not a number") from None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default="build/signoff/gompae/spec/model/tt")
    parser.add_argument("--source", required=True, help="the run that wrote the folder, printed under each plot")
    args = parser.parse_args()
    folder = Path(args.folder)

    trace = read_trace(folder / "training_trace.csv")
    words = trace["word"]
    figure, axes = plt.subplots(3, 1, figsize=(7, 5), sharex=True, dpi=90)
    axes[0].step(words, trace["alpha"], where="post", color="tab:blue")
    axes[0].set_ylabel("alpha code")
    axes[1].step(words, trace["tap"], where="post", color="tab:red")
    axes[1].set_ylabel("DFE tap (LSB)")
    axes[2].plot(words, trace["error_sign"], color="grey", linewidth=0.6)
    axes[2].set_ylabel("mean sign of e(n)")
    axes[2].set_xlabel("word from reset release")
    axes[0].set_title("model bench, tt: sign-sign loops, then the margin scan", fontsize=10)
    figure.tight_layout()
    figure.text(0.01, 0.005, f"source: {args.source}", fontsize=7, color="0.35")
    figure.savefig(HERE / "training.png")

    tub = json.loads((folder / "bathtub.json").read_text())
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=90)
    axis.plot(tub["ui"], np.maximum(tub["log10_ber"], -40), color="tab:blue")
    axis.axhline(-12, color="grey", linewidth=0.6, linestyle="--")
    axis.set_ylim(-40, 0)
    axis.set_xlabel("sampling time from the phase the CDR holds (UI)")
    axis.set_ylabel("log10 error-rate estimate")
    axis.set_title(f"14 dB cable, {tub['corner']}, alpha {tub['alpha']}, tap {tub['tap']} (model, clipped at -40)")
    figure.tight_layout()
    figure.text(0.01, 0.005, f"source: {args.source}", fontsize=7, color="0.35")
    figure.savefig(HERE / "bathtub.png")


if __name__ == "__main__":
    main()
