# ==============================================================================
# test_hold_snm.py  butterfly arithmetic and loop breaking of hold_snm
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "hold_snm.py"

sys.path.insert(0, str(ROOT / "scripts"))
import hold_snm  # noqa: E402

VDD = 1.0
SWEEP = np.linspace(0.0, VDD, 1001)


# ------------------------------------------------------------------------------
# Ideal inverters
# ------------------------------------------------------------------------------

def step(threshold):
    return np.where(SWEEP < threshold, VDD, 0.0)


def linear(gain):
    return np.clip(VDD / 2 - gain * (SWEEP - VDD / 2), 0.0, VDD)


# ------------------------------------------------------------------------------
# Margin
# ------------------------------------------------------------------------------

def test_step_inverters_give_half_the_supply():
    assert hold_snm.butterfly_snm(SWEEP, step(0.5), step(0.5)) == pytest.approx(0.5, abs=2e-3)


@pytest.mark.parametrize("gain, margin", [(2.0, 0.25), (4.0, 0.375)])
def test_straight_line_inverters(gain, margin):
    # A clipped line of gain g around VDD/2 leaves lobes of side (VDD/2)(1 - 1/g).
    assert hold_snm.butterfly_snm(SWEEP, linear(gain), linear(gain)) == pytest.approx(margin, abs=2e-3)


def test_smaller_lobe_is_taken_in_both_orders():
    # Steps at t (inverter driving Q) and u (inverter driving QB) leave the
    # rectangles [0, u] x [t, 1] and [u, 1] x [0, t].
    first = hold_snm.butterfly_lobes(SWEEP, step(0.5), step(0.3))
    second = hold_snm.butterfly_lobes(SWEEP, step(0.5), step(0.7))
    assert first == pytest.approx((0.3, 0.5), abs=2e-3)
    assert second == pytest.approx((0.5, 0.3), abs=2e-3)
    assert hold_snm.butterfly_snm(SWEEP, step(0.5), step(0.3)) == pytest.approx(0.3, abs=2e-3)
    assert hold_snm.butterfly_snm(SWEEP, step(0.5), step(0.7)) == pytest.approx(0.3, abs=2e-3)


def test_swapped_curves_keep_the_margin():
    forward = hold_snm.butterfly_snm(SWEEP, step(0.4), step(0.6))
    backward = hold_snm.butterfly_snm(SWEEP, step(0.6), step(0.4))
    assert forward == pytest.approx(0.4, abs=2e-3)
    assert backward == pytest.approx(0.4, abs=2e-3)


def test_curves_short_of_the_rails():
    # Levels at 0.05 and 0.95 with gain 4 put the corners at 0.3875 and 0.6125,
    # so each lobe holds a square of side 0.3875 - 0.05.
    clipped = np.clip(VDD / 2 - 4.0 * (SWEEP - VDD / 2), 0.05, 0.95)
    assert hold_snm.butterfly_lobes(SWEEP, clipped, clipped) == pytest.approx((0.3375, 0.3375), abs=2e-3)


def test_monostable_pair_has_no_margin():
    weak = np.clip(0.9 - 0.8 * SWEEP, 0.0, VDD)
    assert hold_snm.butterfly_lobes(SWEEP, weak, weak) == (0.0, 0.0)


@pytest.mark.parametrize("case", ["short", "nan", "rising", "unequal", "backwards"])
def test_bad_curves_fail(case):
    sweep, q, qb = SWEEP, linear(3.0), linear(3.0)
    if case == "short":
        sweep, q, qb = sweep[:10], q[:10], qb[:10]
    elif case == "nan":
        q = q.copy()
        q[500] = np.nan
    elif case == "rising":
        qb = SWEEP.copy()
    elif case == "unequal":
        q = q[:-1]
    elif case == "backwards":
        sweep = sweep[::-1]
    with pytest.raises(ValueError):
        hold_snm.butterfly_snm(sweep, q, qb)


# ------------------------------------------------------------------------------
# Simulator output
# ------------------------------------------------------------------------------

def write_sweep(path, sweep, q, qb):
    np.savetxt(path, np.column_stack([sweep, q, sweep, qb]))


def test_sweep_file_round_trip(tmp_path):
    sweep = np.linspace(0.0, 1.5, 751)
    q = np.clip(0.75 - 3.0 * (sweep - 0.75), 0.0, 1.5)
    write_sweep(tmp_path / "sweep.txt", sweep, q, q)
    read = hold_snm.read_sweep(tmp_path / "sweep.txt", 1.5)
    assert np.allclose(read[0], sweep) and np.allclose(read[1], q) and np.allclose(read[2], q)


@pytest.mark.parametrize("case", ["missing", "garbled", "three_columns", "truncated", "two_sweeps"])
def test_bad_sweep_file_fails(tmp_path, case):
    path = tmp_path / "sweep.txt"
    sweep = np.linspace(0.0, 1.5, 751)
    q = np.clip(0.75 - 3.0 * (sweep - 0.75), 0.0, 1.5)
    if case == "garbled":
        path.write_text((CASES / "hold_sweep_garbled.txt").read_text())
    elif case == "three_columns":
        np.savetxt(path, np.column_stack([sweep, q, q]))
    elif case == "truncated":
        write_sweep(path, sweep[:400], q[:400], q[:400])
    elif case == "two_sweeps":
        np.savetxt(path, np.column_stack([sweep, q, sweep[::-1], q]))
    with pytest.raises((OSError, ValueError)):
        hold_snm.read_sweep(path, 1.5)


def test_header_supply():
    assert hold_snm.header_vdd(".temp 125\n.param vdd=1.5\n") == 1.5
    with pytest.raises(ValueError):
        hold_snm.header_vdd(".temp 125\n")


# ------------------------------------------------------------------------------
# Netlist handling
# ------------------------------------------------------------------------------

def gates(opened):
    """Gate of every device in an opened cell, by device name."""
    return {words[0]: words[2] for line in opened.splitlines()
            if (words := line.split()) and words[0].startswith("X")}


def test_bitcell_loop_is_broken():
    opened = hold_snm.open_loop((ROOT / "cells" / "bitcell.spice").read_text())
    assert opened.splitlines()[0].split()[-4:] == ["DRIVE_Q", "DRIVE_QB", "Q", "QB"]
    assert gates(opened) == {
        "Xpu_q": "DRIVE_Q", "Xpd_q": "DRIVE_Q", "Xpu_qb": "DRIVE_QB", "Xpd_qb": "DRIVE_QB",
        "Xpg_q": "WWL", "Xpg_qb": "WWL", "Xrd": "QB", "Xra": "RWL",
    }


def test_continuation_lines_are_joined():
    opened = hold_snm.open_loop((CASES / "hold_cell_continued.spice").read_text(), "cell")
    assert gates(opened) == {"Xp1": "DRIVE_Q", "Xn1": "DRIVE_Q", "Xp2": "DRIVE_QB", "Xn2": "DRIVE_QB"}


@pytest.mark.parametrize("case, message", [
    ("hold_cell_no_pullup.spice", "pfet driving QB"),
    ("hold_cell_no_ends.spice", "no .ends"),
])
def test_bad_cells_fail(case, message):
    with pytest.raises(ValueError, match=message):
        hold_snm.open_loop((CASES / case).read_text(), "cell")


def test_missing_cell_fails():
    with pytest.raises(ValueError, match="no .subckt bitcell"):
        hold_snm.open_loop((CASES / "hold_cell_continued.spice").read_text())


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def run_command(tmp_path, ngspice):
    """hold_snm.py as signoff runs it, with a stand-in ngspice on PATH."""
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text("#!/bin/sh\n" + ngspice)
    (tools / "ngspice").chmod(0o755)
    (tmp_path / "header.spice").write_text(".temp 125\n.param vdd=1.5\n")
    (tmp_path / "cells.spice").write_text((ROOT / "cells" / "bitcell.spice").read_text())
    env = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", SIGNOFF_DIR=str(tmp_path),
               SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    return subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)


def test_command_prints_the_margin(tmp_path):
    sweep = np.linspace(0.0, 1.5, 751)
    q = np.where(sweep < 0.75, 1.5, 0.0)
    write_sweep(tmp_path / "ideal.txt", sweep, q, q)
    done = run_command(tmp_path, f"cp {tmp_path / 'ideal.txt'} {tmp_path / 'hold_sweep.txt'}\n")
    assert done.returncode == 0, done.stderr
    assert float(done.stdout.split("=")[1]) == pytest.approx(750.0, abs=3.0)


@pytest.mark.parametrize("ngspice", [
    "exit 1\n",
    "echo 'Error: unknown subckt'\nexit 0\n",
    "exit 0\n",
])
def test_command_fails_without_a_sweep(tmp_path, ngspice):
    done = run_command(tmp_path, ngspice)
    assert done.returncode != 0
    assert "snm_mv" not in done.stdout


def test_command_fails_without_environment():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr
