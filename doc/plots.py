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
from bioquad.band import Band, BandError
from bioquad.search import CODES

CORNERS = ["tt", "ss_cold", "ff_hot", "ss_hot", "ff_cold"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red", "ss_hot": "tab:orange", "ff_cold": "tab:cyan"}
BANDS = (Band(4), Band(1))
WINDOW = 0.05
SIZE, WIDE, TALL, DPI = (8, 5), (10, 5), (10, 6.5), 100
SETTLED_EDGE = 3              # counter windows from this edge after the step on are printed as settled
SPECTRUM_HZ = 12e6            # past the ADC's 10 MS/s clock, to show its spur

# 4 MHz RANGE, SCALED BY THE BAND
ZOOM_S = (0.2e-6, 1.3e-6)     # test-mode zoom, before and after the step
SLOT_S = 0.5e-6               # envelope slot of the whole test-mode run


class PlotError(RuntimeError):
    pass


# READING

def run_name(corner, band):
    """Signoff's folder for a corner: the bare corner in the 4 MHz range, the corner and band_mhz otherwise."""
    return corner if band.mhz == 4 else f"{corner}_band_mhz_{band.mhz}"


def run_folder(results, bench, corner, band):
    folder = results / bench / run_name(corner, band)
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing: the results lack the {bench} bench at {corner} in the {band.mhz} MHz range")
    found = header_value(folder, "band_mhz")
    try:
        simulated = Band.parse(found)
    except BandError as error:
        raise PlotError(f"{folder / 'header.spice'}: {error}") from None
    if simulated != band:
        raise PlotError(f"{folder} holds a run in the {simulated.mhz} MHz range, not the {band.mhz} MHz range")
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


def header_value(folder, name):
    """The last value that the run's header gives a parameter."""
    try:
        text = (folder / "header.spice").read_text()
    except OSError as error:
        raise PlotError(f"{folder / 'header.spice'}: cannot read ({error.strerror})") from None
    found = re.findall(rf"(?m)^\.param\s+{name}\s*=\s*(\S+)", text)
    if not found:
        raise PlotError(f"{folder / 'header.spice'} sets no {name}")
    return found[-1]


def supply(folder):
    try:
        return float(header_value(folder, "vdd"))
    except ValueError:
        raise PlotError(f"{folder / 'header.spice'} sets vdd to no number") from None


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


def trim_results(results, band):
    """Every corner's 16 responses and its best code in a range, as the trim bench wrote and printed them."""
    corners = {}
    for corner in CORNERS:
        folder = run_folder(results, "trim", corner, band)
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
        corners[corner] = {"best": code, "responses": responses, "f3db": f3db, "folder": folder}
    return corners


def thd_results(results, band, corner="tt"):
    folder = run_folder(results, "thd", corner, band)
    figures = printed(folder, ["code", "thd_dbc"])
    data = wrdata(folder / "thd.txt", ["out"])
    _, start, stop = thd_bench.window(band)
    if data["time"][0] > start or data["time"][-1] < stop * (1 - 1e-9):
        raise PlotError(f"{folder / 'thd.txt'} does not cover {start * 1e6:g} to {stop * 1e6:g} us")
    return {"band": band, "figures": figures, "data": data, "netlist": netlist(folder)}


def testmode_results(results, corner, band):
    folder = run_folder(results, "testmode", corner, band)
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
    try:
        window = counter_window(edges, armed(band))
    except PlotError as error:
        raise PlotError(f"{folder / 'testmode.txt'}: {error}") from None
    return {"figures": figures, "data": data, "edges": edges, "window": window, "level": level, "folder": folder}


def read(results):
    """Every run that the plots and summaries use, checked, by range."""
    if not results.is_dir():
        raise PlotError(f"{results} is not a folder of results")
    trim = {band.mhz: trim_results(results, band) for band in BANDS}
    thd = thd_results(results, BANDS[0])
    testmode = {band.mhz: {corner: testmode_results(results, corner, band) for corner in CORNERS} for band in BANDS}
    return trim, thd, testmode


# COUNTER WINDOW

def armed(band):
    """When the counter in the testmode bench is armed, in a range."""
    return testmode_bench.Timeline.of(band).start_s + testmode_bench.ARMED_S


def counter_window(edges, start_s, periods=testmode_bench.PERIODS):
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


def target_span(band):
    return band.target_hz * (1 - WINDOW), band.target_hz * (1 + WINDOW)


def window_label(band):
    return f"{band.mhz} MHz ± {WINDOW * 100:g}%"


def plot_response(trim, source, path):
    figure, panels = plt.subplots(1, len(BANDS), figsize=WIDE)
    for axes, band in zip(panels, BANDS):
        target = band.target_hz
        inset = axes.inset_axes([0.1, 0.08, 0.42, 0.38])
        for corner, result in trim[band.mhz].items():
            code = result["best"]
            data = result["responses"][code]
            label = f"{corner}, code {code}, f3db {result['f3db'][code] / 1e6:.3f} MHz"
            for place in (axes, inset):
                place.semilogx(data["frequency"], data["gain"], color=COLOURS[corner], label=label, linewidth=1.2)
                place.plot(result["f3db"][code], data["gain"][0] - 3, "o", color=COLOURS[corner], markersize=4)
        axes.axvspan(*target_span(band), color="tab:green", alpha=0.15, label=window_label(band))
        inset.axvspan(*target_span(band), color="tab:green", alpha=0.15)
        for place in (axes, inset):
            place.grid(True, which="both", alpha=0.3)
        ticks = [0.75 * target, target, 1.25 * target]
        inset.set_xlim(ticks[0], ticks[-1])
        inset.set_ylim(-5, -1)
        inset.tick_params(labelsize=7)
        inset.set_xticks(ticks, [f"{tick / 1e6:g}" for tick in ticks[:-1]] + [f"{ticks[-1] / 1e6:g} MHz"])
        inset.set_xticks([], minor=True)
        axes.set_xlim(band.hz(1e5), band.hz(1e8))
        axes.set_ylim(-60, 5)
        axes.set_xlabel("Frequency (Hz)")
        axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(0.01, 0.68))
        caption(axes, f"{band.mhz} MHz range")
    panels[0].set_ylabel("Differential gain (dB)")
    figure.suptitle(f"Response at the best code, every corner (dot: f3db)\n{source}", fontsize=9, x=0.01, ha="left")
    figure.tight_layout()
    save(figure, path)


def plot_codes(trim, source, path):
    figure, panels = plt.subplots(1, len(BANDS), figsize=WIDE)
    for axes, band in zip(panels, BANDS):
        for corner, result in trim[band.mhz].items():
            codes = sorted(result["f3db"])
            values = [result["f3db"][code] / 1e6 for code in codes]
            axes.plot(codes, values, "-o", color=COLOURS[corner], markersize=3, linewidth=1,
                      label=f"{corner}, best code {result['best']}")
            axes.plot(result["best"], result["f3db"][result["best"]] / 1e6, "o", markersize=9, markerfacecolor="none",
                      color=COLOURS[corner])
        low, high = target_span(band)
        axes.axhspan(low / 1e6, high / 1e6, color="tab:green", alpha=0.15, label=window_label(band))
        axes.set_xticks(list(CODES))
        axes.tick_params(axis="x", labelsize=8)
        axes.set_xlabel("Trim code (trim3..trim0)")
        axes.set_ylabel("f3db (MHz)")
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=7, loc="upper left")
        caption(axes, f"{band.mhz} MHz range")
    figure.suptitle(f"f3db against trim code, every corner (circle: best code)\n{source}", fontsize=9, x=0.01, ha="left")
    figure.tight_layout()
    save(figure, path)


def plot_thd(thd, source, path):
    data = thd["data"]
    tone, start, stop = thd_bench.window(thd["band"])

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
    caption(axes, f"Output spectrum, 200 mV pp differential at {tone / 1e3:g} kHz, tt, code {int(figures['code'])}, "
                  f"THD {figures['thd_dbc']:.1f} dBc ({thd_bench.PERIODS} periods)\n{source}")
    figure.tight_layout()
    save(figure, path)


def envelope(time, signal, width):
    """Least and greatest value in each slot of the given width, to draw a long run in few points."""
    slots = np.floor((time - time[0]) / width).astype(int)
    edges = np.flatnonzero(np.diff(slots)) + 1
    starts = np.concatenate(([0], edges))
    return time[starts], np.minimum.reduceat(signal, starts), np.maximum.reduceat(signal, starts)


def plot_testmode(runs, source, path):
    figure, panels = plt.subplots(2, len(BANDS), figsize=TALL)
    for (whole, zoom), band in zip(panels.T, BANDS):
        run = runs[band.mhz]
        data, figures = run["data"], run["figures"]
        time = data["time"] * 1e6
        step = testmode_bench.STEP_S * 1e6
        begin = step + figures["start_us"]
        start = testmode_bench.Timeline.of(band).start_s * 1e6
        first, last = (edge * 1e6 for edge in run["window"])

        slot, low, high = envelope(time, data["xdiff"] * 1e3, band.seconds(SLOT_S) * 1e6)
        whole.fill_between(slot, low, high, color="tab:blue", linewidth=0, step="post")
        whole.axvline(start, color="tab:purple", linestyle=":", linewidth=1.2, label="start rises")
        whole.set_xlim(0, time[-1])
        zoom.plot(time, data["xdiff"] * 1e3, color="tab:blue", linewidth=1, label="X differential")
        zoom.set_xlim(step - band.seconds(ZOOM_S[0]) * 1e6, step + band.seconds(ZOOM_S[1]) * 1e6)
        right = zoom.twinx()
        right.plot(time, data["comp"], color="tab:red", linewidth=0.8, label="tmout")
        right.set_ylim(-0.1, 2.6 * run["level"])
        right.tick_params(labelsize=8)
        for axes in (whole, zoom):
            axes.axvline(step, color="black", linestyle="--", linewidth=1, label=f"test and {testmode_bench.STEP * 1e3:g} mV step")
            axes.axvline(begin, color="tab:green", linewidth=1, label="tmout toggles")
            axes.axvspan(first, last, color="tab:purple", alpha=0.2,
                         label=f"counter window, {testmode_bench.PERIODS} periods after start")
            axes.grid(True, alpha=0.3)
            axes.tick_params(labelsize=8)
        zoom.set_xlabel("Time (us)")
        caption(whole, f"{band.mhz} MHz range, code {int(figures['code'])}: f_osc {figures['fosc_mhz']:.3f} MHz,\n"
                       f"{figures['freq_err_pct']:+.2f}% against f0 {figures['f0_mhz']:.3f} MHz, "
                       f"toggling {figures['start_us'] * 1e3:.0f} ns after the step")
        if band == BANDS[0]:
            whole.set_ylabel("X (mV)")
            zoom.set_ylabel("X (mV)")
        else:
            right.set_ylabel("tmout (V)")

    handles, labels = [], []
    for axes in (panels[1, 0], panels[0, 0], right):
        for handle, label in zip(*axes.get_legend_handles_labels()):
            if label not in labels:
                handles.append(handle)
                labels.append(label)
    figure.legend(handles, labels, fontsize=7, loc="lower center", ncol=len(labels))
    figure.suptitle(f"Test mode at tt, whole run and zoom at the step\n{source}", fontsize=9, x=0.01, ha="left")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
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
        trim, thd, testmode = read(options.results)
        trim_netlist = one_netlist(result["folder"] for corners in trim.values() for result in corners.values())
        testmode_netlist = one_netlist(testmode[band.mhz]["tt"]["folder"] for band in BANDS)
    except PlotError as error:
        sys.exit(f"plots: {error}")

    options.out.mkdir(parents=True, exist_ok=True)
    plot_response(trim, f"{run}, {trim_netlist}", options.out / "response.png")
    plot_codes(trim, f"{run}, {trim_netlist}", options.out / "f3db_code.png")
    plot_thd(thd, f"{run}, {thd['netlist']}", options.out / "thd_spectrum.png")
    plot_testmode({band.mhz: testmode[band.mhz]["tt"] for band in BANDS}, f"{run}, {testmode_netlist}",
                  options.out / "testmode.png")

    # The cold and hot corners of one process share their supply and passives, so this is temperature alone.
    for band in BANDS:
        for process in ("ss", "ff"):
            cold, hot = trim[band.mhz][f"{process}_cold"], trim[band.mhz][f"{process}_hot"]
            drift = {code: 100 * (hot["f3db"][code] / cold["f3db"][code] - 1) for code in CODES}
            best = sorted({cold["best"], hot["best"]})
            print(f"trim {band.mhz} MHz {process}: from {process}_cold to {process}_hot f3db moves "
                  f"{min(drift.values()):+.2f} to {max(drift.values()):+.2f}% at a fixed code, and "
                  + " and ".join(f"{drift[code]:+.2f}% at code {code}" for code in best))

    periods = testmode_bench.PERIODS
    for band in BANDS:
        for corner, result in testmode[band.mhz].items():
            first, settled, after = settling(result)
            print(f"testmode {band.mhz} MHz {corner}: the first {periods} periods after the step read {first:+.2f}% "
                  f"against the last {periods}, and every window from edge {SETTLED_EDGE + 1} "
                  f"({after * 1e6:.2f} us after the step) within {settled:.2f}%")


if __name__ == "__main__":
    main()
