"""Writes doc/img/eye_lane.png from the eye samples that benches/lane.py leaves in its run folder."""
import argparse
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = Path(__file__).resolve().parent


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("samples", nargs="?", default="build/lane-tt/spec/lane/tt/eye.json")
    parser.add_argument("--out", default=str(HERE / "eye_lane.png"))
    parser.add_argument("--source", required=True, help="the run that wrote the samples, printed under the plot")
    args = parser.parse_args()
    eye = json.loads(Path(args.samples).read_text())
    bits, previous = np.array(eye["bits"]), np.array(eye["previous"])

    figure, axes = plt.subplots(1, 2, figsize=(7, 3.4), sharey=True, dpi=90)
    for axis, source in zip(axes, ("transistors", "model")):
        y = 1e3 * np.array(eye[source])
        for before, marker in ((0, "v"), (1, "^")):
            for now, colour in ((0, "tab:blue"), (1, "tab:red")):
                pick = (previous == before) & (bits == now)
                axis.plot(np.flatnonzero(pick), y[pick], marker, color=colour, markersize=3, linestyle="none",
                          label=f"bit {now} after {before}")
        axis.axhline(0, color="grey", linewidth=0.6)
        axis.set_title(f"{source}, {eye['corner']}, alpha code {eye['alpha']}")
        axis.set_xlabel("bit")
    axes[0].set_ylabel("shared node at the comparator edge (mV)")
    axes[1].legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.text(0.01, 0.005, f"source: {args.source}", fontsize=7, color="0.35")
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
