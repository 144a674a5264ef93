"""Draws the datasheet's plots into doc/ from the bench results of a signoff run."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bioquad import measure
from bioquad import testmode as testmode_bench
from bioquad import thd as thd_bench
from bioquad.band import Band
from bioquad.search import CODES

CORNERS = ["tt", "ss_cold", "ff_hot", "ss_hot", "ff_cold"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red", "ss_hot": "tab:orange", "ff_cold": "tab:cyan"}
TARGET_HZ, WINDOW = 4e6, 0.05
BAND = Band(4)                # the plots show the 4 MHz range
SIZE, DPI = (8, 5), 100
SETTLED_EDGE = 3              # counter windows from this edge after the step on are printed as settled
SPECTRUM_HZ = 12e6            # past the ADC's 10 MS/s clock, to show its spur


class PlotError(RuntimeError):
    pass


# READING

def run_folder(results, bench, corner):
    folder = results / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing: the results lack the {bench} bench at {corner}")
    return folder


def printed(folder, names):
    try:
        return measure.read_printed((folder / "command.log").read_text(), names)
    except OSError as error:
        raise PlotError(f"{folder / 'command.log'}: cannot read ({error.strerror})") from None
    except measure.MeasureError as error:
        raise PlotError(f"{folder / 'command.log'}: {error}") from None


def wrdata(path, vectors):
    try:
        return measure.read_wrdata(path, vectors)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None


def supply(folder):
    try:
        text = (folder / "header.spice").read_text()
    except OSError as error:
        raise PlotError(f"{folder / 'header.spice'}: cannot read ({error.strerror})") from None
    found = re.findall(r"(?m)^\.param\s+vdd\s*=\s*(\S+)", text)
    if not found:
        raise PlotError(f"{folder / 'header.spice'} sets no vdd")
    return float(found[-1])


def netlist(folder):
    """What the run simulated, from the cells that signoff wrote for it."""
    try:
        text = (folder / "cells.spice").read_text()
    except OSError as error:
        raise PlotError(f"{folder / 'cells.spice'}: cannot read ({error.strerror})") from None
    if "* bq_core, extracted by Magic" in text:
        return "extracted core, bias and test cells on the schematic"
    return "schematic"


def one_netlist(folders):
    kinds = {netlist(folder) for folder in folders}
    if len(kinds) != 1:
        raise PlotError(f"the runs mix netlists: {sorted(kinds)}")
    return kinds.pop()


def trim_results(results):
    """Every corner's 16 responses and its best code, as the trim bench wrote and printed them."""
    corners, folders = {}, []
    for corner in CORNERS:
        folder = run_folder(results, "trim", corner)
        folders.append(folder)
        best = printed(folder, ["best_code", "f3db_mhz"])
        responses = {code: wrdata(folder / f"search{code}.txt", ["gain"]) for code in CODES}
        f3db = {}
        for code, data in responses.items():
            try:
                f3db[code] = measure.ac_figures(data["frequency"], data["gain"]).f3db_hz
            except measure.MeasureError as error:
                raise PlotError(f"{folder / f'search{code}.txt'}: {error}") from None
        code = int(best["best_code"])
        if code not in responses or abs(f3db[code] / 1e6 - best["f3db_mhz"]) > 1e-3 * best["f3db_mhz"]:
            raise PlotError(f"{folder}: the printed best code {code} does not match its search files")
        corners[corner] = {"best": code, "responses": responses, "f3db": f3db}
    return corners, one_netlist(folders)


def thd_results(results, corner="tt"):
    folder = run_folder(results, "thd", corner)
    figures = printed(folder, ["code", "thd_dbc"])
    data = wrdata(folder / "thd.txt", ["out"])
    _, start, stop = thd_bench.window(BAND)
    if data["time"][0] > start or data["time"][-1] < stop * (1 - 1e-9):
        raise PlotError(f"{folder / 'thd.txt'} does not cover {start * 1e6:g} to {stop * 1e6:g} us")
    return {"figures": figures, "data": data, "netlist": netlist(folder)}


def testmode_results(results, corner):
    folder = run_folder(results, "testmode", corner)
    figures = printed(folder, ["code", "fosc_mhz", "start_us", "f0_mhz", "freq_err_pct"])
    data = wrdata(folder / "testmode.txt", ["comp", "xdiff"])
    level = supply(folder) / 2
    try:
        edges = measure.crossings(data["time"], data["comp"], level)
    except measure.MeasureError as error:
        raise PlotError(f"{folder / 'testmode.txt'}: {error}") from None
    edges = edges[edges > testmode_bench.STEP_S]
    if edges.size < testmode_bench.PERIODS + SETTLED_EDGE + 1:
        raise PlotError(f"{folder / 'testmode.txt'}: {edges.size} rising edges of tmout after the step, "
                        f"{testmode_bench.PERIODS + SETTLED_EDGE + 1} are needed")
    return {"figures": figures, "data": data, "edges": edges, "level": level, "netlist": netlist(folder)}


# COUNTER WINDOW

def counter_window(edges, start_s=testmode_bench.Timeline.of(BAND).start_s + testmode_bench.ARMED_S, periods=testmode_bench.PERIODS):
    """The first and seventeenth rising edges of tmout after the counter is armed."""
    later = edges[edges > start_s]
    if later.size < periods + 1:
        raise PlotError(f"{later.size} rising edges of tmout after start at {start_s * 1e6:g} us, {periods + 1} are needed")
    return later[0], later[periods]


def settling(run):
    """16-period frequency of the windows that start at each edge after the step, against the bench's last."""
    edges, periods = run["edges"], testmode_bench.PERIODS
    frequency = periods / (edges[periods:] - edges[:-periods])
    error = 100 * (frequency / frequency[-1] - 1)
    return error[0], np.max(np.abs(error[SETTLED_EDGE:])), edges[SETTLED_EDGE] - testmode_bench.STEP_S


# PLOTS

def caption(axes, text):
    axes.set_title(text, fontsize=9, loc="left")


def save(figure, path):
    figure.savefig(path, dpi=DPI, metadata={"Software": "doc/plots.py"})
    plt.close(figure)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def plot_response(trim, source, path):
    figure, axes = plt.subplots(figsize=SIZE)
    inset = axes.inset_axes([0.07, 0.08, 0.38, 0.42])
    for corner, result in trim.items():
        code = result["best"]
        data = result["responses"][code]
        label = f"{corner}, code {code}, f3db {result['f3db'][code] / 1e6:.3f} MHz"
        for target in (axes, inset):
            target.semilogx(data["frequency"], data["gain"], color=COLOURS[corner], label=label, linewidth=1.2)
            target.plot(result["f3db"][code], data["gain"][0] - 3, "o", color=COLOURS[corner], markersize=4)
    for target in (axes, inset):
        target.axvspan(TARGET_HZ * (1 - WINDOW), TARGET_HZ * (1 + WINDOW), color="tab:green", alpha=0.15)
        target.grid(True, which="both", alpha=0.3)
    axes.text(TARGET_HZ * (1 - WINDOW) * 0.95, -20, "4 MHz ± 5%", color="tab:green", fontsize=8, ha="right")
    inset.set_xlim(3.0e6, 5.0e6)
    inset.set_ylim(-5, -1)
    inset.tick_params(labelsize=7)
    inset.set_xticks([3e6, 4e6, 5e6], ["3", "4", "5 MHz"])
    inset.set_xticks([], minor=True)
    axes.set_xlim(1e5, 1e8)
    axes.set_ylim(-60, 5)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Differential gain (dB)")
    axes.legend(fontsize=8, loc="upper right")
    caption(axes, f"Response at the best code, every corner (dot: f3db)\n{source}")
    figure.tight_layout()
    save(figure, path)


def plot_codes(trim, source, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, result in trim.items():
        codes = sorted(result["f3db"])
        values = [result["f3db"][code] / 1e6 for code in codes]
        axes.plot(codes, values, "-o", color=COLOURS[corner], markersize=3, linewidth=1, label=f"{corner}, best code {result['best']}")
        axes.plot(result["best"], result["f3db"][result["best"]] / 1e6, "o", markersize=9, markerfacecolor="none",
                  color=COLOURS[corner])
    axes.axhspan(TARGET_HZ * (1 - WINDOW) / 1e6, TARGET_HZ * (1 + WINDOW) / 1e6, color="tab:green", alpha=0.15,
                 label="4 MHz ± 5%")
    axes.set_xticks(list(CODES))
    axes.set_xlabel("Trim code (trim3..trim0)")
    axes.set_ylabel("f3db (MHz)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="upper left")
    caption(axes, f"f3db against trim code, every corner (circle: best code)\n{source}")
    figure.tight_layout()
    save(figure, path)


def plot_thd(thd, source, path):
    data = thd["data"]
    tone, start, stop = thd_bench.window(BAND)

    # Resample to a uniform grid over whole periods, so every harmonic falls on a bin.
    points = 8192
    grid = start + (stop - start) * np.arange(points) / points
    samples = np.interp(grid, data["time"], data["out"])
    spectrum = np.abs(np.fft.rfft(samples)) * 2 / points
    frequency = np.fft.rfftfreq(points, (stop - start) / points)
    fundamental = spectrum[np.argmin(np.abs(frequency - tone))]
    level = 20 * np.log10(np.maximum(spectrum, 1e-12) / fundamental)
    shown = (frequency > 0) & (frequency <= SPECTRUM_HZ)

    figure, axes = plt.subplots(figsize=SIZE)
    axes.vlines(frequency[shown] / 1e6, -160, level[shown], color="grey", linewidth=1)
    orders = range(1, 11)
    harmonic = [np.argmin(np.abs(frequency - order * tone)) for order in orders]
    axes.plot(frequency[harmonic] / 1e6, level[harmonic], "o", color="tab:red", markersize=4, label="harmonics 1 to 10")
    axes.hlines(-38, 0.5, 4.3, color="tab:green", linestyle="--", linewidth=1, label="THD limit over harmonics 2 to 10, -38 dBc")
    axes.annotate("ADC load's 10 MHz clock\n± the tone", (10, -36), xytext=(7.2, -20), fontsize=8,
                  arrowprops={"arrowstyle": "->", "color": "grey"})
    axes.set_xlim(0, SPECTRUM_HZ / 1e6)
    axes.set_ylim(-140, 10)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Output, differential (dBc)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="upper right")
    figures = thd["figures"]
    caption(axes, f"Output spectrum, 200 mV pp differential at 400 kHz, tt, code {int(figures['code'])}, "
                  f"THD {figures['thd_dbc']:.1f} dBc ({thd_bench.PERIODS} periods)\n{source}")
    figure.tight_layout()
    save(figure, path)


def envelope(time, signal, width):
    """Least and greatest value in each slot of the given width, to draw a long run in few points."""
    slots = np.floor((time - time[0]) / width).astype(int)
    edges = np.flatnonzero(np.diff(slots)) + 1
    starts = np.concatenate(([0], edges))
    return time[starts], np.minimum.reduceat(signal, starts), np.maximum.reduceat(signal, starts)


def plot_testmode(run, source, path):
    data, edges, figures = run["data"], run["edges"], run["figures"]
    time = data["time"] * 1e6
    step = testmode_bench.STEP_S * 1e6
    begin = step + figures["start_us"]
    first, last = (edge * 1e6 for edge in counter_window(edges))
    window = "counter window, 16 periods after start"

    figure, (whole, zoom) = plt.subplots(2, 1, figsize=SIZE)
    slot, low, high = envelope(time, data["xdiff"] * 1e3, 0.5)
    whole.fill_between(slot, low, high, color="tab:blue", linewidth=0, step="post")
    whole.set_xlim(0, time[-1])
    zoom.plot(time, data["xdiff"] * 1e3, color="tab:blue", linewidth=1, label="X differential")
    zoom.set_xlim(step - 0.2, step + 1.3)
    right = zoom.twinx()
    right.plot(time, data["comp"], color="tab:red", linewidth=0.8, label="tmout")
    right.set_ylabel("tmout (V)")
    right.set_ylim(-0.1, 2.6 * run["level"])
    for axes in (whole, zoom):
        axes.axvline(step, color="black", linestyle="--", linewidth=1, label="test and 20 mV step")
        axes.axvline(begin, color="tab:green", linewidth=1, label=f"tmout toggles, {figures['start_us'] * 1e3:.0f} ns after the step")
        axes.axvspan(first, last, color="tab:purple", alpha=0.2, label=window)
        axes.set_ylabel("X (mV)")
        axes.grid(True, alpha=0.3)
    zoom.set_xlabel("Time (us)")
    handles = zoom.get_legend_handles_labels()[0] + right.get_legend_handles_labels()[0]
    labels = zoom.get_legend_handles_labels()[1] + right.get_legend_handles_labels()[1]
    figure.legend(handles, labels, fontsize=7, loc="lower center", ncol=5)
    caption(whole, f"Test mode at tt, code {int(figures['code'])}: f_osc {figures['fosc_mhz']:.3f} MHz, "
                   f"{figures['freq_err_pct']:+.2f}% against f0 {figures['f0_mhz']:.3f} MHz\n{source}")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("results", nargs="?", default="build/signoff/bioquad/spec", type=Path,
                        help="the spec folder of a signoff run (default: %(default)s)")
    parser.add_argument("--run", help="the run's name for the captions (default: the folder)")
    parser.add_argument("--out", default=Path(__file__).resolve().parent, type=Path, help="folder for the PNGs")
    options = parser.parse_args()
    run = options.run or f"results in {options.results}"

    # Everything is read and checked first, so that a bad file leaves the old plots in place.
    try:
        if not options.results.is_dir():
            raise PlotError(f"{options.results} is not a folder of results")
        trim, trim_netlist = trim_results(options.results)
        thd = thd_results(options.results)
        testmode = {corner: testmode_results(options.results, corner) for corner in CORNERS}
        counter_window(testmode["tt"]["edges"])
    except PlotError as error:
        sys.exit(f"plots: {error}")

    options.out.mkdir(parents=True, exist_ok=True)
    plot_response(trim, f"{run}, {trim_netlist}", options.out / "response.png")
    plot_codes(trim, f"{run}, {trim_netlist}", options.out / "f3db_code.png")
    plot_thd(thd, f"{run}, {thd['netlist']}", options.out / "thd_spectrum.png")
    plot_testmode(testmode["tt"], f"{run}, {testmode['tt']['netlist']}", options.out / "testmode.png")

    # The cold and hot corners of one process share their supply and passives, so this is temperature alone.
    for process in ("ss", "ff"):
        cold, hot = trim[f"{process}_cold"], trim[f"{process}_hot"]
        drift = {code: 100 * (hot["f3db"][code] / cold["f3db"][code] - 1) for code in CODES}
        best = sorted({cold["best"], hot["best"]})
        print(f"trim {process}: from {process}_cold to {process}_hot f3db moves {min(drift.values()):+.2f} to "
              f"{max(drift.values()):+.2f}% at a fixed code, and "
              + " and ".join(f"{drift[code]:+.2f}% at code {code}" for code in best))

    for corner, result in testmode.items():
        first, settled, after = settling(result)
        print(f"testmode {corner}: the first 16 periods after the step read {first:+.2f}% against the last 16, "
              f"and every window from edge {SETTLED_EDGE + 1} ({after * 1e6:.2f} us after the step) within {settled:.2f}%")


if __name__ == "__main__":
    main()
