"""layout/latchup.py: LU.b read on every part of each N+ Activ, on small layouts with known distances."""
import math
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import latchup  # noqa: E402

ACT, PSD, NW = (1, 0), (14, 0), (31, 0)


def gds(tmp_path, shapes, name="t.gds"):
    """A one-cell GDS of rectangles: (layer, x0, y0, x1, y1) in um."""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell("top")
    for layer, x0, y0, x1, y1 in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), *layer))
    path = tmp_path / name
    lib.write_gds(str(path))
    return path


def tie(x0, y0, x1, y1):
    return [(ACT, x0, y0, x1, y1), (PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)]


def test_known_distance(tmp_path):
    # tie 0..1, N+ Activ from 5 to 25: its far end lies 24 um from the tie's edge
    path = gds(tmp_path, tie(0, 0, 1, 1) + [(ACT, 5, 0, 25, 1)])
    worst, spots = latchup.check(path)
    assert worst == pytest.approx(24.0, abs=0.02)
    assert len(spots) == 1
    assert spots[0] == pytest.approx((23.0, 0.5), abs=0.01)   # the part from 21 to 25
    assert latchup.main(["latchup", str(path)]) == 1


@pytest.mark.parametrize("end, fails", [(20.9, False), (21.1, True)])
def test_either_side_of_the_limit(tmp_path, end, fails):
    path = gds(tmp_path, tie(0, 0, 1, 1) + [(ACT, 5, 0, end, 1)])
    worst, spots = latchup.check(path)
    assert worst == pytest.approx(end - 1, abs=0.02)
    assert bool(spots) is fails
    assert latchup.main(["latchup", str(path)]) == (1 if fails else 0)


def test_distance_is_euclidean(tmp_path):
    # the far corner of the N+ square lies 15 um across and 15 um up from the tie: 21.2 um
    path = gds(tmp_path, tie(0, 0, 1, 1) + [(ACT, 10, 10, 16, 16)])
    worst, spots = latchup.check(path)
    assert worst == pytest.approx(15 * math.sqrt(2), abs=0.02)
    assert len(spots) == 1


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_in_both_orders(tmp_path, order):
    strips = [(ACT, 5, 0, 23, 1), (ACT, 5, 10, 31, 11)][::order]    # ends at 22 and 30 um from the tie
    path = gds(tmp_path, [(ACT, 0, 0, 1, 11), (PSD, -0.03, -0.03, 1.03, 11.03)] + strips)
    worst, spots = latchup.check(path)
    assert worst == pytest.approx(30.0, abs=0.02)
    assert len(spots) == 2


def test_nwell_shapes(tmp_path):
    # N+ Activ in an NWell (an n-well tap) is not judged; a p+ Activ in an NWell is no substrate tie
    near = tie(0, 0, 1, 1) + [(ACT, 2, 0, 10, 1)]
    path = gds(tmp_path, near + [(ACT, 40, 0, 41, 1), (NW, 39, -1, 42, 2)])
    worst, spots = latchup.check(path)
    assert worst == pytest.approx(9.0, abs=0.02) and not spots
    path = gds(tmp_path, [(ACT, 2, 0, 10, 1)] + tie(0, 0, 1, 1) + [(NW, -1, -1, 1.5, 2)], "nw.gds")
    with pytest.raises(latchup.LatchupError, match="no substrate tie"):
        latchup.check(path)


def test_bad_inputs_fail(tmp_path):
    assert latchup.main(["latchup", str(tmp_path / "missing.gds")]) == 1
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a GDS file\n" * 10)
    assert latchup.main(["latchup", str(garbled)]) == 1
    only_tie = gds(tmp_path, tie(0, 0, 1, 1), "tie.gds")
    with pytest.raises(latchup.LatchupError, match="no N\\+ Activ"):
        latchup.check(only_tie)
    assert latchup.main(["latchup", str(only_tie)]) == 1
