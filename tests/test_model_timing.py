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
        elif re.fullmatch(r"word\d+", words_of_line[0]):
            words[words_of_line[0]] = words_of_line[1]
    assert edges and changes, done.stdout
    return edges, changes, words


def after(changes, start, stop):
    return [(moment - start, word) for moment, word in changes if start < moment < stop]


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
    found = after(changes, start, start + 10)
    assert found and found[-1][1] == "xxxx"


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
