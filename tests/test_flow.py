from pathlib import Path

import pytest

from bioquad import flow
from bioquad.simulate import SimulationError

CASES = Path(__file__).parent / "cases"
ROUTE = (CASES / "flow_route.json").read_text()
DRC = (CASES / "flow_route_drc.rpt").read_text()
STA = (CASES / "flow_sta_slow.log").read_text()


# ROUTE VIOLATIONS

def test_route_violations_known_answer():
    assert flow.route_violations(ROUTE, DRC) == 2
    assert flow.route_violations('{"detailedroute__route__drc_errors": 0}', "") == 0


@pytest.mark.parametrize("metrics, report", [
    (ROUTE, ""),                                                   # report and metric disagree
    ('{"detailedroute__route__drc_errors": 0}', DRC),
    ('{"detailedroute__route__drc_errors__iter:0": 104}', ""),     # final count missing
    ('{"detailedroute__route__drc_errors": "0"}', ""),
    ('{"detailedroute__route__drc_errors": -1}', ""),
    ('{"detailedroute__route__drc_errors": 0', ""),                # cut short
    ("", ""),
])
def test_route_violations_garbled(metrics, report):
    with pytest.raises(SimulationError):
        flow.route_violations(metrics, report)


# SLACK

def test_slacks_known_answer():
    assert flow.slacks(STA) == (1.7767, 0.2741)


@pytest.mark.parametrize("log", [
    STA.replace("worst slack min 0.2741\n", ""),
    STA.replace("worst slack max 1.7767\n", ""),
    STA.replace("0.2741", "INF"),
    STA.replace("1.7767", "1.77.67"),
    STA + "worst slack min 0.3000\n",
    STA + "Warning: There are 4 unconstrained endpoints.\n",
    STA + "[ERROR STA-0164] bq_counter.sdc line 3, clk not found.\n",
    "",
])
def test_slacks_garbled(log):
    with pytest.raises(SimulationError):
        flow.slacks(log)


def test_worst_over_corners_both_orders():
    assert flow.worst({"slow": (1.2, 0.30), "fast": (3.6, 0.05)}) == (1.2, 0.05)
    assert flow.worst({"slow": (3.6, 0.05), "fast": (1.2, 0.30)}) == (1.2, 0.05)
    assert flow.worst({"slow": (-0.4, 0.2), "fast": (0.5, -0.1)}) == (-0.4, -0.1)
    with pytest.raises(SimulationError):
        flow.worst({})


# FLOW VARIABLES

def test_variables():
    text = "make: Entering directory '/flow'\nRESULTS_DIR: /work/results\nSLOW_LIB_FILES: /lib/ss.lib\n"
    assert flow.variables(text, ["RESULTS_DIR", "SLOW_LIB_FILES"]) == {"RESULTS_DIR": "/work/results",
                                                                      "SLOW_LIB_FILES": "/lib/ss.lib"}
    with pytest.raises(SimulationError):
        flow.variables(text + "FAST_LIB_FILES: \n", ["FAST_LIB_FILES"])
    with pytest.raises(SimulationError):
        flow.variables(text, ["LOG_DIR"])


def test_environment_needs_flow(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(SimulationError, match="FLOW_HOME"):
        flow.environment()


def test_sta_script_loads_one_corner():
    script = flow.sta_script("/lib/ss.lib", Path("/work/results"))
    assert script.count("read_liberty") == 1
    assert "read_spef /work/results/6_final.spef" in script and f"read_sdc {flow.SDC}" in script
