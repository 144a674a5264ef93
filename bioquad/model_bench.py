"""Model bench: the whole circuit at its best code with X and Y held, fitted to the nonideal biquad and held against the transistors."""

import math

import numpy as np
from scipy import integrate

from . import measure, model
from .search import AC_INPUT, at_vcm, bisected, resonance
from .simulate import Corner, command, fixture, report, run, table

SOURCE_OHM = 1e3
AC_SWEEP_HZ = (100e3, 20e6)      # 4 MHz range, scaled by the band
FIT_SPAN = (0.25, 2.0)            # fit band, as fractions of the transistors' f0
NOISE_SWEEP = "dec 20 1k 10meg"   # the integration band of noise_uvrms

# HELD NODES
# A 0 V source across xp and xn holds X differentially and leaves its common mode free, so the
# CM loops keep their operating point. Its current is X's short-circuit current, and a CCVS of
# 1 ohm turns it into a voltage that .noise can read. The spare ADC copy is measured on its own.
X_P, X_N = "xdut.xloop.xp", "xdut.xloop.xn"
SOURCES = """.param drive_in=1 drive_x=0 drive_y=0
vsp sp 0 dc {vicm} ac {0.5*drive_in}
vsn sn 0 dc {vicm} ac {-0.5*drive_in}
"""
HELD = f"""vholdx {X_P} {X_N} dc 0 ac {{drive_x}}
vholdy outp outn dc 0 ac {{drive_y}}
hsensex sensex 0 vholdx 1
hsensey sensey 0 vholdy 1
xadcm adcm vcm track vdd vss adc_sample
vadcm adcm vcm dc 0 ac 1
"""
HOLDS = SOURCES + HELD

DRIVES = {"input": (1, 0, 0), "x": (0, 1, 0), "y": (0, 0, 1)}
NODES = ("in", "x", "y")

# Half-circuit voltages and the currents that the bench injects into each p side
VECTORS = {
    "v_in": "(v(inp)-v(inn))/2",
    "v_x": f"(v({X_P})-v({X_N}))/2",
    "v_y": "(v(outp)-v(outn))/2",
    "i_in": f"(v(sp)-v(inp)-v(sn)+v(inn))/{2 * SOURCE_OHM:g}",
    "i_x": "-i(vholdx)",
    "i_y": "-i(vholdy)",
    "i_adc": "-i(vadcm)",
}
SAVED = f"save v(inp) v(inn) v(sp) v(sn) v({X_P}) v({X_N}) v(outp) v(outn) vholdx#branch vholdy#branch vadcm#branch"
NOISE_OUTPUTS = {"x": "v(sensex)", "y": "v(sensey)", "difference": "v(sensex,sensey)"}


def columns():
    return [f"{name}_{part}" for name in VECTORS for part in ("re", "im")]


def block_control(band, tag="", noise=True, pins=""):
    """The block runs at the deck's code, or at the one that the control lines in pins set.

    DC short-circuit currents, one AC run for each driven node, then .noise. A reset parses the
    netlist again and drops altered values, so pins follow every reset.
    """
    low, high = (band.hz(frequency) for frequency in AC_SWEEP_HZ)
    lines = [SAVED, *pins.splitlines(), "op", f"let offset_x{tag} = i(vholdx)", f"let offset_y{tag} = i(vholdy)",
             f"print offset_x{tag} offset_y{tag}"]
    for name, (drive_in, drive_x, drive_y) in DRIVES.items():
        lines += [f"alterparam drive_in={drive_in}", f"alterparam drive_x={drive_x}", f"alterparam drive_y={drive_y}",
                  "reset", *pins.splitlines(), f"ac dec 20 {low:g} {high:g}"]
        for vector, expression in VECTORS.items():
            lines += [f"let {vector}_re = real({expression})", f"let {vector}_im = imag({expression})"]
        lines.append(f"wrdata model{tag}_{name}.txt {' '.join(columns())}")
    lines += ["alterparam drive_in=1", "alterparam drive_x=0", "alterparam drive_y=0", "reset", *pins.splitlines()]
    if noise:
        # A noise run leaves its total as the current plot, with the spectrum one plot before it.
        for name, output in NOISE_OUTPUTS.items():
            lines += [f"noise {output} vsp {NOISE_SWEEP}", "setplot previous", f"wrdata model_noise_{name}.txt onoise_spectrum"]
    return "\n".join(lines)


def read_blocks(corner, log, tag=""):
    """The held-node y-parameters, the ADC's admittance and the DC short-circuit currents from the block run."""
    runs = {name: table(corner, f"model{tag}_{name}.txt", columns()) for name in DRIVES}
    frequency = runs["input"]["frequency"]
    for name, data in runs.items():
        if data["frequency"].shape != frequency.shape or not np.allclose(data["frequency"], frequency, rtol=1e-9):
            raise ValueError(f"model{tag}_{name}.txt is not on the sweep of model{tag}_input.txt")

    def vector(data, name):
        return data[f"{name}_re"] + 1j * data[f"{name}_im"]

    # Y = I * inverse(V), one column of V and I for each driven node
    voltages = np.stack([np.stack([vector(runs[drive], f"v_{node}") for node in NODES], axis=-1) for drive in DRIVES], axis=-1)
    currents = np.stack([np.stack([vector(runs[drive], f"i_{node}") for node in NODES], axis=-1) for drive in DRIVES], axis=-1)
    matrix = currents @ np.linalg.inv(voltages)
    offsets = measure.read_printed(log, [f"offset_x{tag}", f"offset_y{tag}"])
    return model.Blocks(frequency, matrix, vector(runs["input"], "i_adc"), offsets[f"offset_x{tag}"], offsets[f"offset_y{tag}"])


def read_noise(corner):
    """Power densities of the short-circuit currents at X and Y and the real part of their cross density."""
    spectra = {name: table(corner, f"model_noise_{name}.txt", ["onoise_spectrum"]) for name in NOISE_OUTPUTS}
    frequency = spectra["x"]["frequency"]
    for name, data in spectra.items():
        if data["frequency"].shape != frequency.shape or not np.allclose(data["frequency"], frequency, rtol=1e-9):
            raise ValueError(f"model_noise_{name}.txt is not on the sweep of model_noise_x.txt")
    x, y, difference = (spectra[name]["onoise_spectrum"] ** 2 for name in NOISE_OUTPUTS)
    return frequency, x, y, (x + y - difference) / 2


def transistor_noise(corner, code):
    """The transistors' own .noise at the output, integrated over the same band, for comparison."""
    body = fixture(corner, AC_INPUT) + f".param code={code}\n"
    run(corner, "model_noise", body, f"noise v(outp,outn) vsp {NOISE_SWEEP}\nsetplot previous\nwrdata model_noise_out.txt onoise_spectrum")
    data = table(corner, "model_noise_out.txt", ["onoise_spectrum"])
    return math.sqrt(integrate.trapezoid(data["onoise_spectrum"] ** 2, data["frequency"]))


def in_band(blocks, f0_hz):
    keep = (blocks.frequency >= FIT_SPAN[0] * f0_hz) & (blocks.frequency <= FIT_SPAN[1] * f0_hz)
    if np.count_nonzero(keep) < 4:
        raise ValueError(f"fewer than 4 sweep points between {FIT_SPAN[0]:g} and {FIT_SPAN[1]:g} of f0")
    return model.Blocks(blocks.frequency[keep], blocks.matrix[keep], blocks.adc[keep], blocks.offset_x, blocks.offset_y)


def fit_error_pct(biquad, blocks):
    """Worst error of the fitted cells' y-parameters against the measured ones, over the fit band, as a share of g2."""
    predicted = model.predicted_matrix(biquad, blocks.frequency)
    entries = [(1, 0), (1, 1), (1, 2), (2, 1), (2, 2)]
    return 100 * max(float(np.max(np.abs(predicted[:, i, j] - blocks.matrix[:, i, j]))) for i, j in entries) / biquad.g2_cell.gm


def fit_at(blocks, f0_hz):
    return model.fit(in_band(blocks, f0_hz), SOURCE_OHM)


def percent(value, reference):
    return 100 * (value / reference - 1)


def main():
    corner = at_vcm(Corner.from_environment())
    code, search = bisected(corner)
    transistors, peak = search.figures[code], resonance(corner, search, code)

    # BLOCK RUNS AT THE BEST CODE
    log = run(corner, "model_blocks", fixture(corner, HOLDS) + f".param code={code}\n", block_control(corner.band))
    blocks = read_blocks(corner, log)
    fitted = in_band(blocks, peak.f0_hz)
    biquad = fit_at(blocks, peak.f0_hz)
    figures = biquad.figures()

    # NOISE, AN ESTIMATE FROM .NOISE
    noise = biquad.output_noise(*read_noise(corner))
    noise_transistors = transistor_noise(corner, code)
    print("note: noise_uvrms is an estimate from .noise, the held nodes' short-circuit noise integrated by the model from 1 kHz to 10 MHz")

    report({
        "code": code,
        "f0_err_pct": percent(figures.f0_hz, peak.f0_hz),
        "f3db_err_pct": percent(figures.f3db_hz, transistors.f3db_hz),
        "noise_uvrms": noise * 1e6,
        "noise_transistor_uvrms": noise_transistors * 1e6,
        "f0_mhz": figures.f0_hz / 1e6,
        "f0_transistor_mhz": peak.f0_hz / 1e6,
        "f3db_mhz": figures.f3db_hz / 1e6,
        "f3db_transistor_mhz": transistors.f3db_hz / 1e6,
        "q": figures.q,
        "q_transistor": peak.q,
        "dc_gain_db": figures.dc_gain_db,
        "dc_gain_transistor_db": transistors.dc_gain_db,
        "peak_db": figures.peak_db,
        "gm_in_us": biquad.input_cell.gm * 1e6,
        "gm_us": biquad.feedback_cell.gm * 1e6,
        "g2_us": biquad.g2_cell.gm * 1e6,
        "tau_ns": biquad.feedback_cell.tau * 1e9,
        "tau_in_ns": biquad.input_cell.tau * 1e9,
        "tau_g2_ns": biquad.g2_cell.tau * 1e9,
        "gx_us": biquad.x.conductance * 1e6,
        "gy_us": biquad.y.conductance * 1e6,
        "cx_pf": biquad.x.capacitance * 1e12,
        "cy_pf": biquad.y.capacitance * 1e12,
        "ci_ff": biquad.input.capacitance * 1e15,
        "adc_pf": biquad.adc.capacitance * 1e12,
        "adc_ac_ohm": biquad.adc.resistance,
        "adc_g_ns": biquad.adc.conductance * 1e9,
        "vos_uv": biquad.output_offset() * 1e6,
        "fit_err_pct": fit_error_pct(biquad, fitted),
    })


if __name__ == "__main__":
    command("model", main)
