import re

import numpy as np
import pytest

from bioquad import headroom, simulate, testmode
from bioquad.band import Band


def fake_run(monkeypatch, corner, decay_per_period):
    # X swings 60 mV pp at f_c from just after the step, and tmout follows it.
    band = corner.band
    time = np.arange(0.0, testmode.Timeline.of(band).stop_s, band.seconds(2e-9))
    periods = (time - testmode.STEP_S) * band.target_hz
    swing = np.where(time > testmode.STEP_S, 0.03 * decay_per_period ** periods, 0.0)
    xdiff = swing * np.sin(2 * np.pi * band.target_hz * time)
    data = {"time": time, "comp": np.where(xdiff > 0, 1.8, 0.0), "xcm": np.full_like(time, 1.0),
            "ycm": np.full_like(time, 1.0), "xdiff": xdiff, "ydiff": 0.7 * xdiff}
    monkeypatch.setattr(testmode, "run", lambda *args, **options: "")
    monkeypatch.setattr(testmode, "table", lambda *args: data)


def test_step_sources_are_antiphase():
    lines = testmode.step_sources().split("\n")
    steps = {line.split()[0]: float(re.search(r" (\S+)\)$", line)[1]) for line in lines if "pwl" in line}
    assert steps == {"vsp": testmode.STEP / 2, "vsn": -testmode.STEP / 2}


def test_timeline_follows_the_range():
    # The count starts 1 us after the step at 4 MHz and 4 us after it at 1 MHz, half a clock off its edges.
    fast, slow = testmode.Timeline.of(Band(4)), testmode.Timeline.of(Band(1))
    assert fast.start_s == pytest.approx(2.005e-6) and slow.start_s == pytest.approx(5.005e-6)
    assert (fast.step_max_s, slow.step_max_s) == (pytest.approx(2e-9), pytest.approx(2e-9))
    assert testmode.Timeline.of(Band(1), counter=False).step_max_s == pytest.approx(8e-9)
    for timeline, f_c in ((fast, 4e6), (slow, 1e6)):
        # Room for 17 edges at 0.85 of f_c before the first sclk edge, then 16 bits
        assert timeline.read_s - timeline.start_s > 17 / (0.85 * f_c)
        assert timeline.stop_s - timeline.read_s > 16 * testmode.BIT_S
        assert (timeline.read_s - timeline.clock_s) % 10e-9 == pytest.approx(5e-9, abs=1e-12)
    assert testmode.Timeline.of(Band(1), counter=False).stop_s < slow.read_s


def test_oscillate_sustained(monkeypatch, both_bands):
    fake_run(monkeypatch, both_bands, 1.0)
    result = testmode.oscillate(both_bands, 8)
    assert result.oscillation.frequency_hz == pytest.approx(both_bands.band.target_hz, rel=1e-3)
    assert result.window.any() and result.before.any() and result.turnon.any()
    assert not (result.window & result.before).any() and not (result.window & result.turnon).any()
    start = testmode.Timeline.of(both_bands.band).start_s
    assert result.data["time"][result.window][0] > start


def test_oscillate_growing_passes(monkeypatch, both_bands):
    fake_run(monkeypatch, both_bands, 1.01)
    assert testmode.oscillate(both_bands, 8).oscillation.frequency_hz == pytest.approx(both_bands.band.target_hz, rel=1e-3)


def test_oscillate_decaying_fails(monkeypatch, both_bands):
    # Down 15% over 32 periods: tmout still toggles to the end, but the loop is damped.
    fake_run(monkeypatch, both_bands, 0.85 ** (1 / 32))
    with pytest.raises(simulate.SimulationError, match="decays"):
        testmode.oscillate(both_bands, 8)


def test_headroom_refuses_an_extracted_core(monkeypatch, corner):
    corner.netlist.write_text(".subckt bq_core a b\nr1 a b 1k\n.ends bq_core\n")
    monkeypatch.setattr(simulate.Corner, "from_environment", classmethod(lambda cls: corner))
    with pytest.raises(simulate.SimulationError, match="extracted bq_core"):
        headroom.main()


def counter_data(word, done_s, frequency, band=Band(4)):
    # tmout toggles at frequency from 1 us, and sdo shows word MSB first from done_s,
    # each bit changing 35 ns after its sclk edge as the synchroniser delays it.
    timeline = testmode.Timeline.of(band)
    time = np.arange(0.0, timeline.stop_s, 0.25e-9)
    comp = np.where(np.sin(2 * np.pi * frequency * (time - 1e-6)) > 0, 1.8, 0.0) * (time > 1e-6)
    shifts = np.floor((time - timeline.read_s - 35e-9) / testmode.BIT_S).astype(int) + 1
    bit = testmode.BITS - 1 - np.clip(shifts, 0, testmode.BITS)
    sdo = np.where((bit >= 0) & ((word >> np.maximum(bit, 0)) & 1 == 1) & (time > done_s), 1.8, 0.0)
    done = np.where(time > done_s, 1.8, 0.0)
    return {"time": time, "comp": comp, "sdo": sdo, "done": done, "timeout": np.zeros_like(time)}, timeline


def test_read_counter_word_and_expected_count(corner):
    data, timeline = counter_data(400, 7e-6, 4e6)
    count, expected = testmode.read_counter(corner, data, timeline)
    assert count == 400
    assert expected == pytest.approx(400.0, abs=0.05)
    data, timeline = counter_data(0x8001, 7e-6, 3.6e6)
    count, expected = testmode.read_counter(corner, data, timeline)
    assert count == 0x8001
    assert expected == pytest.approx(16 / 3.6e6 / 10e-9, abs=0.1)


def test_read_counter_in_the_1mhz_range(corner):
    data, timeline = counter_data(1603, 24e-6, 0.998e6, Band(1))
    count, expected = testmode.read_counter(corner, data, timeline)
    assert count == 1603
    assert expected == pytest.approx(16 / 0.998e6 / 10e-9, abs=0.1)


def test_read_counter_not_done_fails(corner):
    data, timeline = counter_data(400, 7.5e-6, 4e6)
    with pytest.raises(simulate.SimulationError, match="not done"):
        testmode.read_counter(corner, data, timeline)
    data, timeline = counter_data(400, 7e-6, 4e6)
    data["timeout"] = data["done"]
    with pytest.raises(simulate.SimulationError, match="not done"):
        testmode.read_counter(corner, data, timeline)


def parse_inputs(text):
    rows = [line.split() for line in text.strip().split("\n")]
    time = np.array([float(row[0]) for row in rows])
    states = np.array([[state == "1s" for state in row[1:]] for row in rows])
    assert all(state in ("0s", "1s") for row in rows for state in row[1:]) and all(len(row) == 5 for row in rows)
    return time, states


def rising(time, state):
    return time[1:][state[1:] & ~state[:-1]]


@pytest.mark.parametrize("mhz", [4, 1])
def test_counter_inputs_follow_the_timeline(mhz):
    timeline = testmode.Timeline.of(Band(mhz))
    time, states = parse_inputs(testmode.counter_inputs(timeline))
    assert time[0] == 0 and np.all(np.diff(time) > 0) and not states[0].any()
    clock, reset_n, start, sclk = states.T

    # 100 MHz from clock_s to the end, reset released and start raised once, 16 or more sclk edges at 20 MHz
    edges = rising(time, clock)
    assert edges[0] == pytest.approx(timeline.clock_s, abs=1e-12)
    assert np.allclose(np.diff(edges), testmode.CLOCK_S, atol=1e-12)
    assert edges[-1] > timeline.stop_s - testmode.CLOCK_S
    falling = time[1:][~clock[1:] & clock[:-1]]
    assert np.allclose(falling - edges[:falling.size], testmode.CLOCK_S / 2, atol=1e-12)
    assert rising(time, reset_n) == pytest.approx([timeline.release_s], abs=1e-12)
    assert rising(time, start) == pytest.approx([timeline.start_s], abs=1e-12)
    shifts = rising(time, sclk)
    assert shifts[0] == pytest.approx(timeline.read_s, abs=1e-12) and shifts.size >= testmode.BITS
    assert np.allclose(np.diff(shifts), testmode.BIT_S, atol=1e-12)

    # start and every sclk edge sit half a clock away from the clock's rising edges
    for event in (timeline.start_s, *shifts):
        assert (event - timeline.clock_s) % testmode.CLOCK_S == pytest.approx(testmode.CLOCK_S / 2, abs=1e-12)


def test_main_refuses_an_unknown_option():
    with pytest.raises(SystemExit):
        testmode.main(["--no-count"])


def test_reversal_in_the_readout_is_taken_out_of_the_log():
    timeline = testmode.Timeline.of(Band(4))
    ahead = timeline.read_s + 0.7e-6
    line = f"Error: time reversal ({ahead:.10g}->{ahead - 0.5e-9:.10g}) in Icarus Shim VPI!"
    log = testmode.reversals(timeline)(f"Note: before\n{line}\nNote: after\n")
    assert "reversal" not in log and "Note: after" in log


def test_reversal_before_the_readout_fails():
    timeline = testmode.Timeline.of(Band(4))
    ahead = timeline.read_s - 1e-6
    with pytest.raises(simulate.SimulationError):
        testmode.reversals(timeline)(f"Error: time reversal ({ahead:.10g}->{ahead - 0.5e-9:.10g}) in Icarus Shim VPI!\n")


def test_long_reversal_fails_even_in_the_readout():
    timeline = testmode.Timeline.of(Band(1))
    ahead = timeline.read_s + 0.2e-6
    with pytest.raises(simulate.SimulationError):
        testmode.reversals(timeline)(f"Error: time reversal ({ahead:.10g}->{ahead - 2e-9:.10g}) in Icarus Shim VPI!\n")
