import sys
from pathlib import Path

import pytest

from bioquad import counter
from bioquad.simulate import SimulationError

CASES = Path(__file__).parent / "cases"


def test_figure_known_answers():
    assert counter.figure((CASES / "counter_bench.log").read_text(), "failures") == 3
    assert counter.figure((CASES / "counter_reset.log").read_text(), "unknown_outputs") == 1


@pytest.mark.parametrize("text", ["", "reset checks = 272\n", "failures = 0\nfailures = 0\n", "failures = three\n",
                                  "failures = 1.5\n", "failures = -1\n", "failures = \n", "failures = 0 1\n"])
def test_figure_missing_or_garbled(text):
    with pytest.raises(SimulationError):
        counter.figure(text, "failures")


def test_tool_missing(tmp_path):
    with pytest.raises(SimulationError, match="not installed"):
        counter.tool(["no-such-simulator-here", "-V"], tmp_path, "missing.log")


@pytest.mark.parametrize("script", ["print('VVP error: out of memory')", "import sys; sys.exit(2)",
                                    "print('bench.sv:12: error: Unknown module type: bq_counter')"])
def test_tool_error(tmp_path, script):
    with pytest.raises(SimulationError):
        counter.tool([sys.executable, "-c", script], tmp_path, "run.log")
    assert (tmp_path / "run.log").is_file()


def test_simulate_needs_finish(tmp_path, monkeypatch):
    monkeypatch.setattr(counter, "tool", lambda arguments, folder, log: "failures = 0\n")
    with pytest.raises(SimulationError, match=r"\$finish"):
        counter.simulate("failures", counter.BENCHES["failures"], tmp_path)
