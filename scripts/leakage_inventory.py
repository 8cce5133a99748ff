#!/usr/bin/env python3
# ==============================================================================
# leakage_inventory.py  standby off-device widths and leakage by block
# ==============================================================================
"""Standby leakage of the macro counted from its netlists, device by device.

The top level is flattened, the standby inputs and the stored states are set,
and a switch-level solve gives every node a level or leaves it floating. An
off device with VDD on one side and VSS on the other leaks its full off
current. Off devices around a floating node form a stack, which can pass no
more than the weaker of its two sides at full VDD, so that bound is used. The
off currents per um come from the figures that the offcurrent bench prints.
"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [*sorted((ROOT / "cells").glob("*.spice")),
           ROOT / "netlist" / "column.spice", ROOT / "netlist" / "jabram.spice"]
MOS = re.compile(r"sky130_fd_pr__([np])fet_01v8", re.I)
FIGURE = re.compile(r"^\s*ioff_([np])_w(\w+?)_l(\w+?)_na_um\s*=\s*(\S+)\s*$")
HIGH, LOW = 1, 0

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------


def joined_lines(text):
    lines = []
    for line in text.replace("\r", "").split("\n"):
        line = re.sub(r"\s\$.*", "", line).strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def number(text):
    value = re.fullmatch(r"([0-9.eE+-]+)(u?)", text.strip().lower())
    if value is None:
        raise ValueError(f"unreadable size {text!r}")
    return float(value.group(1))


def read_subckts(texts):
    """{name: (ports, elements)} from SPICE text; elements are tuples by kind."""
    subckts = {}
    current = None
    for text in texts:
        for line in joined_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                subckts[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
            elif keyword == ".ends":
                current = None
            elif current is None or keyword.startswith("."):
                continue
            elif keyword[0] == "x" and len(words) > 5 and MOS.fullmatch(words[5]):
                sizes = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
                if "w" not in sizes or "l" not in sizes:
                    raise ValueError(f"{words[0]} has no w or l")
                subckts[current][1].append(("mos", words[0].lower(), [node.lower() for node in words[1:5]],
                                            MOS.fullmatch(words[5]).group(1).lower(),
                                            number(sizes["w"]), number(sizes["l"])))
            elif keyword[0] == "x":
                nodes = [word.lower() for word in words[1:] if "=" not in word]
                subckts[current][1].append(("instance", words[0].lower(), nodes[:-1], nodes[-1]))
            elif keyword[0] == "r":
                subckts[current][1].append(("wire", words[0].lower(), [words[1].lower(), words[2].lower()]))
            elif keyword[0] in "cl":
                continue
            else:
                raise ValueError(f"element {words[0]} of .subckt {current} is not understood")
    return subckts


def flatten(subckts, top):
    """Devices and wires of top with hierarchical node names.

    A device is (name, block, kind, drain, gate, source, width, length), where
    block is the subcircuit that holds it, and output latches are told apart
    from input latches by their instance name.
    """
    if top not in subckts:
        raise ValueError(f"no .subckt {top}")
    devices, wires = [], []

    def walk(name, prefix, mapping, block):
        ports, elements = subckts[name]
        local = dict(zip(ports, (mapping[port] for port in ports)))

        def net(node):
            if node in local:
                return local[node]
            return "0" if node == "0" else prefix + node

        for element in elements:
            if element[0] == "mos":
                _, label, (drain, gate, source, _bulk), kind, width, length = element
                devices.append((prefix + label, block, kind, net(drain), net(gate), net(source), width, length))
            elif element[0] == "wire":
                wires.append(tuple(net(node) for node in element[2]))
            else:
                _, label, nodes, child = element
                if child not in subckts:
                    raise ValueError(f"{prefix + label} instantiates unknown .subckt {child}")
                if len(nodes) != len(subckts[child][0]):
                    raise ValueError(f"{prefix + label} has {len(nodes)} nodes for {child}")
                child_block = child
                if child == "latch":
                    child_block = "output latch" if label.startswith("xlatch_q") else "input latch"
                walk(child, f"{prefix}{label}.", dict(zip(subckts[child][0], map(net, nodes))), child_block)

    walk(top, "", {port: port for port in subckts[top][0]}, top)
    return devices, wires


# ------------------------------------------------------------------------------
# Switch-level solve
# ------------------------------------------------------------------------------


class Groups:
    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def conducts(kind, gate):
    if gate is None:
        return False
    return gate == HIGH if kind == "n" else gate == LOW


def solve(devices, wires, driven, seeds, limit=200):
    """Level of every node: HIGH, LOW, or None where it floats.

    driven holds the rails and input pins, seeds the stored levels that a
    floating node keeps (cells and closed latches). A node driven both ways
    is an error, as is a solve that does not settle.
    """
    nodes = {node for device in devices for node in device[3:6]} | {node for wire in wires for node in wire}
    levels = {node: driven.get(node, seeds.get(node)) for node in nodes}
    for _ in range(limit):
        groups = Groups()
        for node in nodes:
            groups.find(node)
        for first, second in wires:
            groups.join(first, second)
        for _, _, kind, drain, gate, source, _, _ in devices:
            if conducts(kind, levels[gate]):
                groups.join(drain, source)

        sources = defaultdict(set)
        for node, level in driven.items():
            if node in nodes:
                sources[groups.find(node)].add(level)
        kept = defaultdict(set)
        for node, level in seeds.items():
            if node in nodes:
                kept[groups.find(node)].add(level)

        settled = {}
        for node in nodes:
            group = groups.find(node)
            if len(sources[group]) > 1:
                raise ValueError(f"node {node} is driven both high and low in standby")
            if sources[group]:
                settled[node] = next(iter(sources[group]))
            elif len(kept[group]) == 1:
                settled[node] = next(iter(kept[group]))
            elif kept[group]:
                raise ValueError(f"stored levels disagree at node {node}")
            else:
                settled[node] = None
        if settled == levels:
            return levels
        levels = settled
    raise ValueError(f"the standby levels do not settle in {limit} passes")


# ------------------------------------------------------------------------------
# Inventory
# ------------------------------------------------------------------------------


def read_figures(text):
    """Off current in nA per um by (kind, width, length), from a bench log."""
    figures = {}
    for line in text.splitlines():
        if not line.strip().lower().startswith("ioff_"):
            continue
        match = FIGURE.match(line.strip().lower())
        if match is None:
            raise ValueError(f"unreadable figure line {line.strip()!r}")
        kind, width, length, value = match.groups()
        try:
            current = float(value)
        except ValueError:
            raise ValueError(f"unreadable figure line {line.strip()!r}") from None
        if current < 0:
            raise ValueError(f"negative off current in {line.strip()!r}")
        figures[(kind, float(width.replace("p", ".")), float(length.replace("p", ".")))] = current
    if not figures:
        raise ValueError("no ioff_ figures in the log")
    return figures


def off_current_na(figures, kind, width, length):
    key = (kind, round(width, 4), round(length, 4))
    if key not in figures:
        raise ValueError(f"no off current for {kind}fet w={width:g} l={length:g}")
    return figures[key] * width


def inventory(devices, levels, figures):
    """Full-VDD widths and currents, and stack bounds, by block.

    Returns (full, stacks): full maps (block, kind, length) to [width_um,
    current_na], stacks maps block to the summed bound in nA.
    """
    full = defaultdict(lambda: [0.0, 0.0])
    floating = Groups()
    stacked = []
    for name, block, kind, drain, gate, source, width, length in devices:
        if levels[gate] is None:
            raise ValueError(f"gate of {name} floats in standby")
        if conducts(kind, levels[gate]):
            continue
        ends = {levels[drain], levels[source]}
        if ends == {HIGH, LOW}:
            entry = full[(block, kind, length)]
            entry[0] += width
            entry[1] += off_current_na(figures, kind, width, length)
        elif None in ends:
            stacked.append((name, block, kind, drain, source, width, length))
            if levels[drain] is None and levels[source] is None:
                floating.join(drain, source)

    # current into and out of each floating group through its off devices
    sides = defaultdict(lambda: {HIGH: 0.0, LOW: 0.0, "blocks": set()})
    for name, block, kind, drain, source, width, length in stacked:
        for inner, outer in ((drain, source), (source, drain)):
            if levels[inner] is None and levels[outer] is not None:
                side = sides[floating.find(inner)]
                side[levels[outer]] += off_current_na(figures, kind, width, length)
                side["blocks"].add(block)
    stacks = defaultdict(float)
    for side in sides.values():
        bound = min(side[HIGH], side[LOW])
        if bound > 0:
            stacks[" and ".join(sorted(side["blocks"]))] += bound
    return dict(full), dict(stacks)


# ------------------------------------------------------------------------------
# Standby state of the macro
# ------------------------------------------------------------------------------


def standby(background, q_word, address=0, data=0, words=16, bits=16):
    """Driven pins and stored levels with the clock stopped low and CE low."""
    driven = {"vdd": HIGH, "vss": LOW, "0": LOW, "clk": LOW, "ce": LOW, "we": LOW}
    for bit in range(4):
        driven[f"a{bit}"] = (address >> bit) & 1
    for bit in range(bits):
        driven[f"d{bit}"] = (data >> bit) & 1
    seeds = {}
    for bit in range(bits):
        stored = (background >> bit) & 1
        for row in range(words):
            # a stored 1 is written by pulling WBL low, so the cell's Q is low
            seeds[f"xcolumn{bit}.xcell{row}.q"] = 1 - stored
            seeds[f"xcolumn{bit}.xcell{row}.qb"] = stored
        seeds[f"xlatch_q{bit}.store"] = 1 - ((q_word >> bit) & 1)
    return driven, seeds


BLOCK_NAMES = {
    "bitcell": "cells",
    "row_decoder": "decoder",
    "control": "control",
    "input latch": "input latches",
    "output latch": "output latches",
    "write_driver": "write drivers",
    "precharge": "precharge",
    "sense": "sense",
}


def rows(full, stacks):
    """Table rows (block, device, length, width, current in nA), then the total."""
    table = []
    for (block, kind, length), (width, current) in sorted(full.items()):
        table.append((BLOCK_NAMES.get(block, block), f"{kind}fet_01v8", f"{length:g}", f"{width:.2f}", current))
    for block, current in sorted(stacks.items()):
        table.append((BLOCK_NAMES.get(block, block), "stacks", "", "", current))
    return table, sum(row[4] for row in table)


def report(full, stacks, title, rst=False):
    table, total = rows(full, stacks)
    heading = ("Block", "Device", "L (um)", "Width (um)", "Current (nA)")
    lines = [(*row[:4], f"{row[4]:.1f}") for row in table]
    lines.append(("total", "", "", "", f"{total:.1f}"))
    sizes = [max(len(line[column]) for line in [heading, *lines]) for column in range(5)]
    if rst:
        rule = "  ".join("=" * size for size in sizes)
        body = [rule, "  ".join(text.ljust(size) for text, size in zip(heading, sizes)), rule]
        body += ["  ".join(text.ljust(size) for text, size in zip(line, sizes)).rstrip() for line in lines]
        return "\n".join(body + [rule])
    body = [title, ""]
    body += ["  ".join(text.ljust(size) for text, size in zip(line, sizes)).rstrip() for line in [heading, *lines]]
    return "\n".join(body + ["", f"total_ua = {total * 1e-3:.2f}"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("figures", type=Path, help="log of the offcurrent bench")
    parser.add_argument("--background", type=lambda text: int(text, 0), default=0x0000)
    parser.add_argument("--q", type=lambda text: int(text, 0), default=0xFFFF)
    parser.add_argument("--rst", action="store_true", help="print the table for the document")
    arguments = parser.parse_args(argv)
    try:
        figures = read_figures(arguments.figures.read_text())
        devices, wires = flatten(read_subckts(path.read_text() for path in SOURCES), "jabram")
        driven, seeds = standby(arguments.background, arguments.q)
        full, stacks = inventory(devices, solve(devices, wires, driven, seeds), figures)
    except (OSError, ValueError) as error:
        raise SystemExit(f"leakage_inventory: {error}") from None
    title = f"background 0x{arguments.background:04X}, Q 0x{arguments.q:04X}"
    print(report(full, stacks, title, arguments.rst))


if __name__ == "__main__":
    main(sys.argv[1:])
