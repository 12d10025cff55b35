import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/offset_temperature.sp"
COMPARATOR = ROOT / "circuits/rx_comp.sp"
STAND_IN = ROOT / "tests/cases/offset_temperature_comp.sp"
COMPARATOR_INCLUDE = ".include ../circuits/rx_comp.sp"
HALVES = "* HALVES"
TEMPERATURE_LINE = re.compile(r"(?m)^\s*option temp = \$&degrees\s*$")

MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"
TYPICAL = [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
           ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt")]
FIGURE = re.compile(r"(?m)^(\w+) = (\S+)\s*$")
TOLERANCE = 0.3  # mV, about one ramp step on each threshold


# DECK ASSEMBLY

def swap_comparator(text, name):
    """The deck with the stand-in included in place of the comparator's own netlist."""
    lines = text.splitlines()
    found = [n for n, line in enumerate(lines) if line.strip() == COMPARATOR_INCLUDE]
    if len(found) != 1:
        raise ValueError(f"the {name} deck has {len(found)} lines '{COMPARATOR_INCLUDE}', not one")
    lines[found[0]] = f".include {STAND_IN}"
    return "\n".join(lines) + "\n"


def same_temperature(text):
    """Both halves at the hot end, with the deck's own temperature check left as it is."""
    lines = text.splitlines()
    found = [n for n, line in enumerate(lines) if line.strip() == HALVES]
    if len(found) != 1:
        raise ValueError(f"the offset_temperature deck has {len(found)} '{HALVES}' markers, not one")
    lines.insert(found[0], "let cold = hot")
    return "\n".join(lines) + "\n"


def inert_temperature(text, start=""):
    """The deck with every 'option temp' line after the marker start removed."""
    at = text.find(start) if start else 0
    if at < 0:
        raise ValueError(f"the offset_temperature deck has no '{start}' marker")
    tail, count = TEMPERATURE_LINE.subn("", text[at:])
    if count < 2:
        raise ValueError(f"the offset_temperature deck sets the temperature on {count} lines after '{start}'")
    return text[:at] + tail


def ports(path):
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            return [word.replace("<", "").replace(">", "") for word in words[2:]]
    raise ValueError(f"{path.name} has no .subckt line")


# NGSPICE

def kit():
    if "PDK_ROOT" not in os.environ:
        raise RuntimeError("PDK_ROOT is not set, so the kit models can't be found")
    pdk = Path(os.environ["PDK_ROOT"])
    if not (pdk / MODELS / "cornerMOSlv.lib").is_file():
        raise RuntimeError(f"no IHP SG13G2 models under {pdk}")
    return pdk


def assemble(text, comparator, temperature=27):
    """Title line, then typical models, vdd and the stand-in's values, then the rest of the deck."""
    pdk = kit()
    title, _, body = text.partition("\n")
    values = " ".join(f"comp_{name}={value}" for name, value in comparator.items())
    header = [f".lib {pdk / MODELS / name} {section}" for name, section in TYPICAL]
    header += [f".include {pdk / MODELS / 'sg13g2_bondpad.lib'}", f".temp {temperature}", ".param vdd=1.2",
               f".param {values}"]
    return "\n".join([title, *header, body])


def run(deck, folder):
    """(exit code, log) of one batch run of deck in folder."""
    # run_ngspice in test_channel writes a .spiceinit without the kit's OSDI devices, and the
    # deck's hold switches and probe NMOS need them.
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on the PATH")
    pdk = kit()
    folder.mkdir(parents=True, exist_ok=True)
    init = ["set num_threads=1", "set ng_nomodcheck"]
    init += [f"osdi {pdk / OSDI / name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    return done.returncode, done.stdout + done.stderr


def figures(deck, folder):
    code, log = run(deck, folder)
    if code != 0 or re.search(r"(?im)^\s*error", log):
        raise RuntimeError(f"ngspice failed (exit {code}):\n{log[-3000:]}")
    return {name: float(value) for name, value in FIGURE.findall(log)}


def failure(deck, folder):
    code, log = run(deck, folder)
    assert code != 0, f"the deck passed:\n{log[-2000:]}"
    return log


def comparator(offset, step, wired=1):
    """Stand-in values from (cold, hot) pairs in mV."""
    return {"offset_cold": f"{offset[0]}m", "offset_hot": f"{offset[1]}m",
            "step_cold": f"{step[0]}m", "step_hot": f"{step[1]}m", "trim_wired": wired}


# STAND-IN AND SLICING

def test_stand_in_has_the_comparator_ports():
    assert ports(STAND_IN) == ports(COMPARATOR)


def test_assembly_fails_on_a_missing_marker():
    text = DECK.read_text()
    with pytest.raises(ValueError, match="rx_comp"):
        swap_comparator(text.replace(COMPARATOR_INCLUDE, "* comparator"), "offset_temperature")
    with pytest.raises(ValueError, match="HALVES"):
        same_temperature(text.replace(HALVES, "* SEARCH"))
    with pytest.raises(ValueError, match="sets the temperature"):
        inert_temperature(text.replace("option temp", "set temp"))


# KNOWN ANSWERS

# (offset, step) in mV at (-40 C, 125 C), then the codes found at each end and the thresholds they
# give at the other end. Residuals are the thresholds' magnitudes.
CASES = {
    "cold_worse": ((7, 4), (2.4, 3.3), (3, 1), (5.9, -4.6)),
    "hot_worse": ((5, 9), (3.0, 2.5), (2, 4), (-4.0, 7.0)),
    "offset_changes_sign": ((5, -4), (2.2, 3.0), (2, -1), (10.0, -7.2)),
}


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    text = swap_comparator(DECK.read_text(), "offset_temperature")
    found = {}
    for name, (offset, step, _, _) in CASES.items():
        found[name] = figures(assemble(text, comparator(offset, step)), tmp_path_factory.mktemp(name))
    return found


@pytest.mark.parametrize("name", CASES)
def test_codes_and_residuals_match_the_stand_in(results, name):
    offset, step, codes, thresholds = CASES[name]
    got = results[name]
    assert (got["trim_code_cold"], got["trim_code_hot"]) == codes
    assert got["trim_step_cold_mv"] == pytest.approx(step[0], abs=TOLERANCE)
    assert got["trim_step_hot_mv"] == pytest.approx(step[1], abs=TOLERANCE)
    assert got["threshold_trimmed_cold_mv"] == pytest.approx(thresholds[0], abs=TOLERANCE)
    assert got["threshold_trimmed_hot_mv"] == pytest.approx(thresholds[1], abs=TOLERANCE)
    assert got["offset_trimmed_cold_mv"] == pytest.approx(abs(thresholds[0]), abs=TOLERANCE)
    assert got["offset_trimmed_hot_mv"] == pytest.approx(abs(thresholds[1]), abs=TOLERANCE)
    assert got["offset_over_temperature_mv"] == pytest.approx(max(map(abs, thresholds)), abs=TOLERANCE)
    assert got["memory_band_mv"] < 0.01


def test_worst_follows_the_larger_direction(results):
    cold = results["cold_worse"]
    hot = results["hot_worse"]
    assert cold["offset_trimmed_cold_mv"] > cold["offset_trimmed_hot_mv"] + 1
    assert cold["offset_over_temperature_mv"] == cold["offset_trimmed_cold_mv"]
    assert hot["offset_trimmed_hot_mv"] > hot["offset_trimmed_cold_mv"] + 1
    assert hot["offset_over_temperature_mv"] == hot["offset_trimmed_hot_mv"]


def test_same_temperature_gives_the_residual_of_one_calibration(tmp_path):
    values = comparator((7, 4), (2.4, 3.3))
    drifted = same_temperature(swap_comparator(DECK.read_text(), "offset_temperature"))
    both = figures(assemble(drifted, values), tmp_path / "both_hot")

    assert both["trim_code_cold"] == both["trim_code_hot"] == 1
    assert both["threshold_trimmed_cold_mv"] == pytest.approx(-0.7, abs=TOLERANCE)
    assert both["threshold_trimmed_hot_mv"] == pytest.approx(-0.7, abs=TOLERANCE)
    assert both["offset_trimmed_cold_mv"] == both["offset_trimmed_hot_mv"]
    assert both["offset_over_temperature_mv"] == pytest.approx(0.7, abs=TOLERANCE)


# MISSING OR GARBLED INPUT

def test_fails_when_the_temperature_is_never_set(tmp_path):
    text = inert_temperature(swap_comparator(DECK.read_text(), "offset_temperature"))
    log = failure(assemble(text, comparator((7, 4), (2.4, 3.3))), tmp_path)
    assert re.search(r"the circuit runs at 27\S* C in place of -40 C", log)


def test_fails_when_the_halves_keep_the_corner_temperature(tmp_path):
    text = inert_temperature(swap_comparator(DECK.read_text(), "offset_temperature"), HALVES)
    log = failure(assemble(text, comparator((7, 4), (2.4, 3.3))), tmp_path)
    assert "probe_hot_na" in log
    assert re.search(r"the run at trim code -?\d+ saw 27\S* C in place of -40 C", log)


def test_fails_when_the_trim_lines_are_lost(tmp_path):
    text = swap_comparator(DECK.read_text(), "offset_temperature")
    log = failure(assemble(text, comparator((7, 4), (2.4, 3.3), wired=0)), tmp_path)
    assert "no reversal of the decision at zero input within 15 trim codes at -40 C" in log
