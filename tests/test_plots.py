import importlib.util

import numpy as np
import pytest

from bioquad import testmode
from bioquad.band import Band
from bioquad.simulate import ROOT


@pytest.fixture(scope="module")
def plots():
    spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_counter_window_first_and_seventeenth_edge(plots):
    edges = 1e-6 + 250e-9 * np.arange(100)
    start = testmode.Timeline.of(Band(4)).start_s + testmode.ARMED_S
    first, last = plots.counter_window(edges)
    assert first == edges[edges > start][0]
    assert last - first == pytest.approx(16 * 250e-9)
    first, last = plots.counter_window(edges, 2.1e-6)
    assert (first, last) == (edges[5], edges[21])


def test_counter_window_needs_seventeen_edges(plots):
    edges = 1e-6 + 250e-9 * np.arange(30)
    with pytest.raises(plots.PlotError):
        plots.counter_window(edges, edges[14])


def test_settling_against_the_last_window(plots):
    # The first periods run 1% short, then the oscillation holds 4 MHz.
    periods = np.full(60, 250e-9)
    periods[:4] *= 0.99
    edges = testmode.STEP_S + 30e-9 + np.concatenate(([0.0], np.cumsum(periods)))
    first, settled, after = plots.settling({"edges": edges})
    assert first == pytest.approx(100 * (16 / np.sum(periods[:16]) / 4e6 - 1))
    assert first > 0
    assert settled == pytest.approx(100 * (16 / np.sum(periods[3:19]) / 4e6 - 1))
    assert after == pytest.approx(edges[plots.SETTLED_EDGE] - testmode.STEP_S)


def test_envelope_keeps_extremes(plots):
    time = np.arange(0.0, 10.0, 0.01)
    signal = np.sin(2 * np.pi * 3 * time)
    slots, low, high = plots.envelope(time, signal, 1.0)
    assert slots.size == 10
    assert np.all(high > 0.99) and np.all(low < -0.99)


def test_supply_and_netlist_read_from_the_run(plots, tmp_path):
    (tmp_path / "header.spice").write_text(".param vdd=1.62\n.temp -40\n")
    (tmp_path / "cells.spice").write_text("* bq_core, extracted by Magic\n")
    assert plots.supply(tmp_path) == pytest.approx(1.62)
    assert plots.netlist(tmp_path).startswith("extracted core")
    (tmp_path / "header.spice").write_text(".temp -40\n")
    with pytest.raises(plots.PlotError):
        plots.supply(tmp_path)
    with pytest.raises(plots.PlotError):
        plots.netlist(tmp_path / "missing")
