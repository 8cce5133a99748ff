#!/usr/bin/env python3
# ==============================================================================
# hold_snm.py  bitcell hold noise margin, loop broken
# ==============================================================================
"""Hold static noise margin of one bitcell by the rotated-axis butterfly.

Run as a command bench. The bitcell is read from $SIGNOFF_NETLIST, the gates of
its two inverters are cut from the storage nodes, and both transfer curves are
swept in one deck under $SIGNOFF_HEADER, so the mismatch sample is the one that
the header selects. Prints snm_mv.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

CELL = "bitcell"
STEP_V = 0.002

# ------------------------------------------------------------------------------
# Netlist handling
# ------------------------------------------------------------------------------


def subckt(text, name):
    """Ports and body lines of one .subckt, continuation lines joined."""
    lines = text.replace("\r", "").split("\n")
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    start = None
    for index, line in enumerate(joined):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            start = index
            break
    if start is None:
        raise ValueError(f"no .subckt {name} in the netlist")
    ports = [word for word in joined[start].split()[2:] if "=" not in word]
    body = []
    for line in joined[start + 1:]:
        if line.lower().startswith(".ends"):
            return ports, body
        if line.lower().startswith(".subckt"):
            raise ValueError(f".subckt {name} holds a nested .subckt")
        body.append(line)
    raise ValueError(f".subckt {name} has no .ends")


def _device(line):
    """(name, drain, gate, source, bulk, rest) of a MOS line, else None."""
    code = re.sub(r"\s+\$.*", "", line)
    words = code.split()
    if len(words) < 6 or words[0][0].lower() not in "xm":
        return None
    if not re.search(r"[np]fet", words[5], re.I):
        return None
    return words[0], *words[1:5], words[5:]


def _find(nodes, name):
    for node in nodes:
        if node.lower() == name.lower():
            return node
    raise ValueError(f"the cell has no node {name}")


def open_loop(text, name=CELL):
    """The cell as .subckt NAME_open with each inverter gate on its own port.

    Ports are the cell's, then DRIVE_Q (gate of the inverter that drives Q),
    DRIVE_QB, Q and QB. The read driver keeps its gate on QB as a load.
    """
    ports, body = subckt(text, name)
    nodes = {word for line in body if (device := _device(line)) for word in device[1:5]}
    q, qb = _find(nodes, "Q"), _find(nodes, "QB")
    supplies = {port.lower() for port in ports if re.fullmatch(r"v(dd|ss|pwr|gnd|pb|nb)", port, re.I)}
    found = {("Q", "p"): 0, ("Q", "n"): 0, ("QB", "p"): 0, ("QB", "n"): 0}
    lines = []
    for line in body:
        device = _device(line)
        if device is None:
            lines.append(line)
            continue
        label, drain, gate, source, bulk, rest = device
        kind = "p" if re.search("pfet", rest[0], re.I) else "n"
        for output, input_, port in ((q, qb, "DRIVE_Q"), (qb, q, "DRIVE_QB")):
            ends = {drain.lower(), source.lower()}
            if gate.lower() == input_.lower() and output.lower() in ends and (ends - {output.lower()}) <= supplies:
                found[("Q" if output == q else "QB", kind)] += 1
                gate = port
        lines.append(" ".join([label, drain, gate, source, bulk, *rest]))
    missing = [f"{kind}fet driving {node}" for (node, kind), count in found.items() if count == 0]
    if missing:
        raise ValueError("no " + ", ".join(missing) + " in the cell")
    head = f".subckt {name}_open {' '.join(ports)} DRIVE_Q DRIVE_QB {q} {qb}"
    return "\n".join([head, *lines, f".ends {name}_open"]) + "\n"


# ------------------------------------------------------------------------------
# Margin
# ------------------------------------------------------------------------------


def butterfly_snm(sweep, q, qb):
    """Smaller-lobe square side in volts, by the rotated-axis method.

    sweep drives both inverter gates, q is the output of the inverter that
    drives Q and qb that of the inverter that drives QB. A monostable pair
    gives zero or less.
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

    # curve of QB against Q, and curve of Q against QB, in rotated axes
    root2 = np.sqrt(2.0)
    u_first, w_first = (sweep - qb) / root2, (sweep + qb) / root2
    u_second, w_second = (q - sweep) / root2, (q + sweep) / root2
    u_second, w_second = u_second[::-1], w_second[::-1]

    low, high = max(u_first[0], u_second[0]), min(u_first[-1], u_second[-1])
    grid = np.linspace(low, high, 4 * sweep.size)
    difference = np.interp(grid, u_first, w_first) - np.interp(grid, u_second, w_second)
    return min(difference.max(), (-difference).max()) / root2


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
    return f"""* hold noise margin, loop broken
.include "{header_path}"
.include "{netlist_path}"
{opened}
vsupply  vdd   0  {vdd}
vsweep   drive 0  0
xcell    vdd vdd vdd 0 0 vdd vdd 0 drive drive q qb {CELL}_open
.control
set num_threads=1
dc vsweep 0 {vdd} {vdd / points}
wrdata {data_path} v(q) v(qb)
.endc
.end
"""


def read_sweep(path):
    """(sweep, q, qb) from ngspice wrdata columns: sweep q sweep qb."""
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 4 or table.shape[0] < 20:
        raise ValueError(f"{path} is not a four-column sweep")
    if not np.allclose(table[:, 0], table[:, 2]):
        raise ValueError(f"{path} has two different sweeps")
    return table[:, 0], table[:, 1], table[:, 3]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header_path = Path(os.environ["SIGNOFF_HEADER"])
    netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = header_vdd(header_path.read_text())
    opened = open_loop(netlist_path.read_text())

    data_path = folder / "hold_sweep.txt"
    data_path.unlink(missing_ok=True)
    deck_path = folder / "hold.sp"
    deck_path.write_text(deck(header_path, netlist_path, opened, vdd, data_path))
    done = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=folder, capture_output=True, text=True)
    (folder / "hold.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|error:|Fatal)", done.stdout + done.stderr):
        raise SystemExit(f"ngspice failed on {deck_path}, see hold.log")

    snm = butterfly_snm(*read_sweep(data_path))
    print(f"snm_mv = {snm * 1e3:.2f}")


if __name__ == "__main__":
    sys.exit(main())
