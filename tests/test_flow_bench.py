import os
import shutil

import pytest

from vicrep import flow_bench
from vicrep.flow_bench import FlowError, corner_slack, route_violations

CASES = "tests/cases"


def read(name):
    with open(f"{CASES}/{name}") as handle:
        return handle.read()


def test_the_last_routing_iteration_counts():
    assert route_violations(read("flow_route.log"), read("flow_drc_clean.rpt")) == 0
    assert route_violations(read("flow_route_open.log"), read("flow_drc_two.rpt")) == 2


def test_a_count_that_the_drc_report_contradicts_is_refused():
    with pytest.raises(FlowError, match="lists 2"):
        route_violations(read("flow_route.log"), read("flow_drc_two.rpt"))
    with pytest.raises(FlowError, match="no violation count"):
        route_violations("", "")


def test_each_corner_gives_its_worst_setup_and_hold():
    assert corner_slack(read("flow_timing_slow.log")) == (0.188, 0.715)
    assert corner_slack(read("flow_timing_fast.log")) == (1.476, 0.232)


@pytest.mark.parametrize("name, message", [
    ("flow_timing_unclocked.log", "unclocked"),
    ("flow_timing_no_hold.log", "no worst slack min"),
    ("flow_timing_garbled.log", "not a finite number"),
])
def test_a_broken_timing_log_is_refused(name, message):
    with pytest.raises(FlowError, match=message):
        corner_slack(read(name))


def lay_out(work, slow, fast):
    for case, target in [("flow_route.log", os.path.join(flow_bench.LOGS, "5_2_route.log")),
                         ("flow_drc_clean.rpt", os.path.join(flow_bench.REPORTS, "5_route_drc.rpt")),
                         (slow, "timing_slow.log"), (fast, "timing_fast.log")]:
        os.makedirs(os.path.dirname(os.path.join(work, target)), exist_ok=True)
        shutil.copy(os.path.join(CASES, case), os.path.join(work, target))


@pytest.mark.parametrize("slow, fast", [
    ("flow_timing_slow.log", "flow_timing_fast.log"),
    ("flow_timing_fast.log", "flow_timing_slow.log"),
])
def test_the_worst_of_both_corners_is_taken_in_either_order(tmp_path, slow, fast):
    lay_out(str(tmp_path), slow, fast)
    result = dict(flow_bench.figures(str(tmp_path)))
    assert result["route_violations"] == 0
    assert result["setup_slack_ns"] == 0.188
    assert result["hold_slack_ns"] == 0.232


def test_a_missing_corner_log_fails(tmp_path):
    lay_out(str(tmp_path), "flow_timing_slow.log", "flow_timing_fast.log")
    os.remove(tmp_path / "timing_fast.log")
    with pytest.raises(FlowError, match="missing"):
        flow_bench.figures(str(tmp_path))
