# ==============================================================================
# test_slice_wires.py  slice decks follow the top-level wire segments
# ==============================================================================

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def top_level():
    spec = importlib.util.spec_from_file_location("jabram_netlist", ROOT / "netlist" / "jabram.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def params(deck):
    text = (ROOT / "benches" / deck).read_text()
    found = re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", text, flags=re.M)
    return {name: value for name, value in found}


EXPECTED = {
    "word_line_ohm": "WORD_LINE_SEGMENT_OHM",
    "foot_ohm": "FOOT_SEGMENT_OHM",
    "repl_return_ohm": "REPL_RETURN_OHM",
}


@pytest.mark.parametrize("deck, names", [
    ("readslice.sp", ["word_line_ohm", "foot_ohm", "repl_return_ohm"]),
    ("wslice.sp", ["word_line_ohm", "repl_return_ohm"]),
])
def test_slice_segments_match_top_level(deck, names):
    module = top_level()
    values = params(deck)
    for name in names:
        assert name in values, f"{deck} has no .param {name}"
        assert values[name] == f"{getattr(module, EXPECTED[name]):.3g}", name



def sizes(path, prefix):
    """Width and length of every device line, by lower-case name."""
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith(prefix):
            continue
        values = dict(field.split("=", 1) for field in fields if "=" in field)
        if "w" in values and "l" in values:
            found[fields[0].lower()] = (float(values["w"]), float(values["l"]))
    return found


COPIED = ["xheader_g_p0", "xheader_g_p1", "xheader_g_n0", "xheader_g_n1", "xheader", "xdecap",
          "xwg0_p0", "xwg0_p1", "xwg0_n0", "xwg0_n1", "xwwl0_p", "xwwl0_n",
          "xrepl_g_p0", "xrepl_g_p1", "xrepl_g_n0", "xrepl_g_n1", "xrepl_p", "xrepl_n"]


def test_write_slice_copies_the_decoder_devices():
    decoder = sizes(ROOT / "cells" / "row_decoder.spice", "x")
    slice_deck = sizes(ROOT / "benches" / "wslice.sp", "x")
    for name in COPIED:
        assert name in decoder, f"row_decoder has no {name}"
        assert name in slice_deck, f"wslice.sp has no {name}"
        assert slice_deck[name] == decoder[name], name


def test_sizes_reads_width_and_length():
    case = ROOT / "tests" / "cases" / "slice_sizes.spice"
    found = sizes(case, "x")
    assert found == {"xa": (2.0, 0.15), "xb": (0.42, 4.0)}
