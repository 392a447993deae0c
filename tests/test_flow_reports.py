# =============================================================================
# test_flow_reports.py  --  reading of the OpenROAD flow's reports
# =============================================================================

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import flow  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------- routing, antennas and layout DRC

def test_last_routing_pass_is_read():
    assert flow.route_violations(case("flow_route_clean.txt")) == 0
    assert flow.route_violations(case("flow_route_dirty.txt")) == 3


def test_antenna_check_after_repair_is_read():
    assert flow.antenna_violations(case("flow_route_clean.txt")) == 0
    assert flow.antenna_violations(case("flow_route_dirty.txt")) == 2


def test_unfinished_route_fails():
    with pytest.raises(flow.FlowError, match="no routing violation count"):
        flow.route_violations(case("flow_route_unfinished.txt"))
    with pytest.raises(flow.FlowError, match="no antenna check"):
        flow.antenna_violations(case("flow_route_unfinished.txt"))


def test_garbled_routing_count_fails():
    with pytest.raises(flow.FlowError, match="not a count"):
        flow.route_violations(case("flow_route_garbled.txt"))


def test_layout_drc_count_is_read():
    assert flow.layout_violations(case("flow_drc_count.rpt")) == 4


def test_empty_layout_drc_count_fails():
    with pytest.raises(flow.FlowError, match="layout DRC count is not a count"):
        flow.layout_violations(case("flow_drc_count_empty.rpt"))


# ---------------------------------------------------------------- final report

def test_final_counts_add_up():
    assert flow.finish_violations(case("flow_finish.rpt")) == 3


def test_missing_final_count_fails():
    with pytest.raises(flow.FlowError, match="no max cap violation count"):
        flow.finish_violations(case("flow_finish_missing.rpt"))


def test_garbled_final_count_fails():
    with pytest.raises(flow.FlowError, match="not a count"):
        flow.finish_violations(case("flow_finish_garbled.rpt"))


def test_cell_usage_leaves_out_fill_and_taps():
    usage = flow.cell_usage(case("flow_report.txt"))
    assert usage == {"cells": 295, "flip_flops": 51, "area_um2": 3339.0}


def test_missing_area_fails():
    with pytest.raises(flow.FlowError, match="no design area"):
        flow.cell_usage(case("flow_report_no_area.txt"))


# ---------------------------------------------------------------- slack

def test_negative_slack_keeps_its_sign():
    assert flow.worst_slacks(case("flow_sta_negative.txt")) == (-0.1234, 0.8765)


@pytest.mark.parametrize("name", ["flow_sta_worst_first.txt", "flow_sta_worst_last.txt"])
def test_worst_of_unequal_slacks_in_both_orders(name):
    assert flow.worst_slacks(case(name)) == (1.25, -0.05)


def test_missing_hold_slack_fails():
    with pytest.raises(flow.FlowError, match="no worst hold slack"):
        flow.worst_slacks(case("flow_sta_missing_hold.txt"))


@pytest.mark.parametrize("name", ["flow_sta_garbled.txt", "flow_sta_nan.txt"])
def test_garbled_slack_fails(name):
    with pytest.raises(flow.FlowError, match="setup slack is not"):
        flow.worst_slacks(case(name))


# ---------------------------------------------------------------- power

def test_total_power_in_microwatts():
    assert flow.total_power_uw(case("flow_power.rpt")) == pytest.approx(11.8504)


def test_power_without_total_fails():
    with pytest.raises(flow.FlowError, match="no total power row"):
        flow.total_power_uw(case("flow_power_missing.rpt"))


def test_power_that_is_not_a_number_fails():
    with pytest.raises(flow.FlowError, match="not finite"):
        flow.total_power_uw(case("flow_power_nan.rpt"))


# ---------------------------------------------------------------- runs

def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.read(tmp_path / "6_finish.rpt")


def test_failed_tool_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="failed with status"):
        flow.run(["false"], tmp_path / "false.log")


def test_flow_without_its_home_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(flow.FlowError, match="FLOW_HOME is not set"):
        flow.run_flow(tmp_path)


def test_flow_without_reports_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="cannot read .*5_2_route.log"):
        flow.figures(tmp_path)


def test_timing_without_its_database_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="openroad failed"):
        flow.run_openroad(flow.STA, tmp_path / "missing.lib", tmp_path, tmp_path / "sta.log")



def test_missing_tool_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="is not installed"):
        flow.run(["no-such-tool"], tmp_path / "missing.log")
