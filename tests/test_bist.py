# =============================================================================
# test_bist.py  Icarus testbenches of jabram_bist under pytest
# =============================================================================

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "jabram_bist.sv"


def run_bench(sources, build_folder):
    """Compile and run one testbench, returning its exit code and output."""
    image = build_folder / "bench.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
        check=True,
        capture_output=True,
        text=True,
    )
    result = subprocess.run(
        ["vvp", "-n", str(image)], capture_output=True, text=True
    )
    return result.returncode, result.stdout + result.stderr


def test_pattern_cases(tmp_path):
    code, output = run_bench(
        [ROOT / "tb/jabram_bist_tb.sv", ROOT / "tb/bist_test_memory.sv", RTL],
        tmp_path,
    )
    assert code == 0, output
    assert "jabram_bist_tb: PASS" in output
    assert "clean: bits_ok = 512 fail = 0" in output
    assert "stuck_cell: bits_ok = 511 fail = 1" in output
    assert "FAIL" not in output


def test_reset(tmp_path):
    code, output = run_bench([ROOT / "tb/jabram_bist_reset_tb.sv", RTL], tmp_path)
    assert code == 0, output
    assert re.search(r"^unknown_bits = 0$", output, re.MULTILINE)


def test_reset_bench_catches_missing_reset(tmp_path):
    source = RTL.read_text()
    broken = source.replace("fail         <= 1'b0;", "", 1)
    assert broken != source
    broken_rtl = tmp_path / "jabram_bist.sv"
    broken_rtl.write_text(broken)

    code, output = run_bench(
        [ROOT / "tb/jabram_bist_reset_tb.sv", broken_rtl], tmp_path
    )
    assert code != 0
    assert re.search(r"^unknown_bits = 1$", output, re.MULTILINE)


def test_pattern_bench_catches_early_sample(tmp_path):
    source = RTL.read_text()
    broken = source.replace("always_ff @(posedge clk)", "always_ff @(negedge clk)", 1)
    assert broken != source
    broken_rtl = tmp_path / "jabram_bist.sv"
    broken_rtl.write_text(broken)

    code, output = run_bench(
        [ROOT / "tb/jabram_bist_tb.sv", ROOT / "tb/bist_test_memory.sv", broken_rtl],
        tmp_path,
    )
    assert code != 0
    assert "slow_access: FAIL" in output
