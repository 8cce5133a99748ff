# ==============================================================================
# test_slice_wires.py  slice decks follow the top level and the decoder ports
# ==============================================================================

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
WORDS = 16


def top_level():
    spec = importlib.util.spec_from_file_location("jabram_netlist", ROOT / "netlist" / "jabram.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def params(deck):
    text = (ROOT / "benches" / deck).read_text()
    found = re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", text, flags=re.M)
    return {name: value for name, value in found}


def statements(path):
    """Circuit lines of a netlist with continuations joined, comments dropped."""
    joined = []
    for line in path.read_text().splitlines():
        if line.lower().startswith(".control"):
            break
        line = line.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def subckt_ports(path, name):
    for fields in (line.split() for line in statements(path)):
        if fields[0].lower() == ".subckt" and fields[1] == name:
            return fields[2:]
    raise AssertionError(f"{path.name} has no subckt {name}")


def instance_nodes(path, name):
    """Nodes of an instance by port, for an instance without parameters."""
    for fields in (line.split() for line in statements(path)):
        if fields[0].lower() == name.lower():
            return fields[1:-1], fields[-1]
    raise AssertionError(f"{path.name} has no instance {name}")


def cell_map(path, instance, cell):
    nodes, found = instance_nodes(path, instance)
    assert found == cell, f"{path.name} places {found} as {instance}"
    ports = subckt_ports(ROOT / "cells" / f"{cell}.spice", cell)
    assert len(nodes) == len(ports), f"{path.name} places {cell} with {len(nodes)} nodes"
    return dict(zip(ports, nodes))


def decoder_map(path):
    return cell_map(path, "xdecoder", "row_decoder")


def placed(path, cell):
    """Instances of cell in a deck, each as its name and its nodes by port."""
    ports = subckt_ports(ROOT / "cells" / f"{cell}.spice", cell)
    found = {}
    for fields in (line.split() for line in statements(path)):
        if fields[0].lower().startswith("x") and fields[-1] == cell:
            assert len(fields) - 2 == len(ports), f"{path.name} places {cell} as {fields[0]} badly"
            found[fields[0].lower()] = dict(zip(ports, fields[1:-1]))
    return found


def driven_from(path):
    """Source level behind each node fed through a resistor."""
    lines = [line.split() for line in statements(path)]
    sources = {fields[1]: fields[3] for fields in lines if fields[0].lower().startswith("v")}
    return {fields[2]: sources.get(fields[1]) for fields in lines
            if fields[0].lower().startswith("r")}


# ------------------------------------------------------------------------------
# Row-line segments
# ------------------------------------------------------------------------------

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


# ------------------------------------------------------------------------------
# Decoder cells and the header source
# ------------------------------------------------------------------------------

LEAF_CELLS = ["predecoder", "wl_header", "row_cell", "replica_driver"]


def test_decoder_ports_in_order():
    expected = ([f"A{bit}" for bit in range(4)] + ["RDEN", "WREN"]
                + [f"WWL{row}" for row in range(WORDS)] + [f"RWL{row}" for row in range(WORDS)]
                + [f"RFOOT{row}" for row in range(WORDS)] + ["REPL", "VHEADER", "VDD", "VSS"])
    assert subckt_ports(ROOT / "cells" / "row_decoder.spice", "row_decoder") == expected


def test_header_source_and_body_on_vheader():
    headers = [line.split() for line in statements(ROOT / "cells" / "wl_header.spice")
               if line.split()[0] == "Xheader"]
    assert len(headers) == 1
    _, drain, _, source, body = headers[0][:5]
    assert (drain, source, body) == ("VWL", "VHEADER", "VHEADER")
    assert cell_map(ROOT / "cells" / "row_decoder.spice", "Xheader", "wl_header")["VHEADER"] == "VHEADER"


def test_vheader_used_only_by_the_header():
    users = [line.split()[0] for line in statements(ROOT / "cells" / "wl_header.spice")
             if "VHEADER" in line.split()[1:5]]
    assert users == ["Xheader"]
    users = [line.split()[0] for line in statements(ROOT / "cells" / "row_decoder.spice")
             if not line.startswith(".") and "VHEADER" in line.split()[1:-1]]
    assert users == ["Xheader"]
    for cell in LEAF_CELLS:
        if cell != "wl_header":
            assert "VHEADER" not in subckt_ports(ROOT / "cells" / f"{cell}.spice", cell), cell


def test_decoder_header_on_vdd():
    nodes = decoder_map(ROOT / "netlist" / "jabram.spice")
    assert nodes["VHEADER"] == nodes["VDD"]


def test_read_slice_header_on_vdd():
    nodes = cell_map(ROOT / "benches" / "readslice.sp", "xheader", "wl_header")
    assert nodes["VHEADER"] == nodes["VDD"]


def test_write_slice_moves_only_the_header_source():
    deck = ROOT / "benches" / "wslice.sp"
    nodes = cell_map(deck, "xheader", "wl_header")
    sources = {line.split()[0].lower(): line.split() for line in statements(deck)
               if line.lower().startswith("v")}
    assert sources["vheader"][1:3] == [nodes["VHEADER"], "0"]
    assert sources["vheader"][3] == "{level}"
    assert nodes["VDD"] != nodes["VHEADER"]
    assert sources["vsupply"][1] == nodes["VDD"]
    users = [line.split()[0].lower() for line in statements(deck)
             if nodes["VHEADER"] in line.split()[1:]]
    assert sorted(users) == ["vheader", "xheader"]


def test_write_slice_addresses_row_zero():
    deck = ROOT / "benches" / "wslice.sp"
    rows = placed(deck, "row_cell")
    levels = driven_from(deck)
    assert "xrow0" in rows and len(rows) == 2, sorted(rows)
    for name, nodes in rows.items():
        level = "{vdd}" if name == "xrow0" else "0"
        for port in ("SEL0", "SEL1"):
            assert levels.get(nodes[port]) == level, f"{name} {port} is not fed at {level}"

    # row 0 of the column on the selected cell, rows 1 to 15 on the idle one
    column, _ = instance_nodes(deck, "xcolumn")
    idle = next(nodes for name, nodes in rows.items() if name != "xrow0")
    assert column[WORDS] == rows["xrow0"]["RWL"]
    assert column[2 * WORDS] == rows["xrow0"]["RFOOT"]
    for row in range(1, WORDS):
        assert column[row] == idle["WWL"]
        assert column[WORDS + row] == idle["RWL"]
        assert column[2 * WORDS + row] == idle["RFOOT"]


@pytest.mark.parametrize("deck", ["wslice.sp", "readslice.sp"])
def test_slice_copies_no_decoder_device(deck):
    decoder = set()
    for cell in LEAF_CELLS:
        decoder |= {line.split()[0].lower() for line in statements(ROOT / "cells" / f"{cell}.spice")
                    if line.lower().startswith("x")}
    path = ROOT / "benches" / deck
    slice_devices = {line.split()[0].lower() for line in statements(path)
                     if line.lower().startswith("x") and "sky130_fd_pr__" in line}
    assert not decoder & slice_devices, sorted(decoder & slice_devices)
    assert not any(line.split()[-1] == "row_decoder" for line in statements(path)
                   if line.lower().startswith("x"))


def test_instance_nodes_joins_continuations():
    case = ROOT / "tests" / "cases" / "slice_instance.spice"
    assert subckt_ports(case, "pair") == ["A", "B", "VDD", "VSS"]
    assert instance_nodes(case, "xpair") == (["a", "b", "vdd", "0"], "pair")
