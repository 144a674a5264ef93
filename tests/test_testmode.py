import re

import numpy as np
import pytest

from bioquad import headroom, simulate, testmode


def fake_run(monkeypatch, decay_per_s):
    # X swings 60 mV pp at 4 MHz from just after the step, and tmout follows it.
    time = np.arange(0.0, testmode.RUN_S, 2e-9)
    swing = np.where(time > testmode.STEP_S, 0.03 * np.exp(-decay_per_s * (time - testmode.STEP_S)), 0.0)
    xdiff = swing * np.sin(2 * np.pi * 4e6 * time)
    data = {"time": time, "comp": np.where(xdiff > 0, 1.8, 0.0), "xcm": np.full_like(time, 1.0),
            "ycm": np.full_like(time, 1.0), "xdiff": xdiff, "ydiff": 0.7 * xdiff}
    monkeypatch.setattr(testmode, "run", lambda *args: "")
    monkeypatch.setattr(testmode, "table", lambda *args: data)


def test_step_sources_are_antiphase():
    lines = testmode.step_sources().split("\n")
    steps = {line.split()[0]: float(re.search(r" (\S+)\)$", line)[1]) for line in lines if "pwl" in line}
    assert steps == {"vsp": testmode.STEP / 2, "vsn": -testmode.STEP / 2}


def test_oscillate_sustained(monkeypatch, corner):
    fake_run(monkeypatch, 0.0)
    result = testmode.oscillate(corner, 8)
    assert result.oscillation.frequency_hz == pytest.approx(4e6, rel=1e-3)
    assert result.window.any() and result.before.any()
    assert not (result.window & result.before).any()


def test_oscillate_decaying_fails(monkeypatch, corner):
    # Down 10% in 2 us: tmout still toggles to the end, but the loop is damped.
    fake_run(monkeypatch, 0.053e6)
    with pytest.raises(simulate.SimulationError, match="decays"):
        testmode.oscillate(corner, 8)


def test_headroom_refuses_an_extracted_core(monkeypatch, corner):
    corner.netlist.write_text(".subckt bq_core a b\nr1 a b 1k\n.ends bq_core\n")
    monkeypatch.setattr(simulate.Corner, "from_environment", classmethod(lambda cls: corner))
    with pytest.raises(simulate.SimulationError, match="extracted bq_core"):
        headroom.main()
