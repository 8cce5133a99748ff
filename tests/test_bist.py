# =============================================================================
# test_bist.py  Icarus testbenches of jabram_bist under pytest
# =============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "jabram_bist.sv"
FAULTS = ROOT / "tests" / "faults"
PATTERN_BENCH = [ROOT / "tb" / "march_reference.sv", ROOT / "tb" / "jabram_bist_tb.sv",
                 ROOT / "tb" / "bist_test_memory.sv"]
RESET_BENCH = [ROOT / "tb" / "jabram_bist_reset_tb.sv"]

sys.path.insert(0, str(ROOT / "scripts"))
import reset_bench  # noqa: E402


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

def run_bench(sources, folder):
    """Compile and run one testbench, returning its exit code and output."""
    image = folder / "bench.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
        check=True,
        capture_output=True,
        text=True,
    )
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def planted_copy(fault, folder, source=RTL):
    """Apply a fault patch to a copy of the RTL and return the copy's path.

    Fuzz is zero, so a patch whose context has drifted from the RTL fails here
    instead of landing somewhere else.
    """
    copy = folder / "planted"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(source, copy / "rtl" / RTL.name)
    result = subprocess.run(
        ["patch", "-p1", "--batch", "--forward", "--fuzz=0", "--no-backup-if-mismatch",
         "-d", str(copy), "-i", str(fault)],
        capture_output=True,
        text=True,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    planted = copy / "rtl" / RTL.name
    assert planted.read_text() != source.read_text()
    return planted


# Start logic as data flow, and the same logic under an if, which reads an
# unknown start as a start not taken.
START_FLOW = """\
            started       <= started || start;
            running       <= running ? !sequence_end : taking;
            sequence_mode <= taking ? mode : sequence_mode;
            marching      <= taking ? mode == MODE_FULL || mode == MODE_MARCH
                                    : marching && !(running && march_end);
"""
START_UNDER_IF = """\
            if (taking) begin
                started       <= 1'b1;
                running       <= 1'b1;
                sequence_mode <= mode;
                marching      <= mode == MODE_FULL || mode == MODE_MARCH;
            end else begin
                running       <= running && !sequence_end;
                marching      <= marching && !(running && march_end);
            end
"""


def start_under_if(folder):
    text = RTL.read_text()
    assert text.count(START_FLOW) == 1
    copy = folder / "start_under_if" / RTL.name
    copy.parent.mkdir(parents=True)
    copy.write_text(text.replace(START_FLOW, START_UNDER_IF))
    return copy


def run_reset_script(rtl, folder):
    result = subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "reset_bench.py"), "--rtl", str(rtl)],
        capture_output=True,
        text=True,
        env={**os.environ, "SIGNOFF_DIR": str(folder)},
    )
    return result.returncode, result.stdout, result.stderr


# -----------------------------------------------------------------------------
# Clean controller
# -----------------------------------------------------------------------------

def test_pattern_cases(tmp_path):
    code, output = run_bench([*PATTERN_BENCH, RTL], tmp_path)
    assert code == 0, output
    assert "jabram_bist_tb: PASS" in output
    assert "clean: bits_ok = 512 fail = 0" in output
    assert "stuck_cell: bits_ok = 511 fail = 1" in output
    assert "stuck_column: bits_ok = 496 fail = 1" in output
    assert "slow_access: bits_ok = 512 fail = 0" in output
    assert "full: bits_ok = 512 fail = 0 reads = 832" in output
    assert "full_stuck_cell: bits_ok = 486 fail = 1" in output
    assert "full_stuck_column: bits_ok = 80 fail = 1" in output
    assert "full_dead_q: bits_ok = 0 fail = 1" in output
    assert "march_stuck_cell: bits_ok = 502 fail = 1 reads = 320" in output
    assert "slide_slow_access: bits_ok = 512 fail = 0 reads = 512" in output
    assert "FAIL" not in output


def test_reset(tmp_path):
    code, output = run_bench([*RESET_BENCH, RTL], tmp_path)
    assert code == 0, output
    assert re.search(r"^unknown_bits = 0$", output, re.MULTILINE)
    assert "diagonal run: done 1, fail 1, bits_ok 0" in output
    assert "full run: done 1, fail 1, bits_ok 0" in output
    for mode in range(4):
        assert re.search(rf"^unknown start in mode {mode}: ce or we unknown on [1-6] of 6 cycles$",
                         output, re.MULTILINE)
    assert "ce and we known" not in output


def test_reset_script_clean(tmp_path):
    code, stdout, stderr = run_reset_script(RTL, tmp_path)
    assert code == 0, stderr
    assert stdout == "unknown_bits = 0\n"
    assert (tmp_path / "reset.log").is_file()


# -----------------------------------------------------------------------------
# Planted faults
# -----------------------------------------------------------------------------

@pytest.mark.parametrize(
    "name", ["missing_fail_reset", "missing_running_reset", "falling_edge_sample"]
)
def test_fault_patch_is_labelled(name):
    text = (FAULTS / f"{name}.patch").read_text()
    assert text.startswith("Deliberate test bug:")
    assert text.index("\n--- a/rtl/jabram_bist.sv") > 0


def test_reset_bench_catches_missing_reset(tmp_path):
    broken = planted_copy(FAULTS / "missing_fail_reset.patch", tmp_path)
    code, output = run_bench([*RESET_BENCH, broken], tmp_path)
    assert code != 0
    assert re.search(r"^unknown_bits = 1$", output, re.MULTILINE)


def test_reset_bench_catches_unknown_launch(tmp_path):
    broken = planted_copy(FAULTS / "missing_running_reset.patch", tmp_path)
    code, output = run_bench([*RESET_BENCH, broken], tmp_path)
    assert code != 0
    assert re.search(r"^unknown_bits = 2$", output, re.MULTILINE)


def test_start_under_if_runs_the_patterns(tmp_path):
    # The copy differs only for an unknown start, so the pattern bench passes.
    code, output = run_bench([*PATTERN_BENCH, start_under_if(tmp_path)], tmp_path)
    assert code == 0, output
    assert "jabram_bist_tb: PASS" in output


def test_reset_bench_catches_hidden_start(tmp_path):
    code, output = run_bench([*RESET_BENCH, start_under_if(tmp_path)], tmp_path)
    assert code != 0
    assert re.search(r"^unknown_bits = 0$", output, re.MULTILINE)
    assert "jabram_bist_reset_tb: FAIL" in output
    for mode in (1, 2, 3):
        assert f"unknown start in mode {mode}: ce and we known on every cycle" in output
    # the diagonal mode reaches the pins through kick either way
    assert re.search(r"^unknown start in mode 0: ce or we unknown", output, re.MULTILINE)


def test_reset_script_refuses_hidden_start(tmp_path):
    code, stdout, stderr = run_reset_script(start_under_if(tmp_path), tmp_path)
    assert code != 0
    assert stdout == ""
    assert "an unknown start left ce and we known in mode 1, 2, 3" in stderr


def test_reset_script_reports_missing_reset(tmp_path):
    # The figure is printed and the script succeeds, so that signoff judges
    # the row instead of taking the fault for a crash.
    broken = planted_copy(FAULTS / "missing_fail_reset.patch", tmp_path)
    code, stdout, stderr = run_reset_script(broken, tmp_path)
    assert code == 0, stderr
    assert stdout == "unknown_bits = 1\n"


def test_pattern_bench_catches_early_sample(tmp_path):
    broken = planted_copy(FAULTS / "falling_edge_sample.patch", tmp_path)
    code, output = run_bench([*PATTERN_BENCH, broken], tmp_path)
    assert code != 0
    assert "slow_access: FAIL" in output
    assert "clean: FAIL" in output


def test_stale_patch_fails(tmp_path):
    drifted = tmp_path / "drifted.sv"
    drifted.write_text(RTL.read_text().replace("fail         <= 1'b0;", "fail <= 1'b0;", 1))
    with pytest.raises(AssertionError, match="FAILED"):
        planted_copy(FAULTS / "missing_fail_reset.patch", tmp_path, source=drifted)


# -----------------------------------------------------------------------------
# Reading the reset log
# -----------------------------------------------------------------------------

PASS_LOG = "unknown_bits = 0\njabram_bist_reset_tb: PASS\n"
FAIL_LOG = "unknown_bits = 3\njabram_bist_reset_tb: FAIL\nFATAL: unknown outputs\n"


def test_log_known_answers():
    assert reset_bench.unknown_bits(PASS_LOG, 0) == 0
    assert reset_bench.unknown_bits(FAIL_LOG, 1) == 3


@pytest.mark.parametrize("count", [0, 2])
def test_log_hidden_start(count):
    log = (f"unknown start in mode 2: ce and we known on every cycle\n"
           f"unknown_bits = {count}\njabram_bist_reset_tb: FAIL\n")
    with pytest.raises(reset_bench.BenchError, match="unknown start left ce and we known in mode 2"):
        reset_bench.unknown_bits(log, 1)


@pytest.mark.parametrize(
    "log, code",
    [
        ("", 0),
        ("jabram_bist_reset_tb: PASS\n", 0),
        ("unknown_bits = \njabram_bist_reset_tb: PASS\n", 0),
        ("unknown_bits = x\njabram_bist_reset_tb: PASS\n", 0),
        ("unknown_bits = -1\njabram_bist_reset_tb: PASS\n", 0),
        ("unknown_bits = 0\nunknown_bits = 0\njabram_bist_reset_tb: PASS\n", 0),
        ("unknown_bits = 0\n", 0),
        (PASS_LOG, 1),
        (FAIL_LOG, 0),
        ("unknown_bits = 0\njabram_bist_reset_tb: FAIL\n", 1),
        ("unknown_bits = 2\njabram_bist_reset_tb: PASS\n", 0),
        (PASS_LOG + "jabram_bist_reset_tb: FAIL\n", 0),
    ],
)
def test_log_garbled(log, code):
    with pytest.raises(reset_bench.BenchError):
        reset_bench.unknown_bits(log, code)


def test_reset_script_fails_without_rtl(tmp_path):
    code, stdout, _ = run_reset_script(tmp_path / "missing.sv", tmp_path)
    assert code != 0
    assert "unknown_bits" not in stdout
