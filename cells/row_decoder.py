#!/usr/bin/env python3
# ==============================================================================
# row_decoder.py  types out the row decoder netlist
# ==============================================================================
"""Write cells/row_decoder.spice, or the path given as the first argument.

The sizes and their reasons are set here; the script only repeats the
predecoder, row-select and row blocks for every line."""

import sys
from pathlib import Path

WORDS = 16

# Source and drain of 0.29 um length, as for a single-finger device
DIFFUSION_UM = 0.29

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

RULE = "* " + "-" * 78


def device(name, drain, gate, source, kind, width, length, reason):
    model, bulk = (PFET, "VDD") if kind == "p" else (NFET, "VSS")
    area = width * DIFFUSION_UM
    perimeter = 2 * (width + DIFFUSION_UM)
    junctions = (f"ad={area:.3f} as={area:.3f} "
                 f"pd={perimeter:.4g} ps={perimeter:.4g}")
    return (f"X{name:<13} {drain:<11} {gate:<11} {source:<11} {bulk:<4} {model}  "
            f"w={width:<6g} l={length:<5g} {junctions:<40} $ {reason}")


def section(title):
    return ["", RULE, f"* {title}", RULE]


def predecode():
    lines = section("Predecode")
    lines += ["", "* address complements"]
    for bit in range(4):
        lines.append(device(f"a{bit}_p", f"a{bit}_b", f"A{bit}", "VDD", "p", 1.26, 0.18,
                            "off in standby, L 0.18"))
        lines.append(device(f"a{bit}_n", f"a{bit}_b", f"A{bit}", "VSS", "n", 0.84, 0.15,
                            "two predecode gates"))

    # Each predecoded line is a NAND2, low when its two address bits match.
    for group, (low, high) in enumerate(((0, 1), (2, 3))):
        lines += ["", f"* predecoded lines, A{low} and A{high}, active low"]
        for code in range(4):
            line = f"pre{group}_{code}"
            first = f"A{low}" if code & 1 else f"a{low}_b"
            second = f"A{high}" if code & 2 else f"a{high}_b"
            lines.append(device(f"{line}_p0", line, first, "VDD", "p", 1, 0.18,
                                "off when selected, L 0.18"))
            lines.append(device(f"{line}_p1", line, second, "VDD", "p", 1, 0.18,
                                "off when selected, L 0.18"))
            lines.append(device(f"{line}_n0", line, first, f"{line}_n0", "n", 1, 0.15,
                                "four row selects"))
            lines.append(device(f"{line}_n1", f"{line}_n0", second, "VSS", "n", 1, 0.15,
                                "four row selects"))

    lines += ["", "* row selects, settled before the clock"]
    for row in range(WORDS):
        low, high = f"pre0_{row % 4}", f"pre1_{row // 4}"
        lines.append(device(f"sel{row}_p0", f"sel{row}", low, f"sel{row}_p0", "p", 2, 0.18,
                            "off when unselected, L 0.18"))
        lines.append(device(f"sel{row}_p1", f"sel{row}_p0", high, "VDD", "p", 2, 0.18,
                            "off when unselected, L 0.18"))
        lines.append(device(f"sel{row}_n0", f"sel{row}", low, "VSS", "n", 0.84, 0.15,
                            "two row gates"))
        lines.append(device(f"sel{row}_n1", f"sel{row}", high, "VSS", "n", 0.84, 0.15,
                            "two row gates"))
    return lines


def header():
    lines = section("Word-line supply header")
    lines += [
        "",
        "* The WWL and RWL drivers draw from vwl, which floats a few hundred mV below",
        "* VDD between accesses. The header stacks their leakage in standby.",
        device("header_g_p0", "header_off", "RDEN", "header_g_p0", "p", 4, 0.15, "on in standby"),
        device("header_g_p1", "header_g_p0", "WREN", "VDD", "p", 4, 0.15, "on in standby"),
        device("header_g_n0", "header_off", "RDEN", "VSS", "n", 4, 0.15, "40 um header gate"),
        device("header_g_n1", "header_off", "WREN", "VSS", "n", 4, 0.15, "40 um header gate"),
        device("header", "vwl", "header_off", "VDD", "p", 40, 0.18,
               "word line and replica at once, L 0.18 for standby"),
        "",
        "* header supply decoupling",
        device("decap", "VSS", "vwl", "VSS", "n", 8, 4, "about 0.27 pF, twice a word line"),
    ]
    return lines


def rows():
    lines = section("Rows")
    for row in range(WORDS):
        select = f"sel{row}"
        lines += ["", f"* row {row}"]
        for port, enable, load in (("r", "RDEN", "RWL and foot gate in 0.3 ns at ss"),
                                   ("w", "WREN", "32 pass gates in 0.3 ns at ss")):
            gate = f"{port}wl{row}_b"
            line = f"{port.upper()}WL{row}"
            lines += [
                device(f"{port}g{row}_p0", gate, enable, "VDD", "p", 2, 0.15, "on in standby"),
                device(f"{port}g{row}_p1", gate, select, "VDD", "p", 2, 0.15, "on in standby"),
                device(f"{port}g{row}_n0", gate, enable, f"{port}g{row}_n0", "n", 3, 0.15,
                       "driver gate in 0.15 ns at ss"),
                device(f"{port}g{row}_n1", f"{port}g{row}_n0", select, "VSS", "n", 3, 0.15,
                       "driver gate in 0.15 ns at ss"),
                device(f"{port}wl{row}_p", line, gate, "vwl", "p", 8, 0.15, load),
                device(f"{port}wl{row}_n", line, gate, "VSS", "n", 3, 0.15,
                       f"{line[:3]} low in 0.2 ns"),
            ]
            if port == "r":
                lines += [
                    device(f"foot{row}_p", f"RFOOT{row}", line, "VDD", "p", 4, 0.15,
                           "on in standby, restores foot"),
                    device(f"foot{row}_n", f"RFOOT{row}", line, "VSS", "n", 12, 0.15,
                           "16 read stacks"),
                ]
    return lines


def replica():
    lines = section("Replica row")
    lines += [
        "",
        "* REPL runs through every column as a row of replica cells and is sensed",
        "* after the last one. Its NOR gate's series PMOS and the weaker driver NMOS",
        "* make it fall after every real word line has fallen.",
        device("repl_g_p0", "repl_b", "RDEN", "repl_g_p0", "p", 2, 0.15,
               "series pair, slower than the row gate"),
        device("repl_g_p1", "repl_g_p0", "WREN", "VDD", "p", 2, 0.15,
               "series pair, slower than the row gate"),
        device("repl_g_n0", "repl_b", "RDEN", "VSS", "n", 1.5, 0.15, "matches the row gate"),
        device("repl_g_n1", "repl_b", "WREN", "VSS", "n", 1.5, 0.15, "matches the row gate"),
        device("repl_p", "REPL", "repl_b", "vwl", "p", 8, 0.15, "matches a row driver"),
        device("repl_n", "REPL", "repl_b", "VSS", "n", 2, 0.15, "weaker than a row driver"),
    ]
    return lines


def netlist():
    def bus(name):
        return " ".join(f"{name}{index}" for index in range(WORDS))

    lines = [
        "* " + "=" * 78,
        "* row_decoder.spice  4-to-16 row decoder, word-line drivers, replica row",
        "* " + "=" * 78,
        "* Generated by cells/row_decoder.py; edit the script, not this file.",
        ".subckt row_decoder A0 A1 A2 A3 RDEN WREN",
        f"+ {bus('WWL')}",
        f"+ {bus('RWL')}",
        f"+ {bus('RFOOT')}",
        "+ REPL VDD VSS",
    ]
    lines += predecode() + header() + rows() + replica()
    lines += ["", ".ends row_decoder", ""]
    return "\n".join(lines)


def main(argv):
    target = Path(argv[1]) if len(argv) > 1 else Path(__file__).with_name("row_decoder.spice")
    target.write_text(netlist())


if __name__ == "__main__":
    main(sys.argv)
