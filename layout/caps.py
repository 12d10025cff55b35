"""Wiring capacitance of rx_th's shared nodes and bank plates, read from its extracted netlist.

    python3 layout/caps.py [build/extracted/rx_th.spice]

Prints a Markdown table for the datasheet: for each node, the capacitance of its wiring (every
capacitor of the extraction that touches it, to vss and to other nets), and the estimate that the
schematic carried before the block was drawn. Device and MIM capacitance are not in these figures.
"""
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
# Estimated wire loads of the schematic before the layout, in fF
ESTIMATE = {"hold": 4.0, "track": 8.0, "plate": 0.5}


def value(text):
    """A SPICE capacitance in farads: 1.3e-15, 1.3f, 1.3fF."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", text)
    if not m:
        raise ValueError(f"unreadable capacitance {text!r}")
    unit = m.group(2).lower()
    if unit.endswith("f") and len(unit) == 2:
        unit = unit[0]
    if unit not in SCALE:
        raise ValueError(f"unreadable capacitance {text!r}")
    return float(m.group(1)) * SCALE[unit]


def read(path):
    """Total wiring capacitance of each net in farads, the pairwise capacitors and the ports, from the rx_th
    subcircuit alone (a bench's cells file holds the other blocks too). The extraction names the plates of parallel
    slices after their place, not their instance."""
    text = Path(path).read_text()
    head = re.search(r"^\.subckt rx_th (.*)$", text, re.M)
    if not head:
        raise ValueError(f"{path} holds no rx_th subcircuit")
    ports = set(head.group(1).split())
    end = re.compile(r"^\.ends\b", re.M | re.I).search(text, head.end())
    if not end:
        raise ValueError(f"{path} has no .ends after its rx_th subcircuit")
    total, pair = defaultdict(float), defaultdict(float)
    for line in text[head.end():end.start()].splitlines():
        if not line[:1] in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise ValueError(f"unreadable capacitor line {line!r}")
        a, b, c = fields[1], fields[2], value(fields[3])
        total[a] += c
        total[b] += c
        pair[tuple(sorted((a, b)))] += c
    if not pair:
        raise ValueError(f"{path} holds no capacitor")
    return dict(total), dict(pair), ports


def table(path):
    total, pair, ports = read(path)
    plates = sorted(n for n in total if n not in ports | {"trkp", "trkn"})   # the other inner nets are plates
    if len(plates) != 28:
        raise ValueError(f"expected 28 bank plates in {path}, found {len(plates)}")
    rows = ["| node | wiring, fF | of which to vss, fF | schematic estimate, fF |", "|---|---|---|---|"]
    for net, kind in (("sep", "hold"), ("sen", "hold"), ("sop", "hold"), ("son", "hold"),
                      ("trkp", "track"), ("trkn", "track")):
        if net not in total:
            raise ValueError(f"no capacitance on {net} in {path}")
        to_vss = pair.get(tuple(sorted((net, "vss"))), 0.0)
        rows.append(f"| {net} | {total[net] * 1e15:.1f} | {to_vss * 1e15:.1f} | {ESTIMATE[kind]:.1f} |")
    vals = [total[n] * 1e15 for n in plates]
    vss = [pair.get(tuple(sorted((n, "vss"))), 0.0) * 1e15 for n in plates]
    rows.append(f"| bank plates (28), least to most | {min(vals):.2f} to {max(vals):.2f} | "
                f"{min(vss):.2f} to {max(vss):.2f} | {ESTIMATE['plate']:.1f} |")
    return "\n".join(rows)


if __name__ == "__main__":
    print(table(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/extracted/rx_th.spice"))
