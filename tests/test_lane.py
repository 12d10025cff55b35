import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import lane  # noqa: E402
import readout  # noqa: E402

UI = lane.UI
VDD = 1.2


# RUN INPUTS

def test_lane_stops_without_a_corner(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment |= {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                    "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2"}
    done = subprocess.run([sys.executable, str(ROOT / "benches/lane.py"), "lane"], env=environment, cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "lane: SIGNOFF_CORNER not set" in done.stderr
    assert list(tmp_path.iterdir()) == []


# A stand-in for the front end with the bias nodes that the start-up sets
STAND_IN = """.subckt stand_in padp padn vdd vss
rp padp vcm 1k
rn padn vcm 1k
rcm vcm vss 10k
rtop vdd t<8> 1k
""" + "".join(f"rt{k} t<{k + 1}> t<{k}> 1k\n" for k in range(8)) + """rbottom t<0> vss 1k
.ends
"""


def test_benches_of_one_run_simulate_their_own_decks(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text(".param vdd=1.2\n")
    (tmp_path / "cells.spice").write_text(STAND_IN)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    deck = ["vdd vdd 0 {vdd}", "vp padp 0 0.35", "vn padn 0 0.25", "xrx padp padn vdd 0 stand_in", ".tran 10p 1n"]
    found = {}
    for bench in ("model", "lane"):
        folder = tmp_path / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        corner = lane.Corner()
        table = corner.simulate("clock", deck, ["v(xrx.t<4>)"], whole=False, span=1)
        assert corner.cpu["clock"] > 0
        found[bench] = table["v(xrx.t<4>)"][-1]
    assert found["model"] == pytest.approx(0.6, abs=1e-6) and found["lane"] == found["model"]
    assert sorted(path.name for path in (tmp_path / "spec").iterdir()) == ["lane", "model"]



def stand_in_corner(tmp_path, monkeypatch, failing, message="Error: Transient op failed, timestep too small"):
    """A corner on the stand-in front end whose ngspice prints message and exits 1 for a deck whose start-up
    transient takes one of the failing steps, and runs the others."""
    real = shutil.which("ngspice")
    assert real, "ngspice must be on PATH"
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\n"
                    f"for step in {' '.join(failing)}; do\n"
                    '  if grep -q "^optran 0 0 0 $step " "$2"; then\n'
                    f'    echo "Note: Transient op started"; echo "{message}"; exit 1\n'
                    "  fi\n"
                    "done\n"
                    f'exec "{real}" "$@"\n')
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}:{os.environ['PATH']}")
    (tmp_path / "header.spice").write_text(".param vdd=1.2\n")
    (tmp_path / "cells.spice").write_text(STAND_IN)
    folder = tmp_path / "run"
    folder.mkdir()
    for name, value in (("SIGNOFF_HEADER", tmp_path / "header.spice"), ("SIGNOFF_NETLIST", tmp_path / "cells.spice"),
                        ("SIGNOFF_DIR", folder), ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, str(value))
    return lane.Corner()


STAND_IN_DECK = ["vdd vdd 0 {vdd}", "vp padp 0 0.35", "vn padn 0 0.25", "xrx padp padn vdd 0 stand_in", ".tran 10p 1n"]


def test_a_failed_start_runs_again_at_the_next_step(tmp_path, monkeypatch):
    corner = stand_in_corner(tmp_path, monkeypatch, ["1n"])
    table = corner.simulate("clock", STAND_IN_DECK, ["v(xrx.t<4>)"], whole=False, span=1)
    assert table["v(xrx.t<4>)"][-1] == pytest.approx(0.6, abs=1e-6)
    assert corner.cpu["clock"] > 0
    assert "Transient op failed" in (corner.folder / "clock.start1n.log").read_text()
    assert "optran 0 0 0 2n 300n 0" in (corner.folder / "clock.sp").read_text()
    assert "again in 2n steps" in (corner.folder / "lane.log").read_text()


def test_a_start_that_fails_at_every_step_fails(tmp_path, monkeypatch):
    corner = stand_in_corner(tmp_path, monkeypatch, lane.START_STEPS[False])
    with pytest.raises(lane.spice.StartError):
        corner.simulate("clock", STAND_IN_DECK, ["v(xrx.t<4>)"], whole=False, span=1)
    assert sorted(path.name for path in corner.folder.glob("clock.start*.log")) == ["clock.start1n.log", "clock.start2n.log"]


def test_the_whole_lane_start_is_not_retried(tmp_path, monkeypatch):
    corner = stand_in_corner(tmp_path, monkeypatch, ["10p"])
    with pytest.raises(lane.spice.StartError):
        corner.simulate("lane", STAND_IN_DECK, ["v(xrx.t<4>)"], whole=True, span=1)
    assert not list(corner.folder.glob("lane.start*.log"))


def test_another_failure_is_not_retried(tmp_path, monkeypatch):
    corner = stand_in_corner(tmp_path, monkeypatch, ["1n"], message="doAnalyses: TRAN:  Timestep too small")
    with pytest.raises(lane.spice.SimulationError) as failure:
        corner.simulate("clock", STAND_IN_DECK, ["v(xrx.t<4>)"], whole=False, span=1)
    assert not isinstance(failure.value, lane.spice.StartError)
    assert not list(corner.folder.glob("clock.start*.log"))


# TRIM LINES

def test_trim_lines_follow_the_logic_decode():
    codes = [0] * 14
    codes[0] = 5            # ta<2> and ta<0> of even comparator 1
    codes[13] = 16 + 9      # tb<3> and tb<0> of odd comparator 7
    lines = lane.trim_lines(codes)
    assert [bit for bit, level in enumerate(lines) if level] == [0, 2, 108 + 0, 108 + 3]


def test_trim_lines_refuse_a_short_or_wide_code():
    with pytest.raises(ValueError):
        lane.trim_lines([0] * 13)
    with pytest.raises(ValueError):
        lane.trim_lines([32] + [0] * 13)


def test_trim_schedules_step_each_line_at_its_comparator_times():
    trims = [0] * 14
    trims[1] = [(0.0, 16 + 1), (5e-9, 2)]
    lines = lane.trim_schedules(trims)
    assert lines["trim12"] == [(0.0, 1), (5e-9, 0)]   # tb<0> of even comparator 2
    assert lines["trim9"] == [(0.0, 0), (5e-9, 1)]    # ta<1>
    assert lines["trim0"] == [(0.0, 0)]
    with pytest.raises(ValueError):
        lane.trim_schedules([[(1e-9, 3)]] + [0] * 13)


def test_receiver_drives_a_changing_line_by_pwl_and_a_fixed_one_by_dc():
    trims = [0] * 14
    trims[1] = [(0.0, 0), (5e-9, 2)]
    lines = lane.receiver(3, trims, whole=False)
    source = {line.split()[1]: line for line in lines if line.startswith("vctl")}
    wired = {line.split()[2]: line.split()[1] for line in lines if line.startswith("rctl")}
    assert "PWL(0.0 {0*vdd} 5e-09 {0*vdd} 5.04e-09 {1*vdd})" in source[wired["trim9"]]
    assert source[wired["trim8"]].endswith("{0*vdd}")
    assert source[wired["alpha1"]].endswith("{1*vdd}") and source[wired["alpha2"]].endswith("{0*vdd}")


def test_lane_deck_writes_plain_numbers_from_numpy_choices():
    # search.choose returns numpy scalars; a deck line such as ".tran 20p np.float64(1.4e-07)" stops ngspice.
    class Deck:
        name, folder = "tt", Path(".")

        def simulate(self, name, lines, vectors, whole, span):
            self.lines = lines
            return {}

    deck = Deck()
    phase, alpha = np.float64(12.1e-9), np.int64(4)
    lane.lane_run(deck, "lane_even", lane.prbs.prbs7(20), phase, lane.CLOCK_LEAD, alpha, [np.int64(1)] + [0] * 111)
    assert not [line for line in deck.lines if "np." in line]
    stop = float(next(line for line in deck.lines if line.startswith(".tran")).split()[2])
    assert stop == pytest.approx(phase + (20 + lane.TAIL + 0.25) * UI, rel=1e-12)


def test_receiver_takes_the_logic_lines_in_place_of_codes():
    levels = [0] * 112
    levels[8 * 9 + 5] = 1   # tb<1> of odd comparator 3
    deck = lane.receiver(0, [31] * 14, logic_lines=levels)
    source = {line.split()[1]: line for line in deck if line.startswith("vctl")}
    wired = {line.split()[2]: line.split()[1] for line in deck if line.startswith("rctl")}
    assert source[wired["trim77"]].endswith("{1*vdd}")
    assert all(source[wired[f"trim{at}"]].endswith("{0*vdd}") for at in range(112) if at != 77)


@pytest.mark.parametrize("levels", [[0] * 111, [2] + [0] * 111])
def test_receiver_refuses_garbled_logic_lines(levels):
    with pytest.raises(ValueError):
        lane.receiver(0, [0] * 14, logic_lines=levels)


def test_defaults_name_each_plan_value_in_its_unit():
    params = lane.link.Params(measured=("aperture", "alpha", "gain", "thresholds", "cal_thresholds", "trim_step",
                                        "trim_sign", "noise_rms", "lsb"))
    figures = lane.defaults(params)
    assert figures["default_tau_main_ps"] == pytest.approx(120)
    assert figures["default_track_bank_ps"] == pytest.approx(410)
    assert figures["default_emf_vppd"] == pytest.approx(1.6)
    assert "default_alpha" not in figures and "default_noise_rms_mv" not in figures
    assert lane.defaults(lane.link.Params())["default_noise_rms_mv"] == pytest.approx(1.0)
    assert lane.defaults(lane.link.Params(lsb=0.03))["default_threshold_spacing_mv"] == pytest.approx(40.0)


def test_training_counts_only_when_locked_with_no_failure_flag():
    clean = {"locked": 1, "cal_fail": 0, "cal_timeout": 0, "adapt_timeout": 0, "check_timeout": 0}
    assert lane.trained({"flags": clean})
    assert not lane.trained({"flags": clean | {"locked": 0}})
    for flag in ("cal_fail", "cal_timeout", "adapt_timeout", "check_timeout"):
        assert not lane.trained({"flags": clean | {flag: 1}})
    with pytest.raises(KeyError):
        lane.trained({"flags": {"locked": 1}})


def test_columns_of_saved_vectors():
    assert lane.column("v(xrx.she<0>)") == "xrx.she<0>"
    assert lane.column("i(vsupply)") == "vsupply#branch"
    assert lane.column("time") == "time"


# PATTERN RUNS

def synthetic_run(samples=6, swap=False, shares=None):
    """A front-end table with openings at 1 ns + n UI, each bank's clock rising 0.4 UI after its samples and
    falling 0.9 UI later, y(n) = 10 (n + 1) mV held on its bank, pad 20 (n + 1) mV, and q of comparator k high
    where y exceeds (k - 4) 10 mV."""
    time = np.arange(0, 1e-9 + (samples + 3) * UI, 1e-12)
    when = 1e-9 + UI * np.arange(samples)
    table = {"time": time, "smp": np.full(len(time), VDD)}
    for instant in when:
        table["smp"][(time >= instant) & (time < instant + 0.3 * UI)] = 0.0
    for name in ("sep", "sen", "sop", "son", "v(padn)", "cke", "cko"):
        table[name] = np.zeros(len(time))
    table["v(padp)"] = np.zeros(len(time))
    for k in range(1, 8):
        table[f"v(qe{k})"] = np.zeros(len(time))
        table[f"v(qo{k})"] = np.zeros(len(time))
    for n, instant in enumerate(list(when) + [when[-1] + UI, when[-1] + 2 * UI]):
        bank = (n + swap) % 2
        clock, node, q = ("cke", "sep", "qe") if bank == 0 else ("cko", "sop", "qo")
        table[clock][(time >= instant + 0.4 * UI) & (time < instant + 1.3 * UI)] = VDD
        if n < samples:
            level = 0.01 * (n + 1)
            table[node][time >= instant] = level
            table["v(padp)"][time >= instant - 0.5 * UI] = 0.02 * (n + 1)
            for k in range(1, 8):
                table[f"v({q}{k})"][time >= instant + 0.5 * UI] = VDD * (level > (k - 4) * 0.01)
    for bank, code in enumerate(shares or []):
        for n in range(bank, samples, 2):
            for bit in range(3):
                name = f"v(xrx.{('she', 'sho')[bank]}<{bit}>)"
                table.setdefault(name, np.zeros(len(time)))
                pulse = (time > when[n] + 0.1 * UI) & (time < when[n] + 0.3 * UI)
                table[name][pulse] = VDD * (code[n // 2] >> bit & 1 if isinstance(code, list) else code >> bit & 1)
    return table, when


def test_pattern_reads_each_sample_on_its_own_bank():
    table, when = synthetic_run()
    run = lane.Pattern(table, when, VDD)
    assert run.y == pytest.approx(0.01 * np.arange(1, 7), abs=1e-9)
    assert run.pad == pytest.approx(0.02 * np.arange(1, 7), abs=1e-9)
    assert run.edge - run.opening == pytest.approx(np.full(6, 0.4 * UI), abs=2e-12)
    assert list(run.decisions(1)) == [1, 1, 1, 1, 1, 0, 0]   # 20 mV against thresholds -30 to +30 mV
    assert list(run.decisions(5)) == [1] * 7


def test_pattern_refuses_swapped_parities():
    table, when = synthetic_run(swap=True)
    with pytest.raises(readout.ReadoutError, match="parity"):
        lane.Pattern(table, when, VDD)


def test_share_check_passes_the_code_in_force_and_fails_a_stale_one():
    table, when = synthetic_run(shares=[5, 3])
    run = lane.Pattern(table, when, VDD)
    lane.check_shares(run, [(n, 5 if n % 2 == 0 else 3) for n in range(6)])
    with pytest.raises(readout.ReadoutError, match="sample 1 code 5"):
        lane.check_shares(run, [(n, 5) for n in range(6)])


# LANE SAMPLES AND MARGINS

def test_run_samples_read_both_starts_on_their_own_parity():
    even, when = synthetic_run()
    odd, _ = synthetic_run(swap=True)
    samples = lane.run_samples([even, odd], VDD, when)
    assert samples == pytest.approx(np.tile(0.01 * np.arange(1, 7), (2, 1)), abs=1e-9)
    values, bank = lane.banked_samples(odd, VDD, when)
    assert list(bank) == [1, 0, 1, 0, 1, 0]
    assert lane.shared_samples(odd, VDD, when) == pytest.approx(values, abs=1e-12)


def test_run_samples_refuse_runs_in_the_wrong_order():
    even, when = synthetic_run()
    odd, _ = synthetic_run(swap=True)
    with pytest.raises(readout.ReadoutError, match="even-start"):
        lane.run_samples([odd, even], VDD, when)


def lane_rule():
    return np.array([[-0.02, 0.03], [-0.01, 0.04]])   # [parity, previous bit]


def planted(bits, distance):
    """y(n) of both runs at the given distance from the DFE's threshold of each run's parity, [run, n]."""
    rule = lane_rule()
    n = np.arange(len(bits))
    previous = np.concatenate(([0], bits[:-1]))
    return np.array([rule[(n + start) % 2, previous] + (2.0 * bits - 1.0) * distance for start in (0, 1)])


def test_least_margin_of_both_runs_known_answer():
    bits = lane.prbs.prbs7(40)
    samples = planted(bits, 0.05)
    assert lane.least_margin(samples, bits, lane_rule()) == pytest.approx(0.05, abs=1e-12)
    # The odd-start run's threshold is its own parity's: on the even one's, a sample would move by 10 mV.
    samples[1, 20] = planted(bits, 0.02)[1, 20]
    assert lane.least_margin(samples, bits, lane_rule()) == pytest.approx(0.02, abs=1e-12)


def test_least_margin_of_both_runs_leaves_out_start_up_and_missing_samples():
    bits = lane.prbs.prbs7(40)
    samples = planted(bits, 0.05)
    samples[0, lane.START_UP - 1] = planted(bits, -0.2)[0, lane.START_UP - 1]
    samples[1, 30] = np.nan
    assert lane.least_margin(samples, bits, lane_rule()) == pytest.approx(0.05, abs=1e-12)
    samples[1, lane.START_UP] = planted(bits, -0.01)[1, lane.START_UP]
    assert lane.least_margin(samples, bits, lane_rule()) == pytest.approx(-0.01, abs=1e-12)


def test_least_margin_of_both_runs_picks_either_run():
    bits = lane.prbs.prbs7(40)
    for run, other in ((0, 1), (1, 0)):
        samples = planted(bits, 0.05)
        samples[run, 25] = planted(bits, 0.01)[run, 25]
        samples[other, 12] = planted(bits, 0.03)[other, 12]
        assert lane.least_margin(samples, bits, lane_rule()) == pytest.approx(0.01, abs=1e-12)


def test_least_margin_of_both_runs_refuses_garbled_samples():
    bits = lane.prbs.prbs7(40)
    with pytest.raises(lane.measure.MeasureError):
        lane.least_margin(planted(bits, 0.05)[:, :-1], bits, lane_rule())
    with pytest.raises(lane.measure.MeasureError):
        lane.least_margin(planted(bits, 0.05)[0], bits, lane_rule())
    with pytest.raises(lane.measure.MeasureError):
        lane.least_margin(np.full((2, 40), np.nan), bits, lane_rule())


def test_odd_start_model_puts_bit_n_on_the_other_parity():
    pulse = staircase([0.1, 0.05, 0.0])
    params = lane.link.Params(tau_main=1e-12, track_main=0.2 * UI, tau_bank=1e-12, track_bank=0.2 * UI)
    params.alpha[1, 4], params.gain[1, 4] = 0.25, 0.8
    bits = np.array([1, 1, 0, 1, 0, 0, 1])
    phase = 0.5 * UI - params.aperture
    even = lane.link.simulate(bits, pulse, params, phase, 4, 0, seed=1).y
    odd = lane.odd_start_y(bits, pulse, params, phase, 4, 0, np.zeros((2, 7), dtype=int))
    assert even[1::2] == pytest.approx([0.08, 0.04, -0.088], abs=1e-9)
    assert odd[0::2] == pytest.approx([0.064, -0.056, -0.04, 0.056], abs=1e-9)
    assert odd[1::2] == pytest.approx(np.array([0.08, 0.06, -0.1]) / 1.5, abs=1e-9)


class LaneCorner:
    name, vdd = "tt", VDD

    def __init__(self, folder):
        self.folder, self.cpu = folder, {"lane_even": 100.0, "lane_odd": 120.0}

    def step(self, text):
        self.text = getattr(self, "text", []) + [text]


def test_lane_figures_measure_the_transistor_samples_from_the_thresholds_on_the_node(tmp_path, monkeypatch):
    # Transistor samples are the model's plus each parity's zero-input level, one of them 30 mV nearer its threshold.
    params = quiet()
    pulse = staircase([0.2, 0.1])
    bits = lane.prbs.prbs7(lane.LANE_BITS)
    base = np.zeros((2, 8))
    base[0, 4], base[1, 4] = 0.01, -0.02
    first = {"phase": 0.5 * UI - params.aperture, "pulse": pulse, "timing": lane.Timing(params.aperture, [0, 0], [0, 0]),
             "figures": (None, None, base, None)}
    # The CDR holds 0.2 UI after the model's choice, still on the staircase's flat main cursor.
    logic = {"alpha": 4, "tap": 0, "trim_lines": [0] * 112, "held_time": 0.7 * UI}
    model = lane.link.simulate(bits, pulse, params, first["phase"], 4, 0, seed=1).y
    samples = np.array([model + base[np.arange(len(bits)) % 2, 4], model + base[(np.arange(len(bits)) + 1) % 2, 4]])
    worst = next(n for n in range(60, len(bits)) if bits[n] == bits[n - 2])   # 80 mV in the model
    samples[1, worst] -= 0.03 * (2 * bits[worst] - 1)
    samples[0, -1] = np.nan
    time = np.linspace(0, (lane.LANE_BITS + 20) * UI, 2000)
    table = {"time": time, "i(vsupply)": np.full(len(time), -1e-3)}
    monkeypatch.setattr(lane, "run_samples", lambda tables, vdd, when: samples.copy())
    monkeypatch.setattr(lane, "read_codes", lambda table, vdd: None)
    monkeypatch.setattr(lane, "through_dfe", lambda words, tap, folder: bits)
    simulate, phases = lane.link.simulate, []
    monkeypatch.setattr(lane.link, "simulate", lambda bits, pulse, params, phase, *rest, **options:
                        phases.append(phase) or simulate(bits, pulse, params, phase, *rest, **options))
    figures = lane.lane_figures(LaneCorner(tmp_path), first, {"params": params}, logic, bits, [table, table])
    assert figures["least_margin_model_mv"] == pytest.approx(80, abs=1e-6)
    assert figures["least_margin_mv"] == pytest.approx(50, abs=1e-6)
    assert figures["errors"] == 0 and figures["bits"] == 2 * (lane.LANE_BITS - lane.START_UP)
    held = 0.7 * UI - params.aperture
    assert len(phases) == 2 and phases == pytest.approx([held, held], abs=1e-18)
    assert figures["phase_ps"] == pytest.approx(1e12 * held)
    assert figures["cdr_phase_ps"] == pytest.approx(1e12 * 0.2 * UI)


def test_lane_phase_is_the_held_sample_time_less_the_aperture():
    first = {"timing": lane.Timing(180e-12, [0, 0], [0, 0])}
    assert lane.lane_phase(first, {"held_time": 50e-9}) == pytest.approx(50e-9 - 180e-12, abs=1e-21)
    with pytest.raises(KeyError):
        lane.lane_phase(first, {"theta": 0.5})


# MODEL MARGINS

def staircase(cursors):
    return lane.channel.Pulse(UI, UI / 32, 0.0, np.repeat(np.asarray(cursors, dtype=float), 32), 0.0)


def quiet(**changes):
    return lane.link.Params(**({"tau_main": 1e-12, "track_main": 0.2 * UI, "tau_bank": 1e-12, "track_bank": 0.2 * UI,
                                "noise_rms": np.zeros((2, 7))} | changes))


@pytest.mark.parametrize("post, best_tap", [(0.1, 2), (-0.1, -2)])
def test_margin_shortfall_known_answer(post, best_tap):
    # Code 0 with a 2 LSB tap takes out the post cursor (160 mV), and code 0 without the tap leaves 80 mV.
    survey = lane.search.Survey(staircase([0.2, post]), quiet())
    found = lane.margin_shortfall(survey, 0.5 * UI, 0, 0, None)
    assert found["trained_margin_mv"] == pytest.approx(80, abs=1e-6)
    assert found["best_margin_mv"] == pytest.approx(160, abs=1e-6)
    assert found["margin_shortfall_mv"] == pytest.approx(80, abs=1e-6)
    assert (found["best_alpha"], found["best_tap"]) == (0, best_tap)
    at_best = lane.margin_shortfall(survey, 0.5 * UI, 0, best_tap, None)
    assert at_best["margin_shortfall_mv"] == pytest.approx(0, abs=1e-9)


def test_margin_shortfall_takes_the_trained_trims():
    survey = lane.search.Survey(staircase([0.2, 0.1]), quiet())
    trim = np.zeros((2, 7), dtype=int)
    trim[1, 3] = 5   # the odd bank's comparator 4, the tap-0 threshold, 20 mV higher
    found = lane.margin_shortfall(survey, 0.5 * UI, 0, 0, trim)
    assert found["trained_margin_mv"] == pytest.approx(60, abs=1e-6)
    assert found["best_margin_mv"] == pytest.approx(160, abs=1e-6)
    assert found["margin_shortfall_mv"] == pytest.approx(100, abs=1e-6)


@pytest.mark.parametrize("alpha, tap, trim", [(8, 0, None), (-1, 0, None), (0, 4, None), (0, 0.5, None),
                                              (0, 0, np.zeros((2, 6), dtype=int))])
def test_margin_shortfall_refuses_codes_the_logic_has_not(alpha, tap, trim):
    survey = lane.search.Survey(staircase([0.2, 0.1]), quiet())
    with pytest.raises(ValueError):
        lane.margin_shortfall(survey, 0.5 * UI, alpha, tap, trim)


def test_model_figures_take_each_cable_at_the_codes_the_logic_trained_to(tmp_path, monkeypatch):
    # The 20 dB cable's post cursor is negative, so the model picks a tap of -2 there while the logic stops at 0.
    params = quiet(noise_rms=np.full((2, 7), 1e-3))
    pulses = {"twinax10m": staircase([0.2, 0.1]), lane.CABLE_20DB: staircase([0.2, -0.1])}
    clean = {"locked": 1, "cal_fail": 0, "cal_timeout": 0, "adapt_timeout": 0, "check_timeout": 0}
    trainings = {"training": {"flags": clean, "alpha": 4, "tap": 0},
                 "training_20db": {"flags": clean | {"locked": 0}, "alpha": 0, "tap": 0}}
    trained_on = {}

    def train(corner, name, params, pulse, phase, trace=False, jitter=False):
        trained_on[name] = (pulse, jitter)
        # The 14 dB CDR holds 0.1 UI late, on the staircase's flat main cursor; the 20 dB one where it started.
        late = 0.1 * UI if name == "training" else -0.25 * UI
        sweeps = [jitter_sweep(hz, failing) for hz, failing in zip(lane.training.JITTER_HZ, (1.0, 0.4))]
        return trainings[name] | {"trim_lines": [0] * 112, "settle_words": 900, "words": 4000, "attempts": 1,
                                  "lock_words": 850 if name == "training" else None,
                                  "held_time": phase + params.aperture + late, "cdr_phase": late} \
            | ({"jitter": sweeps, "jitter_ui_pp": lane.training.check_jitter({"jitter": sweeps})} if jitter else {})

    monkeypatch.setattr(lane, "channel_pulse", lambda corner, cable="twinax10m": pulses[cable])
    monkeypatch.setattr(lane, "train", train)
    first = {"params": params, "pulse": pulses["twinax10m"], "phase": 0.5 * UI - params.aperture,
             "trim": np.zeros((2, 7), dtype=int)}
    figures = lane.model_figures(LaneCorner(tmp_path), first)
    assert trained_on == {"training": (pulses["twinax10m"], True), "training_20db": (pulses[lane.CABLE_20DB], False)}
    assert figures["cdr_phase_ps"] == pytest.approx(1e12 * 0.1 * UI)
    assert figures["cdr_margin_mv"] == pytest.approx(80, abs=1e-6)
    assert figures["best_phase_margin_mv"] == pytest.approx(80, abs=1e-6)
    assert figures["cdr_margin_shortfall_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["lock_words"] == 850
    assert (figures["jtol_1mhz_ui_pp"], figures["jtol_10mhz_ui_pp"]) == (0.8, 0.315)
    assert figures["cdr_phase_20db_ps"] == pytest.approx(-1e12 * 0.25 * UI)
    assert figures["margin_shortfall_mv"] == pytest.approx(80, abs=1e-6)
    assert figures["trained_margin_mv"] == pytest.approx(80, abs=1e-6)
    assert (figures["best_alpha"], figures["best_tap"]) == (0, 2)
    assert (figures["alpha_20db"], figures["tap_20db"], figures["locked_20db"]) == (0, 0, 0)
    assert (figures["model_alpha_20db"], figures["model_tap_20db"]) == (0, -2)
    assert figures["margin_20db_mv"] == pytest.approx(80, abs=1e-6)
    assert figures["best_margin_20db_mv"] == pytest.approx(160, abs=1e-6)
    at_choice = lane.search.log10_error_rate(lane.search.Survey(pulses[lane.CABLE_20DB], params), 0.5 * UI, 0, -2,
                                             offset=lane.OFFSET_ROW)
    assert figures["log10_ber_20db"] > at_choice + 10
    assert figures["locked"] == 1 and figures["settle_words"] == 900


# PHASE THE CDR HOLDS

def triangle(peak, dt=UI / 32, height=0.2):
    """A pulse rising and falling linearly over a UI either side of peak (s), so that the margin at alpha 0 and tap 0
    is 0.8 V height (1 - 2 |t - peak| / UI): the main cursor loses what the neighbouring cursor gains."""
    times = np.arange(int(round(3 * UI / dt)) + 1) * dt
    return lane.channel.Pulse(UI, dt, 0.0, height * np.maximum(0.0, 1 - np.abs(times - peak) / UI), 0.0)


@pytest.mark.parametrize("late", [0.25, -0.25])
def test_phase_figures_known_answer(late):
    survey = lane.search.Survey(triangle(UI), quiet())
    found = lane.phase_figures(survey, UI, UI + late * UI, 0, 0, None)
    assert found["cdr_phase_ps"] == pytest.approx(1e12 * late * UI)
    assert found["cdr_margin_mv"] == pytest.approx(80, abs=1e-3)
    assert found["best_phase_margin_mv"] == pytest.approx(160, abs=1e-3)
    assert found["cdr_margin_shortfall_mv"] == pytest.approx(80, abs=1e-3)
    assert found["best_phase_ps"] == pytest.approx(0, abs=1e-6)


def test_phase_figures_take_the_trained_trims():
    survey = lane.search.Survey(triangle(UI), quiet())
    trim = np.zeros((2, 7), dtype=int)
    trim[0, 3] = 5   # the even bank's tap-0 threshold 20 mV higher
    found = lane.phase_figures(survey, UI, UI, 0, 0, trim)
    assert found["cdr_margin_mv"] == pytest.approx(140, abs=1e-3)
    assert found["cdr_margin_shortfall_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("held, alpha, tap", [(UI + 0.51 * UI, 0, 0), (UI - 0.51 * UI, 0, 0), (np.nan, 0, 0),
                                              (UI, 8, 0), (UI, 0, 4)])
def test_phase_figures_refuse_a_phase_off_the_ui_or_codes_out_of_range(held, alpha, tap):
    survey = lane.search.Survey(triangle(UI), quiet())
    with pytest.raises(ValueError):
        lane.phase_figures(survey, UI, held, alpha, tap, None)


@pytest.mark.parametrize("side", [1, -1])
def test_best_sample_time_finds_a_peak_between_grid_phases_either_side(side):
    # The peak lies half a grid step off the grid, 6.5 steps from the centre, on a pulse fine enough to resolve it.
    peak = UI + side * 6.5 * UI / 64
    survey = lane.search.Survey(triangle(peak, dt=UI / 256), quiet(tau_main=1e-14, tau_bank=1e-14))
    time, widest = lane.search.best_sample_time(survey, UI, 0, 0)
    assert time == pytest.approx(peak, abs=1e-16)
    assert widest == pytest.approx(0.16, abs=1e-9)


def test_best_sample_time_picks_the_higher_of_two_peaks_either_way_round():
    for early, late in ((0.1, 0.2), (0.2, 0.1)):
        first, second = triangle(UI - 0.25 * UI, height=early), triangle(UI + 0.25 * UI, height=late)
        pulse = lane.channel.Pulse(UI, UI / 32, 0.0, np.maximum(first.volts, second.volts), 0.0)
        time, _ = lane.search.best_sample_time(lane.search.Survey(pulse, quiet()), UI, 0, 0)
        assert abs(time - UI) > 0.1 * UI and (time > UI) == (late > early)


@pytest.mark.parametrize("centre, alpha, tap", [(np.nan, 0, 0), (UI, -1, 0), (UI, 0, 0.5)])
def test_best_sample_time_refuses_garbled_input(centre, alpha, tap):
    survey = lane.search.Survey(triangle(UI), quiet())
    with pytest.raises(ValueError):
        lane.search.best_sample_time(survey, centre, alpha, tap)


def ramp_front(origin=2e-9):
    main = np.zeros((64, lane.prbs.PERIOD))
    main[:, 0] = 0.1
    described = lane.plant.case(quiet(), main[32], main[32], 1, main_phases=main, bank_phases=main * 0,
                                phase_origin_s=origin)
    return lane.plant.from_case(described)


@pytest.mark.parametrize("theta, within", [(0.75, 0.75), (1.75, 0.75), (-0.25, 0.75), (0.5, 0.5), (3.0, 0.0)])
def test_held_time_takes_theta_within_the_ui_of_the_grid(theta, within):
    assert lane.held_time(ramp_front(), theta) == pytest.approx(2e-9 + within * UI, abs=1e-21)


@pytest.mark.parametrize("theta", [None, np.nan, np.inf, "0.5", True])
def test_held_time_refuses_a_missing_or_garbled_theta(theta):
    with pytest.raises((ValueError, TypeError)):
        lane.held_time(ramp_front(), theta)


def test_train_writes_phase_tables_centred_on_the_choice_and_a_quarter_ui_early_start(tmp_path, monkeypatch):
    params, pulse = quiet(), staircase([0.2, 0.1])
    phase = 0.5 * UI - params.aperture
    seen = {}

    def fake(case, folder, trace=None, budget=None, jitter=False):
        seen["front"] = lane.plant.from_case(json.loads(Path(case).read_text()))
        seen["jitter"] = jitter
        return {"flags": {"locked": 1}, "settle_words": 900, "alpha": 4, "tap": 0, "trim_codes": [0] * 14,
                "trim_lines": [0] * 112, "words": 1500, "attempts": 1, "lock_words": 950, "theta": 1.625,
                "end_theta": 1.6}

    monkeypatch.setattr(lane.training, "train", fake)
    result = lane.train(LaneCorner(tmp_path), "training", params, pulse, phase, jitter=True)
    front = seen["front"]
    assert front.phased and front.start == lane.START_PHASE == 0.25 and seen["jitter"]
    assert front.sample_time(0.5) == pytest.approx(0.5 * UI, abs=1e-21)
    assert front.held_phases.shape == (64, lane.prbs.PERIOD)
    # the mean theta after lock, 1.625 UI from grid index 0, is 0.125 UI past the choice within the UI
    assert result["held_time"] == pytest.approx(0.625 * UI, abs=1e-21)
    assert result["cdr_phase"] == pytest.approx(0.125 * UI, abs=1e-21)


def test_train_takes_the_last_phase_without_a_lock(tmp_path, monkeypatch):
    params = quiet()
    monkeypatch.setattr(lane.training, "train", lambda case, folder, trace=None, budget=None, jitter=False: {
        "flags": {"locked": 0}, "settle_words": 0, "alpha": 7, "tap": 3, "trim_codes": [0] * 14, "trim_lines": [0] * 112,
        "words": 65536, "attempts": 3, "lock_words": None, "theta": None, "end_theta": 0.3})
    result = lane.train(LaneCorner(tmp_path), "training", params, staircase([0.2, 0.1]), 0.5 * UI - params.aperture)
    assert result["cdr_phase"] == pytest.approx(-0.2 * UI, abs=1e-21)


# JITTER TOLERANCE

def jitter_sweep(hz, failing=None, locked=1, **changes):
    """A sweep that passes every amplitude below failing and fails there with one new mismatch."""
    steps = []
    for amplitude in lane.training.JITTER_UI_PP:
        fails = amplitude == failing
        steps.append({"ui_pp": amplitude, "words": 1200, "errors_before": 3, "errors_after": 4 if fails else 3,
                      "lost": False, "cdr_locked": 1})
        if fails:
            break
    return {"hz": hz, "locked": locked, "steps": steps if locked else []} | changes


def test_jitter_tolerance_is_the_last_amplitude_before_the_first_failure():
    assert lane.training.tolerance(jitter_sweep(1e6, 0.8)) == 0.63
    assert lane.training.tolerance(jitter_sweep(1e6, 0.05)) == 0.0
    assert lane.training.tolerance(jitter_sweep(1e6)) == 4.0
    assert lane.training.tolerance(jitter_sweep(1e6, locked=0)) == 0.0


def test_jitter_tolerance_stops_at_a_failure_in_the_middle():
    sweep = jitter_sweep(1e6)
    sweep["steps"][5]["lost"] = True   # 0.16 UI lost the lock, the rest passed
    assert lane.training.tolerance(sweep) == 0.125
    sweep = jitter_sweep(1e6)
    sweep["steps"][5]["errors_after"] = 2   # a count that fell: the checker restarted
    assert lane.training.tolerance(sweep) == 0.125
    sweep = jitter_sweep(1e6)
    for step in sweep["steps"]:
        step["errors_before"] = step["errors_after"] = lane.training.SATURATED
    assert lane.training.tolerance(sweep) == 0.0


@pytest.mark.parametrize("garble", ["no count", "text count", "negative", "lost as number", "no lost", "truncated",
                                    "skipped", "swapped", "steps without lock", "no steps"])
def test_jitter_tolerance_refuses_a_missing_or_garbled_count(garble):
    sweep = jitter_sweep(1e6, 0.8)
    steps = sweep["steps"]
    if garble == "no count":
        del steps[3]["errors_after"]
    elif garble == "text count":
        steps[3]["errors_before"] = "3"
    elif garble == "negative":
        steps[3]["errors_before"] = steps[3]["errors_after"] = -1
    elif garble == "lost as number":
        steps[3]["lost"] = 0
    elif garble == "no lost":
        del steps[3]["lost"]
    elif garble == "truncated":
        del steps[-1]
    elif garble == "skipped":
        del steps[2]
    elif garble == "swapped":
        steps[2], steps[3] = steps[3], steps[2]
    elif garble == "steps without lock":
        sweep["locked"] = 0
    else:
        del sweep["steps"]
    with pytest.raises(lane.training.TrainingError):
        lane.training.tolerance(sweep)


def test_jitter_sweeps_come_at_each_frequency_in_order():
    sweeps = [jitter_sweep(1e6, 1.0), jitter_sweep(10e6, 0.4)]
    assert lane.training.check_jitter({"jitter": sweeps}) == [0.8, 0.315]
    for garbled in (sweeps[::-1], sweeps[:1], [], None):
        with pytest.raises(lane.training.TrainingError):
            lane.training.check_jitter({"jitter": garbled})
    with pytest.raises(lane.training.TrainingError):
        lane.training.check_jitter({})


def test_jitter_hold_is_whole_periods_of_at_least_1024_words_and_8_periods():
    assert lane.training.hold_words(1e6) == 1200
    assert lane.training.hold_words(10e6) == 69 * 15
    assert lane.training.hold_words(100e3) == 8 * 1500
    with pytest.raises(lane.training.TrainingError):
        lane.training.hold_words(7e6)


def test_jitter_figures_name_each_frequency():
    assert lane.jitter_figures({"jitter_ui_pp": [0.8, 0.315]}) == {"jtol_1mhz_ui_pp": 0.8, "jtol_10mhz_ui_pp": 0.315}
    with pytest.raises(ValueError):
        lane.jitter_figures({"jitter_ui_pp": [0.8]})


@pytest.mark.parametrize("changes", [{"theta": None, "flags": {"locked": 1}}, {"theta": float("nan")},
                                     {"end_theta": None}, {"theta": "0.4"}, {"lock_words": None, "flags": {"locked": 1}}])
def test_training_phase_refuses_a_missing_or_garbled_theta(changes):
    result = {"flags": {"locked": 0}, "theta": 0.45, "end_theta": 0.44, "lock_words": 900} | changes
    with pytest.raises(lane.training.TrainingError):
        lane.training.check_phase(result)


def test_training_phase_takes_no_theta_without_a_lock():
    result = {"flags": {"locked": 0}, "theta": None, "end_theta": 0.44, "lock_words": None}
    assert lane.training.check_phase(result) is result
    missing = dict(result)
    del missing["end_theta"]
    with pytest.raises(lane.training.TrainingError, match="end_theta"):
        lane.training.check_phase(missing)


# THRESHOLD SEARCH

class FakeRun:
    """Shared node a e(n) + b e(n-1) + before e(n-2) + c with a small bend, seven comparators a bank at known
    thresholds, each decision of 1 lowering the comparator's next threshold by memory and each 0 raising it as much."""

    def __init__(self, emf, thresholds, a=(0.33, 0.31), b=(-0.16, -0.15), c=(0.002, -0.001), memory=0.0, bend=0.01,
                 before=0.0, coupling=0.0):
        self.y = np.array([a[n % 2] * emf[n] + b[n % 2] * (emf[n - 1] if n else 0.0) + c[n % 2] + bend * emf[n] ** 3
                           + before * (emf[n - 2] if n >= 2 else 0.0) for n in range(len(emf))])
        self.decided = []
        for n, y in enumerate(self.y):
            previous = self.decided[n - 2] if n >= 2 else np.zeros(7, dtype=int)
            moved = coupling * (emf[n - 1] if n else 0.0)
            self.decided.append((y + moved > thresholds[n % 2] + memory * (1 - 2 * previous)).astype(int))

    def decisions(self, n):
        return self.decided[n]


@pytest.mark.parametrize("memory", [0.0, 0.75e-3, 1.9e-3])
def test_sweep_finds_the_middle_of_every_threshold(memory):
    rng = np.random.default_rng(4)
    thresholds = np.tile((np.arange(1, 8) - 4) * 0.04 * 0.8, (2, 1)) + rng.uniform(-0.004, 0.004, (2, 7))
    fit = {0: (0.3, -0.15, 0.0), 1: (0.3, -0.15, 0.0)}
    sweep = lane.Sweep("test", 4, np.zeros((2, 7), dtype=int), 1.5e-3, fit)
    while sweep.open() or sweep.runs == 0:
        assert sweep.runs <= lane.STAGES + lane.SPARE
        emf = sweep.levels(sweep.targets())
        sweep.take(FakeRun(emf, thresholds, memory=memory), emf)
    assert np.abs(sweep.thresholds() - thresholds).max() < 0.75e-3
    edges = sweep.edges()
    assert np.abs(edges[0] - edges[1] - 2 * memory).max() < 1.5e-3
    assert sweep.fit[0][0] == pytest.approx(0.33, rel=0.1)


def test_sweep_from_expected_brackets_reaches_a_threshold_outside_them():
    thresholds = np.tile((np.arange(1, 8) - 4) * 0.04, (2, 1))
    thresholds[1, 6] += 0.006
    starts = {(parity, k): ((k - 4) * 0.04 - 0.003, (k - 4) * 0.04 + 0.003) for parity in (0, 1) for k in range(1, 8)}
    sweep = lane.Sweep("test", 4, np.zeros((2, 7), dtype=int), 1.5e-3, {0: (0.33, -0.16, 0.002), 1: (0.31, -0.15, -0.001)}, starts)
    while sweep.open() or sweep.runs == 0:
        assert sweep.runs <= lane.STAGES + lane.SPARE
        emf = sweep.levels(sweep.targets())
        sweep.take(FakeRun(emf, thresholds, memory=0.75e-3), emf)
    assert np.abs(sweep.thresholds() - thresholds).max() < 0.75e-3


# A bank that keeps part of the sample before last moves a lone probe after the span's end by a few mV.
@pytest.mark.parametrize("before", [0.0, 0.006, -0.006])
def test_sweep_fits_what_the_bank_keeps_from_the_sample_before_last(before):
    thresholds = link_plan(0.04)
    thresholds[1, 6] += 0.003
    fit = {0: (0.33, -0.16, 0.002), 1: (0.31, -0.15, -0.001)}
    sweep = lane.Sweep("test", 4, np.zeros((2, 7), dtype=int), lane.RESOLUTION, fit,
                       lane.plan_starts(Supply(), np.zeros((2, 8)), 4), afters=(0,))
    while sweep.open() or sweep.runs == 0:
        assert sweep.runs <= lane.STAGES + lane.SPARE
        emf = sweep.levels(sweep.targets())
        sweep.take(FakeRun(emf, thresholds, memory=0.25e-3, bend=0.005, before=before), emf)
    assert np.abs(sweep.thresholds() - thresholds).max() < 1e-3
    assert sweep.memory[1] == pytest.approx(before, abs=2.5e-3)


# The other parity's level couples into a held node while its comparators integrate, so the decision at one held
# level depends on that level: a band where both decisions occur, which no probe narrows.
def banded_sweep(width):
    """A sweep whose every edge is bracketed within 1 mV but comparator 7 of the odd bank, which decided 1 at 118 mV
    and 0 at 118 mV + width."""
    sweep = lane.Sweep("test", 4, np.zeros((2, 7), dtype=int), lane.RESOLUTION, {0: (0.3, 0.0, 0.0), 1: (0.3, 0.0, 0.0)},
                       afters=(0,))
    after = np.zeros(7, dtype=int)
    plan = (np.arange(1, 8) - 4) * 0.04
    for parity in (0, 1):
        for k in range(1, 8):
            if (parity, k) == (1, 7):
                levels, decisions = (0.118 + width, 0.118), (0, 1)
            else:
                levels, decisions = (plan[k - 1] - 0.0005, plan[k - 1] + 0.0005), (0, 1)
            for level, decision in zip(levels, decisions):
                decided = (level > plan).astype(int)
                decided[k - 1] = decision
                if parity == 1 and k != 7:
                    decided[6] = int(level > 0.118 + width)
                sweep.samples[parity].append((0.0, 0.0, level, decided, after, 0.0))
    sweep.runs = 1
    return sweep


def test_sweep_closes_a_band_no_wider_than_band_at_its_middle():
    sweep = banded_sweep(0.0044)
    assert sweep.open() == {}
    assert sweep.bands() == {(1, 7, 0): pytest.approx(0.0044)}
    assert sweep.thresholds()[1, 6] == pytest.approx(0.1202, abs=1e-6)
    assert sweep.thresholds()[0, 6] == pytest.approx(0.12, abs=1e-6)


def test_sweep_keeps_a_band_wider_than_band_open():
    sweep = banded_sweep(lane.BAND + 0.001)
    assert list(sweep.open()) == [(1, 7, 0)]


def test_sweep_refuses_a_sample_without_a_comparator_edge():
    sweep = lane.Sweep("test", 4, np.zeros((2, 7), dtype=int), 1e-3, {0: (0.3, 0.0, 0.0), 1: (0.3, 0.0, 0.0)})
    emf = sweep.levels(sweep.targets())
    run = FakeRun(emf, np.zeros((2, 7)))
    run.y[5] = np.nan
    with pytest.raises(readout.ReadoutError):
        sweep.take(run, emf)


# ALPHA RUN

class Samples:
    def __init__(self, y, pad):
        self.y, self.pad = np.asarray(y), np.asarray(pad)


def test_alpha_figures_recover_unequal_parities_from_the_pad_voltage():
    alpha = np.array([np.arange(8) / 8 - 0.01, np.arange(8) / 8 + 0.02])
    gain = 1 / (1 + alpha) * np.array([[0.98], [0.95]])
    base = np.array([[0.001], [-0.002]]) * np.ones((1, 8))
    levels = [lane.ALPHA_STEP * slot for code in range(8) for slot in lane.ALPHA_BLOCK]
    pad = 0.52 * np.array(levels)
    codes = np.repeat(np.arange(8), len(lane.ALPHA_BLOCK))
    parity = np.arange(len(levels)) % 2
    previous = np.concatenate(([0.0], pad[:-1]))
    y = gain[parity, codes] * (pad - alpha[parity, codes] * previous) + base[parity, codes]
    found_alpha, found_gain, found_base, ratio = lane.alpha_figures(Samples(y, pad), levels)
    assert found_alpha == pytest.approx(alpha, abs=1e-9)
    assert found_gain == pytest.approx(gain, abs=1e-9)
    assert found_base == pytest.approx(base, abs=1e-12)
    assert ratio == pytest.approx(0.52)


def test_alpha_figures_refuse_a_missing_sample():
    levels = [lane.ALPHA_STEP * slot for code in range(8) for slot in lane.ALPHA_BLOCK]
    y = np.array(levels) * 0.5
    y[5] = np.nan
    with pytest.raises(readout.ReadoutError):
        lane.alpha_figures(Samples(y, np.array(levels) * 0.5), levels)


# CALIBRATION WALK

def walk_run(flips, steps=5, clash=False, lean=None):
    """Two banks clocked every 2 UI (even rising 0.4 UI after even openings, odd 1 UI later), trims changing
    1.5 UI after each opening of their bank, and comparator k deciding high from walk step flips[bank][k-1] on.
    Its integrating nodes rise from the clock edge, db leading da by lean(bank, k, step) V at every instant."""
    time = np.arange(0, 1e-9 + (2 * steps + 8) * UI, 1e-12)
    when = 1e-9 + UI * np.arange(2 * steps + 4)
    table = {"time": time, "cke": np.zeros(len(time)), "cko": np.zeros(len(time))}
    changes = {bank: [when[bank + 2 * at] + (0.4 if clash and bank == 1 else 1.5) * UI for at in range(1, steps)] for bank in (0, 1)}
    for bank, clock in enumerate(("cke", "cko")):
        for n in range(bank, len(when) + 2, 2):
            rise = 1e-9 + n * UI + 0.4 * UI
            table[clock][(time >= rise) & (time < rise + 0.9 * UI)] = VDD
            step = int(np.searchsorted(changes[bank], rise))  # step in force at this evaluation
            for k in range(1, 8):
                name = f"v(q{'eo'[bank]}{k})"
                table.setdefault(name, np.zeros(len(time)))
                table[name][time >= rise + 0.1 * UI] = VDD * (step >= flips[bank][k - 1])
                if lean is None:
                    continue
                da, db = (table.setdefault(f"v(xrx.xcq{'eo'[bank]}{k}.{node})", np.zeros(len(time))) for node in ("da", "db"))
                inside = (time >= rise) & (time < rise + 0.9 * UI)
                ramp = np.clip((time[inside] - rise) / 100e-12, 0, 1) * VDD
                da[inside] = ramp
                db[inside] = ramp + lean(bank, k, step)
    run = Samples(None, None)
    run.table, run.when, run.vdd = table, when, VDD
    return run, changes


def test_walk_decisions_follow_each_comparator_in_its_own_bank():
    flips = [[1, 2, 3, 4, 0, 1, 2], [4, 3, 2, 1, 1, 2, 3]]
    run, changes = walk_run(flips)
    decided = lane.walk_decisions(run, changes)
    for bank in (0, 1):
        for k in range(7):
            assert list(decided[bank, k]) == [int(step >= flips[bank][k]) for step in range(5)]


def test_walk_imbalances_read_each_comparator_at_its_own_steps():
    def lean(bank, k, step):
        return 1e-3 * (step - 2 + 0.1 * k) * (1 if bank == 0 else -2)

    run, changes = walk_run([[2] * 7, [2] * 7], lean=lean)
    imbalance = lane.walk_imbalances(run, changes)
    for bank in (0, 1):
        for k in range(1, 8):
            assert imbalance[bank, k - 1] == pytest.approx([lean(bank, k, step) for step in range(5)], abs=2e-6)


def test_walk_imbalances_refuse_a_latch_that_never_starts():
    run, changes = walk_run([[2] * 7, [2] * 7], lean=lambda bank, k, step: 0.0)
    run.table["v(xrx.xcqo3.da)"][:] = 0.0
    run.table["v(xrx.xcqo3.db)"][:] = 0.0
    with pytest.raises(readout.ReadoutError, match="o3 never starts"):
        lane.walk_imbalances(run, changes)


def test_walk_decisions_refuse_a_change_during_an_evaluation():
    run, changes = walk_run([[1] * 7, [1] * 7], clash=True)
    with pytest.raises(readout.ReadoutError, match="meets"):
        lane.walk_decisions(run, changes)


# PLAN BRACKETS AND CALIBRATION FLIPS

class Supply:
    vdd = 1.2


def test_plan_starts_centre_on_the_ladder_and_widen_with_the_shift():
    base = np.zeros((2, 8))
    base[1, 4] = 0.002
    starts = lane.plan_starts(Supply(), base, 4)
    assert starts[0, 1] == pytest.approx((-0.12 - lane.PLAN_WIDTH, -0.12 + lane.PLAN_WIDTH))
    assert starts[1, 7] == pytest.approx((0.122 - lane.PLAN_WIDTH, 0.122 + lane.PLAN_WIDTH))
    shift = np.zeros((2, 7))
    shift[0, 2], shift[1, 3] = 0.048, -0.048
    stepped = lane.plan_starts(Supply(), base, 4, shift, 0.3)
    width = lane.PLAN_WIDTH + 0.3 * 0.048
    assert stepped[0, 3] == pytest.approx((-0.04 + 0.048 - width, -0.04 + 0.048 + width))
    assert stepped[1, 4] == pytest.approx((0.002 - 0.048 - width, 0.002 - 0.048 + width))
    assert stepped[0, 1] == starts[0, 1]


def run_sweep(sweep, thresholds, bend):
    while sweep.open() or sweep.runs == 0:
        assert sweep.runs <= lane.STAGES + lane.SPARE
        emf = sweep.levels(sweep.targets())
        sweep.take(FakeRun(emf, thresholds, memory=0.25e-3, bend=bend), emf)
    return sweep


# The alpha run's fit aimed the first threshold run at tt within 1.3 mV inside +-0.13 V at the shared node and
# missed by 8.8 mV at the span's end (schematic), about half the bend of the fake's default.
@pytest.mark.parametrize("bend", [0.005, 0.01])
def test_sweep_from_the_plan_closes_within_two_spare_runs(bend):
    rng = np.random.default_rng(7)
    base = np.zeros((2, 8))
    thresholds = link_plan(0.04) + rng.uniform(-0.004, 0.004, (2, 7))
    fit = {0: (0.33, -0.16, 0.002), 1: (0.31, -0.15, -0.001)}
    sweep = run_sweep(lane.Sweep("test", 4, np.zeros((2, 7), dtype=int), lane.RESOLUTION, fit,
                                 lane.plan_starts(Supply(), base, 4), afters=(0,)), thresholds, bend)
    assert sweep.runs <= lane.STAGES + 2
    assert np.abs(sweep.thresholds() - thresholds).max() < 1e-3


def test_sweep_from_the_plan_reaches_a_threshold_well_outside_it():
    base = np.zeros((2, 8))
    thresholds = link_plan(0.04)
    thresholds[0, 0] -= 0.02
    thresholds[1, 5] += 0.015
    fit = {0: (0.33, -0.16, 0.002), 1: (0.31, -0.15, -0.001)}
    sweep = run_sweep(lane.Sweep("test", 4, np.zeros((2, 7), dtype=int), lane.RESOLUTION, fit,
                                 lane.plan_starts(Supply(), base, 4), afters=(0,)), thresholds, 0.005)
    assert sweep.runs > lane.STAGES
    assert np.abs(sweep.thresholds() - thresholds).max() < 1e-3


def link_plan(lsb):
    return np.tile((np.arange(1, 8) - 4) * lsb, (2, 1))


def test_walk_flips_take_the_imbalance_zero_and_the_trim_sign():
    codes = np.array(lane.NEAR_WALK, dtype=float)
    imbalance = np.empty((2, 7, len(codes)))
    imbalance[0] = 6e-3 * (codes + 0.005)    # decides 1 at code 0, just: the trim lowers the threshold
    imbalance[1] = 6e-3 * (codes - 0.007)    # decides 0 at code 0, just
    imbalance[1, 2] = -5e-3 * (codes - 2.6)  # falls with the code: the trim raises it
    walk = (imbalance > 0).astype(int)
    middle, sign = lane.walk_flips(walk, imbalance, lane.NEAR_WALK)
    assert middle[0] == pytest.approx([-0.005] * 7) and np.all(sign[0] == -1)
    assert middle[1, 0] == pytest.approx(0.007) and sign[1, 0] == -1
    assert middle[1, 2] == pytest.approx(2.6) and sign[1, 2] == 1
    walk[0, 3] = 1
    with pytest.raises(readout.ReadoutError, match="stays 1"):
        lane.walk_flips(walk, imbalance, lane.NEAR_WALK)


def test_calibration_walks_the_whole_range_only_where_the_middle_has_no_flip(monkeypatch):
    flips = np.full((2, 7), 0.5)
    walked = []

    def walk(corner, timing, codes, name):
        walked.append(name)
        codes = np.array(codes)
        imbalance = flips[:, :, None] - codes[None, None, :]
        return (imbalance > 0).astype(int), imbalance

    class Steps:
        def step(self, text):
            pass

    monkeypatch.setattr(lane, "calibration_walk", walk)
    middle, sign = lane.calibration_flips(Steps(), None)
    assert walked == ["calibration"] and np.all(middle == 0.5) and np.all(sign == 1)
    flips[1, 2] = -10.25
    walked.clear()
    middle, sign = lane.calibration_flips(Steps(), None)
    assert walked == ["calibration", "calibration_whole"] and middle[1, 2] == pytest.approx(-10.25)


def test_alpha_decks_merge_by_code(monkeypatch):
    def run(corner, timing, codes):
        codes = np.array(codes)
        return np.vstack((codes / 8, codes / 8 + 0.01)), np.vstack((1 - codes / 16, 1 - codes / 20)), \
            np.vstack((codes * 1e-4, -codes * 1e-4)), 0.5 + codes[0] / 100

    monkeypatch.setattr(lane, "alpha_run", run)
    alpha, gain, base, ratio = lane.alpha_and_gain(None, None)
    assert alpha[0] == pytest.approx(np.arange(8) / 8) and alpha[1] == pytest.approx(np.arange(8) / 8 + 0.01)
    assert gain[1, 6] == pytest.approx(1 - 6 / 20) and base[1, 7] == pytest.approx(-7e-4)
    assert ratio == pytest.approx(np.mean([0.5 + codes[0] / 100 for codes in lane.ALPHA_RUNS]))

