import contextlib
import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import offset  # noqa: E402

STAND_IN = ROOT / "tests/cases/offset_comp.sp"
COMPARATOR = ROOT / "circuits/rx_comp.sp"
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
TYPICAL = [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
           ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt")]
LSB = 1.2 / 30


def comparator(threshold, memory=0.0):
    """Decisions of a comparator with threshold(code) in V, which remembers its last decision by memory V."""
    state = {"last": False}

    def decide(level, code=0):
        shift = memory if state["last"] else -memory
        state["last"] = level > threshold(code) + shift / 2
        return state["last"]
    return decide


def search(found, decide):
    while not found.done:
        found.take(decide(found.probe))
    return found.value


# THRESHOLD SEARCH

@pytest.mark.parametrize("threshold", [-7.3e-3, 0.0, 0.05e-3, 6.9e-3])
def test_threshold_found_within_half_the_resolution(threshold):
    value = search(offset.Threshold(-8e-3, 8e-3), comparator(lambda code: threshold))
    assert abs(value - threshold) <= offset.RESOLUTION / 2


@pytest.mark.parametrize("threshold", [-13e-3, 21e-3])
def test_threshold_beyond_the_window_moves_the_window(threshold):
    value = search(offset.Threshold(-8e-3, 8e-3), comparator(lambda code: threshold))
    assert abs(value - threshold) <= offset.RESOLUTION / 2


def test_threshold_too_far_out_fails():
    with pytest.raises(offset.OffsetError, match="above"):
        search(offset.Threshold(-8e-3, 8e-3), comparator(lambda code: 60e-3))
    with pytest.raises(offset.OffsetError, match="below"):
        search(offset.Threshold(-8e-3, 8e-3), comparator(lambda code: -60e-3))


def test_inverted_decisions_fail_rather_than_give_a_threshold():
    with pytest.raises(offset.OffsetError):
        search(offset.Threshold(-8e-3, 8e-3), lambda level: level < 1e-3)


def test_memory_band_keeps_the_threshold_inside_it():
    value = search(offset.Threshold(-8e-3, 8e-3), comparator(lambda code: 2e-3, memory=0.6e-3))
    assert 1.7e-3 - offset.RESOLUTION <= value <= 2.3e-3 + offset.RESOLUTION


def test_finished_search_refuses_more_decisions():
    found = offset.Threshold(-8e-3, 8e-3)
    search(found, comparator(lambda code: 1e-3))
    with pytest.raises(offset.OffsetError):
        found.take(True)


# CALIBRATION

def calibrate(threshold, memory=0.0):
    decide = comparator(threshold, memory)
    walk = offset.Calibration()
    while not walk.done:
        walk.take(decide(walk.input, walk.code))
    return walk


@pytest.mark.parametrize("offset_mv, step_mv, kept, residual_mv", [
    (5.3, 2.0, 3, 0.7),     # 1.3 mV at code 2, -0.7 at code 3
    (4.7, 2.0, 2, 0.7),     # 0.7 mV at code 2, -1.3 at code 3
    (-6.1, 4.0, -2, 1.9),   # threshold below zero input: tb raises it, negative codes
    (-0.3, 4.0, 0, 0.3),    # the first step already reverses the decision
])
def test_calibration_keeps_the_code_nearer_zero(offset_mv, step_mv, kept, residual_mv):
    walk = calibrate(lambda code: 1e-3 * (offset_mv - step_mv * code))
    assert walk.kept == kept
    assert walk.residual == pytest.approx(residual_mv * 1e-3, abs=offset.RESOLUTION / 2)
    assert walk.step == pytest.approx(step_mv * 1e-3, abs=offset.RESOLUTION)


def test_calibration_tie_keeps_the_earlier_code():
    walk = calibrate(lambda code: 1e-3 * (5.15 - 2.06 * code))
    assert walk.thresholds[2] == pytest.approx(-walk.thresholds[3], abs=1e-12)
    assert walk.kept == 2


def test_calibration_walks_like_the_logic():
    walk = calibrate(lambda code: 1e-3 * (7.0 - 2.0 * code))
    assert [code for code, _ in walk.walk] == [0, 1, 2, 3, 4]
    walk = calibrate(lambda code: 1e-3 * (-7.0 - 2.0 * code))
    assert [code for code, _ in walk.walk] == [0, -1, -2, -3, -4]


def test_calibration_beyond_the_trim_range_fails():
    walk = calibrate(lambda code: 1e-3 * (70.0 - 4.0 * code))
    assert walk.failed and walk.done
    with pytest.raises(offset.OffsetError, match="no reversal"):
        walk.kept


# WORST

def test_worst_takes_the_larger_part_in_both_orders():
    assert offset.worst({1: (1e-3, -6e-3), 7: (2e-3, 3e-3)}) == (6e-3, 1, "operation")
    assert offset.worst({1: (2e-3, 3e-3), 7: (1e-3, -6e-3)}) == (6e-3, 7, "operation")
    assert offset.worst({3: (2.5e-3, 1e-3), 4: (0.5e-3, -2e-3)}) == (2.5e-3, 3, "calibration")
    assert offset.worst({3: (0.5e-3, -2e-3), 4: (2.5e-3, 1e-3)}) == (2.5e-3, 4, "calibration")


def test_worst_refuses_a_missing_figure():
    with pytest.raises(offset.OffsetError):
        offset.worst({})
    with pytest.raises(offset.OffsetError, match="position 2"):
        offset.worst({1: (1e-3, 1e-3), 2: (float("nan"), 1e-3)})


# TRIM LINES

def test_trim_levels_put_a_positive_step_on_ta_and_a_negative_one_on_tb():
    assert offset.trim_levels(5, 1.2) == ([1.2, 0.0, 1.2, 0.0], [0.0] * 4)
    assert offset.trim_levels(-10, 1.2) == ([0.0] * 4, [0.0, 1.2, 0.0, 1.2])
    assert offset.trim_levels(0, 1.2) == ([0.0] * 4, [0.0] * 4)
    with pytest.raises(offset.OffsetError):
        offset.trim_levels(16, 1.2)


# NOMINAL COPY

def test_nominal_copy_turns_off_mismatch_on_every_transistor():
    text = offset.nominal_copy(COMPARATOR.read_text())
    devices = [line for line in text.splitlines() if offset.DEVICE.search(line) and not line.startswith("*")]
    assert text.splitlines()[0].startswith(".subckt rx_comp_nominal ")
    assert text.rstrip().endswith(".ends rx_comp_nominal")
    assert len(devices) == COMPARATOR.read_text().count("sg13_lv_")
    assert all(line.endswith(" mm_ok=0") and ";" not in line for line in devices)
    assert "sg13g2_nand2_1" in text


def test_nominal_copy_refuses_a_netlist_without_one_comparator():
    with pytest.raises(offset.OffsetError, match="0 definitions"):
        offset.nominal_copy(".subckt rx_ladder a b\n.ends\n")
    text = COMPARATOR.read_text()
    with pytest.raises(offset.OffsetError, match="2 definitions"):
        offset.nominal_copy(text + text)
    with pytest.raises(offset.OffsetError, match="mm_ok"):
        offset.nominal_copy(text.replace("w=2u l=0.13u ng=1", "w=2u l=0.13u ng=1 mm_ok=1", 1))


# NGSPICE SESSIONS

def kit():
    if "PDK_ROOT" not in os.environ or shutil.which("ngspice") is None:
        raise RuntimeError("PDK_ROOT and ngspice are needed for the offset bench's ngspice tests")
    return Path(os.environ["PDK_ROOT"])


def spiceinit(folder):
    pdk = kit()
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {pdk / OSDI / name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)


@contextlib.contextmanager
def session_on(folder, name, text):
    spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    session = offset.Session(deck, folder / f"{name}.log")
    try:
        yield session
    finally:
        session.close()


def test_session_fails_on_a_broken_deck(tmp_path):
    with session_on(tmp_path, "broken", "* broken\nr1 a 0 1k\nxbad a b nosuchcell\n.tran 1p 1n\n.end\n") as session:
        with pytest.raises(offset.OffsetError):
            session.advance(0.5e-9)


def test_session_refuses_output_without_the_values(tmp_path):
    with session_on(tmp_path, "rc", "* rc\nv1 a 0 pwl(0 0 1p 1)\nr1 a b 1k\nc1 b 0 1p\n.tran 10p 5n\n.end\n") as session:
        session.advance(2e-9)
        assert session.read(["v(b)"], 2e-9)["v(b)"] == pytest.approx(1 - 2.718281828 ** -2, abs=1e-3)
        with pytest.raises(offset.OffsetError, match="nosuchnet"):
            session.read(["v(nosuchnet)"], 2e-9)
        session.send = lambda commands: "read0 = garbled\n"
        with pytest.raises(offset.OffsetError, match="no value of v\\(b\\)"):
            session.read(["v(b)"], 2e-9)


def test_session_fails_when_ngspice_ends(tmp_path):
    session = offset.Session.__new__(offset.Session)
    session.log = open(tmp_path / "cat.log", "w")
    session.count, session.started, session.deadline = 0, False, float("inf")
    session.process = offset.subprocess.Popen(["true"], stdin=offset.subprocess.PIPE, stdout=offset.subprocess.PIPE, text=True)
    session.process.wait()
    with pytest.raises(offset.OffsetError):
        session.send(["echo hello"])
    session.log.close()


# WHOLE BENCH ON IDEAL STAND-INS

def netlist(folder, sample, nominal):
    """The stand-ins as rx_comp and rx_comp_nominal, with the real ladder and clock driver."""
    pdk = kit()
    stand_in = STAND_IN.read_text()
    text = [stand_in.replace("set_", "sample_"),
            stand_in.replace("set_", "nominal_").replace(".subckt rx_comp ", ".subckt rx_comp_nominal ")
            .replace(".ends rx_comp", ".ends rx_comp_nominal"),
            (ROOT / "circuits/rx_ladder.sp").read_text(), (ROOT / "circuits/rx_clk.sp").read_text(),
            f".include {pdk / 'ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice'}"]
    values = {f"sample_{name}": value for name, value in sample.items()} | {f"nominal_{name}": value for name, value in nominal.items()}
    header = [f".lib {pdk / MODELS / name} {section}" for name, section in TYPICAL]
    header += [".temp 27", ".param vdd=1.2", ".param " + " ".join(f"{name}={value}" for name, value in values.items())]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    (folder / "netlist.spice").write_text("\n".join(text) + "\n")
    return folder / "header.spice", folder / "netlist.spice"


def stand_in(cal_mv, gain, operation_mv, step_mv, drift_uv=0):
    return {"cal": f"{cal_mv}m", "gain": gain, "operation": f"{operation_mv}m", "step": f"{step_mv}m", "drift": f"{drift_uv}u"}


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    found = {}
    for name, gain in (("gain_high", 1.05), ("gain_low", 0.95)):
        folder = tmp_path_factory.mktemp(name)
        spiceinit(folder)
        # The mismatch-free copy keeps code 0 with 0.9 mV left, which the ideal threshold takes back out.
        header, nets = netlist(folder, stand_in(5.3, gain, 5.3, 2.0), stand_in(0.9, 1.0, 0.9, 2.0))
        bench = offset.Bench(folder, header, nets, 1.2, nominal="")
        bench.run(folder / "ngspice.log")
        found[name] = bench
    return found


def test_bench_finds_the_stand_ins_codes_and_residual(benches):
    for bench in benches.values():
        for comparator in bench.comparators:
            if comparator.set_ == "s":
                assert comparator.calibration.kept == 3
                assert comparator.calibration.residual == pytest.approx(0.7e-3, abs=0.3e-3)
            else:
                assert comparator.calibration.kept == 0
                assert comparator.calibration.thresholds[0] == pytest.approx(0.9e-3, abs=0.3e-3)


@pytest.mark.parametrize("name, gain", [("gain_high", 1.05), ("gain_low", 0.95)])
def test_bench_reads_the_gain_error_in_operation(benches, name, gain):
    records = benches[name].records()
    for position, (_, difference) in records.items():
        expected = (gain - 1) * (position - 4) * LSB - 0.7e-3
        assert difference == pytest.approx(expected, abs=0.4e-3)
    value, position, part = offset.worst(records)
    assert part == "operation"
    assert position == (1 if gain > 1 else 7)
    assert value == pytest.approx(6.7e-3, abs=0.4e-3)


# ACROSS THE TEMPERATURE RANGE

# (sample drift, mismatch-free drift) in uV a degree, then the offsets in mV of calibration at -40 C read at
# 125 C and the reverse. The sample sits at 5.3 mV and its copy at 0 mV at 27 C, both with a 2 mV step, so
# the sample keeps code 2 at -40 C (-0.71 mV left) and code 4 at 125 C (+0.24 mV), and its copy keeps code 0
# with -0.67 and +0.98 mV: the sample moves 3.3 mV against its copy over the range.
DRIFTS = {"sample_rises": ((30, 10), (2.59, -3.06)), "sample_falls": ((-30, -10), (-3.99, 3.66))}


@pytest.fixture(scope="module")
def crossings(tmp_path_factory):
    found = {}
    for name, ((sample_drift, nominal_drift), _) in DRIFTS.items():
        folder = tmp_path_factory.mktemp(name)
        spiceinit(folder)
        header, nets = netlist(folder, stand_in(5.3, 1.0, 5.3, 2.0, sample_drift), stand_in(0.0, 1.0, 0.0, 2.0, nominal_drift))
        found[name] = {}
        for found_at, read_at, way in ((-40.0, 125.0, "cold_to_hot"), (125.0, -40.0, "hot_to_cold")):
            bench = offset.Bench(folder, header, nets, 1.2, positions=(1,), name=way, nominal="")
            bench.across(folder / way, found_at, read_at)
            found[name][way] = bench
    return found


@pytest.mark.parametrize("name", DRIFTS)
def test_offset_across_temperature_is_against_the_copy_taken_the_same_way(crossings, name):
    _, expected = DRIFTS[name]
    for way, value in zip(("cold_to_hot", "hot_to_cold"), expected):
        (_, difference), = crossings[name][way].records().values()
        assert difference == pytest.approx(value * 1e-3, abs=0.3e-3)


def test_offset_across_temperature_keeps_the_codes_of_the_calibrating_end(crossings):
    codes = {way: {c.set_: c.calibration.kept for c in bench.comparators} for way, bench in crossings["sample_rises"].items()}
    assert codes == {"cold_to_hot": {"s": 2, "n": 0}, "hot_to_cold": {"s": 4, "n": 0}}


def test_a_temperature_that_never_reaches_the_circuit_fails(tmp_path, monkeypatch):
    spiceinit(tmp_path)
    header, nets = netlist(tmp_path, stand_in(5.3, 1.0, 5.3, 2.0), stand_in(0.0, 1.0, 0.0, 2.0))
    bench = offset.Bench(tmp_path, header, nets, 1.2, positions=(1,), nominal="")
    advance = offset.Session.advance

    def without_temperature(session, moment):
        session.temperature, wanted = None, session.temperature
        try:
            advance(session, moment)
        finally:
            session.temperature = wanted
    monkeypatch.setattr(offset.Session, "advance", without_temperature)
    with pytest.raises(offset.OffsetError, match="runs at 27 C in place of -40 C"):
        bench.across(tmp_path / "lost", -40.0, 125.0)


def test_positions_outside_the_bank_are_refused(tmp_path):
    with pytest.raises(offset.OffsetError, match="positions"):
        offset.Bench(tmp_path, tmp_path / "header.spice", COMPARATOR, 1.2, positions=(0, 8))
