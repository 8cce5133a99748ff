# =============================================================================
# test_march_bench.py  Log reading and failures of the march bench script
# =============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"
MODEL = ROOT / "model" / "jabram_model.sv"
RTL = ROOT / "rtl" / "jabram_bist.sv"

sys.path.insert(0, str(ROOT / "scripts"))
import march_bench  # noqa: E402

BENCH_LOG = (CASES / "march_bench_cases.log").read_text()
PATCHED_LOG = (CASES / "march_bench_foot_bridge.log").read_text()
FAULTY_LOG = (CASES / "march_bench_controller_fault.log").read_text()
BENCH_CASES = march_bench.BENCH_CASES
GOOD_CASES = BENCH_CASES[:2]


def run_script(folder, *arguments):
    result = subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "march_bench.py"), *map(str, arguments)],
        capture_output=True,
        text=True,
        env={**os.environ, "SIGNOFF_DIR": str(folder)},
    )
    return result.returncode, result.stdout, result.stderr


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_bench_log():
    failures, reads, reports = march_bench.read_log(BENCH_LOG, 0, BENCH_CASES, GOOD_CASES)
    assert failures == 0
    assert reads == 832
    results = {report["name"]: report["result"] for report in reports}
    assert results == {"good": "clean", "leaky_column": "clean", "stuck_at_0": "caught",
                       "transition_up": "caught", "coupling_up": "caught",
                       "coupling_down": "caught"}
    stuck = reports[2]["lines"]
    assert stuck[0] == "case stuck_at_0: caught, 832 reads, 26 wrong, fail 1, bits_ok 486"
    assert "    D1 up(r diagonal): pass 4" in stuck


def test_patched_log():
    failures, reads, reports = march_bench.read_log(PATCHED_LOG, 0, ["foot_bridge"], [])
    assert (failures, reads) == (0, 832)
    assert reports[0]["result"] == "caught"
    assert reports[0]["lines"][-1] == "    D3 up(r inverse): every pass"


def test_controller_fault_log():
    # The controller with its sample on the falling edge (the falling_edge_sample
    # patch) sets fail on the two fault-free cases and gives a wrong bits_ok on
    # all six, 8 failed checks.
    failures, reads, reports = march_bench.read_log(FAULTY_LOG, 1, BENCH_CASES, GOOD_CASES)
    assert (failures, reads) == (8, 832)
    assert reports[0]["lines"][0] == "case good: clean, 832 reads, 0 wrong, fail 1, bits_ok 0"


def test_failing_log_keeps_its_count():
    # A wrong read of the good model is a failure that signoff must judge,
    # so the count comes back instead of an error.
    log = (BENCH_LOG.replace("case good: clean, 832 reads, 0 wrong",
                             "case good: wrong, 832 reads, 3 wrong")
                    .replace("failures = 0", "failures = 3")
                    .replace("jabram_march_tb: PASS", "jabram_march_tb: FAIL"))
    failures, reads, _ = march_bench.read_log(log, 1, BENCH_CASES, GOOD_CASES)
    assert (failures, reads) == (3, 832)


def test_missed_fault_is_no_failure():
    log = PATCHED_LOG.replace("caught, 832 reads, 16 wrong", "missed, 832 reads, 0 wrong")
    _, _, reports = march_bench.read_log(log, 0, ["foot_bridge"], [])
    assert reports[0]["result"] == "missed"


# -----------------------------------------------------------------------------
# Missing and garbled logs
# -----------------------------------------------------------------------------

def swap_cases(log):
    lines = log.splitlines(keepends=True)
    first = next(i for i, line in enumerate(lines) if line.startswith("case good"))
    second = next(i for i, line in enumerate(lines) if line.startswith("case leaky_column"))
    third = next(i for i, line in enumerate(lines) if line.startswith("case stuck_at_0"))
    return "".join(lines[:first] + lines[second:third] + lines[first:second] + lines[third:])


@pytest.mark.parametrize(
    "log, code",
    [
        ("", 0),
        (BENCH_LOG.replace("failures = 0\n", ""), 0),
        (BENCH_LOG.replace("reads = 832\n", ""), 0),
        (BENCH_LOG.replace("failures = 0", "failures = x"), 0),
        (BENCH_LOG.replace("failures = 0", "failures = -1"), 0),
        (BENCH_LOG.replace("reads = 832", "reads = 832 words"), 0),
        (BENCH_LOG.replace("failures = 0\n", "failures = 0\nfailures = 0\n"), 0),
        (BENCH_LOG.replace("jabram_march_tb: PASS\n", ""), 0),
        (BENCH_LOG + "jabram_march_tb: FAIL\n", 0),
        (BENCH_LOG, 1),
        (FAULTY_LOG, 0),
        (BENCH_LOG.replace("jabram_march_tb: PASS", "jabram_march_tb: FAIL"), 1),
        (BENCH_LOG.replace("reads = 832", "reads = 416"), 0),
        (BENCH_LOG.replace("case coupling_down: caught, 832 reads",
                           "case coupling_down: caught, 832 read"), 0),
        (BENCH_LOG.replace("case coupling_down: caught", "case coupling_down: found"), 0),
        (BENCH_LOG.replace("case good: clean", "case good: caught"), 0),
        (BENCH_LOG.replace("case stuck_at_0: caught", "case stuck_at_0: clean"), 0),
        (BENCH_LOG[:BENCH_LOG.index("case coupling_down")] + "failures = 0\n", 0),
        (swap_cases(BENCH_LOG), 0),
    ],
)
def test_garbled_bench_log(log, code):
    with pytest.raises(march_bench.BenchError):
        march_bench.read_log(log, code, BENCH_CASES, GOOD_CASES)


def test_patched_log_under_other_name():
    with pytest.raises(march_bench.BenchError):
        march_bench.read_log(PATCHED_LOG, 0, ["grounded_foot"], [])


# -----------------------------------------------------------------------------
# Sources
# -----------------------------------------------------------------------------

def test_model_patch_is_labelled_and_applies(tmp_path):
    patch = march_bench.MODEL_FAULTS["foot_bridge"]
    text = patch.read_text()
    assert text.startswith("Deliberate test bug:")
    assert text.index("\n--- a/model/jabram_model.sv") > 0
    planted = march_bench.patched_model("foot_bridge", patch, MODEL, tmp_path)
    assert planted.read_text() != MODEL.read_text()


def test_stale_model_patch_fails(tmp_path):
    drifted = tmp_path / "drifted.sv"
    drifted.write_text(MODEL.read_text().replace("total += cell_leak_ua(row, column);",
                                                 "total = total + cell_leak_ua(row, column);"))
    code, stdout, stderr = run_script(tmp_path, "--model", drifted)
    assert code != 0
    assert "does not apply" in stderr
    assert "failures" not in stdout


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "jabram_bist.sv"
    broken.write_text(RTL.read_text().replace("endmodule", ""))
    code, stdout, stderr = run_script(tmp_path, "--rtl", broken)
    assert code != 0
    assert "iverilog failed" in stderr
    assert "failures" not in stdout


def test_missing_model_fails(tmp_path):
    code, stdout, _ = run_script(tmp_path, "--model", tmp_path / "missing.sv")
    assert code != 0
    assert stdout == ""


def test_missing_simulator_fails(tmp_path):
    result = subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "march_bench.py")],
        capture_output=True, text=True,
        env={**os.environ, "PATH": str(tmp_path), "SIGNOFF_DIR": str(tmp_path)},
    )
    assert result.returncode != 0
    assert result.stdout == ""
