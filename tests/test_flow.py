import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("flow_run", os.path.join(ROOT, "flow", "run.py"))
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

REPORT = """Startpoint: cmp (input port clocked by phi1)
                              0.517   slack (MET)
corner slow setup 0.5173 hold 0.9984
corner fast setup 0.4170 hold 0.3142
[INFO ANT-0002] Found 0 net violations.
antenna_nets 2
"""


def test_report_figures():
    slack, antenna = flow.read_report(REPORT)
    assert slack == {"slow": (0.5173, 0.9984), "fast": (0.4170, 0.3142)}
    assert antenna == 2


def test_worst_in_both_orders():
    assert flow.worst({"slow": (0.5, 1.0), "fast": (0.4, 0.3)}) == (0.4, 0.3)
    assert flow.worst({"slow": (0.4, 0.3), "fast": (0.5, 1.0)}) == (0.4, 0.3)
    assert flow.worst({"slow": (-0.2, 0.3), "fast": (0.5, -0.1)}) == (-0.2, -0.1)


def test_negative_slack_is_kept():
    slack, _ = flow.read_report(REPORT.replace("setup 0.4170", "setup -0.79"))
    assert flow.worst(slack)[0] == -0.79


@pytest.mark.parametrize("text", [
    REPORT.replace("corner fast setup 0.4170 hold 0.3142\n", ""),
    REPORT.replace("antenna_nets 2\n", ""),
    REPORT.replace("hold 0.9984", "hold nan"),
    REPORT.replace("setup 0.5173", "setup 1e+30"),
    REPORT.replace("setup 0.5173", "setup INF"),
    REPORT.replace("antenna_nets 2", "antenna_nets two"),
    REPORT + "[ERROR STA-0123] cannot read file\n",
    "",
])
def test_garbled_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.read_report(text)


def test_route_drc():
    assert flow.route_drc({"detailedroute__route__drc_errors": 3}) == 3
    with pytest.raises(flow.FlowError):
        flow.route_drc({"detailedroute__route__drc_errors__iter:0": 30})
    with pytest.raises(flow.FlowError):
        flow.route_drc({"detailedroute__route__drc_errors": "ERR"})
