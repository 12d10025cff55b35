#!/usr/bin/env python3
import argparse
import os
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from model import channel, search  # noqa: E402
from model.link import Params  # noqa: E402

MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"
TYPICAL = [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
           ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt")]
CLASSES = {(1, 1): ("one after one", "tab:blue"), (1, 0): ("one after zero", "tab:cyan"),
           (0, 0): ("zero after zero", "tab:red"), (0, 1): ("zero after one", "tab:orange")}


def typical_header(folder):
    """Kit models at tt, 27 C and vdd 1.2 V, with a .spiceinit that loads the OSDI devices on one thread."""
    pdk = Path(os.environ["PDK_ROOT"])
    lines = [f".lib {pdk / MODELS / name} {section}" for name, section in TYPICAL]
    lines += [f".include {pdk / MODELS / 'sg13g2_bondpad.lib'}", ".temp 27", ".param vdd=1.2"]
    header = folder / "tt.spice"
    header.write_text("\n".join(lines) + "\n")
    init = ["set num_threads=1", "set ng_nomodcheck"]
    init += [f"osdi {pdk / OSDI / name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    return header


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", type=Path, help="kit model header; the tt corner of PDK_ROOT when left out")
    parser.add_argument("--out", type=Path, default=Path(__file__).with_suffix(".png"))
    parser.add_argument("--source", required=True, help="the commit whose netlists and model made the plot, printed under it")
    arguments = parser.parse_args()

    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        header = arguments.header
        if header is None:
            header = typical_header(folder)
            os.environ["SPICE_USERINIT_DIR"] = str(folder)
        netlists = [ROOT / "benches/tx.sp", ROOT / "benches/channel_10m.sp", ROOT / "circuits/rx_pad.sp"]
        f, h = channel.frequency_response(header, netlists, folder / "ac")

    params = Params()
    pulse = channel.pulse_response(f, h, params.ui, params.edge, 32)
    survey = search.Survey(pulse, params)
    phase, alpha_code, tap, opening = search.choose(pulse, params, survey=survey)
    centre = phase + params.aperture

    # EYE AGAINST PHASE
    offsets = np.linspace(-0.5, 0.5, 65)
    bits = survey.bits[survey.keep]
    previous = survey.bits[np.arange(len(survey.bits))[survey.keep] - 1]
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for (current, before), (label, colour) in CLASSES.items():
        chosen = (bits == current) & (previous == before)
        low, high = [], []
        for offset in offsets:
            y = 1e3 * survey.y(centre + offset * params.ui, alpha_code)[chosen]
            low.append(y.min())
            high.append(y.max())
        axes.fill_between(offsets, low, high, color=colour, alpha=0.45, label=label, linewidth=0)

    for level in (tap, -tap) if tap else (0,):
        axes.axhline(1e3 * level * params.lsb, color="k", linewidth=0.8, linestyle="--")
    axes.axvline(0, color="k", linewidth=0.8)
    axes.set_xlabel("sampling instant from the chosen one (UI)")
    axes.set_ylabel("y(n), differential (mV)")
    axes.set_title(f"Model eye at the equaliser output, tt, alpha code {alpha_code}, tap {tap}, "
                   f"opening {1e3 * opening:.0f} mV", fontsize=9)
    axes.legend(fontsize=7, loc="lower left", ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.text(0.01, 0.005, f"source: {arguments.source}", fontsize=7, color="0.35")
    figure.savefig(arguments.out)


if __name__ == "__main__":
    main()
