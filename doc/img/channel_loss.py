"""Generates channel_loss.png, the differential insertion loss of benches/channel_10m.sp from an ngspice AC run."""

import argparse
import os
import subprocess
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = Path(__file__).resolve().parent
CHANNEL = HERE.parents[1] / "benches" / "channel_10m.sp"
MARK = 600e6

DECK = f"""channel insertion loss sweep
.include {CHANNEL}
Vemfp emfp 0 dc 0 ac 0.5
Vemfn emfn 0 dc 0 ac 0.5 180
Rsrcp emfp inp 50
Rsrcn emfn inn 50
Xchannel inp inn outp outn twinax10m
Rloadp outp 0 50
Rloadn outn 0 50
.control
ac dec 100 10meg 3g
wrdata loss.txt v(outp)-v(outn)
.endc
.end
"""


def sweep():
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        (folder / "loss.sp").write_text(DECK)
        subprocess.run(
            ["ngspice", "-b", "loss.sp"],
            cwd=folder,
            env={**os.environ, "SPICE_USERINIT_DIR": str(folder)},
            check=True,
            capture_output=True,
        )
        data = np.loadtxt(folder / "loss.txt", ndmin=2)
    if data.shape[1] != 3 or len(data) < 100:
        raise RuntimeError("ngspice wrote no usable sweep")
    return data[:, 0], -20 * np.log10(2 * np.hypot(data[:, 1], data[:, 2]))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--source", required=True, help="the commit whose channel netlist made the plot, printed under it")
    args = parser.parse_args()
    freq, loss = sweep()
    at_mark = np.interp(MARK, freq, loss)

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.semilogx(freq / 1e9, loss, color="tab:blue")
    axes.axvline(MARK / 1e9, color="tab:red", linestyle="--", linewidth=1)
    axes.plot(MARK / 1e9, at_mark, "o", color="tab:red")
    axes.annotate(f"{at_mark:.2f} dB at 600 MHz", (MARK / 1e9, at_mark), xytext=(8, 6), textcoords="offset points")
    axes.set_xlim(freq[0] / 1e9, freq[-1] / 1e9)
    axes.invert_yaxis()
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Differential insertion loss (dB)")
    axes.set_title("10 m twinax model, 50 ohm terminations")
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.text(0.01, 0.005, f"source: {args.source}", fontsize=7, color="0.35")
    figure.savefig(HERE / "channel_loss.png")


if __name__ == "__main__":
    main()
