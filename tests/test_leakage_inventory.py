# ==============================================================================
# test_leakage_inventory.py  standby widths and leakage of leakage_inventory
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "leakage_inventory.py"

sys.path.insert(0, str(ROOT / "scripts"))
import leakage_inventory as inventory  # noqa: E402

GATES = inventory.read_subckts([(CASES / "leakage_gates.spice").read_text()])
FIGURES = inventory.read_figures((CASES / "leakage_figures.log").read_text())


def count(top, pins, figures=FIGURES):
    devices, wires = inventory.flatten(GATES, top)
    driven = {"vdd": 1, "vss": 0, **pins}
    return inventory.inventory(devices, inventory.solve(devices, wires, driven, {}), figures)


# ------------------------------------------------------------------------------
# Small gates
# ------------------------------------------------------------------------------

def test_inputs_low():
    # The inverter's nfet sees full VDD. Both NAND nfets are off around MID,
    # so the stack passes at most the weaker side: 4 um at 0.25 nA/um.
    full, stacks = count("top", {"a": 0, "b": 0})
    assert full == {("inverter", "n", 0.15): pytest.approx([1.0, 2.0])}
    assert stacks == {"nand2": pytest.approx(1.0)}


def test_stack_bound_takes_the_weaker_side_in_both_orders():
    wide = inventory.read_figures((CASES / "leakage_figures_wide.log").read_text())
    _, stacks = count("top", {"a": 0, "b": 0}, wide)
    assert stacks == {"nand2": pytest.approx(2.0)}


def test_input_a_high():
    full, stacks = count("top", {"a": 1, "b": 0})
    assert full == {("inverter", "p", 0.15): pytest.approx([2.0, 20.0]),
                    ("nand2", "n", 0.15): pytest.approx([4.0, 1.0])}
    assert stacks == {}


def test_inputs_high():
    full, stacks = count("top", {"a": 1, "b": 1})
    assert full == {("inverter", "p", 0.15): pytest.approx([2.0, 20.0]),
                    ("nand2", "p", 0.18): pytest.approx([4.0, 12.0])}
    assert stacks == {}


def test_wire_carries_the_level():
    devices, wires = inventory.flatten(GATES, "top")
    levels = inventory.solve(devices, wires, {"vdd": 1, "vss": 0, "a": 1, "b": 1}, {})
    assert levels["y2a"] == 0 and levels["y2"] == 0 and levels["xnand.mid"] == 0


@pytest.mark.parametrize("top, pins, message", [
    ("floating", {}, "floats"),
    ("fight", {"a": 1}, "both high and low"),
])
def test_bad_states_fail(top, pins, message):
    with pytest.raises(ValueError, match=message):
        count(top, pins)


def test_unknown_subckt_fails():
    with pytest.raises(ValueError, match="unknown .subckt buffer"):
        inventory.flatten(GATES, "unknown")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_figures_are_read_by_width_and_length():
    assert FIGURES == {("n", 1.0, 0.15): 2.0, ("n", 4.0, 0.15): 0.25,
                       ("p", 2.0, 0.15): 10.0, ("p", 2.0, 0.18): 3.0}


def test_missing_figure_fails():
    short = {key: value for key, value in FIGURES.items() if key != ("n", 4.0, 0.15)}
    with pytest.raises(ValueError, match="w=4 l=0.15"):
        count("top", {"a": 1, "b": 0}, short)


@pytest.mark.parametrize("text", [
    (CASES / "leakage_figures_garbled.log").read_text(),
    "ioff_n_w1_l0p15_na_um = -2.0\n",
    "Note: no figures here\n",
])
def test_bad_figures_fail(text):
    with pytest.raises(ValueError):
        inventory.read_figures(text)


# ------------------------------------------------------------------------------
# The macro
# ------------------------------------------------------------------------------

def macro(background, q_word):
    figures = inventory.read_figures((CASES / "leakage_figures_macro.log").read_text())
    devices, wires = inventory.flatten(
        inventory.read_subckts(path.read_text() for path in inventory.SOURCES), "jabram")
    driven, seeds = inventory.standby(background, q_word)
    return inventory.inventory(devices, inventory.solve(devices, wires, driven, seeds), figures)


@pytest.mark.parametrize("background", [0x0000, 0xFFFF])
def test_every_cell_has_one_pullup_one_pulldown_one_pass_gate_off(background):
    full, _ = macro(background, 0xFFFF)
    assert full[("bitcell", "p", 0.15)][0] == pytest.approx(256 * 0.42)
    assert full[("bitcell", "n", 0.15)][0] == pytest.approx(256 * (0.64 + 0.42))


def test_q_state_moves_the_pin_drivers():
    # Q high: the Q nfet (1.5 um) is off, and the input pfet (1 um) and the
    # keeper pfet (0.42 um) face the low store node. Q low: the Q pfet (3 um)
    # and the keeper nfet (0.42 um) are off.
    high, _ = macro(0x0000, 0xFFFF)
    low, _ = macro(0x0000, 0x0000)
    assert high[("output latch", "n", 0.15)][0] == pytest.approx(16 * 1.5)
    assert high[("output latch", "p", 0.18)][0] == pytest.approx(16 * 1.42)
    assert low[("output latch", "n", 0.15)][0] == pytest.approx(16 * 0.42)
    assert low[("output latch", "p", 0.18)][0] == pytest.approx(16 * 3.0)


def test_word_line_drivers_sit_behind_the_header():
    full, stacks = macro(0x0000, 0xFFFF)
    assert ("row_decoder", "p", 0.15) not in full
    assert stacks["row_decoder"] > 0


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_command_prints_a_total():
    done = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "leakage_figures_macro.log")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "total_ua = " in done.stdout


@pytest.mark.parametrize("log", [None, CASES / "leakage_figures_garbled.log"])
def test_command_fails_without_figures(tmp_path, log):
    log = log or tmp_path / "absent.log"
    done = subprocess.run([sys.executable, str(SCRIPT), str(log)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "total_ua" not in done.stdout
