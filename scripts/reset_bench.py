#!/usr/bin/env python3
# ==============================================================================
# reset_bench.py  reset testbench of jabram_bist in Icarus
# ==============================================================================

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tb" / "jabram_bist_reset_tb.sv"
RTL = ROOT / "rtl" / "jabram_bist.sv"

FIGURE = "unknown_bits"
FIGURE_LINE = re.compile(rf"{FIGURE} = (\d+)")
HIDDEN_START = re.compile(r"^unknown start in mode (\d): ce and we known", re.M)
PASSED = "jabram_bist_reset_tb: PASS"
FAILED = "jabram_bist_reset_tb: FAIL"


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Figure from the testbench log
# ------------------------------------------------------------------------------

def unknown_bits(log, returncode):
    """Return the count of unknown output bits that the testbench printed.

    The testbench stops with a non-zero code exactly when it finds unknown
    bits or an unknown start that left ce and we known, so a code that
    disagrees with its verdict and figure means a crash. A hidden start has no
    figure of its own, so it stops the script instead.
    """
    lines = [line.strip() for line in log.splitlines()
             if line.strip().startswith(FIGURE)]
    if len(lines) != 1:
        raise BenchError(f"expected one {FIGURE} line, found {len(lines)}")
    match = FIGURE_LINE.fullmatch(lines[0])
    if match is None:
        raise BenchError(f"unreadable line: {lines[0]!r}")
    count = int(match.group(1))

    hidden = HIDDEN_START.findall(log)
    if hidden:
        raise BenchError(f"an unknown start left ce and we known in mode "
                         f"{', '.join(hidden)}")

    passed = PASSED in log
    failed = FAILED in log
    if passed == failed:
        raise BenchError("the testbench printed no single verdict")
    if returncode == 0 and passed and count == 0:
        return count
    if returncode != 0 and failed and count > 0:
        return count
    raise BenchError(f"exit code {returncode} disagrees with verdict "
                     f"{'PASS' if passed else 'FAIL'} and {count} unknown bits")


# ------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------

def run(rtl, folder):
    image = folder / "jabram_bist_reset_tb.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), str(BENCH), str(rtl)],
        capture_output=True, text=True)
    (folder / "iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed:\n{build.stdout}{build.stderr}")

    result = subprocess.run(["vvp", "-n", str(image)],
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "reset.log").write_text(log)
    return unknown_bits(log, result.returncode)


def main(argv):
    parser = argparse.ArgumentParser(description="Reset testbench of jabram_bist")
    parser.add_argument("--rtl", type=Path, default=RTL)
    arguments = parser.parse_args(argv)

    # signoff gives each run its own folder
    try:
        if "SIGNOFF_DIR" in os.environ:
            count = run(arguments.rtl, Path(os.environ["SIGNOFF_DIR"]))
        else:
            with tempfile.TemporaryDirectory() as folder:
                count = run(arguments.rtl, Path(folder))
    except (BenchError, OSError) as error:
        print(f"reset bench: {error}", file=sys.stderr)
        return 1

    print(f"{FIGURE} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
