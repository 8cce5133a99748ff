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

