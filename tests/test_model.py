import importlib.util
import json
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from bioquad import measure, model, model_bench, simulate

ROOT = Path(__file__).resolve().parent.parent
PLANTED = ROOT / "tests" / "planted" / "design_q_swapped.patch"

F0, C = 4e6, 5e-12
BUTTERWORTH = 1 / math.sqrt(2)
W0 = 2 * math.pi * F0


# DESIGN FORMULAS
# At Q = 1/sqrt(2), Q and 1/(2Q) are equal, so a second Q is needed to tell them apart.

def check_design(module):
    butterworth = module.design(F0, BUTTERWORTH, C)
    assert butterworth.g2 * 1e6 == pytest.approx(88.86, abs=0.01)
    assert butterworth.gm * 1e6 == pytest.approx(177.72, abs=0.01)

    high_q = module.design(F0, 1.5, C)
    assert high_q.g2 * 1e6 == pytest.approx(41.888, abs=0.01)
    assert high_q.gm * 1e6 == pytest.approx(376.99, abs=0.01)
    assert high_q.gm / high_q.g2 == pytest.approx(4 * 1.5 ** 2, rel=1e-9)


def test_design_formulas():
    check_design(model)


def test_design_rejects_a_bad_argument():
    for arguments in ((0, BUTTERWORTH, C), (F0, -1, C), (F0, BUTTERWORTH, float("nan"))):
        with pytest.raises(model.ModelError):
            model.design(*arguments)


def load_copy(tmp_path, patch):
    copy = tmp_path / "bioquad" / "model.py"
    copy.parent.mkdir()
    shutil.copy(ROOT / "bioquad" / "model.py", copy)
    if patch:
        subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(patch)], check=True, capture_output=True)
    spec = importlib.util.spec_from_file_location(f"model_copy_{tmp_path.name}", copy)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_design_checks_pass_on_an_unpatched_copy(tmp_path):
    check_design(load_copy(tmp_path, None))


def test_design_checks_catch_the_planted_swap(tmp_path):
    swapped = load_copy(tmp_path, PLANTED)
    assert swapped.design(F0, 1.5, C).g2 != pytest.approx(model.design(F0, 1.5, C).g2)
    with pytest.raises(AssertionError):
        check_design(swapped)


# IDEAL AND DELAYED BIQUAD

def ideal():
    design = model.design(F0, BUTTERWORTH, C)
    return model.Biquad.ideal(design.g2, design.gm, C)


def test_ideal_biquad_is_butterworth_at_4mhz():
    figures = ideal().figures()
    assert figures.f0_hz == pytest.approx(F0, rel=1e-5)
    assert figures.q == pytest.approx(0.70711, abs=1e-4)
    assert figures.dc_gain_db == pytest.approx(0.0, abs=1e-9)
    assert figures.peak_db == pytest.approx(0.0, abs=1e-6)
    # 3.0 dB below DC, as measure.ac_figures takes it, sits just under f0 for Butterworth
    assert figures.f3db_hz == pytest.approx(F0 * (10 ** 0.3 - 1) ** 0.25, rel=1e-5)
    assert figures.f3db_hz == pytest.approx(F0, rel=2e-3)


def test_ideal_gain_is_gm_in_over_gm():
    biquad = ideal()
    half = model.Transconductor(biquad.feedback_cell.gm / 2)
    assert model.Biquad(half, biquad.feedback_cell, biquad.g2_cell, biquad.x, biquad.y).dc_gain() == pytest.approx(0.5)


@pytest.mark.parametrize("tau", [0.5e-9, -0.5e-9])
def test_feedback_delay_enhances_q_as_the_simple_formula_says(tau):
    # dQ/Q = Q*w0*tau and no first-order move of w0, for the single-amplifier lowpass
    biquad = ideal()
    delayed = model.Biquad(biquad.input_cell, model.Transconductor(biquad.feedback_cell.gm, tau), biquad.g2_cell,
                           biquad.x, biquad.y).figures()
    expected = BUTTERWORTH * W0 * tau
    assert (delayed.q / BUTTERWORTH - 1) == pytest.approx(expected, rel=0.05)
    assert abs(delayed.f0_hz / F0 - 1) < 0.01 * abs(expected)


def test_node_capacitance_lowers_f0():
    biquad = ideal()
    loaded = model.Biquad(biquad.input_cell, biquad.feedback_cell, biquad.g2_cell, model.Node(0, 1.1 * C),
                          model.Node(0, 1.1 * C)).figures()
    assert loaded.f0_hz == pytest.approx(F0 / 1.1, rel=1e-5)


def test_source_and_gate_form_a_divider():
    biquad = ideal()
    gate = model.Biquad(biquad.input_cell, biquad.feedback_cell, biquad.g2_cell, biquad.x, biquad.y,
                        model.Node(1e-3, 0), source_ohm=1e3)
    assert gate.dc_gain() == pytest.approx(0.5)


# OFFSET AND NOISE

def test_offset_current_gives_two_over_gm():
    biquad = ideal()
    gm = biquad.feedback_cell.gm
    for field in ("offset_x", "offset_y"):
        shifted = model.Biquad(biquad.input_cell, biquad.feedback_cell, biquad.g2_cell, biquad.x, biquad.y, **{field: 1e-6})
        assert shifted.output_offset() == pytest.approx(2e-6 / gm, rel=1e-9)


def test_white_noise_at_x_integrates_over_the_noise_bandwidth():
    # the noise bandwidth of a second-order lowpass is pi/2*Q*f0
    biquad = ideal()
    frequency = np.geomspace(1.0, 1e11, 200001)
    density = np.full(frequency.size, 1e-24)
    noise = biquad.output_noise(frequency, density, 0 * density, 0 * density)
    expected = 2 / biquad.feedback_cell.gm * math.sqrt(1e-24 * math.pi / 2 * BUTTERWORTH * F0)
    assert noise == pytest.approx(expected, rel=2e-3)


def test_correlated_noise_adds_by_its_cross_density():
    biquad = ideal()
    frequency = np.linspace(1e3, 1e7, 2001)
    density = np.full(frequency.size, 1e-24)
    alone = biquad.output_noise(frequency, density, density, 0 * density)
    together = biquad.output_noise(frequency, density, density, density)
    opposed = biquad.output_noise(frequency, density, density, -density)
    assert opposed < alone < together


def test_noise_with_a_nan_or_a_short_density_raises():
    frequency = np.linspace(1e3, 1e7, 11)
    good = np.full(11, 1e-24)
    bad = good.copy()
    bad[4] = np.nan
    with pytest.raises(model.ModelError):
        ideal().output_noise(frequency, bad, good, good)
    with pytest.raises(model.ModelError):
        ideal().output_noise(frequency, good[:-1], good, good)


# FIT TO Y-PARAMETERS

KNOWN = dict(gm_in=199e-6, tau_in=0.04e-9, gm=197e-6, tau=-0.09e-9, g2=98.9e-6, tau_g2=-0.31e-9,
             gx=6.1e-6, cx=5.53e-12, gy=2.9e-6, cy=5.58e-12, gi=0.2e-6, ci=0.227e-12, adc_ohm=300.0, adc_farad=0.5e-12,
             adc_siemens=1e-9)

# Cells near the 1 MHz range's tt fit, with a quarter of the current
KNOWN_1M = dict(gm_in=53.0e-6, tau_in=0.15e-9, gm=53.0e-6, tau=-0.21e-9, g2=26.4e-6, tau_g2=-3.16e-9,
                gx=1.45e-6, cx=5.56e-12, gy=0.72e-6, cy=5.75e-12, gi=0.05e-6, ci=0.367e-12, adc_ohm=300.0, adc_farad=0.5e-12,
                adc_siemens=1e-9)

# Fit bands, 0.25 to 2 times f0, and the cells of each range
RANGES = {4: (np.geomspace(1e6, 8e6, 13), KNOWN), 1: (np.geomspace(0.25e6, 2e6, 13), KNOWN_1M)}


def synthetic(frequency, known):
    """Held-node y-parameters typed out from the cells, independent of the model's own matrix."""
    s = 2j * np.pi * frequency
    g2 = known["g2"] * np.exp(-s * known["tau_g2"])
    adc = 1 / (known["adc_ohm"] + 1 / (known["adc_siemens"] + s * known["adc_farad"]))
    matrix = np.zeros((frequency.size, 3, 3), dtype=complex)
    matrix[:, 0, 0] = known["gi"] + s * known["ci"]
    matrix[:, 1, 0] = -known["gm_in"] * np.exp(-s * known["tau_in"])
    matrix[:, 1, 1] = known["gx"] + s * known["cx"] + g2
    matrix[:, 1, 2] = known["gm"] * np.exp(-s * known["tau"]) - g2
    matrix[:, 2, 1] = -g2
    matrix[:, 2, 2] = known["gy"] + s * known["cy"] + g2 + adc
    return matrix, adc


@pytest.mark.parametrize("band_mhz", [4, 1])
def test_fit_recovers_known_cells(band_mhz):
    frequency, known = RANGES[band_mhz]
    matrix, adc = synthetic(frequency, known)
    biquad = model.fit(model.Blocks(frequency, matrix, adc, 1e-9, -2e-9), 1e3)
    assert biquad.input_cell.gm == pytest.approx(known["gm_in"], rel=1e-6)
    assert biquad.input_cell.tau == pytest.approx(known["tau_in"], abs=1e-15)
    assert biquad.feedback_cell.gm == pytest.approx(known["gm"], rel=1e-6)
    assert biquad.feedback_cell.tau == pytest.approx(known["tau"], abs=1e-15)
    assert biquad.g2_cell.gm == pytest.approx(known["g2"], rel=1e-6)
    assert biquad.g2_cell.tau == pytest.approx(known["tau_g2"], abs=1e-15)
    assert biquad.x.conductance == pytest.approx(known["gx"], rel=1e-4)
    assert biquad.x.capacitance == pytest.approx(known["cx"], rel=1e-6)
    assert biquad.y.conductance == pytest.approx(known["gy"], rel=1e-4)
    assert biquad.y.capacitance == pytest.approx(known["cy"], rel=1e-6)
    assert biquad.input.capacitance == pytest.approx(known["ci"], rel=1e-6)
    assert biquad.adc.resistance == pytest.approx(known["adc_ohm"], rel=1e-6)
    assert biquad.adc.capacitance == pytest.approx(known["adc_farad"], rel=1e-6)
    assert biquad.adc.conductance == pytest.approx(known["adc_siemens"], rel=1e-6)
    assert (biquad.offset_x, biquad.offset_y, biquad.source_ohm) == (1e-9, -2e-9, 1e3)
    assert np.allclose(model.predicted_matrix(biquad, frequency), matrix, rtol=0, atol=1e-12)


@pytest.mark.parametrize("band_mhz", [4, 1])
@pytest.mark.parametrize("siemens", [1e-9, 0.0])
def test_adc_fit_tells_the_hold_switch_from_the_sampling_switch(band_mhz, siemens):
    # near 1 MHz the 1 Gohm hold switch is as large in Re Y as the 300 ohm switch
    frequency = RANGES[band_mhz][0]
    adc = model.Load(300.0, 0.5e-12, siemens)
    fitted = model.fit_load(frequency, adc.at(2j * np.pi * frequency))
    assert fitted.resistance == pytest.approx(300.0, rel=1e-6)
    assert fitted.capacitance == pytest.approx(0.5e-12, rel=1e-9)
    assert fitted.conductance == pytest.approx(siemens, rel=1e-6, abs=1e-15)


@pytest.mark.parametrize("band_mhz", [4, 1])
def test_adc_fit_with_a_nan_or_a_point_that_is_not_capacitive_raises(band_mhz):
    frequency = RANGES[band_mhz][0]
    admittance = model.Load(300.0, 0.5e-12, 1e-9).at(2j * np.pi * frequency)
    for index, value in ((5, np.nan), (5, np.conj(admittance[5])), (0, 0.0)):
        garbled = admittance.copy()
        garbled[index] = value
        with pytest.raises(model.ModelError):
            model.fit_load(frequency, garbled)
    with pytest.raises(model.ModelError):
        model.fit_load(frequency[:-1], admittance)


def test_fit_tells_x_from_y():
    # unequal node loads in both orders, so a swapped row or column shows
    frequency = np.geomspace(1e6, 8e6, 13)
    for gx, gy in ((6e-6, 2e-6), (2e-6, 6e-6)):
        matrix, adc = synthetic(frequency, {**KNOWN, "gx": gx, "gy": gy})
        biquad = model.fit(model.Blocks(frequency, matrix, adc), 1e3)
        assert (biquad.x.conductance, biquad.y.conductance) == (pytest.approx(gx, rel=1e-4), pytest.approx(gy, rel=1e-4))


def test_blocks_with_a_nan_or_a_wrong_shape_raise():
    frequency = np.geomspace(1e6, 8e6, 5)
    matrix, adc = synthetic(frequency, KNOWN)
    broken = matrix.copy()
    broken[2, 1, 1] = np.nan
    with pytest.raises(model.ModelError):
        model.Blocks(frequency, broken, adc)
    with pytest.raises(model.ModelError):
        model.Blocks(frequency, matrix[:-1], adc)
    with pytest.raises(model.ModelError):
        model.Blocks(frequency, matrix, adc, offset_x=float("nan"))


# BENCH RESULTS ON DISK

def write_runs(folder, frequency, matrix, adc, corrupt=None):
    """wrdata files as the block run writes them: for each drive, the node voltages that it set and the currents that follow."""
    drives = {"input": 0, "x": 1, "y": 2}
    names = model_bench.columns()
    for name, column in drives.items():
        voltages = np.zeros((frequency.size, 3), dtype=complex)
        voltages[:, column] = 0.5
        voltages[:, 0] += 0.01j * (column != 0)       # the input node is not held when X or Y is driven
        currents = np.einsum("kij,kj->ki", matrix, voltages)
        values = {}
        for index, node in enumerate(model_bench.NODES):
            values[f"v_{node}"], values[f"i_{node}"] = voltages[:, index], currents[:, index]
        values["i_adc"] = adc
        rows = [" ".join(["frequency", *names])]
        for k, f in enumerate(frequency):
            parts = [f"{f:.12e}"]
            for vector in model_bench.VECTORS:
                parts += [f"{values[vector][k].real:.12e}", f"{values[vector][k].imag:.12e}"]
            rows.append(" ".join(parts))
        if corrupt and corrupt[0] == name:
            rows = corrupt[1](rows)
        (folder / f"model_{name}.txt").write_text("\n".join(rows) + "\n")


LOG = "offset_x = 1.5e-10\noffset_y = -2.5e-10\n"


def test_bench_reads_back_the_matrix(both_bands):
    frequency, known = RANGES[both_bands.band.mhz]
    matrix, adc = synthetic(frequency, known)
    write_runs(both_bands.folder, frequency, matrix, adc)
    blocks = model_bench.read_blocks(both_bands, LOG)
    assert np.allclose(blocks.matrix, matrix, rtol=1e-9, atol=1e-15)
    assert np.allclose(blocks.adc, adc, rtol=1e-9)
    assert (blocks.offset_x, blocks.offset_y) == (1.5e-10, -2.5e-10)


def nan_in_row(rows):
    parts = rows[3].split()
    parts[5] = "nan"
    return rows[:3] + [" ".join(parts)] + rows[4:]


@pytest.mark.parametrize("corrupt", [
    ("x", lambda rows: []),                                   # empty file
    ("y", nan_in_row),                                        # a nan
    ("input", lambda rows: rows[:4] + [rows[4][:40]]),        # a truncated last row
    ("x", lambda rows: [rows[0].replace("i_x_re", "i_q_re")] + rows[1:]),   # a column missing
])
def test_garbled_bench_results_raise(corner, corrupt):
    frequency = np.geomspace(1e6, 8e6, 7)
    matrix, adc = synthetic(frequency, KNOWN)
    write_runs(corner.folder, frequency, matrix, adc, corrupt)
    with pytest.raises(simulate.SimulationError):
        model_bench.read_blocks(corner, LOG)


def test_missing_bench_results_raise(corner):
    frequency = np.geomspace(1e6, 8e6, 7)
    matrix, adc = synthetic(frequency, KNOWN)
    write_runs(corner.folder, frequency, matrix, adc)
    (corner.folder / "model_y.txt").unlink()
    with pytest.raises(simulate.SimulationError):
        model_bench.read_blocks(corner, LOG)
    write_runs(corner.folder, frequency, matrix, adc)
    with pytest.raises(ValueError):
        model_bench.read_blocks(corner, "offset_x = 1e-10\n")
    with pytest.raises(ValueError):
        model_bench.read_blocks(corner, "offset_x = 1e-10\noffset_y = nan\n")


def test_missing_noise_results_raise(corner):
    with pytest.raises(simulate.SimulationError):
        model_bench.read_noise(corner)


# LARGE SIGNAL

def linear_circuit(input_curve, span=0.3):
    design = model.design(F0, BUTTERWORTH, C)
    voltage = np.linspace(-span, span, 601)
    curve = lambda slope: model.fit_curve(voltage, slope * voltage)
    return model.LargeSignal(model.fit_curve(voltage, input_curve(voltage)), curve(design.gm), curve(design.g2), curve(0.0),
                             curve(0.0), C, C, span)


def test_cubic_input_cell_gives_its_third_harmonic():
    # i = gm*(v + k*v^3) at half-circuit peak A: the fundamental grows by 3/4*k*A^2 and HD3 is k*A^2/4
    gm, peak = model.design(F0, BUTTERWORTH, C).gm, 0.05
    k = 0.04 / peak ** 2
    circuit = linear_circuit(lambda v: gm * (v + k * v ** 3))
    time, output = circuit.response(0.2, 400e3, 10e-6, 40001)
    growth = 1 + 0.75 * k * peak ** 2
    assert measure.tone_amplitude(time, output, 400e3, 5e-6, 10e-6) == pytest.approx(0.1 * growth, rel=2e-3)
    assert measure.thd_dbc(time, output, 400e3, 5e-6, 2) == pytest.approx(20 * math.log10(0.01 / growth), abs=0.15)


def test_a_swing_outside_the_curves_raises():
    gm = model.design(F0, BUTTERWORTH, C).gm
    with pytest.raises(model.ModelError):
        linear_circuit(lambda v: gm * v, span=0.03).response(0.2, 400e3, 3e-6, 1001)


def test_a_curve_with_a_nan_or_falling_voltages_raises():
    voltage = np.linspace(-0.2, 0.2, 41)
    current = 1e-4 * voltage
    with pytest.raises(model.ModelError):
        model.fit_curve(voltage, np.where(voltage > 0.1, np.nan, current))
    with pytest.raises(model.ModelError):
        model.fit_curve(voltage[::-1], current)


# RECORDS

def test_parameters_round_trip_through_a_model():
    from bioquad import model_records
    frequency = np.geomspace(1e6, 8e6, 13)
    matrix, adc = synthetic(frequency, KNOWN)
    biquad = model.fit(model.Blocks(frequency, matrix, adc), 1e3)
    rebuilt = model_records.with_parameters(biquad, model_records.parameters(biquad))
    assert rebuilt == biquad
    faster = model_records.with_parameters(biquad, [2 * value if name.endswith(".gm") else value
                                                    for name, value in zip(model_records.PARAMETERS, model_records.parameters(biquad))])
    assert faster.figures().f0_hz > 1.9 * biquad.figures().f0_hz


def test_draws_follow_the_spread_of_the_samples():
    from bioquad import model_records
    base = ideal()
    samples = [[scale * base.input_cell.gm, 0, scale * base.feedback_cell.gm, 0, scale * base.g2_cell.gm, 0, 0, C, 0, C, 0, 0]
               for scale in (0.98, 1.0, 1.02)]
    drawn = model_records.draw_f0(base, samples, draws=400)
    assert np.std(drawn) / np.mean(drawn) == pytest.approx(0.02, rel=0.2)
    assert np.mean(drawn) == pytest.approx(F0, rel=5e-3)


def test_a_run_without_its_record_is_listed_as_failed(tmp_path):
    from bioquad import model_records
    with pytest.raises(FileNotFoundError):
        model_records.runs(tmp_path)
    folder = tmp_path / "spec" / "model_codes" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("model_records: ngspice failed on model_codes.sp: Error\n")
    found = model_records.runs(tmp_path)
    assert found == [("tt", None, "model_records: ngspice failed on model_codes.sp: Error")]
    assert "- tt: failed, model_records: ngspice failed on model_codes.sp: Error" in model_records.failures(found)


def write_thd_record(folder, name, band_mhz):
    from bioquad import model_records
    run = folder / "spec" / "model_thd" / name
    run.mkdir(parents=True)
    (run / "command.log").write_text("model_thd: thd_dbc = -43.1\n")
    record = {"kind": "thd", "corner": name, "band_mhz": band_mhz,
              "rows": [{"peak_pp_mv": float(amplitude * 1e3), "thd_dbc": -60.0} for amplitude in model_records.AMPLITUDES_PP],
              "summary": {"code": 8, "thd_dbc": -43.1, "thd_transistor_dbc": -43.2, "thd_err_db": 0.1}}
    if band_mhz is None:
        del record["band_mhz"]
    (run / model_records.RESULTS).write_text(json.dumps(record))


def test_thd_table_names_the_tone_of_each_range(tmp_path):
    from bioquad import model_records
    write_thd_record(tmp_path, "tt", 4)
    write_thd_record(tmp_path, "tt_band_mhz_1.0", 1)
    lines = model_records.thd_table(model_records.runs(tmp_path))
    assert "| tt | 400 | 8 | -43.1 | -43.2 | +0.1 |" in lines
    assert "| tt_band_mhz_1.0 | 100 | 8 | -43.1 | -43.2 | +0.1 |" in lines


def test_thd_record_without_its_range_raises(tmp_path):
    from bioquad import model_records
    write_thd_record(tmp_path, "tt", None)
    with pytest.raises(ValueError):
        model_records.thd_table(model_records.runs(tmp_path))
