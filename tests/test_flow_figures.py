# ==============================================================================
# test_flow_figures.py  figure reading of the controller flow
# ==============================================================================

import os
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "scripts"))
import flow_figures  # noqa: E402
from flow_figures import FlowError  # noqa: E402

START_NS = 1_700_000_000 * 10**9
SECOND_NS = 10**9


# ------------------------------------------------------------------------------
# Work folder of a finished run
# ------------------------------------------------------------------------------

def dated(path, offset_s):
    os.utime(path, ns=(START_NS + offset_s * SECOND_NS,) * 2)


def work_folder(tmp_path, report="flow_report.json", route="flow_route.json",
                check="flow_check_all_ports.log", step="flow_step.log"):
    """A run's folder from the cases, outputs dated after the stamp."""
    work = tmp_path / "work"
    logs = work / "logs" / "sky130hd" / "jabram_bist" / "base"
    logs.mkdir(parents=True)
    for name in flow_figures.STEPS[:-1]:
        shutil.copy(CASES / step, logs / f"{name}.log")
    (logs / "1_2_yosys.log").write_text("Time spent: 62% 4x read_liberty (0 sec)\n")
    shutil.copy(CASES / check, logs / flow_figures.CHECK_LOG)
    shutil.copy(CASES / report, logs / flow_figures.REPORT_JSON)
    shutil.copy(CASES / route, logs / flow_figures.ROUTE_JSON)
    for path in logs.iterdir():
        dated(path, 120)

    stamp = work / "start.stamp"
    stamp.touch()
    dated(stamp, 0)
    source = tmp_path / "jabram_bist.sv"
    source.write_text("module jabram_bist; endmodule\n")
    dated(source, -60)
    return work, logs, stamp, [source]


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------

def test_known_run(tmp_path):
    work, _, stamp, inputs = work_folder(tmp_path)
    result = flow_figures.figures(work, stamp, inputs)
    assert result["setup_slack_ns"] == pytest.approx(-27.5914, abs=1e-6)
    assert result["hold_slack_ns"] == pytest.approx(0.24411, abs=1e-6)
    assert result["route_violations"] == 0
    assert result["cells"] == 668
    assert result["area_um2"] == pytest.approx(5811.82)
    assert result["liberty"] == {"slow": "sky130_fd_sc_hd__ss_n40C_1v44.lib",
                                 "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
    assert result["ports"]["fail"] == pytest.approx((-1.000474, 5.678311))
    assert sorted(result["ports"]) == sorted(flow_figures.DESIGN_PORTS)
    assert len(flow_figures.DESIGN_PORTS) == 54
    assert "clk" not in flow_figures.DESIGN_PORTS


def test_printed_figures(tmp_path, capsys):
    work, _, stamp, inputs = work_folder(tmp_path)
    code = flow_figures.main([str(work), "--stamp", str(stamp),
                              "--inputs", *map(str, inputs)])
    assert code == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = -27.5914",
        "hold_slack_ns = 0.24411",
        "route_violations = 0",
    ]


def test_failed_run_prints_no_figure(tmp_path, capsys):
    work, _, stamp, inputs = work_folder(tmp_path, report="flow_report_no_metrics.json")
    code = flow_figures.main([str(work), "--stamp", str(stamp),
                              "--inputs", *map(str, inputs)])
    assert code == 1
    assert capsys.readouterr().out == ""


# ------------------------------------------------------------------------------
# Worst corner
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corners", [
    {"slow": (-1.5, 0.7), "fast": (0.2, 0.1)},
    {"fast": (0.2, 0.1), "slow": (-1.5, 0.7)},
])
def test_worst_corner_in_either_order(corners):
    assert flow_figures.worst(corners, 0) == -1.5
    assert flow_figures.worst(corners, 1) == 0.1


@pytest.mark.parametrize("corners", [
    {"slow": (0.3, -0.2), "fast": (-0.4, 0.6)},
    {"fast": (-0.4, 0.6), "slow": (0.3, -0.2)},
])
def test_worst_corner_swapped_between_checks(corners):
    assert flow_figures.worst(corners, 0) == -0.4
    assert flow_figures.worst(corners, 1) == -0.2


# ------------------------------------------------------------------------------
# Reports that must fail
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, reason", [
    ("flow_report_no_metrics.json", "no finish__timing__setup__ws"),
    ("flow_report_garbled.json", "not a number"),
    ("flow_report_nan.json", "is nan"),
    ("flow_report_seconds.json", "the timing session -27.59"),
])
def test_bad_report(tmp_path, case, reason):
    work, _, stamp, inputs = work_folder(tmp_path, report=case)
    with pytest.raises(FlowError, match=reason):
        flow_figures.figures(work, stamp, inputs)


def test_report_and_session_in_seconds(tmp_path):
    # Both sources in seconds agree with each other, so only the unit clue
    # catches them.
    work, _, stamp, inputs = work_folder(tmp_path, report="flow_report_all_seconds.json",
                                         check="flow_check_seconds.log")
    with pytest.raises(FlowError, match=re.escape("setup slack: slack -2.75914e-08 ns "
                                                  "looks like seconds")):
        flow_figures.figures(work, stamp, inputs)


@pytest.mark.parametrize("value", [0.0, 1e-6, -1e-6, 0.001, -27.5914])
def test_slack_in_ns(value):
    assert flow_figures.check_unit("setup slack", value) == value


@pytest.mark.parametrize("value", [-2.7591369e-08, 2.4411e-10, 9.9e-7, -5e-12])
def test_slack_in_seconds(value):
    with pytest.raises(FlowError, match="looks like seconds"):
        flow_figures.check_unit("setup slack", value)


@pytest.mark.parametrize("case, reason", [
    ("flow_route_no_count.json", "no detailedroute__route__drc_errors"),
    ("flow_route_fraction.json", "not a count"),
])
def test_bad_route_report(tmp_path, case, reason):
    work, _, stamp, inputs = work_folder(tmp_path, route=case)
    with pytest.raises(FlowError, match=reason):
        flow_figures.figures(work, stamp, inputs)


def test_truncated_report(tmp_path):
    work, logs, stamp, inputs = work_folder(tmp_path)
    text = (logs / flow_figures.REPORT_JSON).read_text()
    (logs / flow_figures.REPORT_JSON).write_text(text[: len(text) // 2])
    dated(logs / flow_figures.REPORT_JSON, 120)
    with pytest.raises(FlowError, match="unreadable metrics"):
        flow_figures.figures(work, stamp, inputs)


# ------------------------------------------------------------------------------
# Timing session
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, reason", [
    ("flow_check_no_setup.log", "port ce setup: slack INF"),
    ("flow_check_clock_typo.log", "warned"),
    ("flow_check_no_clock.log", "means no timed path"),
    ("flow_check_cut.log", "stopped before its end"),
])
def test_bad_timing_session(tmp_path, case, reason):
    work, _, stamp, inputs = work_folder(tmp_path, check=case)
    with pytest.raises(FlowError, match=reason):
        flow_figures.figures(work, stamp, inputs)


@pytest.mark.parametrize("case, reason", [
    ("flow_check_port_inf.log", "unreadable port line: 'port start setup_ns inf "),
    ("flow_check_port_nan.log", "unreadable port line: 'port mode[1] setup_ns nan "),
    ("flow_check_port_empty.log", "unreadable port line: 'port ce setup_ns  hold_ns "),
    ("flow_check_port_unit.log", "unreadable port line: 'port fail setup_ns 1.0e+30s "),
    ("flow_check_port_missing.log", "gave no slack for port rst_n"),
    ("flow_check_port_twice.log", "port din[3] printed twice"),
    ("flow_check_six_ports.log", "gave no slack for port rst_n, mode[0], dout[1], "),
])
def test_port_dropped_from_session(tmp_path, case, reason):
    work, _, stamp, inputs = work_folder(tmp_path, check=case)
    with pytest.raises(FlowError, match=re.escape(reason)):
        flow_figures.figures(work, stamp, inputs)


@pytest.mark.parametrize("old, new, reason", [
    ("port we setup_ns 0.816296 hold_ns 0.586115", "port we setup_ns 0.816296",
     "unreadable port line: 'port we setup_ns 0.816296'"),
    ("timing check end", "port clk setup_ns 1.0 hold_ns 1.0\ntiming check end",
     "port clk is not a data port of jabram_bist"),
    ("corner fast setup_ns 0.15728352399008838 hold_ns 0.24410962830953328",
     "corner fast setup_ns 0.15728352399008838 hold_ns inf",
     "unreadable corner line: 'corner fast "),
])
def test_session_line_refused(old, new, reason):
    text = (CASES / "flow_check_all_ports.log").read_text()
    assert text.count(old) == 1
    with pytest.raises(FlowError, match=re.escape(reason)):
        flow_figures.read_check(text.replace(old, new))


def test_check_setup_report_must_be_empty():
    text = (CASES / "flow_check_six_ports.log").read_text().replace(
        "check_setup end", "Warning: There is 1 input port missing set_input_delay.\n"
        "  clk\ncheck_setup end")
    with pytest.raises(FlowError, match="check_setup found"):
        flow_figures.read_check(text)


# ------------------------------------------------------------------------------
# Corners and freshness
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, reason", [
    ("flow_step_no_corner.log", "names no corner"),
    ("flow_step_swapped.log", "corner slow reads"),
])
def test_corner_not_read(tmp_path, case, reason):
    work, _, stamp, inputs = work_folder(tmp_path, step=case)
    with pytest.raises(FlowError, match=reason):
        flow_figures.figures(work, stamp, inputs)


def test_one_step_without_corners(tmp_path):
    work, logs, stamp, inputs = work_folder(tmp_path)
    shutil.copy(CASES / "flow_step_no_corner.log", logs / "4_1_cts.log")
    dated(logs / "4_1_cts.log", 120)
    with pytest.raises(FlowError, match="4_1_cts.log: read_liberty"):
        flow_figures.figures(work, stamp, inputs)


def test_missing_step(tmp_path):
    work, logs, stamp, inputs = work_folder(tmp_path)
    (logs / "5_2_route.log").unlink()
    with pytest.raises(FlowError, match="no Liberty read in 5_2_route"):
        flow_figures.figures(work, stamp, inputs)


def test_report_older_than_run(tmp_path):
    work, logs, stamp, inputs = work_folder(tmp_path)
    dated(logs / flow_figures.REPORT_JSON, -30)
    with pytest.raises(FlowError, match="not written by this run"):
        flow_figures.figures(work, stamp, inputs)


def test_input_changed_during_run(tmp_path):
    work, _, stamp, inputs = work_folder(tmp_path)
    dated(inputs[0], 60)
    with pytest.raises(FlowError, match="changed while the flow ran"):
        flow_figures.figures(work, stamp, inputs)
