"""Records too long for CI, on the model: the 16 codes at a corner, THD against amplitude, and f0 before trim over mismatch."""

import argparse
import dataclasses
import json
import subprocess
from pathlib import Path

import numpy as np

from . import measure, model, model_bench, thd
from .band import Band
from .search import CODES, at_vcm, bisected, resonance, sweep, trim_pins, trimmed
from .simulate import ROOT, Corner, command, fixture, report, run, table

RESULTS = "model_record.json"

# THD
DC_SPAN = 0.4                                      # differential volts either side of zero in the DC sweeps
DC_STEP = 0.005
AMPLITUDES_PP = np.round(np.arange(0.02, 0.601, 0.02), 3)
SAMPLES_PER_PERIOD = 4000

# MISMATCH
MISMATCH_CODE = 8                                  # the mid code, before trim
DRAWS = 10000
SEED = 1
PARAMETERS = ("input_cell.gm", "input_cell.tau", "feedback_cell.gm", "feedback_cell.tau", "g2_cell.gm", "g2_cell.tau",
              "x.conductance", "x.capacitance", "y.conductance", "y.capacitance", "input.conductance", "input.capacitance")


def save(corner, kind, record):
    (corner.folder / RESULTS).write_text(json.dumps({"kind": kind, "corner": corner.name, "band_mhz": corner.band.mhz, **record},
                                                    indent=1))


def parameters(biquad):
    return [float(getattr(getattr(biquad, part), field)) for part, field in (name.split(".") for name in PARAMETERS)]


def with_parameters(biquad, values):
    parts = {}
    for name, value in zip(PARAMETERS, values):
        part, field = name.split(".")
        parts.setdefault(part, {})[field] = value
    return dataclasses.replace(biquad, **{part: dataclasses.replace(getattr(biquad, part), **fields) for part, fields in parts.items()})


# 16 CODES

def codes(corner):
    search = trimmed(corner)
    control = "\n".join(model_bench.block_control(corner.band, f"_code{code}", noise=False, pins=trim_pins(corner, code))
                         for code in CODES)
    log = run(corner, "model_codes", fixture(corner, model_bench.HOLDS), control)

    rows = []
    for code in CODES:
        transistors = search.figures[code]
        # f0 of the transistors from the 40-points-a-decade sweep, as the trim search's coarse estimate
        peak = measure.resonance(*search.responses[code], transistors.dc_gain_db)
        biquad = model_bench.fit_at(model_bench.read_blocks(corner, log, f"_code{code}"), peak.f0_hz)
        figures = biquad.figures()
        rows.append({"code": code, "f3db_transistor_mhz": transistors.f3db_hz / 1e6, "f3db_mhz": figures.f3db_hz / 1e6,
                     "f0_transistor_mhz": peak.f0_hz / 1e6, "f0_mhz": figures.f0_hz / 1e6, "q": figures.q,
                     "dc_gain_transistor_db": transistors.dc_gain_db, "dc_gain_db": figures.dc_gain_db})

    errors = [model_bench.percent(row["f3db_mhz"], row["f3db_transistor_mhz"]) for row in rows]
    f0_errors = [model_bench.percent(row["f0_mhz"], row["f0_transistor_mhz"]) for row in rows]
    summary = {"best_code": search.best, "worst_f3db_err_pct": max(errors, key=abs), "worst_f0_err_pct": max(f0_errors, key=abs)}
    save(corner, "codes", {"rows": rows, "summary": summary})
    report(summary)


# THD AGAINST AMPLITUDE

DC_SOURCES = """.param drive_in=1 drive_x=0 drive_y=0
vdrive drive 0 dc 0
espd spd 0 drive 0 0.5
esnd snd 0 drive 0 -0.5
vsp sp spd dc {vicm} ac {0.5*drive_in}
vsn sn snd dc {vicm} ac {-0.5*drive_in}
"""
DC_VECTORS = {"v_in": model_bench.VECTORS["v_in"], "v_x": model_bench.VECTORS["v_x"], "v_y": model_bench.VECTORS["v_y"],
              "i_x": "-i(vholdx)", "i_y": "-i(vholdy)"}
SWEPT = {"input": "vdrive", "x": "vholdx", "y": "vholdy"}


def dc_control():
    lines = [f"save v(inp) v(inn) v({model_bench.X_P}) v({model_bench.X_N}) v(outp) v(outn) vholdx#branch vholdy#branch"]
    for name, source in SWEPT.items():
        lines += [f"dc {source} {-DC_SPAN:g} {DC_SPAN:g} {DC_STEP:g}"]
        lines += [f"let {vector} = {expression}" for vector, expression in DC_VECTORS.items()]
        lines.append(f"wrdata model_dc_{name}.txt {' '.join(DC_VECTORS)}")
    return "\n".join(lines)


def large_signal(corner, biquad):
    """Each cell's static curve from DC sweeps with the other nodes held, in the order that each needs the last."""
    sweeps = {name: table(corner, f"model_dc_{name}.txt", list(DC_VECTORS)) for name in SWEPT}
    g2 = model.fit_curve(sweeps["x"]["v_x"], -sweeps["x"]["i_y"])
    node_x = model.fit_curve(sweeps["x"]["v_x"], sweeps["x"]["i_x"] - g2(sweeps["x"]["v_x"]))
    feedback = model.fit_curve(sweeps["y"]["v_y"], sweeps["y"]["i_x"] - g2(-sweeps["y"]["v_y"]))
    node_y = model.fit_curve(sweeps["y"]["v_y"], sweeps["y"]["i_y"] + g2(-sweeps["y"]["v_y"]))
    cell_in = model.fit_curve(sweeps["input"]["v_in"], -sweeps["input"]["i_x"])
    span = min(float(np.max(np.abs(sweeps[name][f"v_{node}"]))) for name, node in (("input", "in"), ("x", "x"), ("y", "y")))
    return model.LargeSignal(cell_in, feedback, g2, node_x, node_y, biquad.x.capacitance,
                             biquad.y.capacitance + biquad.adc.capacitance, span)


def model_thd(circuit, peak_pp, band):
    tone, start, stop = thd.window(band)
    time, output = circuit.response(peak_pp, tone, stop, int(SAMPLES_PER_PERIOD * stop * tone) + 1)
    return measure.thd_dbc(time, output, tone, start, thd.PERIODS)


def distortion(corner):
    code, search = bisected(corner)
    peak = resonance(corner, search, code)
    body = fixture(corner, DC_SOURCES + model_bench.HELD) + f".param code={code}\n"
    log = run(corner, "model_dc", body, model_bench.block_control(corner.band, noise=False) + "\n" + dc_control())
    biquad = model_bench.fit_at(model_bench.read_blocks(corner, log), peak.f0_hz)
    circuit = large_signal(corner, biquad)

    rows = []
    for amplitude in AMPLITUDES_PP:
        try:
            rows.append({"peak_pp_mv": float(amplitude * 1e3), "thd_dbc": model_thd(circuit, float(amplitude), corner.band)})
        except model.ModelError as error:
            rows.append({"peak_pp_mv": float(amplitude * 1e3), "error": str(error)})
    at_bench = model_thd(circuit, thd.PEAK, corner.band)
    transistors = thd.transistor_thd(corner, code, "model_thd_transistors")
    summary = {"code": code, "thd_dbc": at_bench, "thd_transistor_dbc": transistors, "thd_err_db": at_bench - transistors,
               "g2_curve_us": float(circuit.g2(0.0, 1)) * 1e6, "gm_curve_us": float(circuit.feedback(0.0, 1)) * 1e6}
    save(corner, "thd", {"rows": rows, "summary": summary})
    report(summary)


# F0 BEFORE TRIM OVER MISMATCH

def mismatch(corner):
    search = sweep(corner, [MISMATCH_CODE])
    peak = resonance(corner, search, MISMATCH_CODE)
    log = run(corner, "model_mismatch", fixture(corner, model_bench.HOLDS) + f".param code={MISMATCH_CODE}\n",
              model_bench.block_control(corner.band, noise=False))
    biquad = model_bench.fit_at(model_bench.read_blocks(corner, log), peak.f0_hz)
    figures = biquad.figures()
    summary = {"code": MISMATCH_CODE, "f0_mhz": figures.f0_hz / 1e6, "f0_transistor_mhz": peak.f0_hz / 1e6,
               "f0_err_pct": model_bench.percent(figures.f0_hz, peak.f0_hz)}
    save(corner, "mismatch", {"parameters": parameters(biquad), "biquad": repr(biquad), "summary": summary,
                              "adc_farad": biquad.adc.capacitance, "adc_ohm": biquad.adc.resistance,
                              "adc_siemens": biquad.adc.conductance})
    report(summary)


def draw_f0(base, samples, draws=DRAWS, seed=SEED):
    """f0 of the model for draws from a normal fit (mean and covariance) to the samples' cell parameters."""
    samples = np.asarray(samples, dtype=float)
    mean, covariance = samples.mean(axis=0), np.cov(samples, rowvar=False)
    values = np.random.default_rng(seed).multivariate_normal(mean, covariance, size=draws, method="eigh")
    centre = base.figures().f0_hz
    return np.array([with_parameters(base, row).figures(centre / 3, centre * 3, 201).f0_hz for row in values])


# TABLES

def runs(folder):
    """Each run folder of a signoff sim output, with its record or the reason it has none."""
    found = []
    for path in sorted(Path(folder).glob("spec/*/*/command.log")):
        record = path.parent / RESULTS
        if record.is_file():
            found.append((path.parent.name, json.loads(record.read_text()), None))
        else:
            lines = [line for line in path.read_text().splitlines() if line.strip()]
            found.append((path.parent.name, None, lines[-1] if lines else "no output"))
    if not found:
        raise FileNotFoundError(f"no runs under {folder}/spec")
    return found


def provenance(folder, command_line):
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "cells", "layout", "benches", "bioquad"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    tree = f"commit {head or 'unknown'}" + (" with uncommitted changes to the circuit or the benches" if dirty else "")
    return (f"Every figure here comes from the model (bioquad/model.py) fitted to block benches of the extracted core, except the "
            f"columns marked transistors, which are the extracted core itself. Made by `{command_line}` into {folder}, on {tree}.\n")


def failures(found):
    lines = [f"- {name}: failed, {reason}" for name, record, reason in found if record is None]
    return ["", "Runs that failed:", "", *lines] if lines else []


def codes_table(found):
    lines = ["| Corner | Code | f3db transistors (MHz) | f3db model (MHz) | f0 transistors (MHz) | f0 model (MHz) | Q model "
             "| DC gain transistors (dB) | DC gain model (dB) |", "|" + "---|" * 9]
    summaries = ["| Corner | Best code | Worst f3db error (%) | Worst f0 error (%) |", "|" + "---|" * 4]
    for name, record, _ in found:
        if record is None:
            continue
        for row in record["rows"]:
            lines.append(f"| {name} | {row['code']} | {row['f3db_transistor_mhz']:.4f} | {row['f3db_mhz']:.4f} | "
                         f"{row['f0_transistor_mhz']:.4f} | {row['f0_mhz']:.4f} | {row['q']:.4f} | {row['dc_gain_transistor_db']:.3f} | "
                         f"{row['dc_gain_db']:.3f} |")
        s = record["summary"]
        summaries.append(f"| {name} | {s['best_code']} | {s['worst_f3db_err_pct']:+.3f} | {s['worst_f0_err_pct']:+.3f} |")
    return ["# Response over the 16 trim codes", "", *summaries, "", *lines]


def thd_table(found):
    corners = [(name, record) for name, record, _ in found if record is not None]
    lines = ["# THD against amplitude at f_c/10, best code", "",
             "| Corner | Tone (kHz) | Code | THD model at 200 mV pp (dBc) | THD transistors at 200 mV pp (dBc) | Difference (dB) |",
             "|" + "---|" * 6]
    for name, record in corners:
        s = record["summary"]
        tone = Band(record.get("band_mhz")).hz(thd.TONE_HZ)
        lines.append(f"| {name} | {tone / 1e3:g} | {s['code']} | {s['thd_dbc']:.1f} | {s['thd_transistor_dbc']:.1f} | "
                     f"{s['thd_err_db']:+.1f} |")
    lines += ["", "| Amplitude (mV pp) | " + " | ".join(f"{name} (dBc)" for name, _ in corners) + " |",
              "|" + "---|" * (len(corners) + 1)]
    for index, amplitude in enumerate(AMPLITUDES_PP):
        cells = []
        for _, record in corners:
            row = record["rows"][index]
            cells.append(f"{row['thd_dbc']:.1f}" if "thd_dbc" in row else f"failed: {row['error']}")
        lines.append(f"| {amplitude * 1e3:.0f} | " + " | ".join(cells) + " |")
    return lines


def mismatch_table(found):
    by_corner = {}
    for name, record, reason in found:
        corner = name.split("_sample_")[0]
        by_corner.setdefault(corner, []).append((name, record, reason))
    lines = ["# f0 before trim over mismatch, code 8", "",
             "| Corner | Samples | f0 transistors, mean (MHz) | f0 transistors, sigma (%) | f0 model per sample, worst error (%) "
             "| Model draws | f0 draws, mean (MHz) | f0 draws, sigma (%) | f0 draws, 1st and 99th percentile (MHz) |", "|" + "---|" * 9]
    for corner, entries in by_corner.items():
        records = [record for _, record, _ in entries if record is not None]
        if len(records) < 3:
            lines.append(f"| {corner} | {len(records)} | fewer than 3 samples ran, no draws |" + " |" * 6)
            continue
        transistor = np.array([record["summary"]["f0_transistor_mhz"] for record in records])
        worst = max((record["summary"]["f0_err_pct"] for record in records), key=abs)
        base = eval_biquad(records[0])
        drawn = draw_f0(base, [record["parameters"] for record in records]) / 1e6
        low, high = np.percentile(drawn, [1, 99])
        lines.append(f"| {corner} | {len(records)} | {transistor.mean():.4f} | {100 * transistor.std(ddof=1) / transistor.mean():.2f} | "
                     f"{worst:+.3f} | {drawn.size} | {drawn.mean():.4f} | {100 * drawn.std(ddof=1) / drawn.mean():.2f} | "
                     f"{low:.3f} to {high:.3f} |")
    return lines


def eval_biquad(record):
    """The model of one sample, rebuilt from its recorded parameters and ADC."""
    base = model.Biquad(model.Transconductor(1), model.Transconductor(1), model.Transconductor(1), model.Node(), model.Node(),
                        model.Node(), model_bench.SOURCE_OHM, model.Load(record["adc_ohm"], record["adc_farad"], record["adc_siemens"]))
    return with_parameters(base, record["parameters"])


TABLES = {"codes": codes_table, "thd": thd_table, "mismatch": mismatch_table}
NOTES = {
    "codes": "The block benches run at every code, and the model is fitted at each code from 0.25 to 2 times the "
             "transistors' f0, where the transistors' f0 is read from the trim search's sweep of 40 points a decade. Both sides "
             "carry the ADC in track.",
    "thd": "The large-signal model takes each cell's static curve from DC sweeps with the other nodes held (cubic splines "
           "through 5 mV steps over +-0.4 V differential), the node capacitances from the AC fit, and the ADC capacitor as if "
           "always in track, and solves the node equations in time over the THD bench's window (settling for "
           f"{thd.START * 1e6:g} us in the 4 MHz range and {Band(1).seconds(thd.START) * 1e6:g} us in the 1 MHz range, then "
           f"{thd.PERIODS} periods).",
    "mismatch": "Each sample is one fixed-seed mismatch run of the block benches at code 8. The model's 12 cell parameters "
                "(Gm and tau of the three cells, G and C of X, Y and the input) of those samples give a mean and a covariance, and "
                f"{DRAWS} draws from that normal distribution (seed {SEED}) are each solved for f0. With N samples the "
                "covariance has rank N-1 at most, so the draws only spread along what the samples moved.",
}


def write_table(kind, folder, output, command_line):
    found = runs(folder)
    text = [*TABLES[kind](found), *failures(found), "", NOTES[kind], "", provenance(folder, command_line)]
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(text))


def main():
    parser = argparse.ArgumentParser(prog="python3 -m bioquad.model_records")
    parser.add_argument("record", choices=["codes", "thd", "mismatch", "table"])
    parser.add_argument("kind", nargs="?", choices=list(TABLES))
    parser.add_argument("folder", nargs="?")
    parser.add_argument("output", nargs="?")
    parser.add_argument("--command", default="")
    arguments = parser.parse_args()
    if arguments.record == "table":
        if not (arguments.kind and arguments.folder and arguments.output):
            parser.error("table needs KIND FOLDER OUTPUT")
        write_table(arguments.kind, arguments.folder, arguments.output, arguments.command)
        return
    corner = at_vcm(Corner.from_environment())
    {"codes": codes, "thd": distortion, "mismatch": mismatch}[arguments.record](corner)


if __name__ == "__main__":
    command("model_records", main)
