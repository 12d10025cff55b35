import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "sizing"))

import sweep  # noqa: E402


# FIGURES

def test_gm_over_id_square_law():
    vgs = np.arange(0.5, 1.2, 0.01)
    ids = 2e-4 * (vgs - 0.4) ** 2
    result = sweep.gm_over_id(vgs, ids)[1:-1]
    expected = 2 / (vgs - 0.4)[1:-1]
    assert np.allclose(result, expected, rtol=5e-3)


def test_gm_over_id_weak_inversion():
    vgs = np.arange(0.1, 0.3, 0.01)
    slope = 1.3 * 0.025852
    ids = 1e-9 * np.exp(vgs / slope)
    assert np.allclose(sweep.gm_over_id(vgs, ids)[1:-1], 1 / slope, rtol=1e-3)


def test_transit_frequency():
    assert sweep.transit_frequency(1e-3, 1e-14) == pytest.approx(15.915e9, rel=1e-4)


def test_edge_figures_keep_rise_and_fall_apart():
    vdd = 1.2
    time = np.arange(0, 4e-9, 1e-12)
    vin = np.interp(time, [0, 1.0e-9, 1.05e-9, 3.0e-9, 3.05e-9], [0, 0, vdd, vdd, 0])
    # output falls 30 ps after the input rises and rises 70 ps after it falls, 100 ps ramps
    vout = np.interp(time, [0, 1.005e-9, 1.105e-9, 3.045e-9, 3.145e-9], [vdd, vdd, 0, 0, vdd])
    fall, fall_edge = sweep.edge_figures(time, vin, vout, vdd, True)
    rise, rise_edge = sweep.edge_figures(time, vin, vout, vdd, False, 2.5e-9)
    assert fall == pytest.approx(30e-12, abs=1e-13)
    assert rise == pytest.approx(70e-12, abs=1e-13)
    assert fall_edge == pytest.approx(80e-12, abs=1e-13)
    assert rise_edge == pytest.approx(80e-12, abs=1e-13)


def test_edge_figures_without_output_edge_fail():
    time = np.linspace(0, 1e-9, 101)
    vin = np.interp(time, [0, 0.4e-9, 0.5e-9], [0, 0, 1.2])
    with pytest.raises(sweep.SweepError):
        sweep.edge_figures(time, vin, np.full_like(time, 1.2), 1.2, True)


# TABLE FILES

def write_sample(path):
    rows = [[0.13, 0.3, 25.0, 1e-8], [0.13, 0.5, 15.0, 1e-6], [0.13, 0.7, 7.0, 2e-5],
            [0.2, 0.5, 17.0, 5e-7]]
    sweep.write_table(path, "test", ["l_um", "vgs_v", "gm_id_per_v", "id_per_w_a_um"], rows)


def test_table_round_trip_and_lookup(tmp_path):
    path = tmp_path / "nmos_test.csv"
    write_sample(path)
    rows = sweep.read_table(path)
    assert len(rows) == 4
    assert sweep.lookup(rows, 0.13, "gm_id_per_v", 20.0, "vgs_v") == pytest.approx(0.4)
    assert sweep.lookup(rows, 0.13, "gm_id_per_v", 11.0, "vgs_v") == pytest.approx(0.6)
    with pytest.raises(ValueError):
        sweep.lookup(rows, 0.13, "gm_id_per_v", 30.0, "vgs_v")
    with pytest.raises(ValueError):
        sweep.lookup(rows, 0.5, "gm_id_per_v", 15.0, "vgs_v")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "nmos_test.csv"
    write_sample(path)
    text = path.read_text().replace("15", "1S", 1)
    path.write_text(text)
    with pytest.raises(ValueError):
        sweep.read_table(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "nmos_test.csv"
    write_sample(path)
    path.write_text(path.read_text() + "0.5,0.4\n")
    with pytest.raises(ValueError):
        sweep.read_table(path)


def test_foreign_file_fails(tmp_path):
    path = tmp_path / "other.csv"
    path.write_text("l_um,vgs_v\n0.13,0.5\n")
    with pytest.raises(ValueError):
        sweep.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        sweep.read_table(tmp_path / "absent.csv")


# COMMITTED TABLES

@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_committed_nmos_table_is_physical(corner):
    rows = sweep.read_table(os.path.join(ROOT, "sizing", "tables", f"nmos_{corner}.csv"))
    weak = [r["gm_id_per_v"] for r in rows if r["l_um"] == 0.13 and r["vgs_v"] <= 0.15]
    strong = sweep.lookup(rows, 0.13, "vgs_v", 0.8, "gm_id_per_v")
    # weak inversion cannot beat 1/(UT) and a 0.3 V overdrive sits well below it
    thermal = 1 / (8.617e-5 * (273.15 + sweep.CORNERS[corner]["temp"]))
    assert 0.5 * thermal < max(weak) < thermal
    assert 3 < strong < 8


# RUNNER

@pytest.mark.parametrize("body", [
    "r1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n",
    "x1 a 0 nokit_switch\n.control\nop\nprint v(a)\n.endc\n",
])
def test_failing_deck_raises(tmp_path, body):
    with open(tmp_path / ".spiceinit", "w") as handle:
        handle.write("set num_threads=1\n")
    with pytest.raises(sweep.SweepError):
        sweep.run_ngspice(str(tmp_path), "broken", body, "tt")
