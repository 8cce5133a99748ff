# ==============================================================================
# test_model_timing.py  the macro model against its own equations
# ==============================================================================

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "cases" / "model_timing_tb.sv"
MODEL = ROOT / "model" / "jabram_model.sv"

# Budget defaults of the model at 1.5 V
CLOCK_BRANCH_NS = 0.4
WORD_LINE_NS = 0.5
FOOT_NS = 0.3
RBL_CAP_FF = 35.0
READ_CURRENT_UA = 25.0
TRIP_V = 0.75
SENSE_NS = 0.0
LATCH_NS = 0.8
OLAT_NS = 0.9
OLAT_Q_NS = 0.8
KEEPER_UA = 2.5
VDD = 1.5

READ_NS = (CLOCK_BRANCH_NS + WORD_LINE_NS + FOOT_NS
           + RBL_CAP_FF * (VDD - TRIP_V) / READ_CURRENT_UA + SENSE_NS + LATCH_NS)
OPEN_NS = OLAT_NS + OLAT_Q_NS


def run(folder, leak_na=0.0):
    image = folder / f"model_timing_{leak_na:g}.vvp"
    build = subprocess.run(["iverilog", "-g2012", f"-Pmodel_timing_tb.LEAK_NA={leak_na}",
                            "-o", str(image), str(BENCH), str(MODEL)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    edges, changes, words = {}, [], {}
    for line in done.stdout.splitlines():
        words_of_line = line.split()
        if not words_of_line:
            continue
        if words_of_line[0] == "edge":
            edges[words_of_line[1]] = float(words_of_line[2])
        elif words_of_line[0] == "q":
            changes.append((float(words_of_line[1]), words_of_line[2]))
        elif re.fullmatch(r"word\d+(_\w+)?", words_of_line[0]):
            words[words_of_line[0]] = words_of_line[1]
    assert edges and changes, done.stdout
    return edges, changes, words


def after(changes, start, stop):
    return [(moment - start, word) for moment, word in changes if start < moment < stop]


def since(changes, start, stop):
    """Q changes from the rising edge at start, the edge itself included."""
    return [(pytest.approx(moment - start, abs=0.005), word)
            for moment, word in changes if start <= moment < stop]


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return run(tmp_path_factory.mktemp("model_timing"))


def test_read_of_one_is_the_sum_of_its_stages(clean):
    edges, changes, _ = clean
    start = edges["read_one"]
    assert after(changes, start, start + 10) == [(pytest.approx(READ_NS, abs=0.005), "ffff")]


def test_read_of_zero_follows_the_output_latch(clean):
    edges, changes, _ = clean
    start = edges["read_zero_again"]
    assert after(changes, start, start + 10) == [(pytest.approx(OPEN_NS, abs=0.005), "0000")]


def test_q_shows_the_precharged_value_early(clean):
    edges, changes, _ = clean
    start = edges["read_one_again"]
    assert after(changes, start, start + 10) == [(pytest.approx(OPEN_NS, abs=0.005), "0000"),
                                                 (pytest.approx(READ_NS, abs=0.005), "ffff")]


def test_short_word_line_leaves_changed_bits_unknown(clean):
    _, _, words = clean
    assert words["word3"] == "x" * 8 + "1" * 8


def test_read_cut_short_gives_unknown_q(clean):
    edges, changes, _ = clean
    start = edges["short_read"]
    assert since(changes, start, start + 10) == [(1.0, "xxxx")]


def test_q_held_through_writes(clean):
    edges, changes, _ = clean
    assert after(changes, edges["short_write"], edges["short_read"]) == []


def test_neighbour_leakage_beyond_the_keeper_flips_a_read_of_zero(tmp_path):
    # 15 neighbours at 2 uA each against the keeper's 2.5 uA
    edges, changes, _ = run(tmp_path, leak_na=2000.0)
    start = edges["read_zero_again"]
    droop_ns = CLOCK_BRANCH_NS + RBL_CAP_FF * (VDD - TRIP_V) / (15 * 2.0 - KEEPER_UA)
    assert after(changes, start, start + 10)[-1] == (
        pytest.approx(max(droop_ns + SENSE_NS + LATCH_NS, OPEN_NS), abs=0.01), "ffff")


def test_leakage_under_the_keeper_leaves_a_read_of_zero(tmp_path):
    edges, changes, _ = run(tmp_path, leak_na=100.0)
    start = edges["read_zero_again"]
    assert after(changes, start, start + 10)[-1][1] == "0000"


# ------------------------------------------------------------------------------
# Reads cut at the falling edge
# ------------------------------------------------------------------------------

def test_read_cut_before_the_latch_opens_stays_unknown(clean):
    # Q held 0000 from word 10; no late update of word 5 lands, not even
    # through the write and idle cycles that follow
    edges, changes, _ = clean
    start = edges["cut_early"]
    assert since(changes, start, edges["settle_cut_sense"]) == [(0.5, "xxxx")]


def test_read_cut_before_the_sense_flips(clean):
    edges, changes, _ = clean
    start = edges["cut_sense"]
    assert 2.0 < READ_NS - SENSE_NS - LATCH_NS
    assert since(changes, start, start + 10) == [(2.0, "xxxx")]


def test_read_cut_before_q_lands(clean):
    edges, changes, _ = clean
    start = edges["cut_q"]
    assert READ_NS - SENSE_NS - LATCH_NS < 2.5 < READ_NS
    assert since(changes, start, start + 10) == [(2.5, "xxxx")]


def test_read_landing_before_the_falling_edge_holds(clean):
    edges, changes, _ = clean
    start = edges["in_time"]
    assert READ_NS < 3.1
    assert since(changes, start, start + 10) == [(OPEN_NS, "0000"), (READ_NS, "ffff")]


# ------------------------------------------------------------------------------
# Setup and hold window
# ------------------------------------------------------------------------------

def test_write_with_inputs_changed_after_the_edge(clean):
    edges, changes, words = clean
    assert words["word4_hold_write"] == "x" * 16
    assert words["word6_hold_write"] == "x" * 16
    assert since(changes, edges["hold_write"], edges["hold_read"]) == []


def test_write_with_inputs_changed_inside_the_setup(clean):
    _, _, words = clean
    assert words["word7_setup_write"] == "x" * 16
    assert words["word8_setup_write"] == "x" * 16
    assert words["word9_setup_write"] == "1" * 16


def test_read_with_address_changed_after_the_edge(clean):
    edges, changes, words = clean
    start = edges["hold_read"]
    assert since(changes, start, start + 10) == [(OPEN_NS, "0000"), (3.0, "xxxx")]
    assert words["word5_hold_read"] == "1" * 16
    assert words["word10_hold_read"] == "0" * 16


def test_read_with_data_changed_inside_the_setup(clean):
    edges, changes, _ = clean
    start = edges["setup_read"]
    assert since(changes, start, start + 10) == [(0.0, "xxxx")]


def test_changes_in_an_idle_cycle_do_nothing(clean):
    edges, changes, words = clean
    assert since(changes, edges["idle_change"], edges["idle_enable"]) == []
    assert words["word9_idle_change"] == "1" * 16
    assert words["word11_idle_change"] == "1" * 16


def test_enable_rising_in_an_idle_cycle_spoils_the_write(clean):
    edges, changes, words = clean
    assert since(changes, edges["idle_enable"], edges["settle_unknown"]) == []
    assert words["word9_idle_enable"] == "x" * 16
    assert words["word11_idle_enable"] == "1" * 16


# ------------------------------------------------------------------------------
# Unknown controls
# ------------------------------------------------------------------------------

def test_write_with_unknown_enable_holds_q(clean):
    edges, changes, words = clean
    assert since(changes, edges["unknown_enable_write"],
                 edges["settle_unknown_address"]) == []
    assert words["word1_unknown_enable_write"] == "1" * 16
    assert words["word2_unknown_enable_write"] == "x" * 16


def test_write_with_unknown_address_holds_q(clean):
    edges, changes, words = clean
    assert since(changes, edges["unknown_address_write"], edges["unknown_write_enable"]) == []
    assert words["word1_unknown_address_write"] == "x" * 16
    assert words["word5_unknown_address_write"] == "x" * 16


def test_unknown_write_enable_spoils_q(clean):
    edges, changes, _ = clean
    start = edges["unknown_write_enable"]
    assert since(changes, start, start + 10) == [(0.0, "xxxx")]
