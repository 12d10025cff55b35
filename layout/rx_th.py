"""Layout of rx_th, the track-and-hold with its two alpha banks, drawn with gdstk.

    python3 layout/rx_th.py [build/gds/rx_th.gds]

The kit's PCells (sg13_lv nmos and pmos, cap_cmim) are made by KLayout, which runs this same file
with -rd devices=PATH; gdstk then places them and draws the wiring, ties and labels. Units are um.

Floor plan. Two halves, one a parity: the upper half holds Me and the bank Bo that is put across it,
the lower half Mo and Be. Each half is a row of fifteen columns, eight of main-hold units and seven
of bank slices, interleaved H S H S ... H with the four-unit slices at the ends and the one-unit
slice in the middle, so that each bank weight and the main hold share one centroid. A column holds
one MIM unit above a horizontal bus stack and one below. The upper row holds the units on the p
hold node (holdp) and the bank plates that are shared onto it (platen), the lower row those of the
n hold node, so that every alpha is a ratio of units in one row. Every unit is wired alike: a
TopMetal1 stub, TopVia1 onto a Metal5 island, Via4 and a Metal4 strap into the band. Each bank
plate has its own track and share switches and its pmos replica between its unit and the stack.
The masters and their dummies sit at the left, between the halves, the slave and reset switches of
each main hold at the left end of its half, each slave switch beside a substrate tie of its own.

Layers: buses Metal2 horizontal, drops Metal3 vertical, unit straps Metal4, the MIM bottom plates
a Metal5 plane on vss. Each hold bus runs between two vss lines, and each bank plate carries two
Metal2 segments of the same line between the same shields (rows rp, rp2, rn, rn2), whose length was
trimmed in place with the th bench on the extraction (doc/failures/th-layout-hold-wiring.md).
"""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

REPLICA_W = 3.1    # width of a plate's pmos replica, um, as xmgp in the schematic

# Kit PCells: name in the GDS, PCell, parameters (strings, as the PCells take them)
DEVICES = {
    "nmos_w80_ng20": ("nmos", {"w": "80u", "l": "0.13u", "ng": "20"}),  # master
    "nmos_w40_ng10": ("nmos", {"w": "40u", "l": "0.13u", "ng": "10"}),  # master dummy
    "nmos_w20_ng4": ("nmos", {"w": "20u", "l": "0.13u", "ng": "4"}),    # slave
    "nmos_w3_ng2": ("nmos", {"w": "3u", "l": "0.13u", "ng": "2"}),      # reset, bank track and share
    "pmos_replica": ("pmos", {"w": f"{REPLICA_W}u", "l": "0.13u", "ng": "1"}),  # bank device replica
    "cmim_5x5": ("cmim", {"w": "5u", "l": "5u"}),                       # capacitor unit
}


def make_devices(path):
    """Inside KLayout: write the PCells as static cells to path."""
    import pya
    ly = pya.Layout()
    ly.technology_name = "sg13g2"
    top = ly.create_cell("devices")
    for name, (pcell, params) in DEVICES.items():
        variant = ly.create_cell(pcell, "SG13_dev", params)
        if variant is None:
            raise SystemExit(f"PCell {pcell} not found: is KLAYOUT_PATH the kit's?")
        static = ly.cell(ly.convert_cell_to_static(variant.cell_index()))
        static.name = name
        top.insert(pya.CellInstArray(static.cell_index(), pya.Trans()))
    ly.write(path)


if "devices" in globals():          # run by KLayout
    make_devices(globals()["devices"])
    raise SystemExit(0)

import gdstk  # noqa: E402

L = {  # (layer, datatype)
    "act": (1, 0), "gp": (5, 0), "cnt": (6, 0), "psd": (14, 0), "nw": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
}
PIN = {"m1": (8, 2), "m2": (10, 2), "m3": (30, 2), "m4": (50, 2)}

P = 7.0            # column pitch: MIM 5 um, TopMetal1 plates 1.96 um apart (TM1.b 1.64)
NCOL = 15
XC0 = 28.0         # first column
HALF_Y = (23.0, -23.0)
# bus stack of a half, top to bottom, 0.3 um Metal2 at 0.7 um pitch. Each hold node runs between two
# vss lines, so that no track node or gate line couples into it and both nodes see the same.
# Rows rp and rn hold the wiring replica of each bank plate of the upper and lower row: a segment
# of the same line between the same shields, so that a plate carries one eighth of its hold node's
# wiring over every corner, as it carries one eighth of its devices (the pmos replica).
# The bank's gate lines are shielded from each other too: bare, neighbouring lines coupled 12.7 fF,
# so that a share edge of one bit reached the track gate of another.
STACK = ["trkn", "vss1", "hp", "vss3", "rp", "vss5", "rp2", "vss7", "tb0", "vss9", "tb1", "vss11", "tb2",
         "vss13", "sh0", "vss15", "sh1", "vss17", "sh2", "vss19", "vdd", "vss", "rn2", "vss22", "rn",
         "vss24", "hn", "vss26", "trkp"]
REPLICA = (13.5, 13.5)   # lengths of a plate's two replica segments, um, trimmed in place (th bench, extracted)
YS = {name: round(0.35 * (len(STACK) - 1) - 0.7 * j, 3) for j, name in enumerate(STACK)}
HS0 = YS["trkn"] - 0.05   # half-slice origin above the stack centre
MIM_EDGE = HS0 + 5.9      # MIM unit edge nearest the stack
# slice columns: bank bit k of each; the four-unit slices at the ends, the one-unit one in the middle
SLICE_BIT = {1: 2, 3: 1, 5: 2, 7: 0, 9: 2, 11: 1, 13: 2}
HALF_NETS = [
    {"hp": "sep", "hn": "sen", "tb": "tbo", "sh": "she", "tm": "tme", "rm": "rme"},
    {"hp": "sop", "hn": "son", "tb": "tbe", "sh": "sho", "tm": "tmo", "rm": "rmo"},
]


def q(v):
    """Snap to the 5 nm grid."""
    return round(v / 0.005) * 0.005


class Frame:
    """Local coordinates to the top cell's: x + X, s * y + Y (s = -1 mirrors about y = 0)."""

    def __init__(self, cell, X=0.0, Y=0.0, s=1):
        self.cell, self.X, self.Y, self.s = cell, X, Y, s

    def rect(self, layer, x0, y0, x1, y1):
        ya, yb = sorted((self.Y + self.s * y0, self.Y + self.s * y1))
        xa, xb = sorted((self.X + x0, self.X + x1))
        self.cell.add(gdstk.rectangle((q(xa), q(ya)), (q(xb), q(yb)), *L[layer]))

    def sq(self, layer, cx, cy, size):
        self.rect(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)

    def ref(self, cell, x, y):
        self.cell.add(gdstk.Reference(cell, (q(self.X + x), q(self.Y + self.s * y)),
                                      x_reflection=self.s < 0))

    def y(self, ly):
        return self.Y + self.s * ly


def via12(f, cx, cy):
    """Via1 with its Metal1 and Metal2 pads (0.05 end enclosure in y)."""
    f.sq("v1", cx, cy, 0.19)
    f.rect("m1", cx - 0.105, cy - 0.145, cx + 0.105, cy + 0.145)
    f.rect("m2", cx - 0.15, cy - 0.15, cx + 0.15, cy + 0.15)


def via23(f, cx, cy):
    f.sq("v2", cx, cy, 0.19)
    f.sq("m2", cx, cy, 0.4)          # 0.4 um square pads: Mn.d asks 0.144 um2
    f.sq("m3", cx, cy, 0.4)


def via34(f, cx, cy):
    f.sq("v3", cx, cy, 0.19)
    f.sq("m3", cx, cy, 0.4)
    f.sq("m4", cx, cy, 0.4)


def via45(f, cx, cy):
    f.sq("v4", cx, cy, 0.19)
    f.sq("m4", cx, cy, 0.4)
    f.sq("m5", cx, cy, 0.4)


def drop(f, cx, y0, y1):
    """A 0.2 um Metal3 line, 0.1 um past both ends' via centres."""
    lo, hi = sorted((y0, y1))
    f.rect("m3", cx - 0.1, lo - 0.15, cx + 0.1, hi + 0.15)


def stripe_x(k):
    """Centre of source/drain stripe k of a kit nmos or pmos, from its origin."""
    return 0.15 + 0.51 * k


def gate_strap(f, x, ng, x_end):
    """Poly strap and Metal1 rail below a device at x (Activ from y = 0), contacts under the inner
    stripes, carried on to x_end for the gate's via; the rail's top is 0.23 um below Activ."""
    x0, x1 = x + 0.34, max(x + 0.34 + 0.51 * (ng - 1) + 0.13, x_end + 0.15)
    f.rect("gp", x0, -0.51, x1, -0.12)
    f.rect("m1", x0, -0.51, x1, -0.23)
    xs = [x + stripe_x(k) for k in range(1, ng)] + [x_end]
    for cx in xs:
        f.sq("cnt", cx, -0.36, 0.16)


def device(f, cellref, x, ng, wf, a_net_bars=True):
    """A kit transistor at (x, 0) with Via1 on its stripes to two Metal2 bars: A on the even stripes
    (0.15 to 0.45 um up the finger) and B on the odd ones (0.45 to 0.15 um from its top end)."""
    f.ref(cellref, x, 0.0)
    ya, yb = 0.30, wf - 0.30
    for k in range(ng + 1):
        via12(f, x + stripe_x(k), ya if k % 2 == 0 else yb)
    f.rect("m2", x + 0.0, ya - 0.15, x + stripe_x(ng) + 0.15, ya + 0.15)
    if ng > 1:
        f.rect("m2", x + stripe_x(1) - 0.15, yb - 0.15, x + stripe_x(ng - 1 + ng % 2) + 0.15, yb + 0.15)
    return ya, yb


def unit_stub(f, cx, edge):
    """TopMetal1 stub from a MIM unit's edge at local y = edge (the unit lies above it), TopVia1
    onto a Metal5 island, two Via4 and a Metal4 pad; returns the pad's lower y."""
    f.rect("tm1", cx - 0.82, edge - 2.9, cx + 0.82, edge + 0.1)
    f.sq("tv1", cx, edge - 2.27, 0.42)
    f.rect("m5", cx - 0.5, edge - 2.75, cx + 0.5, edge - 1.8)
    for dx in (-0.205, 0.205):
        f.sq("v4", cx + dx, edge - 2.27, 0.19)
    f.rect("m4", cx - 0.5, edge - 2.75, cx + 0.5, edge - 1.8)
    return edge - 2.75


def half_slice(f, x, nets, dev, ys):
    """Track and share switches and pmos replica of one bank plate, above the stack (flip the frame
    for below). nets: trk, tgt (the hold node it is shared onto), tb, sh; ys: bus y by name."""
    n3, p1 = dev["nmos_w3_ng2"], dev["pmos_replica"]
    w = REPLICA_W
    hs = HS0
    mt, ms, mg = x + 0.3, x + 2.5, x + 4.9
    g = Frame(f.cell, f.X, f.Y + f.s * (hs + 1.2), f.s)      # devices' own frame: Activ from y = 0
    g.ref(n3, mt, 0.0)
    g.ref(n3, ms, 0.0)
    g.ref(p1, mg, 0.0)
    # gates: poly strap and rail below, contact pad 1.38 um right of each device's origin
    for d in (mt, ms):
        gate_strap(g, d, 2, d + 1.38)
        g.rect("m1", d + 1.23, -0.51, d + 1.53, -0.21)
        via12(g, d + 1.38, -0.36)
        via23(g, d + 1.38, -0.36)
    # track switch: trk on stripes 0 and 2, the plate on 1
    for k, yy in ((0, 0.3), (2, 0.3), (1, 1.2)):
        via12(g, mt + stripe_x(k), yy)
    g.rect("m2", mt + stripe_x(0) - 0.15, 0.15, mt + stripe_x(2) + 0.15, 0.45)
    via23(g, mt + stripe_x(0), 0.3)
    # share switch: the plate on stripes 0 and 2, tgt on 1
    for k, yy in ((0, 1.2), (2, 1.2), (1, 0.3)):
        via12(g, ms + stripe_x(k), yy)
    via23(g, ms + stripe_x(1), 0.3)
    # pmos replica: stripes and ntap on vdd by a Metal1 bar below, gate pad above to the plate bar
    g.rect("m1", mg + 0.07, -0.25, x + 6.50, 0.05)
    ntap_x = x + 6.07
    g.rect("act", ntap_x, 0.0, ntap_x + 0.5, w)
    g.rect("m1", ntap_x + 0.07, -0.25, ntap_x + 0.43, w)
    for k in range(int((w - 0.42) / 0.36) + 1):
        g.sq("cnt", ntap_x + 0.25, q(0.16 + 0.36 * k), 0.16)
    g.rect("nw", mg - 0.31, -0.31, ntap_x + 0.74, w + 0.31)
    g.rect("gp", mg + 0.255, w + 0.16, mg + 0.555, w + 0.53)
    g.sq("cnt", mg + 0.405, w + 0.38, 0.16)
    g.rect("m1", mg + 0.255, w + 0.23, mg + 0.555, w + 0.53)
    via12(g, mg + 0.405, w + 0.38)
    via12(g, ntap_x + 0.25 - 0.0, -0.10)
    via23(g, ntap_x + 0.25, -0.10)
    # plate bar: track drain, share source, pmos gate; Via2/Via3 up to the unit's Metal4 strap
    g.rect("m2", mt + stripe_x(1) - 0.15, 1.05, mg + 0.56, 1.35)
    g.rect("m2", mg + 0.25, 1.05, mg + 0.56, w + 0.53)
    via23(g, x + 2.45, 1.2)            # Via2 beside Via3, their Metal3 pads overlapping
    via34(g, x + 2.1, 1.2)
    rows = ("rp", "rp2") if f.s > 0 else ("rn", "rn2")
    drop(f, x + 2.45, hs + 2.4, ys[rows[1]])
    for row, length in zip(rows, REPLICA):
        via23(f, x + 2.45, ys[row])
        f.rect("m2", x + 2.45 - length / 2, ys[row] - 0.15, x + 2.45 + length / 2, ys[row] + 0.15)
    # drops into the stack
    top = hs + 1.2
    drop(f, mt + stripe_x(0), top + 0.3, ys[nets["trk"]])
    via23(f, mt + stripe_x(0), ys[nets["trk"]])
    drop(f, ms + stripe_x(1), top + 0.3, ys[nets["tgt"]])
    via23(f, ms + stripe_x(1), ys[nets["tgt"]])
    return {"tb": (mt + 1.38, top - 0.36), "sh": (ms + 1.38, top - 0.36),
            "vdd": (ntap_x + 0.25, top - 0.10), "plate": (x + 2.1, top + 1.2)}


def build(out):
    here = Path(out).resolve().parent
    here.mkdir(parents=True, exist_ok=True)
    dev_gds = here / "rx_th_devices.gds"
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise SystemExit("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    env = dict(os.environ, KLAYOUT_PATH=f"{kit}/ihp-sg13g2/libs.tech/klayout")
    subprocess.run(["klayout", "-zz", "-rd", f"devices={dev_gds}", "-r", str(Path(__file__).resolve())],
                   check=True, env=env)
    devlib = gdstk.read_gds(str(dev_gds))
    dev = {c.name: c for c in devlib.cells if c.name in DEVICES}
    missing = set(DEVICES) - set(dev)
    if missing:
        raise SystemExit(f"KLayout wrote no cell {sorted(missing)}")
    lib = gdstk.Library("rx_th", unit=1e-6, precision=1e-9)
    top = lib.new_cell("rx_th")
    for c in devlib.cells:
        if c.name != "devices":
            lib.add(c)
    labels = []

    def label(layer, x, y, text):
        top.add(gdstk.rectangle((q(x - 0.1), q(y - 0.1)), (q(x + 0.1), q(y + 0.1)), *PIN[layer]))
        top.add(gdstk.Label(text, (q(x), q(y)), layer=PIN[layer][0], texttype=PIN[layer][1]))
        labels.append(text)

    xr = XC0 + NCOL * P          # right end of the columns
    x_m5 = (xr - 1.8, xr - 0.6)  # Metal5 strip joining the planes on vss
    x_vdd = xr + 0.2             # Metal4 line joining the halves' vdd
    x_bus_end = xr + 1.6
    x_head = 21.5
    trunk = {"trkp": 12.25, "trkn": 19.75}
    for h, Yh in enumerate(HALF_Y):
        nets = HALF_NETS[h]
        f = Frame(top, 0.0, Yh, 1)
        fb = Frame(top, 0.0, Yh, -1)
        ys = dict(YS)
        # BUSES
        for name, yy in ys.items():
            if name in ("rp", "rn", "rp2", "rn2"):      # replica rows: segments only, drawn with each plate
                continue
            x0 = {"trkp": trunk["trkp"] - 0.25, "trkn": trunk["trkn"] - 0.25, "vss": 0.0}.get(name, x_head)
            if name[:2] in ("tb", "sh"):   # a gate line starts at the first slice of its bit
                x0 = XC0 + P * min(c for c, k in SLICE_BIT.items() if k == int(name[2])) + 1.2
            if name.startswith("vss"):    # every vss line to the Metal5 strip, and to the head's joint
                for via in (via45, via34, via23):
                    via(f, sum(x_m5) / 2, yy)
                via23(f, x_head + 0.2, yy)
            f.rect("m2", x0, yy - 0.15, x_bus_end, yy + 0.15)
        for name in ("trkp", "trkn"):
            via23(f, trunk[name], ys[name])
        names = {"hp": nets["hp"], "hn": nets["hn"], "vdd": "vdd", "vss": "vss"}
        for k in range(3):
            names[f"tb{k}"] = f"{nets['tb']}<{k}>"
            names[f"sh{k}"] = f"{nets['sh']}<{k}>"
        for key, text in names.items():
            if key in ("vdd", "vss") and h == 1:
                continue
            label("m2", x_bus_end - 0.2, f.y(ys[key]), text)
        # substrate tie under vss, from the left edge to the right
        yv = ys["vss"]
        f.rect("act", 0.3, yv - 0.15, xr - 2.0, yv + 0.15)
        f.rect("psd", 0.27, yv - 0.18, xr - 1.97, yv + 0.18)
        f.rect("m1", 0.3, yv - 0.15, xr - 2.0, yv + 0.15)
        xx = 0.6
        while xx < xr - 2.2:
            f.sq("cnt", xx, yv, 0.16)
            xx += 0.5
        for xx in [0.8 + 3.0 * i for i in range(int((xr - 3.0) / 3.0))]:
            f.sq("v1", xx, yv, 0.19)
        # Metal5 plane joint and vdd joint at the right
        via34(f, x_vdd, ys["vdd"])
        via23(f, x_vdd, ys["vdd"])
        # COLUMNS
        for c in range(NCOL):
            x = XC0 + c * P
            for fr, key in ((f, "hp"), (fb, "hn")):
                fr.ref(dev["cmim_5x5"], x - 0.4, MIM_EDGE)
                pad = unit_stub(fr, x + 2.1, MIM_EDGE)
                ysl = {name: v * fr.s for name, v in ys.items()}     # bus y in this frame
                if c in SLICE_BIT:
                    k = SLICE_BIT[c]
                    trk, tgt = ("trkn", "hp") if fr.s > 0 else ("trkp", "hn")
                    pts = half_slice(fr, x, {"trk": trk, "tgt": tgt}, dev, ysl)
                    fr.rect("m4", x + 2.1 - 0.15, pts["plate"][1] - 0.15, x + 2.1 + 0.15, pad)
                    if fr.s > 0:   # gate and vdd drops span the stack, one line for both half-slices
                        for name, (px, py) in (("tb%d" % k, pts["tb"]), ("sh%d" % k, pts["sh"]),
                                               ("vdd", pts["vdd"])):
                            drop(f, px, py, -py)
                            via23(f, px, ys[name])
                else:
                    fr.rect("m4", x + 2.1 - 0.15, ysl[key] - 0.15, x + 2.1 + 0.15, pad)
                    via34(fr, x + 2.1, ysl[key])
                    via23(fr, x + 2.1, ysl[key])
            # Metal5 plane over both rows
        for fr in (f, fb):
            fr.rect("m5", XC0 - 1.0, MIM_EDGE - 0.6, x_m5[1], MIM_EDGE + 5.6)
        # HEAD: slave and reset switches of the main hold, upper device on hp, lower on hn
        n20, n3 = dev["nmos_w20_ng4"], dev["nmos_w3_ng2"]
        xs, xr_ = 22.5, 25.6
        t = {"trkp": 22.6, "trkn": 23.2, "hold": 23.8, "tm": 24.7, "vcm": 25.65, "hold_r": 26.25,
             "rm": 26.95}
        for fr, hold, trk in ((f, "hp", "trkp"), (fb, "hn", "trkn")):
            g = Frame(top, 0.0, fr.y(HS0 + 1.2), fr.s)
            ya, yb = device(g, n20, xs, 4, 5.0)                 # A: trk, B: hold
            ya_r, yb_r = device(g, n3, xr_, 2, 1.5)             # A: vcm, B: hold
            gate_strap(g, xs, 4, t["tm"])
            gate_strap(g, xr_, 2, t["rm"])
            for cx, gx in ((t["tm"], xs), (t["rm"], xr_)):
                via12(g, cx, -0.36)
                via23(g, cx, -0.36)
            base = HS0 + 1.2
            # trk drop from the A bar, extended to the track
            g.rect("m2", xs - 0.05, ya - 0.15, t[trk] + 0.15, ya + 0.15)
            via23(g, t[trk], ya)
            drop(fr, t[trk], base + ya, ys[trk] * fr.s)
            via23(fr, t[trk], ys[trk] * fr.s)
            via23(g, t["hold"], yb)
            drop(fr, t["hold"], base + yb, ys[hold] * fr.s)
            via23(fr, t["hold"], ys[hold] * fr.s)
            g.rect("m2", xr_ - 0.05, yb_r - 0.15, t["hold_r"] + 0.15, yb_r + 0.15)
            via23(g, t["hold_r"], yb_r)
            drop(fr, t["hold_r"], base + yb_r, ys[hold] * fr.s)
            via23(fr, t["hold_r"], ys[hold] * fr.s)
            via23(g, t["vcm"], ya_r)
            # substrate tie on vss beside the slave switch: its far end lies 20.7 um from the stack's
            # tie, and LU.b asks every part of an N+ Activ within 20 um of one
            g.rect("act", 21.55, 0.0, 21.85, 5.0)
            g.rect("psd", 21.52, -0.03, 21.88, 5.03)
            g.rect("m1", 21.55, 0.0, 21.85, 5.0)
            for k in range(13):
                g.sq("cnt", 21.7, q(0.3 + 0.36 * k), 0.16)
            via12(g, 21.7, 2.5)
            via23(g, 21.7, 2.5)
        base = HS0 + 1.2
        for key in ("tm", "rm"):
            drop(f, t[key], base - 0.36, -(base - 0.36))
            label("m3", t[key], f.y(0.0 + (0.35 if key == "tm" else 0.0)), nets[key])
        drop(f, t["vcm"], base + 0.3, -(base + 0.3))
    # vcm joined between the halves, vdd at the right, Metal5 vss strip at the right
    base = HS0 + 1.2 + 0.3
    top.add(gdstk.rectangle((q(t["vcm"] - 0.1), q(HALF_Y[1] - base)), (q(t["vcm"] + 0.1), q(HALF_Y[0] + base)), *L["m3"]))
    label("m3", t["vcm"], 0.0, "vcm")
    for Y in HALF_Y:   # the head's vss line, through the stack to the ties beside the slave switches
        ytie = HS0 + 1.2 + 2.5
        top.add(gdstk.rectangle((q(x_head + 0.1), q(Y - ytie)), (q(x_head + 0.3), q(Y + ytie)), *L["m3"]))
    yv = [Y + YS["vdd"] for Y in HALF_Y]
    top.add(gdstk.rectangle((q(x_vdd - 0.15), q(min(yv))), (q(x_vdd + 0.15), q(max(yv))), *L["m4"]))
    ytop = HALF_Y[0] + MIM_EDGE + 5.6
    top.add(gdstk.rectangle((q(x_m5[0]), q(-ytop)), (q(x_m5[1]), q(ytop)), *L["m5"]))
    # left vss line through the masters' substrate tie
    yvs = [Y + YS["vss"] for Y in HALF_Y]
    fz = Frame(top)
    for yy in yvs:
        via23(fz, 0.45, yy)
    fz.rect("m3", 0.35, min(yvs), 0.55, max(yvs))
    # MASTERS: p above y = 0 with its gate rail at the bottom, n mirrored below
    n80, n40 = dev["nmos_w80_ng20"], dev["nmos_w40_ng10"]
    xm, xd = 1.2, 13.0
    fz.rect("act", 0.3, -5.5, 0.6, 5.5)
    fz.rect("psd", 0.27, -5.53, 0.63, 5.53)
    fz.rect("m1", 0.3, -5.5, 0.6, 5.5)
    for i in range(25):
        fz.sq("cnt", 0.45, -5.3 + 0.44 * i, 0.16)
    for i in range(5):
        via12(fz, 0.45, -4.0 + 2.0 * i)
        via23(fz, 0.45, -4.0 + 2.0 * i)
    for s, pad, trk in ((1, "padp", "trkp"), (-1, "padn", "trkn")):
        g = Frame(top, 0.0, s * 0.8, s)
        ya, yb = device(g, n80, xm, 20, 4.0)          # A: pad, B: trk
        gate_strap(g, xm, 20, xm + 10.6)
        # dummy: every stripe on trk, one bar at the A height
        g.ref(n40, xd, 0.0)
        for k in range(11):
            via12(g, xd + stripe_x(k), 1.0)
        gate_strap(g, xd, 10, xd + 5.5)
        # master's B bar carried to its trunk, over the dummy for trkn
        g.rect("m2", xm, yb - 0.15, trunk[trk] + 0.25, yb + 0.15)
        via23(g, trunk[trk], yb)
        g.rect("m2", min(xd, trunk[trk]) - 0.25, 0.85, max(xd + 5.4, trunk[trk] + 0.25), 1.15)
        via23(g, trunk[trk], 1.0)
        label("m2", xm + 0.5, g.y(ya), pad)
        # gate vias
        via12(g, xm + 10.6, -0.36)
        via12(g, xd + 5.5, -0.36)
    for xx, name in ((xm + 10.6, "smp"), (xd + 5.5, "smpn")):
        fz.rect("m2", xx - 0.15, -0.8 + 0.36 - 0.15, xx + 0.15, 0.8 - 0.36 + 0.15)
        label("m2", xx, 0.0, name)
    # trunks
    for name, xx in trunk.items():
        ya = [Y + YS[name] for Y in HALF_Y]
        fz.rect("m3", xx - 0.25, min(ya + [0.0]) - 0.15, xx + 0.25, max(ya) + 0.15)
    lib.write_gds(str(out))
    return sorted(set(labels))


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/gds/rx_th.gds")
    print("labels:", " ".join(build(out)))
    print(f"wrote {out}")
