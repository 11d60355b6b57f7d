import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "flow")

specification = importlib.util.spec_from_file_location("flow_script", os.path.join(ROOT, "flow", "flow.py"))
flow = importlib.util.module_from_spec(specification)
specification.loader.exec_module(flow)


def case(name):
    return os.path.join(CASES, name)


def session(name, corner="slow"):
    with open(case(name)) as handle:
        return flow.parse_sta(handle.read(), corner)


def test_drc_markers_are_counted():
    assert flow.count_drc(case("route_drc_three.rpt")) == 3


def test_clean_route_report_is_empty():
    assert flow.count_drc(case("route_drc_empty.rpt")) == 0


@pytest.mark.parametrize("name", ["route_drc_garbled.rpt", "route_drc_boxless.rpt", "route_drc_missing.rpt"])
def test_bad_drc_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.count_drc(case(name))


def test_route_log_gives_the_last_counts():
    assert flow.route_counts(case("route_clean.txt")) == (0, 0)
    assert flow.route_counts(case("route_antennas.txt")) == (3, 2)


@pytest.mark.parametrize("name", ["route_stopped.txt", "route_missing.txt"])
def test_route_log_without_counts_fails(name):
    with pytest.raises(flow.FlowError):
        flow.route_counts(case(name))


def test_slack_comes_out_in_ns():
    figures = session("sta_slow.txt")
    assert figures["setup_slack_s"] == pytest.approx(123.4e-12)
    assert figures["hold_slack_s"] == pytest.approx(45e-12)
    assert figures["pair_required_s"] == pytest.approx([1.0749e-9, 1.0994e-9])
    sessions = {"slow": figures, "fast": session("sta_negative.txt", "fast")}
    lines = flow.figure_lines(2, sessions)
    assert lines == ["violations = 2", "setup_slack_slow_ns = 0.1234", "hold_slack_slow_ns = 0.0450",
                     "setup_slack_fast_ns = -0.1512", "hold_slack_fast_ns = -0.0070"]


def test_negative_slack_keeps_its_sign():
    figures = session("sta_negative.txt")
    assert figures["setup_slack_s"] == pytest.approx(-151.2e-12)
    assert figures["hold_slack_s"] == pytest.approx(-7e-12)


@pytest.mark.parametrize("name", ["sta_stopped.txt", "sta_garbled.txt", "sta_unconstrained.txt", "sta_no_pair.txt"])
def test_bad_session_fails(name):
    with pytest.raises(flow.FlowError):
        session(name)


def test_latest_pair_path_in_either_order():
    slow, fast = session("sta_slow.txt", "slow"), session("sta_negative.txt", "fast")
    assert flow.latest_pair_required({"slow": slow, "fast": fast}) == ("slow", pytest.approx(1.0994e-9))
    assert flow.latest_pair_required({"fast": fast, "slow": slow}) == ("slow", pytest.approx(1.0994e-9))
    slow["pair_required_s"], fast["pair_required_s"] = [1.02e-9], [1.08e-9]
    assert flow.latest_pair_required({"slow": slow, "fast": fast}) == ("fast", pytest.approx(1.08e-9))
    assert flow.latest_pair_required({"fast": fast, "slow": slow}) == ("fast", pytest.approx(1.08e-9))


def test_pair_path_at_two_cycles_fails():
    slow, fast = session("sta_slow.txt", "slow"), session("sta_negative.txt", "fast")
    assert flow.check_pair({"slow": slow, "fast": fast})[0] == "slow"
    fast["pair_required_s"].append(2.06e-9)
    with pytest.raises(flow.FlowError):
        flow.check_pair({"slow": slow, "fast": fast})


def test_derate_is_read_from_the_constraints():
    assert flow.sdc_derates(case("derated.sdc"))
    assert not flow.sdc_derates(case("underated.sdc"))
    with pytest.raises(flow.FlowError):
        flow.sdc_derates(case("missing.sdc"))
