import importlib.util
import sys

import numpy as np
import pytest

from bioquad import measure, testmode
from bioquad.band import Band
from bioquad.search import CODES
from bioquad.simulate import ROOT


@pytest.fixture(scope="module")
def plots():
    spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_trim_run(folder, band, best, header=None):
    """A trim run whose 16 responses are second-order Butterworth lowpasses, 3% apart a code."""
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(header or f".param vdd=1.8\n.param band_mhz={band.mhz}\n")
    (folder / "cells.spice").write_text("* bq_core, extracted by Magic\n")
    frequency = np.logspace(np.log10(band.hz(1e4)), np.log10(band.hz(1e8)), 400)
    for code in CODES:
        corner_hz = band.target_hz * 1.03 ** (code - best)
        gain = -10 * np.log10(1 + (frequency / corner_hz) ** 4)
        rows = "".join(f"{f:.10e} {g:.10e}\n" for f, g in zip(frequency, gain))
        (folder / f"search{code}.txt").write_text("frequency gain\n" + rows)
        if code == best:
            f3db = measure.ac_figures(frequency, gain).f3db_hz
    (folder / "command.log").write_text(f"best_code = {best}\nf3db_mhz = {f3db / 1e6:.6f}\n")


def test_run_folders_named_by_corner_and_range(plots):
    assert plots.run_name("tt", Band(4)) == "tt"
    assert plots.run_name("ss_cold", Band(1)) == "ss_cold_band_mhz_1"


def test_run_folder_missing_or_of_the_other_range(plots, tmp_path):
    with pytest.raises(plots.PlotError, match="ff_hot in the 1 MHz range"):
        plots.run_folder(tmp_path, "trim", "ff_hot", Band(1))
    folder = tmp_path / "trim" / "tt_band_mhz_1"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(".param vdd=1.8\n.param band_mhz=4\n")
    with pytest.raises(plots.PlotError, match="4 MHz range, not the 1 MHz range"):
        plots.run_folder(tmp_path, "trim", "tt", Band(1))
    (folder / "header.spice").write_text(".param vdd=1.8\n")
    with pytest.raises(plots.PlotError, match="sets no band_mhz"):
        plots.run_folder(tmp_path, "trim", "tt", Band(1))
    (folder / "header.spice").write_text(".param vdd=1.8\n.param band_mhz=1\n")
    assert plots.run_folder(tmp_path, "trim", "tt", Band(1)) == folder


def test_trim_results_of_each_range_from_its_own_folders(plots, tmp_path):
    for corner in plots.CORNERS:
        write_trim_run(tmp_path / "trim" / corner, Band(4), 10)
        write_trim_run(tmp_path / "trim" / f"{corner}_band_mhz_1", Band(1), 6)
    write_trim_run(tmp_path / "trim" / "tt_band_mhz_1_sample_3", Band(1), 2)
    trim = {band.mhz: plots.trim_results(tmp_path, band) for band in plots.BANDS}
    assert {result["best"] for result in trim[4].values()} == {10}
    assert {result["best"] for result in trim[1].values()} == {6}
    assert trim[1]["tt"]["f3db"][6] == pytest.approx(1e6, rel=5e-3)


def test_a_missing_range_stops_before_any_picture(plots, tmp_path, monkeypatch, capsys):
    results, out = tmp_path / "spec", tmp_path / "out"
    for corner in plots.CORNERS:
        write_trim_run(results / "trim" / corner, Band(4), 10)
    monkeypatch.setattr(sys, "argv", ["plots.py", str(results), "--out", str(out)])
    with pytest.raises(SystemExit, match="trim/tt_band_mhz_1 is missing"):
        plots.main()
    assert not out.exists()


def test_counter_window_first_and_seventeenth_edge(plots):
    edges = 1e-6 + 250e-9 * np.arange(100)
    start = testmode.Timeline.of(Band(4)).start_s + testmode.ARMED_S
    assert plots.armed(Band(4)) == start
    first, last = plots.counter_window(edges, plots.armed(Band(4)))
    assert first == edges[edges > start][0]
    assert last - first == pytest.approx(16 * 250e-9)
    first, last = plots.counter_window(edges, 2.1e-6)
    assert (first, last) == (edges[5], edges[21])


def test_counter_window_starts_later_in_the_1mhz_range(plots):
    edges = 1e-6 + 1e-6 * np.arange(40)
    start = testmode.Timeline.of(Band(1)).start_s + testmode.ARMED_S
    assert plots.armed(Band(1)) == start
    assert start > plots.armed(Band(4)) + 2e-6
    first, last = plots.counter_window(edges, plots.armed(Band(1)))
    assert first == edges[edges > start][0]
    assert last - first == pytest.approx(16e-6)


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
