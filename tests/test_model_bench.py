# ==============================================================================
# test_model_bench.py  decks, vectors and block figures of the model bench
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "scripts"))
import model_bench as bench  # noqa: E402
from model_parameters import MeasureError  # noqa: E402

NS = 1e-9
VDD = 1.8


# ------------------------------------------------------------------------------
# Netlist text
# ------------------------------------------------------------------------------

def test_extracted_column_gets_its_bitline_as_a_port():
    text = (CASES / "model_column_extracted.spice").read_text()
    assert bench.column_is_extracted(text)
    ports, body = bench.subckt(bench.column_with_bitline(text), "column_rbl")
    assert ports[-1] == "rbl"
    assert ports[:-1] == bench.subckt(text, "column")[0]
    assert len(body) == len(bench.subckt(text, "column")[1])


def test_schematic_column_is_told_apart():
    text = (CASES / "model_column_schematic.spice").read_text()
    assert not bench.column_is_extracted(text)
    assert bench.subckt(bench.column_with_bitline(text), "column_rbl")[0][-1] == "RBL"
    assert bench.cell_node("xread", 3, "qb", False) == "xread.xcell3.qb"
    assert bench.cell_node("xread", 3, "qb", True) == "xread.xcell3_qb"


def test_column_without_bitline_fails():
    with pytest.raises(bench.BenchError):
        bench.column_with_bitline((CASES / "model_column_no_rbl.spice").read_text())


def test_instance_needs_every_port():
    assert bench.instance("xa", "sense", ["RBL", "SO"], {"RBL": "r", "SO": "s"}) == "xa\n+ r s  sense"
    with pytest.raises(bench.BenchError):
        bench.instance("xa", "sense", ["RBL", "SO"], {"RBL": "r"})


def test_row_chains_of_the_top_level():
    chains = bench.row_chains((ROOT / "netlist" / "jabram.spice").read_text())
    assert len(chains) == 32
    assert chains[0].split()[1:3] == ["rwl0", "rwl0_0"]
    assert chains[-1].split()[1:3] == ["rfoot0_14", "rfoot0_15"]


def test_slice_body_is_the_read_slice_circuit_on_the_extraction():
    body = bench.deck_body(ROOT / "benches" / "readslice.sp", True)
    assert "netlist/column.spice" not in body
    assert ".tran" not in body and ".control" not in body
    assert "v(xcolumn.xcell0_q)" in body and "xcolumn.xcell0.q" not in body
    assert "$ROOT" not in body


def test_access_deck_takes_the_pins_without_the_schematic_column():
    context = {"header": Path("/run/header.spice"), "netlist": Path("/run/cells.spice")}
    deck = bench.access_deck(context)
    lines = deck.splitlines()
    assert lines[0] == (ROOT / "benches" / "access.sp").read_text().splitlines()[0]
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert "netlist/column.spice" not in deck and "benches/pins.spice" not in deck
    assert f".include {ROOT}/netlist/jabram.spice" in deck
    assert "print read_ns" in deck


def test_header_supply():
    assert bench.header_vdd("* ss\n.temp -40\n.param vdd=1.5\n") == 1.5
    with pytest.raises(bench.BenchError):
        bench.header_vdd("* ss\n.temp -40\n")


# ------------------------------------------------------------------------------
# Vectors and the model's testbench
# ------------------------------------------------------------------------------

def access_vectors():
    pins = bench.pin_order((ROOT / "benches" / "stimulus.spice").read_text())
    rows = bench.vector_rows((ROOT / "benches" / "access.vec").read_text(), len(pins))
    return pins, rows


def test_pins_in_vector_order():
    pins, _ = access_vectors()
    assert pins[:4] == ["CLK", "CE", "WE", "A[3]"]
    assert pins[-1] == "D[0]" and len(pins) == 23


def test_measured_reads_of_the_access_vectors():
    pins, rows = access_vectors()
    assert bench.measured_reads(rows, pins) == [(55.0, 60.0, 0xFFFF), (65.0, 70.0, 0x0000)]


def test_garbled_vectors_fail():
    with pytest.raises(bench.BenchError):
        bench.vector_rows((CASES / "model_vectors_garbled.vec").read_text(), 23)


def test_testbench_sets_every_parameter():
    pins, rows = access_vectors()
    parameters = {figure: 1.0 for figure in bench.MODEL_PARAMETERS.values()}
    text = bench.testbench(parameters, 1.5, rows, pins)
    for name in bench.MODEL_PARAMETERS:
        assert f".{name}" in text
    assert "real         VDD = 1.5;" in text


def test_q_events():
    assert bench.q_events("q 56.0250 3 1\nq 65.8380 3 0\n") == [(56.025, 3, "1"), (65.838, 3, "0")]
    for log in ("", "q 56.0250 3\n", "q 56.0250 3 2\n"):
        with pytest.raises(bench.BenchError):
            bench.q_events(log)


# ------------------------------------------------------------------------------
# Block figures on synthetic waveforms
# ------------------------------------------------------------------------------

TIME = np.linspace(0.0, 44 * NS, 44001)


def edge(centre, rising, width=0.1 * NS):
    share = np.clip((TIME - centre) / width + 0.5, 0.0, 1.0)
    return VDD * (share if rising else 1.0 - share)


def pulse(rise, fall):
    return edge(rise, True) - VDD + edge(fall, False)


def slice_table(rden_late):
    """Read slice with clock edges at 5, 30 and 40 ns. rden_late gives the
    clock-to-RDEN delay of the reads at 30 and 40 ns."""
    first, second = rden_late
    table = {"scale": TIME}
    table["v(clk)"] = pulse(5 * NS, 25 * NS) + pulse(30 * NS, 35 * NS) + pulse(40 * NS, 45 * NS)
    table["v(rden)"] = (pulse(5.15 * NS, 25.2 * NS) + pulse((30 + first) * NS, 35.2 * NS)
                        + pulse((40 + second) * NS, 45.2 * NS))
    table["v(rwl1_15)"] = pulse((30 + first + 0.10) * NS, 35.3 * NS)
    table["v(rwl0_15)"] = pulse(5.3 * NS, 25.3 * NS) + pulse((40 + second + 0.12) * NS, 45.3 * NS)
    table["v(olat)"] = pulse(5.45 * NS, 25.5 * NS) + pulse(30.45 * NS, 35.5 * NS) + pulse(40.40 * NS, 45.5 * NS)
    # RBL of the far column crosses a 1.0 V trip at 30.8 ns
    rbl = np.full_like(TIME, VDD)
    falling = (TIME > 30.4 * NS) & (TIME < 35.5 * NS)
    rbl[falling] = np.maximum(VDD - 2.0 * (TIME[falling] - 30.4 * NS) / NS, 0.0)
    table["v(xcolumn.rbl)"] = rbl
    table["v(so)"] = pulse(31.0 * NS, 35.6 * NS)
    table["v(q)"] = pulse(31.25 * NS, 40.70 * NS)
    table["v(xcolumn.xcell0_q)"] = np.full_like(TIME, VDD)
    table["v(xcolumn.xcell0_qb)"] = np.zeros_like(TIME)
    table["v(xcolumn.xcell1_q)"] = np.zeros_like(TIME)
    table["v(xcolumn.xcell1_qb)"] = np.full_like(TIME, VDD)
    return table


@pytest.mark.parametrize("late", [(0.15, 0.25), (0.25, 0.15)])
def test_slice_delays_take_the_worst_read_in_both_orders(late):
    figures = bench.slice_figures(slice_table(late), VDD, 1.0, 0.0, True)
    assert figures["clock_branch_ns"] == pytest.approx(0.25, abs=1e-3)
    assert figures["word_line_ns"] == pytest.approx(0.12, abs=1e-3)
    # the far RBL leaves VDD at 30.4 ns, after RWL of row 1
    assert figures["foot_ns"] == pytest.approx(0.4 - late[0] - 0.10, abs=1e-3)
    assert figures["olat_ns"] == pytest.approx(0.45, abs=1e-3)
    assert figures["sense_ns"] == pytest.approx(0.2, abs=1e-3)
    assert figures["latch_ns"] == pytest.approx(0.25, abs=1e-3)
    assert figures["olat_q_ns"] == pytest.approx(0.3, abs=1e-3)


def test_slice_with_a_cell_off_its_rails_fails():
    table = slice_table((0.15, 0.25))
    table["v(xcolumn.xcell1_qb)"] = np.full_like(TIME, VDD / 2)
    with pytest.raises(bench.BenchError):
        bench.slice_figures(table, VDD, 1.0, 0.0, True)


def test_slice_without_the_third_read_fails():
    table = slice_table((0.15, 0.25))
    table["v(clk)"] = pulse(5 * NS, 25 * NS) + pulse(30 * NS, 35 * NS)
    with pytest.raises(bench.BenchError):
        bench.slice_figures(table, VDD, 1.0, 0.0, True)


def test_slice_without_a_sense_edge_fails():
    table = slice_table((0.15, 0.25))
    table["v(so)"] = np.zeros_like(TIME)
    with pytest.raises(MeasureError):
        bench.slice_figures(table, VDD, 1.0, 0.0, True)


WRITE_TIME = np.linspace(0.0, 11 * NS, 11001)


def write_table(written, q_late, qb_late):
    """Write at a 2 ns clock edge: Q and QB reach 10% of their rails q_late and
    qb_late after it, each on a 0.2 ns straight edge."""
    def node(rising, late):
        # a straight edge of 0.2 ns whose 10% or 90% point lies at 2 ns + late
        start = 2 * NS + late * NS - 0.18 * NS
        share = np.clip((WRITE_TIME - start) / (0.2 * NS), 0.0, 1.0)
        return VDD * (share if rising else 1.0 - share)

    clock = VDD * np.clip((WRITE_TIME - 1.95 * NS) / (0.1 * NS), 0.0, 1.0)
    return ({"scale": WRITE_TIME, "v(clk)": clock,
             "v(xcolumn.xcell0_q)": node(not written, q_late),
             "v(xcolumn.xcell0_qb)": node(written, qb_late)}, written)


def test_write_time_takes_the_later_node_and_direction_in_both_orders():
    forward = [write_table(True, 0.5, 0.7), write_table(False, 0.9, 0.6)]
    backward = [write_table(True, 0.9, 0.6), write_table(False, 0.5, 0.7)]
    assert bench.write_figures(forward, VDD, True)["write_ns"] == pytest.approx(0.9, abs=2e-3)
    assert bench.write_figures(backward, VDD, True)["write_ns"] == pytest.approx(0.9, abs=2e-3)


def test_write_that_does_not_flip_fails():
    table, written = write_table(True, 0.5, 0.7)
    table["v(xcolumn.xcell0_q)"] = np.full_like(WRITE_TIME, VDD)
    table["v(xcolumn.xcell0_qb)"] = np.zeros_like(WRITE_TIME)
    with pytest.raises(MeasureError):
        bench.write_figures([(table, written)], VDD, True)


DC_SWEEP = np.linspace(0.0, VDD, 181)


def dc_table(leak_one):
    """DC sweep: sense trip at 1.0 V, 80 uA of net read, 2 uA of keeper."""
    vectors = ["v(so_read)", "i(vread)", "i(vcell1)", "i(vcell0)", "i(vground1)", "i(vground0)",
               "i(vkeeper)", "v(xread.xcell0_qb)", "v(xread.xcell5_qb)"]
    table = {"scale": DC_SWEEP,
             "v(so_read)": VDD / 2 - VDD / 2 * np.tanh((DC_SWEEP - 1.0) / 0.03),
             "i(vcell1)": np.full_like(DC_SWEEP, leak_one),
             "i(vcell0)": np.zeros_like(DC_SWEEP),
             "i(vground1)": np.full_like(DC_SWEEP, 5e-9),
             "i(vground0)": np.full_like(DC_SWEEP, 1e-9),
             "i(vkeeper)": np.full_like(DC_SWEEP, -2e-6),
             "v(xread.xcell0_qb)": np.full_like(DC_SWEEP, VDD),
             "v(xread.xcell5_qb)": np.full_like(DC_SWEEP, VDD)}
    table["i(vread)"] = 80e-6 + 15 * leak_one + 0 * DC_SWEEP
    return table, vectors


@pytest.mark.parametrize("leak_one", [0.0, -1e-9, 2e-9])
def test_dc_figures_of_known_currents(leak_one):
    table, vectors = dc_table(leak_one)
    figures = bench.dc_figures(table, vectors, VDD)
    assert figures["trip_v"] == pytest.approx(1.0, abs=1e-3)
    assert figures["read_current_ua"] == pytest.approx(80.0, rel=1e-6)
    assert figures["keeper_ua"] == pytest.approx(2.0, rel=1e-6)
    assert figures["leak_na"] == pytest.approx(leak_one * 1e9, abs=1e-9)
    assert figures["grounded_leak_na"] == pytest.approx(4.0, rel=1e-6)


def test_dc_with_a_cell_that_lost_its_data_fails():
    table, vectors = dc_table(0.0)
    table["v(xread.xcell0_qb)"] = np.zeros_like(DC_SWEEP)
    with pytest.raises(bench.BenchError):
        bench.dc_figures(table, vectors, VDD)


def bitline_table(capacitance, kick_mv):
    time = np.linspace(0.0, 6 * NS, 6001)
    table = {"scale": time}
    table["v(pre_b)"] = VDD * np.clip((time - 1.0 * NS) / (0.15 * NS), 0, 1)
    table["v(rwl)"] = VDD * np.clip((time - 1.1 * NS) / (0.15 * NS), 0, 1)
    for name, current in zip(("v(rbl_cap1)", "v(rbl_cap2)"), bench.CAP_CURRENTS_UA):
        # a 1 uA keeper slows both ramps alike
        fall = np.clip(time - 1.3 * NS, 0, None) * (current - 1.0) * 1e-6 / capacitance
        table[name] = np.maximum(VDD - fall, 0.0)
    table["v(rbl_couple)"] = np.where(time > 1.175 * NS, VDD - kick_mv * 1e-3, VDD)
    return table


@pytest.mark.parametrize("kick_mv", [-10.0, 15.0])
def test_bitline_figures_of_a_known_capacitance(kick_mv):
    figures = bench.bitline_figures(bitline_table(35e-15, kick_mv), VDD, 0.9)
    assert figures["rbl_cap_ff"] == pytest.approx(35.0, rel=2e-3)
    assert figures["coupling_mv"] == pytest.approx(kick_mv, abs=1e-6)


# ------------------------------------------------------------------------------
# Engine runs
# ------------------------------------------------------------------------------

GOOD_DECK = """divider
v1 a 0 1
r1 a b 1k
r2 b 0 1k
.control
op
print v(b)
.endc
.end
"""


def test_engine_run_returns_its_log(tmp_path):
    log = bench.run_ngspice(tmp_path, "good", GOOD_DECK)
    assert (tmp_path / "good.log").read_text() == log
    assert "v(b) = 5" in log


def test_engine_error_stops_the_bench(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.run_ngspice(tmp_path, "broken", GOOD_DECK.replace("r2 b 0 1k", "r2 b 0 1k\nxmissing b 0 nosuchcell"))
