"""Latch-up rule LU.b of IHP SG13G2, read on every part of each N+ Activ of a GDS.

    python3 layout/latchup.py [build/gds/rx_th.gds]

LU.b asks every part of an N+ Activ in the p-well to lie within 20 um of a pSD substrate tie in the
p-well. The kit's KLayout deck flags only an N+ Activ that no tie reaches at all, so a long device
whose far end lies beyond 20 um passes it; this reads the rule on each part.

Derivations as in the kit's deck: p-well = extent - NWell - PWell:block; N+ Activ = Activ - pSD -
nSD:block; tie = Activ and pSD in the p-well. The reach of the ties is their Minkowski sum with a
polygon inscribed in a circle of the radius, so a part is never counted nearer than it is (by at most
6 nm at 20 um). The worst distance is the least radius, bisected to 5 nm, at which no part of an N+
Activ is left outside the reach. Prints the worst distance and the centre of each part beyond 20 um;
exits 1 on a part beyond, and on a file that can't be read, a layout with no N+ Activ, or one with N+
Activ and no tie.
"""
import math
import sys
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parent.parent
LIMIT_UM = 20.0        # LU.b, IHP SG13G2 design rules, section 7.2 Latch-up
LAYERS = {"activ": (1, 0), "psd": (14, 0), "nsd_block": (7, 21), "nwell": (31, 0), "pwell_block": (46, 21)}
POINTS = 128           # sides of the inscribed polygon
RESOLUTION_UM = 0.005


class LatchupError(Exception):
    pass


def regions(path):
    """The top cell's flattened layers, in database units, and the database unit in um."""
    path = Path(path)
    if not path.is_file():
        raise LatchupError(f"no GDS at {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise LatchupError(f"{path} can't be read: {err}") from err
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LatchupError(f"{path} has {len(tops)} top cells, not one")
    top = tops[0]
    out = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        out[name] = kdb.Region()
        if index is not None:      # copied: a region on the layout's own layer would read it lazily
            out[name].insert(top.begin_shapes_rec(index))
    out["extent"] = kdb.Region(top.bbox())
    return out, layout.dbu


def disk(radius_dbu):
    """A polygon inscribed in a circle of the radius, centred on the origin."""
    pts = [kdb.Point(round(radius_dbu * math.cos(2 * math.pi * k / POINTS)),
                     round(radius_dbu * math.sin(2 * math.pi * k / POINTS))) for k in range(POINTS)]
    return kdb.Polygon(pts)


def beyond(nact, tie, radius_dbu):
    """The parts of nact farther than the radius from every tie."""
    reach = tie.minkowski_sum(disk(radius_dbu)) if radius_dbu > 0 else tie.dup()
    return (nact - reach.merged()).merged()


def check(path, limit_um=LIMIT_UM):
    """(worst distance in um, [centres (x, y) in um of the parts beyond the limit])."""
    r, dbu = regions(path)
    pwell = r["extent"] - r["pwell_block"] - r["nwell"]
    nact = (r["activ"] - r["psd"] - r["nsd_block"]) & pwell
    tie = (r["activ"] & r["psd"]) & pwell
    if nact.is_empty():
        raise LatchupError(f"{path}: no N+ Activ in the p-well, nothing to judge")
    if tie.is_empty():
        raise LatchupError(f"{path}: N+ Activ in the p-well and no substrate tie")
    limit = round(limit_um / dbu)
    far = beyond(nact, tie, limit)
    spots = [((p.bbox().center().x * dbu), (p.bbox().center().y * dbu)) for p in far.each()]
    lo, hi = 0, limit
    while not beyond(nact, tie, hi).is_empty():
        lo, hi = hi, 2 * hi
    step = max(1, round(RESOLUTION_UM / dbu))
    while hi - lo > step:
        mid = (lo + hi) // 2
        if beyond(nact, tie, mid).is_empty():
            hi = mid
        else:
            lo = mid
    return hi * dbu, sorted(spots)


def main(argv):
    path = argv[1] if len(argv) > 1 else ROOT / "build/gds/rx_th.gds"
    try:
        worst, spots = check(path)
    except LatchupError as err:
        print(f"LU.b: {err}", file=sys.stderr)
        return 1
    print(f"LU.b: worst distance from a part of an N+ Activ to a substrate tie {worst:.3f} um "
          f"(limit {LIMIT_UM:.1f} um)")
    for x, y in spots:
        print(f"LU.b: part beyond {LIMIT_UM:.1f} um at ({x:.2f}, {y:.2f})")
    return 1 if spots else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
