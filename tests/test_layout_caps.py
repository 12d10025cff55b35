"""layout/caps.py: the wiring capacitance table read from an extracted rx_th."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import caps  # noqa: E402

PORTS = ("padp padn sep sen sop son smp smpn tme tmo tbe<2> tbe<1> tbe<0> tbo<2> tbo<1> tbo<0> rme rmo "
         "she<2> she<1> she<0> sho<2> sho<1> sho<0> vcm vdd vss")


def netlist(tmp_path, plate_caps, extra=""):
    """An extraction with known wiring: sep 10 fF to vss and 2 fF to trkp, the other hold and track
    nodes 1 fF to vss, and one capacitor to vss on each of 28 plates."""
    lines = [f".subckt rx_th {PORTS}", "X0 sep vss cap_cmim l=5u w=5u",
             "C0 sep vss 1e-14", "C1 trkp sep 2f", "C2 vss sen 1fF", "C3 sop vss 1e-15",
             "C4 son vss 1e-15", "C5 trkn vss 1e-15"]
    for i, c in enumerate(plate_caps):
        lines.append(f"Cp{i} net_{i}_77_1 vss {c}")
    lines += [extra, ".ends"]
    path = tmp_path / "rx_th.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def row(text, name):
    return [cell.strip() for cell in next(l for l in text.splitlines() if l.startswith(f"| {name} ")).split("|")[1:-1]]


def test_known_answer(tmp_path):
    text = caps.table(netlist(tmp_path, ["4f"] * 28))
    assert row(text, "sep") == ["sep", "12.0", "10.0", "4.0"]    # to vss and to trkp; not 2x, not 1/2
    assert row(text, "sen") == ["sen", "1.0", "1.0", "4.0"]
    assert row(text, "trkp") == ["trkp", "2.0", "0.0", "8.0"]
    assert row(text, "bank plates (28), least to most")[1] == "4.00 to 4.00"


@pytest.mark.parametrize("order", [1, -1])
def test_least_and_most_in_both_orders(tmp_path, order):
    values = [f"{3 + 0.5 * i}f" for i in range(28)][::order]
    text = caps.table(netlist(tmp_path, values))
    assert row(text, "bank plates (28), least to most")[1] == "3.00 to 16.50"


def test_units():
    assert caps.value("1.5f") == pytest.approx(1.5e-15)
    assert caps.value("1.5fF") == pytest.approx(1.5e-15)
    assert caps.value("2e-15") == pytest.approx(2e-15)
    assert caps.value("0.002p") == pytest.approx(2e-15)


def test_garbled_and_missing_fail(tmp_path):
    with pytest.raises(ValueError):
        caps.value("1.5q")
    with pytest.raises(ValueError):
        caps.table(netlist(tmp_path, ["4f"] * 28, extra="C9 sep vss x1f"))
    with pytest.raises(ValueError):
        caps.table(netlist(tmp_path, ["4f"] * 27))            # a plate lost
    with pytest.raises(ValueError):
        caps.table(netlist(tmp_path, ["4f"] * 28, extra="C9 sep"))
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(ValueError):
        caps.table(empty)
    with pytest.raises(FileNotFoundError):
        caps.table(tmp_path / "absent.spice")


def test_capacitors_of_other_subcircuits_are_left_out(tmp_path):
    path = netlist(tmp_path, ["4f"] * 28)
    path.write_text(path.read_text() + ".subckt rx_clk_line in out vss params: wire=1\nc1 out vss {wire*0.6f}\nC2 sep vss 1p\n.ends\n")
    text = caps.table(path)
    assert row(text, "sep") == ["sep", "12.0", "10.0", "4.0"]


def test_a_subcircuit_without_ends_fails(tmp_path):
    path = netlist(tmp_path, ["4f"] * 28)
    path.write_text(path.read_text().replace(".ends\n", ""))
    with pytest.raises(ValueError, match="ends"):
        caps.table(path)
