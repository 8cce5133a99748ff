#!/usr/bin/env python3
# ==============================================================================
# march_bench.py  March C- bench of jabram_bist around jabram_model
# ==============================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
REFERENCE = ROOT / "tb" / "march_reference.sv"
BENCH = ROOT / "tb" / "jabram_march_tb.sv"
RTL = ROOT / "rtl" / "jabram_bist.sv"
MODEL = ROOT / "model" / "jabram_model.sv"
FAULTS = ROOT / "tests" / "faults"

# Cases of the testbench in the order it reports them. Model faults are patches
# applied to a copy of the model, each run alone under its own name.
BENCH_CASES = ["good", "leaky_column", "stuck_at_0", "transition_up",
               "coupling_up", "coupling_down"]
MODEL_FAULTS = {"foot_bridge": FAULTS / "march_foot_bridge.patch"}

GOOD_RESULTS = {"clean", "wrong"}
FAULT_RESULTS = {"caught", "missed"}

PASSED = "jabram_march_tb: PASS"
FAILED = "jabram_march_tb: FAIL"
FIGURES = ("failures", "reads")
CASE_LINE = re.compile(r"case (\w+): (clean|wrong|caught|missed), (\d+) reads, "
                       r"(\d+) wrong, fail ([01]), bits_ok (\d+)")
DETAIL_LINE = re.compile(r"    \S.*")


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Testbench log
# ------------------------------------------------------------------------------

def figure(log, name):
    lines = [line.strip() for line in log.splitlines() if line.strip().startswith(name)]
    if len(lines) != 1:
        raise BenchError(f"expected one {name} line, found {len(lines)}")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if match is None:
        raise BenchError(f"unreadable line: {lines[0]!r}")
    return int(match.group(1))


def case_reports(log):
    """Return the case reports in order, each its name, result, reads and lines."""
    reports = []
    for line in log.splitlines():
        if line.startswith("case "):
            match = CASE_LINE.fullmatch(line)
            if match is None:
                raise BenchError(f"unreadable case line: {line!r}")
            reports.append({"name": match.group(1), "result": match.group(2),
                            "reads": int(match.group(3)), "lines": [line]})
        elif DETAIL_LINE.fullmatch(line) and reports:
            reports[-1]["lines"].append(line)
    return reports


def read_log(log, returncode, cases, good):
    """Read one testbench run of the named cases.

    good names the cases on a fault-free model. The testbench stops with a
    non-zero code exactly when a check failed, so a code that disagrees with
    its verdict and failure count means a crash.
    """
    failures = figure(log, "failures")
    reads = figure(log, "reads")

    passed = PASSED in log
    failed = FAILED in log
    if passed == failed:
        raise BenchError("the testbench printed no single verdict")
    if not ((returncode == 0 and passed and failures == 0)
            or (returncode != 0 and failed and failures > 0)):
        raise BenchError(f"exit code {returncode} disagrees with verdict "
                         f"{'PASS' if passed else 'FAIL'} and {failures} failures")

    reports = case_reports(log)
    names = [report["name"] for report in reports]
    if names != list(cases):
        raise BenchError(f"cases reported {names}, expected {list(cases)}")
    for report in reports:
        allowed = GOOD_RESULTS if report["name"] in good else FAULT_RESULTS
        if report["result"] not in allowed:
            raise BenchError(f"case {report['name']} reported {report['result']}")
    if reports[0]["reads"] != reads:
        raise BenchError(f"reads = {reads} disagrees with case {names[0]}")
    return failures, reads, reports


# ------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------

def compile_bench(image, rtl, model, folder, patched=None):
    command = ["iverilog", "-g2012", "-o", str(image)]
    if patched is not None:
        command.append(f'-Pjabram_march_tb.PATCHED="{patched}"')
    command += [str(REFERENCE), str(BENCH), str(rtl), str(model)]
    build = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{image.stem}.iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed for {image.stem}:\n{build.stdout}{build.stderr}")


def patched_model(name, patch, model, folder):
    copy = folder / name
    (copy / "model").mkdir(parents=True)
    shutil.copy(model, copy / "model" / MODEL.name)
    result = subprocess.run(
        ["patch", "-p1", "--batch", "--forward", "--fuzz=0", "--no-backup-if-mismatch",
         "-d", str(copy), "-i", str(patch)],
        capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"{patch.name} does not apply:\n{result.stdout}{result.stderr}")
    return copy / "model" / MODEL.name


def run(rtl, model, folder):
    for source in (rtl, model):
        if not source.is_file():
            raise BenchError(f"missing {source}")

    runs = [("march", None, model, BENCH_CASES, BENCH_CASES[:2])]
    for name, patch in MODEL_FAULTS.items():
        runs.append((name, name, patched_model(name, patch, model, folder), [name], []))

    for image, patched, source, _, _ in runs:
        compile_bench(folder / f"{image}.vvp", rtl, source, folder, patched)

    # The runs are independent, so they share the wall time
    processes = [subprocess.Popen(["vvp", "-n", str(folder / f"{image}.vvp")],
                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                  text=True)
                 for image, *_ in runs]
    outputs = [process.communicate()[0] for process in processes]

    total = 0
    reads = None
    reports = []
    for (image, _, _, cases, good), process, log in zip(runs, processes, outputs):
        (folder / f"{image}.log").write_text(log)
        failures, case_reads, case_list = read_log(log, process.returncode, cases, good)
        total += failures
        reports += case_list
        if reads is None:
            reads = case_reads
    return total, reads, reports


def main(argv):
    parser = argparse.ArgumentParser(description="March C- bench of jabram_bist")
    parser.add_argument("--rtl", type=Path, default=RTL)
    parser.add_argument("--model", type=Path, default=MODEL)
    arguments = parser.parse_args(argv)

    # signoff gives each run its own folder
    try:
        if "SIGNOFF_DIR" in os.environ:
            failures, reads, reports = run(arguments.rtl, arguments.model,
                                           Path(os.environ["SIGNOFF_DIR"]))
        else:
            with tempfile.TemporaryDirectory() as folder:
                failures, reads, reports = run(arguments.rtl, arguments.model, Path(folder))
    except (BenchError, OSError) as error:
        print(f"march bench: {error}", file=sys.stderr)
        return 1

    for report in reports:
        print("\n".join(f"# {line}" for line in report["lines"]), file=sys.stderr)
    misses = [report["name"] for report in reports if report["result"] == "missed"]
    print(f"# listed misses: {', '.join(misses) if misses else 'none'}", file=sys.stderr)
    print(f"failures = {failures}")
    print(f"reads = {reads}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
