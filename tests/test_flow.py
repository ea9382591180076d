"""Tests of the flow bench's readers (benches/flow.py) on report text typed in the form OpenSTA and ORFS write."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402

# one path of report_checks, cut to its slack
PATH = """Startpoint: st_q1 (rising edge-triggered flip-flop clocked by clk)
Endpoint: st_q2 (rising edge-triggered flip-flop clocked by clk)
Path Group: {group}
Path Type: min

    Delay      Time   Description
-------------------------------------------------------------
   0.0000    0.0000   clock clk (rise edge)
   0.6966    1.1557 v st_q1/Q (sky130_fd_sc_hd__dfstp_1)
             1.1560   data arrival time
-------------------------------------------------------------
             {slack}   slack ({state})

"""


def report(*slacks):
    return "".join(PATH.format(group=f"g{i}", slack=s, state="VIOLATED" if s.startswith("-") else "MET")
                   for i, s in enumerate(slacks))


def log(setup, hold):
    return f"read\n== cells\ncells 252\n== setup\n{setup}== hold\n{hold}== end\n"


# slack
@pytest.mark.parametrize("order", [("3.2727", "0.6564"), ("0.6564", "3.2727")])
def test_worst_of_two_groups_in_either_order(order):
    assert flow.worst_slack(report(*order)) == pytest.approx(0.6564, abs=1e-9)


def test_negative_slack_reads_negative():
    assert flow.worst_slack(report("0.6564", "-0.1250")) == pytest.approx(-0.125, abs=1e-9)


def test_sections_are_kept_apart():
    text = log(report("13.8227"), report("0.2082"))
    assert flow.worst_slack(flow.section(text, "setup")) == pytest.approx(13.8227)
    assert flow.worst_slack(flow.section(text, "hold")) == pytest.approx(0.2082)
    assert flow.count(flow.section(text, "cells"), flow.CELLS, "cell count") == 252


def test_missing_section_fails():
    with pytest.raises(flow.FlowError, match="hold"):
        flow.section("read\n== setup\n" + report("13.8227") + "== end\n", "hold")


def test_truncated_log_has_no_end():
    with pytest.raises(flow.FlowError, match="end"):
        flow.section("read\n== setup\n" + report("13.8227"), "end")


@pytest.mark.parametrize("bad", ["1.3.8", "nan", "0.65-4", "****"])
def test_garbled_slack_fails(bad):
    with pytest.raises(flow.FlowError, match="unread slack"):
        flow.worst_slack(report("3.2727") + PATH.format(group="x", slack=bad, state="MET"))


def test_slack_sign_against_its_state_fails():
    with pytest.raises(flow.FlowError, match="marked"):
        flow.worst_slack(PATH.format(group="x", slack="-0.5000", state="MET"))


@pytest.mark.parametrize("text", ["No paths found.\n", "", "Startpoint: a\nEndpoint: b\n"])
def test_no_paths_fails(text):
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text)


# derate and period, as write_sdc gives them back
SDC = """current_design wc_seq
create_clock -name clk -period 20.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
"""


def test_derate_and_period():
    sdc = SDC + "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
    assert flow.derate_pct(sdc) == pytest.approx(5.0)
    assert flow.period_ns(sdc) == pytest.approx(20.0)


def test_least_derate_counts():
    sdc = SDC + "set_timing_derate -early 0.9000\nset_timing_derate -late 1.0300\n"
    assert flow.derate_pct(sdc) == pytest.approx(3.0)


def test_derate_on_some_cells_counts_but_covers_nothing():
    sdc = SDC + ("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
                 "set_timing_derate -cell_delay -late 1.0200 [get_cells {u1}]\n")
    assert flow.derate_pct(sdc) == pytest.approx(2.0)
    with pytest.raises(flow.FlowError, match="late"):
        flow.derate_pct(SDC + "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500 [get_cells {u1}]\n")


@pytest.mark.parametrize("lines", [
    "set_timing_derate -early 0.9500\n",                                                  # no late
    "",                                                                                   # none
    "set_timing_derate -early 0.9500\nset_timing_derate -cell_delay -late 1.0500\n",      # nets not late
    "set_timing_derate -early 0.9500\nset_timing_derate -late -data 1.0500\n",            # clock not late
])
def test_missing_derate_fails(lines):
    with pytest.raises(flow.FlowError, match="no derate"):
        flow.derate_pct(SDC + lines)


def test_garbled_derate_fails():
    with pytest.raises(flow.FlowError, match="unread derate"):
        flow.derate_pct(SDC + "set_timing_derate -early 0,95\nset_timing_derate -late 1.0500\n")


@pytest.mark.parametrize("sdc", ["current_design wc_seq\n", SDC + SDC.replace("clk", "clk2"),
                                 SDC.replace("20.0000", "2O.0")])
def test_period_not_one_clean_clock_fails(sdc):
    with pytest.raises(flow.FlowError):
        flow.period_ns(sdc)


# ORFS's metrics and OpenROAD's antenna check
def test_drc_metric():
    text = '{"detailedroute__route__drc_errors__iter:0": 115, "detailedroute__route__drc_errors": 3}'
    assert flow.metric(text, "detailedroute__route__drc_errors") == 3


@pytest.mark.parametrize("text", ['{"detailedroute__route__drc_errors__iter:0": 115}', '{"detailedroute__route__',
                                  '{"detailedroute__route__drc_errors": "N/A"}', '{"detailedroute__route__drc_errors": 0.5}'])
def test_drc_metric_missing_or_garbled_fails(text):
    with pytest.raises(flow.FlowError):
        flow.metric(text, "detailedroute__route__drc_errors")


def test_antenna_count():
    text = "[INFO ANT-0002] Found 4 net violations.\n[INFO ANT-0001] Found 6 pin violations.\n"
    assert flow.count(text, flow.ANTENNA_NETS, "antenna check") == 4


@pytest.mark.parametrize("text", ["[INFO ANT-0001] Found 0 pin violations.\n", "[INFO ANT-0002] Found x net violations.\n"])
def test_antenna_count_missing_or_garbled_fails(text):
    with pytest.raises(flow.FlowError):
        flow.count(text, flow.ANTENNA_NETS, "antenna check")
