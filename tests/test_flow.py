"""Place-and-route bench parser tests."""

import json
import re
from pathlib import Path

import pytest

from benches import flow

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def known_report(corner):
    return (CASES / f"flow_sta_{corner}.rpt").read_text()


def write_report(folder, corner, setup, hold):
    """A known report with its two worst slack lines set to the given values."""
    text = known_report(corner)
    text, setups = re.subn(r"^worst slack max .*$", f"worst slack max {setup}", text, flags=re.M)
    text, holds = re.subn(r"^worst slack min .*$", f"worst slack min {hold}", text, flags=re.M)
    assert (setups, holds) == (1, 1)
    path = Path(folder) / f"sta_{corner}.rpt"
    path.write_text(text)
    return path


def parse_both(folder, slow, fast):
    per_corner = {}
    for corner, (setup, hold) in (("slow", slow), ("fast", fast)):
        per_corner[corner] = flow.parse_sta_report(write_report(folder, corner, setup, hold), corner)
    return per_corner


def figures(lines):
    return dict(line.split(" = ") for line in lines)


def test_known_reports():
    print("case: the routed reports give their known slacks")
    slow = flow.parse_sta_report(CASES / "flow_sta_slow.rpt", "slow")
    fast = flow.parse_sta_report(CASES / "flow_sta_fast.rpt", "fast")
    assert slow == {"setup": pytest.approx(243.157), "hold": pytest.approx(0.289)}
    assert fast == {"setup": pytest.approx(247.899), "hold": pytest.approx(0.149)}

    # Check the printed figures
    lines = flow.figure_lines({"slow": slow, "fast": fast}, 0, 348, 12.0)
    assert lines[:3] == ["setup_slack_ns = 243.157", "hold_slack_ns = 0.149", "route_violations = 0"]
    printed = figures(lines)
    assert printed["setup_slack_slow_ns"] == "243.157"
    assert printed["hold_slack_fast_ns"] == "0.149"
    assert printed["cells"] == "348"


@pytest.mark.parametrize("slow, fast, setup, hold", [
    ((1.5, 0.9), (2.5, 0.3), 1.5, 0.3),
    ((2.5, 0.3), (1.5, 0.9), 1.5, 0.3),
    ((4.0, 0.2), (6.0, 0.7), 4.0, 0.2),
    ((6.0, 0.7), (4.0, 0.2), 4.0, 0.2),
], ids=["setup slow worse, hold fast worse", "setup fast worse, hold slow worse",
        "both slow worse", "both fast worse"])
def test_worst_corner(tmp_path, slow, fast, setup, hold):
    print(f"case: slow {slow}, fast {fast} give setup {setup}, hold {hold}")
    worst = flow.worst_of(parse_both(tmp_path, slow, fast))
    assert worst == {"setup": pytest.approx(setup), "hold": pytest.approx(hold)}


def test_negative_slack_kept(tmp_path):
    print("case: negative slacks stay negative through parsing and printing")
    per_corner = parse_both(tmp_path, slow=(-1.25, 0.4), fast=(3.0, -0.042))
    assert per_corner["slow"]["setup"] == pytest.approx(-1.25)
    assert per_corner["fast"]["hold"] == pytest.approx(-0.042)
    assert flow.worst_of(per_corner) == {"setup": pytest.approx(-1.25), "hold": pytest.approx(-0.042)}

    printed = figures(flow.figure_lines(per_corner, 0, 348, 1.0))
    assert printed["setup_slack_ns"] == "-1.250"
    assert printed["hold_slack_ns"] == "-0.042"
    assert printed["hold_slack_slow_ns"] == "0.400"


def test_missing_report(tmp_path):
    print("case: a missing report fails")
    with pytest.raises(flow.FlowError, match="missing"):
        flow.parse_sta_report(tmp_path / "sta_slow.rpt", "slow")


GARBLED = {
    "bad number": (lambda text: text.replace("worst slack min 0.289", "worst slack min 0.2x9"),
                   "garbled 'worst slack min'"),
    "no hold line": (lambda text: re.sub(r"^worst slack min .*\n", "", text, flags=re.M),
                     "no 'worst slack min' line"),
    "truncated": (lambda text: text[:text.index("tns max")], "no 'worst slack max' line"),
    "two setup lines": (lambda text: text + "worst slack max 1.000\n", "more than one 'worst slack max'"),
    "unconstrained": (lambda text: text.replace("worst slack max 243.157", "worst slack max INF"),
                      "garbled 'worst slack max'"),
    "huge slack": (lambda text: text.replace("worst slack max 243.157", "worst slack max 1e+30"),
                   "no path was timed"),
    "time in ps": (lambda text: text.replace(" time 1ns", " time 1ps"), "time unit"),
    "other corner": (lambda text: text.replace("Corner: slow", "Corner: fast"), "Corner: slow"),
    "empty": (lambda text: "", "Corner: slow"),
}


@pytest.mark.parametrize("name", list(GARBLED))
def test_garbled_report(tmp_path, name):
    print(f"case: a garbled report ({name}) fails")
    change, message = GARBLED[name]
    path = tmp_path / "sta_slow.rpt"
    path.write_text(change(known_report("slow")))
    with pytest.raises(flow.FlowError, match=re.escape(message)):
        flow.parse_sta_report(path, "slow")


def test_route_metrics(tmp_path):
    print("case: route violations and cell count from the flow's metrics")
    assert flow.parse_route_violations(CASES / "flow_route.json") == 0
    assert flow.parse_cell_count(CASES / "flow_final.json") == 348

    # Read a violation count and refuse a missing or garbled one
    metrics = json.loads((CASES / "flow_route.json").read_text())
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps(dict(metrics, detailedroute__route__drc_errors=7)))
    assert flow.parse_route_violations(path) == 7
    del metrics["detailedroute__route__drc_errors"]
    path.write_text(json.dumps(metrics))
    with pytest.raises(flow.FlowError, match="not a count"):
        flow.parse_route_violations(path)
    path.write_text('{"detailedroute__route__drc_errors": 0')
    with pytest.raises(flow.FlowError, match="garbled metrics"):
        flow.parse_route_violations(path)
    with pytest.raises(flow.FlowError, match="missing"):
        flow.parse_route_violations(tmp_path / "absent.json")


def test_make_values():
    print("case: values that ORFS prints for print-NAME")
    text = "RESULTS_DIR: /tmp/work/results\nSLOW_LIB_FILES: /pdk/ss.lib\n"
    values = flow.parse_make_values(text, ["RESULTS_DIR", "SLOW_LIB_FILES"])
    assert values == {"RESULTS_DIR": "/tmp/work/results", "SLOW_LIB_FILES": "/pdk/ss.lib"}
    with pytest.raises(flow.FlowError, match="FAST_LIB_FILES"):
        flow.parse_make_values(text + "FAST_LIB_FILES: \n", ["FAST_LIB_FILES"])
