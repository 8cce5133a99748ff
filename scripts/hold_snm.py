#!/usr/bin/env python3
# ==============================================================================
# hold_snm.py  bitcell hold noise margin, loop broken
# ==============================================================================
"""Hold static noise margin of one bitcell by the rotated-axis butterfly.

The gates of the cell's two inverters are cut from the storage nodes and both
transfer curves are swept in one deck under $SIGNOFF_HEADER, so the mismatch
sample is the one that the header selects. Prints snm_mv.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spice_text import subckt  # noqa: E402

CELL = "bitcell"
STEP_V = 0.002
SUPPLY_PORT = re.compile(r"v(dd|ss|pwr|gnd|pb|nb)", re.I)

# ------------------------------------------------------------------------------
# Netlist handling
# ------------------------------------------------------------------------------


def device(line):
    """(name, drain, gate, source, bulk, rest) of a MOS line, else None."""
    words = re.sub(r"\s+\$.*", "", line).split()
    if len(words) < 6 or words[0][0].lower() not in "xm":
        return None
    if not re.search(r"[np]fet", words[5], re.I):
        return None
    return words[0], *words[1:5], words[5:]


def node(nodes, name):
    for candidate in nodes:
        if candidate.lower() == name.lower():
            return candidate
    raise ValueError(f"the cell has no node {name}")


def open_loop(text, name=CELL):
    """The cell as .subckt NAME_open with each inverter gate on its own port.

    Ports are the cell's, then DRIVE_Q (gate of the inverter that drives Q),
    DRIVE_QB, Q and QB. Every other device keeps its gate, so the read driver
    still hangs on QB.
    """
    ports, body = subckt(text, name)
    nodes = {word for line in body if (mos := device(line)) for word in mos[1:5]}
    q, qb = node(nodes, "Q"), node(nodes, "QB")
    supplies = {port.lower() for port in ports if SUPPLY_PORT.fullmatch(port)}

    found = {("Q", "p"): 0, ("Q", "n"): 0, ("QB", "p"): 0, ("QB", "n"): 0}
    lines = []
    for line in body:
        mos = device(line)
        if mos is None:
            lines.append(line)
            continue
        label, drain, gate, source, bulk, rest = mos
        kind = "p" if re.search("pfet", rest[0], re.I) else "n"
        for output, driven_by, port, side in ((q, qb, "DRIVE_Q", "Q"), (qb, q, "DRIVE_QB", "QB")):
            ends = {drain.lower(), source.lower()}
            if (gate.lower() == driven_by.lower() and output.lower() in ends
                    and ends - {output.lower()} <= supplies):
                found[(side, kind)] += 1
                gate = port
                break
        lines.append(" ".join([label, drain, gate, source, bulk, *rest]))

    missing = [f"{kind}fet driving {side}" for (side, kind), count in found.items() if count == 0]
    if missing:
        raise ValueError("no " + ", ".join(missing) + " in the cell")
    head = f".subckt {name}_open {' '.join(ports)} DRIVE_Q DRIVE_QB {q} {qb}"
    return "\n".join([head, *lines, f".ends {name}_open"]) + "\n"


# ------------------------------------------------------------------------------
# Margin
# ------------------------------------------------------------------------------


def butterfly_lobes(sweep, q, qb):
    """Square sides in volts of the two butterfly lobes, by rotated axes.

    sweep drives both inverter gates, q is the output of the inverter that
    drives Q and qb that of the inverter that drives QB. The first lobe is the
    state Q low, QB high, the second Q high, QB low. A lobe that the curves
    do not close comes out zero.
    """
    sweep, q, qb = (np.asarray(values, dtype=float) for values in (sweep, q, qb))
    if not (sweep.ndim == 1 and sweep.shape == q.shape == qb.shape and sweep.size >= 20):
        raise ValueError("the sweep needs three equal vectors of at least 20 points")
    if not np.all(np.isfinite(np.stack([sweep, q, qb]))):
        raise ValueError("the sweep holds a value that is not finite")
    if np.any(np.diff(sweep) <= 0):
        raise ValueError("the sweep does not rise monotonically")
    span = sweep[-1] - sweep[0]
    for label, curve in (("Q", q), ("QB", qb)):
        if np.any(np.diff(curve) > 1e-3 * span) or curve[0] - curve[-1] < 0.5 * span:
            raise ValueError(f"the curve of the inverter driving {label} does not invert")

    # both curves in the (Q, QB) plane, turned by 45 degrees
    root2 = np.sqrt(2.0)
    u_first, w_first = (sweep - qb) / root2, (sweep + qb) / root2
    u_second, w_second = (q - sweep) / root2, (q + sweep) / root2
    u_second, w_second = u_second[::-1], w_second[::-1]
    if np.any(np.diff(u_first) <= 0) or np.any(np.diff(u_second) <= 0):
        raise ValueError("a transfer curve folds back in the rotated axes")

    low, high = max(u_first[0], u_second[0]), min(u_first[-1], u_second[-1])
    grid = np.linspace(low, high, 4 * sweep.size)
    difference = np.interp(grid, u_first, w_first) - np.interp(grid, u_second, w_second)
    return (closed_lobe(difference, 1e-6 * span) / root2,
            closed_lobe(-difference, 1e-6 * span) / root2)


def closed_lobe(difference, tolerance):
    """Largest positive excursion that the curves close on both sides.

    Curves that stop short of the rails leave open slivers at the ends of the
    rotated axis, which a monostable pair would otherwise report as a lobe.
    """
    sign = np.where(difference > tolerance, 1, np.where(difference < -tolerance, -1, 0))
    edges = np.flatnonzero(np.diff(sign)) + 1
    largest = 0.0
    for start, stop in zip(np.r_[0, edges], np.r_[edges, sign.size]):
        if sign[start] == 1 and start > 0 and stop < sign.size:
            largest = max(largest, difference[start:stop].max())
    return largest


def butterfly_snm(sweep, q, qb):
    """Side of the smaller lobe's square in volts."""
    return min(butterfly_lobes(sweep, q, qb))


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------


def header_vdd(header):
    values = re.findall(r"(?im)^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", header)
    if not values:
        raise ValueError("the header sets no .param vdd")
    return float(values[-1])


def deck(header_path, netlist_path, opened, vdd, data_path):
    points = int(round(vdd / STEP_V))
    # Bitlines restored high and word lines low, as in standby, so that the
    # pass gates leak into the low node as they do in the array.
    return f"""jabram hold noise margin, loop broken
.include "{header_path}"
.include "{netlist_path}"
{opened}
vsupply  vdd        0      {vdd}
vsweep   drive_src  0      0
rsweep   drive_src  drive  1k
xcell    vdd vdd vdd 0 0 vdd vdd 0 drive drive q qb {CELL}_open

.control
set num_threads=1
dc vsweep 0 {vdd} {vdd / points}
wrdata {data_path} v(q) v(qb)
.endc
.end
"""


def read_sweep(path, vdd):
    """(sweep, q, qb) from ngspice wrdata columns: sweep q sweep qb."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path} does not parse: {error}") from None
    points = int(round(vdd / STEP_V)) + 1
    if table.shape[1] != 4 or table.shape[0] != points:
        raise ValueError(f"{path} is not a four-column sweep of {points} points")
    if not np.allclose(table[:, 0], table[:, 2]):
        raise ValueError(f"{path} has two different sweeps")
    if abs(table[0, 0]) > 1e-9 or abs(table[-1, 0] - vdd) > 1e-6:
        raise ValueError(f"{path} does not sweep from 0 to {vdd} V")
    return table[:, 0], table[:, 1], table[:, 3]


def simulate(folder, header_path, netlist_path):
    vdd = header_vdd(header_path.read_text())
    opened = open_loop(netlist_path.read_text())

    data_path = folder / "hold_sweep.txt"
    data_path.unlink(missing_ok=True)
    deck_path = folder / "hold.sp"
    deck_path.write_text(deck(header_path, netlist_path, opened, vdd, data_path))
    done = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=folder,
                          capture_output=True, text=True, timeout=60)
    log = done.stdout + done.stderr
    (folder / "hold.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)|aborted|failed", log):
        raise RuntimeError(f"ngspice failed on {deck_path}, see hold.log")
    return read_sweep(data_path, vdd)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header_path = Path(os.environ["SIGNOFF_HEADER"])
        netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
        snm = butterfly_snm(*simulate(folder, header_path, netlist_path))
    except KeyError as error:
        raise SystemExit(f"hold_snm: {error.args[0]} is not set") from None
    except (OSError, ValueError, RuntimeError, subprocess.SubprocessError) as error:
        raise SystemExit(f"hold_snm: {error}") from None
    print(f"snm_mv = {snm * 1e3:.2f}")


if __name__ == "__main__":
    main()
