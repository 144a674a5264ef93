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


def counter_data(word, done_s, frequency):
    # tmout toggles at frequency from 1 us, and sdo shows word MSB first from done_s,
    # each bit changing 35 ns after its sclk edge as the synchroniser delays it.
    time = np.arange(0.0, testmode.RUN_S, 1e-9)
    comp = np.where(np.sin(2 * np.pi * frequency * (time - 1e-6)) > 0, 1.8, 0.0) * (time > 1e-6)
    shifts = np.floor((time - testmode.READ_S - 35e-9) / testmode.BIT_S).astype(int) + 1
    bit = testmode.BITS - 1 - np.clip(shifts, 0, testmode.BITS)
    sdo = np.where((bit >= 0) & ((word >> np.maximum(bit, 0)) & 1 == 1) & (time > done_s), 1.8, 0.0)
    done = np.where(time > done_s, 1.8, 0.0)
    return {"time": time, "comp": comp, "sdo": sdo, "done": done, "timeout": np.zeros_like(time)}


def test_read_counter_word_and_expected_count(corner):
    count, expected = testmode.read_counter(corner, counter_data(400, 20e-6, 4e6))
    assert count == 400
    assert expected == pytest.approx(400.0, abs=0.05)
    count, expected = testmode.read_counter(corner, counter_data(0x8001, 20e-6, 3.6e6))
    assert count == 0x8001
    assert expected == pytest.approx(16 / 3.6e6 / 10e-9, abs=0.1)


def test_read_counter_not_done_fails(corner):
    with pytest.raises(simulate.SimulationError, match="not done"):
        testmode.read_counter(corner, counter_data(400, 22e-6, 4e6))
    data = counter_data(400, 20e-6, 4e6)
    data["timeout"] = data["done"]
    with pytest.raises(simulate.SimulationError, match="not done"):
        testmode.read_counter(corner, data)
