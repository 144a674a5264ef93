import math
from pathlib import Path

import numpy as np
import pytest

from bioquad.measure import (
    AcFigures,
    MeasureError,
    ac_figures,
    best_code,
    clock_count,
    crossings,
    freq_error_pct,
    gain_at,
    oscillation,
    procedure_code,
    read_printed,
    read_wrdata,
    resonance,
    rejection_db,
    serial_word,
    settle_time,
    thd_dbc,
    tone_amplitude,
)

CASES = Path(__file__).parent / "cases"


# HELPERS

def uneven_time(stop, points, seed=1):
    # Random steps stand in for the simulator's own step control.
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, points - 1)
    return np.concatenate(([0.0], np.cumsum(steps))) * stop / steps.sum()


def lowpass_db(frequency, f0, q, dc_db=0.0):
    x = frequency / f0
    return dc_db - 10.0 * np.log10((1.0 - x**2) ** 2 + (x / q) ** 2)


def lowpass_phase_deg(frequency, f0, q):
    x = frequency / f0
    return -np.degrees(np.arctan2(x / q, 1.0 - x**2))


def f3db_exact(f0, q):
    # |H|^2 = 10^-0.3 solved as a quadratic in x^2.
    a = 1.0 / q**2 - 2.0
    c = 1.0 - 10.0**0.3
    return f0 * math.sqrt((-a + math.sqrt(a * a - 4.0 * c)) / 2.0)


def write(path, text):
    path.write_text(text)
    return path


WRDATA = (
    " time            v(out)          v(in)          \n"
    " 0.00000000e+00  1.00000000e+00  0.00000000e+00 \n"
    " 2.00000000e-10  1.05000000e+00 -1.25663673e-03 \n"
    " 4.00000000e-10  1.10000000e+00  2.51327000e-03 \n"
    " 1.00000000e-09  1.20000000e+00  5.00000000e-03 \n"
)


# READ_WRDATA

def test_read_wrdata_columns(tmp_path):
    data = read_wrdata(write(tmp_path / "tran.txt", WRDATA), ["v(in)"])
    assert set(data) == {"time", "v(in)"}
    np.testing.assert_array_equal(data["time"], [0.0, 2e-10, 4e-10, 1e-9])
    np.testing.assert_array_equal(data["v(in)"], [0.0, -1.25663673e-03, 2.51327e-03, 5e-3])


def test_read_wrdata_ngspice_ac_case():
    data = read_wrdata(CASES / "rc_ac.txt", ["gain_db"])
    figures = ac_figures(data["frequency"], data["gain_db"])
    f3db_rc = math.sqrt(10.0**0.3 - 1.0) / (2.0 * math.pi * 1e3 * 159e-12)
    assert figures.f3db_hz == pytest.approx(f3db_rc, rel=2e-3)
    assert figures.dc_gain_db == pytest.approx(0.0, abs=1e-3)
    assert figures.peak_db == 0.0


def test_read_wrdata_ngspice_tran_case():
    data = read_wrdata(CASES / "rc_tran.txt", ["v(out)", "v(in)"])
    time = data["time"]
    assert np.ptp(np.diff(time)) > 1e-8
    amplitude = tone_amplitude(time, data["v(out)"], 1e6, 4e-6, 8e-6)
    x = 1e6 * 2.0 * math.pi * 1e3 * 159e-12

    # At 50 steps a period, linear interpolation reads a sine about 0.13 % low.
    assert amplitude == pytest.approx(1.0 / math.sqrt(1.0 + x * x), rel=2e-3)
    assert tone_amplitude(time, data["v(in)"], 1e6, 4e-6, 8e-6) == pytest.approx(1.0, rel=2e-3)


@pytest.mark.parametrize("text", [
    "",
    " time v(in)\n 0 1\n 1 2\n 2 3\n",
    " time v(out)\n 0 1\n 1 x2\n 2 3\n",
    " time v(out)\n 0 1\n 1 1,5\n 2 3\n",
    " time v(out)\n 0 1\n 1\n 2 3\n",
    " time v(out)\n 0 1\n 1 2 3\n 2 3\n",
    " time v(out)\n 0 1\n 1 nan\n 2 3\n",
    " time v(out)\n 0 1\n 1 -inf\n 2 3\n",
    " time v(out)\n 0 1\n 1 1e999\n 2 3\n",
    " time v(out)\n 0 1\n 1 2\n",
    " frequency v(out) v(out)\n 1 1 0\n 2 1 0\n 3 1 0\n",
], ids=["empty", "no vector", "bad token", "comma", "short row", "long row",
        "nan", "inf", "overflow", "two rows", "complex"])
def test_read_wrdata_garbled(tmp_path, text):
    with pytest.raises(MeasureError):
        read_wrdata(write(tmp_path / "bad.txt", text), ["v(out)"])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt", ["v(out)"])


# READ_PRINTED

def test_read_printed_last_value():
    text = "Note: no compatibility mode\nhyst_mv = 5.0\n  hyst_mv = 7.204e+00\ndelay_ns = 3.1e+00\n"
    assert read_printed(text, ["hyst_mv", "delay_ns"]) == {"hyst_mv": 7.204, "delay_ns": 3.1}
    assert read_printed(text, "delay_ns") == {"delay_ns": 3.1}


@pytest.mark.parametrize("text", ["", "hyst = 5\n", "hyst_mv = nan\n", "hyst_mv = 5mV\n", "hyst_mv =\n",
                                  "old_hyst_mv = 5\n"])
def test_read_printed_missing_or_garbled(text):
    with pytest.raises(MeasureError):
        read_printed(text, ["hyst_mv"])


# AC_FIGURES

def test_ac_figures_butterworth():
    frequency = np.logspace(3, 9, 1201)
    figures = ac_figures(frequency, lowpass_db(frequency, 4e6, 1.0 / math.sqrt(2.0), -6.0))
    assert isinstance(figures, AcFigures)
    assert figures.dc_gain_db == pytest.approx(-6.0, abs=1e-6)
    assert figures.f3db_hz == pytest.approx(f3db_exact(4e6, 1.0 / math.sqrt(2.0)), rel=1e-4)
    assert figures.f3db_hz < 4e6
    assert figures.peak_db == 0.0


def test_ac_figures_ignores_gain_above_f3db():
    frequency = np.logspace(3, 9, 1201)
    gain = lowpass_db(frequency, 4e6, 1.0 / math.sqrt(2.0))
    gain[frequency > 2e8] = 5.0
    figures = ac_figures(frequency, gain)
    assert figures.peak_db == 0.0
    assert figures.f3db_hz == pytest.approx(f3db_exact(4e6, 1.0 / math.sqrt(2.0)), rel=1e-4)


def test_ac_figures_peaking():
    frequency = np.logspace(3, 9, 1201)
    figures = ac_figures(frequency, lowpass_db(frequency, 4e6, 1.0, 2.0))
    assert figures.f3db_hz == pytest.approx(f3db_exact(4e6, 1.0), rel=1e-4)
    assert figures.f3db_hz > 1.2 * 4e6
    assert figures.peak_db == pytest.approx(-10.0 * math.log10(0.75), abs=1e-3)
    assert figures.dc_gain_db == pytest.approx(2.0, abs=1e-6)


def test_ac_figures_rejects():
    frequency = np.logspace(3, 9, 601)
    gain = lowpass_db(frequency, 4e6, 0.7)
    with pytest.raises(MeasureError):
        ac_figures(frequency[::-1], gain[::-1])
    with pytest.raises(MeasureError):
        ac_figures(np.concatenate(([-1.0], frequency[1:])), gain)
    with pytest.raises(MeasureError):
        ac_figures(frequency[frequency > 1e5], gain[frequency > 1e5])
    with pytest.raises(MeasureError):
        ac_figures(frequency[frequency < 3e6], gain[frequency < 3e6])
    gain[10] = np.nan
    with pytest.raises(MeasureError):
        ac_figures(frequency, gain)


# RESONANCE

@pytest.mark.parametrize("q", [0.5, 1.0 / math.sqrt(2.0), 2.0])
def test_resonance_second_order(q):
    frequency = np.logspace(4, 8, 161)
    result = resonance(frequency, lowpass_db(frequency, 4e6, q, -0.4), lowpass_phase_deg(frequency, 4e6, q), -0.4)
    assert result.f0_hz == pytest.approx(4e6, rel=2e-3)

    # A coarse sweep reads a sharp peak a little low.
    assert result.q == pytest.approx(q, rel=5e-3)


def test_resonance_dense_sweep_near_f0():
    frequency = np.linspace(3.6e6, 4.4e6, 401)
    q = 0.694
    result = resonance(frequency, lowpass_db(frequency, 4.03e6, q), lowpass_phase_deg(frequency, 4.03e6, q), 0.0)
    assert result.f0_hz == pytest.approx(4.03e6, rel=1e-5)
    assert result.q == pytest.approx(q, rel=1e-4)


def test_resonance_phase_a_turn_away():
    frequency = np.logspace(4, 8, 161)
    gain, phase = lowpass_db(frequency, 4e6, 0.7), lowpass_phase_deg(frequency, 4e6, 0.7)
    assert resonance(frequency, gain, phase - 360.0, 0.0).f0_hz == pytest.approx(4e6, rel=2e-3)


def test_resonance_rejects():
    frequency = np.logspace(4, 8, 161)
    gain, phase = lowpass_db(frequency, 4e6, 0.7), lowpass_phase_deg(frequency, 4e6, 0.7)
    with pytest.raises(MeasureError, match="non-inverting"):
        resonance(frequency, gain, phase + 180.0, 0.0)
    with pytest.raises(MeasureError, match="never passes"):
        resonance(frequency, gain, -phase, 0.0)
    with pytest.raises(MeasureError, match="never passes"):
        resonance(frequency[frequency < 3e6], gain[frequency < 3e6], phase[frequency < 3e6], 0.0)
    with pytest.raises(MeasureError, match="above f0"):
        resonance(frequency[frequency > 5e6], gain[frequency > 5e6], phase[frequency > 5e6], 0.0)
    with pytest.raises(MeasureError):
        resonance(frequency, gain, phase[:-1], 0.0)
    with pytest.raises(MeasureError):
        resonance(frequency, gain, phase, float("nan"))
    with pytest.raises(MeasureError):
        resonance(frequency, gain, None, 0.0)
    phase[40] = np.nan
    with pytest.raises(MeasureError):
        resonance(frequency, gain, phase, 0.0)


# GAIN_AT

def test_gain_at_log_interpolation():
    assert gain_at([1e3, 1e5], [0.0, -40.0], 1e4) == pytest.approx(-20.0, abs=1e-12)
    frequency = np.logspace(3, 9, 1201)
    gain = lowpass_db(frequency, 4e6, 1.0 / math.sqrt(2.0))
    assert gain_at(frequency, gain, 8e6) == pytest.approx(-10.0 * math.log10(17.0), abs=1e-3)
    assert gain_at(frequency, gain, 4e5) == pytest.approx(-10.0 * math.log10(1.0001), abs=1e-4)


def test_gain_at_outside_sweep():
    with pytest.raises(MeasureError):
        gain_at([1e3, 1e5, 1e7], [0.0, -1.0, -40.0], 2e7)
    with pytest.raises(MeasureError):
        gain_at([1e3, 1e5, 1e7], [0.0, -1.0, -40.0], 500.0)


# BEST_CODE AND PROCEDURE_CODE

def test_best_code_order_and_tie():
    assert best_code({3: 3.9e6, 0: 3.0e6, 8: 4.3e6}, 4e6) == 3
    assert best_code({0: 3.0e6, 8: 4.3e6, 3: 3.9e6}, 4e6) == 3
    assert best_code({7: 4.1e6, 8: 3.89e6}, 4e6) == 7
    assert best_code({8: 3.89e6, 7: 4.1e6}, 4e6) == 7
    assert best_code({5: 4.5e6, 4: 3.5e6}, 4e6) == 4
    assert best_code({4: 3.5e6, 5: 4.5e6}, 4e6) == 4
    assert best_code({0: 3.0e6, 8: 4.3e6}, target_hz=3.2e6) == 0


def test_best_code_in_the_1mhz_range():
    # The 4 MHz target would pick code 2 here, so a bench that kept it would be caught.
    by_code = {2: 3.9e6, 9: 1.02e6, 10: 0.96e6}
    assert best_code(by_code, 1e6) == 9
    assert best_code({10: 0.96e6, 9: 1.02e6}, 1e6) == 9
    assert best_code(by_code, 4e6) == 2


def test_best_code_rejects():
    with pytest.raises(MeasureError):
        best_code({}, 4e6)
    with pytest.raises(MeasureError):
        best_code({1: 4e6, 2: float("nan")}, 4e6)
    with pytest.raises(MeasureError):
        best_code({1: 4e6, 2: float("inf")}, 4e6)


def test_procedure_code_order_and_tie():
    low = {2: -0.5, 6: -0.5, 9: -0.5}
    high = {2: -4.5, 6: -3.7, 9: -3.0}
    assert procedure_code(low, high) == 6
    assert procedure_code({9: -0.5, 2: -0.5, 6: -0.5}, {9: -3.0, 2: -4.5, 6: -3.7}) == 6
    assert procedure_code({4: 0.0, 1: 0.0}, {4: -2.5, 1: -3.5}) == 1
    assert procedure_code({1: 0.0, 4: 0.0}, {1: -3.5, 4: -2.5}) == 1
    assert procedure_code(low, high, drop_db=4.0) == 2


def test_procedure_code_rejects():
    with pytest.raises(MeasureError):
        procedure_code({1: 0.0, 2: 0.0}, {1: -3.0})
    with pytest.raises(MeasureError):
        procedure_code({}, {})
    with pytest.raises(MeasureError):
        procedure_code({1: 0.0}, {1: float("nan")})


# TONE_AMPLITUDE, THD_DBC AND REJECTION_DB

def test_tone_amplitude_uneven_steps():
    f = 1e6
    time = uneven_time(12e-6, 2400)
    signal = 0.3 + 0.7 * np.sin(2 * np.pi * f * time + 0.4) + 0.05 * np.sin(6 * np.pi * f * time + 1.1)
    assert tone_amplitude(time, signal, f, 2e-6, 12e-6) == pytest.approx(0.7, rel=1e-3)
    assert tone_amplitude(time, signal, 3 * f, 2e-6, 12e-6) == pytest.approx(0.05, rel=1e-2)
    assert tone_amplitude(time, signal, 2 * f, 2e-6, 12e-6) < 1e-3


def test_tone_amplitude_rejects():
    time = uneven_time(10e-6, 2000)
    signal = np.sin(2 * np.pi * 1e6 * time)
    with pytest.raises(MeasureError):
        tone_amplitude(time, signal, 1e6, 1e-6, 3.5e-6)
    with pytest.raises(MeasureError):
        tone_amplitude(time, signal, 1e6, 5e-6, 11e-6)
    with pytest.raises(MeasureError):
        tone_amplitude(time[::-1], signal[::-1], 1e6, 1e-6, 3e-6)
    with pytest.raises(MeasureError):
        tone_amplitude(time, signal[:-1], 1e6, 1e-6, 3e-6)


def test_thd_dbc_known_harmonics():
    f = 1e6
    time = uneven_time(10e-6, 12000, seed=2)
    phase = 2 * np.pi * f * time
    signal = 1.0 + 0.8 * np.sin(phase) + 0.008 * np.sin(2 * phase + 0.3) + 0.0024 * np.cos(3 * phase)
    expected = 10.0 * math.log10((0.008**2 + 0.0024**2) / 0.8**2)
    assert thd_dbc(time, signal, f, 2e-6, 8) == pytest.approx(expected, abs=0.05)
    assert thd_dbc(time, signal, f, 2e-6, 8, harmonics=[3]) == pytest.approx(
        20.0 * math.log10(0.0024 / 0.8), abs=0.05)


def test_thd_dbc_rejects():
    time = uneven_time(10e-6, 4000)
    signal = np.sin(2 * np.pi * 1e6 * time)
    with pytest.raises(MeasureError):
        thd_dbc(time, signal, 1e6, 2e-6, 9)
    with pytest.raises(MeasureError):
        thd_dbc(time, signal, 1e6, 2e-6, 4, harmonics=[])
    with pytest.raises(MeasureError):
        thd_dbc(time, np.zeros_like(time), 1e6, 2e-6, 4)


def test_rejection_db_pass_over_stop():
    time = uneven_time(10e-6, 16000, seed=3)
    signal = np.sin(2 * np.pi * 1e6 * time) + 0.01 * np.sin(2 * np.pi * 8e6 * time + 0.7)
    assert rejection_db(time, signal, 1e6, 8e6, 0.0, 10e-6) == pytest.approx(40.0, abs=0.1)
    assert rejection_db(time, signal, 8e6, 1e6, 0.0, 10e-6) == pytest.approx(-40.0, abs=0.1)
    with pytest.raises(MeasureError):
        rejection_db(time, signal, 1e6, 8e6, 0.0, 11e-6)


# CROSSINGS

def test_crossings_exact_on_ramps():
    time = [0.0, 0.7, 2.0, 2.4, 4.0, 5.0]
    signal = [0.0, 2.0, 0.0, 2.0, 0.0, 1.0]
    np.testing.assert_allclose(crossings(time, signal, 0.5), [0.175, 2.1, 4.5], atol=1e-12)
    np.testing.assert_allclose(crossings(time, signal, 0.5, rising=False), [1.675, 3.6], atol=1e-12)


def test_crossings_of_sine():
    f = 2e6
    time = uneven_time(5e-6, 3000)
    signal = 0.9 + 0.9 * np.sin(2 * np.pi * f * time)
    rising = crossings(time, signal, 1.35)
    falling = crossings(time, signal, 1.35, rising=False)
    np.testing.assert_allclose(rising, (1 / 12 + np.arange(10)) / f, atol=1e-10)
    np.testing.assert_allclose(falling, (5 / 12 + np.arange(10)) / f, atol=1e-10)


def test_crossings_none():
    time = uneven_time(1e-6, 50)
    with pytest.raises(MeasureError):
        crossings(time, np.full_like(time, 0.2), 0.9)
    with pytest.raises(MeasureError):
        crossings(time, np.linspace(0.0, 1.8, time.size), 0.9, rising=False)


# OSCILLATION

def comparator_output(time, t_step, t_run, f, t_end=None):
    # Square-like toggling from t_run, a lone glitch after the step and one before it.
    signal = 0.9 * (1.0 + np.tanh(6.0 * np.sin(2 * np.pi * f * (time - t_run) - np.pi / 2)))
    stop = np.inf if t_end is None else t_end
    signal = np.where((time >= t_run) & (time < stop), signal, 0.0)
    for centre in (t_step - 200e-9, t_step + 60e-9):
        signal = signal + 1.8 * np.exp(-0.5 * ((time - centre) / 5e-9) ** 2)
    return signal


def test_oscillation_start_and_frequency():
    f, t_step, t_run = 20e6, 1e-6, 1.5e-6
    time = uneven_time(3e-6, 60000, seed=4)
    signal = comparator_output(time, t_step, t_run, f)
    result = oscillation(time, signal, 0.9, t_step)
    assert result.start_s == pytest.approx(t_run - t_step + 0.25 / f, abs=0.3e-9)
    assert result.frequency_hz == pytest.approx(f, rel=1e-4)
    assert freq_error_pct(result.frequency_hz, 4e6) == pytest.approx(400.0, abs=0.05)


def test_oscillation_rejects():
    f, t_step, t_run = 20e6, 1e-6, 1.5e-6
    time = uneven_time(3e-6, 60000, seed=4)
    signal = comparator_output(time, t_step, t_run, f)
    with pytest.raises(MeasureError):
        oscillation(time, signal, 0.9, t_step, periods=40)
    with pytest.raises(MeasureError):
        oscillation(time, np.zeros_like(time), 0.9, t_step)
    with pytest.raises(MeasureError):
        oscillation(time, comparator_output(time, t_step, t_run, f, t_end=2.5e-6), 0.9, t_step)
    with pytest.raises(MeasureError):
        oscillation(time, signal, 0.9, 4e-6)


# FREQ_ERROR_PCT

def test_freq_error_pct_sign():
    assert freq_error_pct(4.04e6, 4e6) == pytest.approx(1.0, abs=1e-9)
    assert freq_error_pct(3.96e6, 4e6) == pytest.approx(-1.0, abs=1e-9)
    with pytest.raises(MeasureError):
        freq_error_pct(4e6, 0.0)
    with pytest.raises(MeasureError):
        freq_error_pct(4e6, -4e6)


# CLOCK_COUNT

def test_clock_count_sixteen_whole_periods():
    edges = 100e-9 + 250e-9 * np.arange(40)
    assert clock_count(edges, 0.0, 16, 10e-9) == pytest.approx(400.0)
    # The window opens on the first edge after t_from, not on the edge before it.
    assert clock_count(edges + 1e-9 * np.arange(40) ** 2 / 40, 200e-9, 16, 10e-9) == pytest.approx(
        (250e-9 * 16 + 1e-9 * (17 ** 2 - 1) / 40) / 10e-9)


def test_clock_count_rejects():
    edges = 250e-9 * np.arange(20)
    with pytest.raises(MeasureError):
        clock_count(edges, 1e-6, 16, 10e-9)
    with pytest.raises(MeasureError):
        clock_count(edges[::-1], 0.0, 16, 10e-9)
    with pytest.raises(MeasureError):
        clock_count([0.0, np.nan, 1e-6], -1.0, 1, 10e-9)
    with pytest.raises(MeasureError):
        clock_count(edges, 0.0, 16, 0.0)


# SERIAL_WORD

def serial_line(word, bits, bit_time, high):
    time = np.arange(0.0, bits * bit_time, bit_time / 50)
    index = np.minimum((time / bit_time).astype(int), bits - 1)
    return time, np.where((word >> (bits - 1 - index)) & 1, high, 0.0)


def test_serial_word_msb_first():
    time, signal = serial_line(0xA5C3, 16, 100e-9, 1.8)
    middles = 50e-9 + 100e-9 * np.arange(16)
    assert serial_word(time, signal, 0.9, middles) == 0xA5C3
    assert serial_word(time, signal, 0.9, middles[:4]) == 0xA


def test_serial_word_rejects():
    time, signal = serial_line(0x0190, 16, 100e-9, 1.8)
    middles = 50e-9 + 100e-9 * np.arange(16)
    ramped = np.convolve(signal, np.ones(25) / 25, mode="same")
    with pytest.raises(MeasureError):
        serial_word(time, ramped, 0.9, middles - 50e-9 + 1e-9)
    with pytest.raises(MeasureError):
        serial_word(time, signal, 0.9, middles + 1e-6)
    with pytest.raises(MeasureError):
        serial_word(time, np.where(time > 1e-6, np.nan, signal), 0.9, middles)
    with pytest.raises(MeasureError):
        serial_word(time, signal, 0.9, [])


# SETTLE_TIME

def test_settle_time_exact_on_ramps():
    time = [0.0, 0.7, 2.0, 3.0, 4.0, 5.0]
    signal = np.array([0.0, 1.2, 0.9, 1.05, 0.995, 1.0])
    assert settle_time(time, signal, 1.0, 0.02, 0.0) == pytest.approx(3.0 + 0.03 / 0.055, abs=1e-12)
    assert settle_time(time, signal, 1.0, 0.02, 0.5) == pytest.approx(2.5 + 0.03 / 0.055, abs=1e-12)
    assert settle_time(time, -signal, -1.0, 0.02, 0.0) == pytest.approx(3.0 + 0.03 / 0.055, abs=1e-12)
    assert settle_time(time, signal, 1.0, 0.25, 0.0) == pytest.approx(0.7 * 0.75 / 1.2, abs=1e-12)


def test_settle_time_exponential():
    tau, t_from = 50e-9, 1e-6
    time = uneven_time(3e-6, 20000, seed=5)
    signal = np.where(time < t_from, 0.0, 1.8 * (1.0 - np.exp(-(time - t_from) / tau)))
    assert settle_time(time, signal, 1.8, 0.01, t_from) == pytest.approx(tau * math.log(100.0), rel=1e-3)


def test_settle_time_rejects():
    time = [0.0, 0.7, 2.0, 3.0, 4.0, 5.0]
    signal = [0.0, 1.2, 0.9, 1.05, 0.995, 1.1]
    with pytest.raises(MeasureError):
        settle_time(time, signal, 1.0, 0.02, 0.0)
    with pytest.raises(MeasureError):
        settle_time(time, signal, 0.0, 0.02, 0.0)
    with pytest.raises(MeasureError):
        settle_time(time, signal, 1.0, 0.02, 6.0)
