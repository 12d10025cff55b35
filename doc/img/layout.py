"""Writes a picture of a layout: by default doc/img/rx_th_layout.png from the GDS that layout/rx_th.py builds.

    python3 doc/img/layout.py [GDS [PNG]]

KLayout draws it with the kit's layer colours; this script runs KLayout on itself.
"""
import os
import subprocess
import sys
from pathlib import Path

if "gds" in globals():                 # run by KLayout
    import pya
    view = pya.LayoutView()
    view.load_layout(globals()["gds"], 0)
    view.load_layer_props(globals()["lyp"])
    view.max_hier()
    view.zoom_fit()
    view.save_image(globals()["png"], 1100, 720)
    raise SystemExit(0)

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent

if __name__ == "__main__":
    gds = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/gds/rx_th.gds").resolve()
    if not gds.is_file():
        raise SystemExit(f"no layout at {gds}: run make layout first")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"
    png = Path(sys.argv[2] if len(sys.argv) > 2 else HERE / "rx_th_layout.png").resolve()
    subprocess.run(["klayout", "-zz", "-rd", f"gds={gds}", "-rd", f"png={png}",
                    "-rd", f"lyp={kit / 'tech/sg13g2.lyp'}", "-r", str(Path(__file__).resolve())], check=True)
    if not png.is_file() or png.stat().st_size == 0:
        raise SystemExit(f"KLayout wrote no picture at {png}")
    print(f"wrote {png}")
