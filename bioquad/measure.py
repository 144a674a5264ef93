import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


@dataclass(frozen=True)
class AcFigures:
    dc_gain_db: float
    peak_db: float
    f3db_hz: float


@dataclass(frozen=True)
class Resonance:
    f0_hz: float
    q: float


@dataclass(frozen=True)
class Oscillation:
    start_s: float
    frequency_hz: float


# CHECKS

def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite: {value!r}")
    return number


def _positive(name, value):
    number = _number(name, value)
    if number <= 0:
        raise MeasureError(f"{name} must be positive, got {number:g}")
    return number


def _count(name, value, minimum):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise MeasureError(f"{name} must be an integer, got {value!r}")
    if value < minimum:
        raise MeasureError(f"{name} must be at least {minimum}, got {value}")
    return int(value)


def _vector(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} holds values that are not numbers") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds nan or inf")
    return array


def _series(scale_name, scale, signal_name, signal):
    scale = _vector(scale_name, scale)
    signal = _vector(signal_name, signal)
    if scale.size != signal.size:
        raise MeasureError(
            f"{scale_name} has {scale.size} points but {signal_name} has {signal.size}")
    if scale.size < 2:
        raise MeasureError(f"{signal_name} needs at least 2 points")
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{scale_name} is not strictly increasing")
    return scale, signal


def _sweep(frequency, gain_db):
    frequency, gain_db = _series("frequency", frequency, "gain_db", gain_db)
    if frequency[0] <= 0:
        raise MeasureError("frequency must be positive")
    return frequency, gain_db


def _window(time, start, stop):
    start = _number("start", start)
    stop = _number("stop", stop)
    if stop <= start:
        raise MeasureError(f"window [{start:g}, {stop:g}] is empty")

    # Allow rounding at the ends, since a window often ends exactly at the tran stop time.
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(
            f"window [{start:g}, {stop:g}] is outside the data [{time[0]:g}, {time[-1]:g}]")
    return start, stop


def _codes(name, by_code):
    if not isinstance(by_code, dict) or not by_code:
        raise MeasureError(f"{name} must be a non-empty dict of code to value")
    values = {}
    for code, value in by_code.items():
        _count(f"{name} code", code, 0)
        values[int(code)] = _number(f"{name}[{code}]", value)
    return values


def _nearest(distance_by_code):
    return min(sorted(distance_by_code), key=lambda code: distance_by_code[code])


# READING

_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
_NON_FINITE = {"nan", "+nan", "-nan", "inf", "+inf", "-inf", "infinity", "+infinity", "-infinity"}


def read_wrdata(path, vectors):
    """Read a wrdata file written with wr_singlescale and wr_vecnames set."""
    path = Path(path)
    if isinstance(vectors, str):
        vectors = [vectors]
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: file is empty")

    _, names = rows[0]
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        # Complex vectors and files written without wr_singlescale repeat a name.
        raise MeasureError(
            f"{path}: repeated columns {duplicates}; write real vectors with wr_singlescale set")
    missing = [name for name in vectors if name not in names]
    if missing:
        raise MeasureError(f"{path}: header {names} lacks {missing}")

    table = []
    for number, tokens in rows[1:]:
        if len(tokens) != len(names):
            raise MeasureError(
                f"{path}:{number}: {len(tokens)} values where the header has {len(names)}")
        for token in tokens:
            if token.lower() in _NON_FINITE:
                raise MeasureError(f"{path}:{number}: non-finite value {token!r}")
            if not _NUMBER.fullmatch(token):
                raise MeasureError(f"{path}:{number}: {token!r} is not a number")
        table.append([float(token) for token in tokens])

    if len(table) < 3:
        raise MeasureError(f"{path}: {len(table)} data rows, at least 3 are needed")
    data = np.array(table)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value overflows to inf")

    wanted = [names[0]] + [name for name in vectors if name != names[0]]
    return {name: data[:, names.index(name)].copy() for name in wanted}


def read_printed(text, names):
    """Values that an ngspice deck printed as 'name = value', the last of each name."""
    if isinstance(names, str):
        names = [names]
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if not found:
            raise MeasureError(f"{name} is not printed")
        token = found[-1]
        if token.lower() in _NON_FINITE or not _NUMBER.fullmatch(token):
            raise MeasureError(f"{name} is printed as {token!r}, not a finite number")
        values[name] = float(token)
    return values


# FREQUENCY RESPONSE

def ac_figures(frequency, gain_db):
    """DC gain, peaking above DC and -3 dB frequency of a lowpass response."""
    frequency, gain_db = _sweep(frequency, gain_db)
    dc_gain = gain_db[0]
    threshold = dc_gain - 3.0

    below = np.nonzero(gain_db <= threshold)[0]
    if below.size == 0:
        raise MeasureError(
            f"gain never falls 3 dB below {dc_gain:.3f} dB up to {frequency[-1]:g} Hz")
    i = below[0]

    log_low, log_high = np.log10(frequency[i - 1]), np.log10(frequency[i])
    fraction = (threshold - gain_db[i - 1]) / (gain_db[i] - gain_db[i - 1])
    f3db = 10.0 ** (log_low + fraction * (log_high - log_low))

    if frequency[0] * 100.0 > f3db:
        raise MeasureError(
            f"sweep starts at {frequency[0]:g} Hz, less than 100 times below f3db {f3db:g} Hz")

    peak = max(float(np.max(gain_db[frequency < f3db])) - dc_gain, 0.0)
    return AcFigures(float(dc_gain), peak, float(f3db))


def resonance(frequency, gain_db, phase_deg, dc_gain_db):
    """f0 where the phase of a lowpass first passes -90 degrees, and Q as the gain there over dc_gain_db."""
    frequency, gain_db = _sweep(frequency, gain_db)
    _, phase_deg = _series("frequency", frequency, "phase_deg", phase_deg)
    dc_gain_db = _number("dc_gain_db", dc_gain_db)

    # Unwrap, then put the first point within +-180 degrees, since ngspice's phase may start a turn away.
    phase = np.degrees(np.unwrap(np.radians(phase_deg)))
    phase -= 360.0 * np.round(phase[0] / 360.0)
    if phase[0] <= -90.0:
        raise MeasureError(
            f"phase is already {phase[0]:.1f} degrees at {frequency[0]:g} Hz, the sweep starts above f0")
    if phase[0] > 45.0:
        raise MeasureError(f"phase starts at {phase[0]:.1f} degrees, not a non-inverting lowpass")

    past = np.nonzero(phase <= -90.0)[0]
    if past.size == 0:
        raise MeasureError(
            f"phase never passes -90 degrees up to {frequency[-1]:g} Hz (it ends at {phase[-1]:.1f})")
    i = past[0]

    log_low, log_high = np.log10(frequency[i - 1]), np.log10(frequency[i])
    fraction = (-90.0 - phase[i - 1]) / (phase[i] - phase[i - 1])
    log_f0 = log_low + fraction * (log_high - log_low)
    gain = gain_db[i - 1] + fraction * (gain_db[i] - gain_db[i - 1])
    return Resonance(float(10.0 ** log_f0), float(10.0 ** ((gain - dc_gain_db) / 20.0)))


def gain_at(frequency, gain_db, f):
    """Gain at f, interpolated linearly against log frequency."""
    frequency, gain_db = _sweep(frequency, gain_db)
    f = _positive("f", f)
    if f < frequency[0] or f > frequency[-1]:
        raise MeasureError(
            f"{f:g} Hz is outside the sweep [{frequency[0]:g}, {frequency[-1]:g}] Hz")
    return float(np.interp(np.log10(f), np.log10(frequency), gain_db))


# TRIM

def best_code(f3db_by_code, target_hz):
    """Trim code whose f3db is nearest target_hz, the lower code on a tie."""
    target_hz = _positive("target_hz", target_hz)
    f3db = _codes("f3db_by_code", f3db_by_code)
    return _nearest({code: abs(value - target_hz) for code, value in f3db.items()})


def procedure_code(gain_low_by_code, gain_high_by_code, drop_db=3.0):
    """Trim code whose gain at f_c lies nearest drop_db below its gain at f_c/10."""
    drop_db = _number("drop_db", drop_db)
    low = _codes("gain_low_by_code", gain_low_by_code)
    high = _codes("gain_high_by_code", gain_high_by_code)
    if set(low) != set(high):
        raise MeasureError(
            f"codes differ between the two gain sets: {sorted(low)} and {sorted(high)}")
    return _nearest({code: abs(low[code] - high[code] - drop_db) for code in low})


# TONES

def tone_amplitude(time, signal, frequency, start, stop, sample_rate=None):
    """Peak amplitude of the sine at frequency over a window of whole periods."""
    time, signal = _series("time", time, "signal", signal)
    frequency = _positive("frequency", frequency)
    start, stop = _window(time, start, stop)

    cycles = (stop - start) * frequency
    whole = round(cycles)
    if whole < 1 or abs(cycles - whole) > 1e-6:
        raise MeasureError(
            f"window [{start:g}, {stop:g}] holds {cycles:.6f} periods of {frequency:g} Hz, "
            "not a whole number")

    # Resample no coarser than the data itself, so content above the tone does not alias in.
    rate = 64.0 * frequency
    if sample_rate is not None:
        rate = max(rate, _positive("sample_rate", sample_rate))
    inside = np.count_nonzero((time >= start) & (time <= stop))
    points = max(int(math.ceil(rate * (stop - start) - 1e-3)), inside)

    grid = start + (stop - start) * np.arange(points) / points
    samples = np.interp(grid, time, signal)
    phase = 2.0 * np.pi * frequency * (grid - start)
    in_phase = samples @ np.cos(phase)
    quadrature = samples @ np.sin(phase)
    return float(2.0 / points * math.hypot(in_phase, quadrature))


def thd_dbc(time, signal, fundamental, start, periods, harmonics=range(2, 11)):
    """Total harmonic distortion in dBc over whole periods of the fundamental."""
    fundamental = _positive("fundamental", fundamental)
    start = _number("start", start)
    periods = _count("periods", periods, 1)
    harmonics = list(harmonics)
    if not harmonics:
        raise MeasureError("no harmonics asked for")
    for order in harmonics:
        _count("harmonic", order, 2)

    stop = start + periods / fundamental
    rate = 64.0 * fundamental * max(harmonics)
    carrier = tone_amplitude(time, signal, fundamental, start, stop, rate)
    if carrier == 0:
        raise MeasureError(f"no tone at {fundamental:g} Hz")
    power = sum(
        tone_amplitude(time, signal, order * fundamental, start, stop, rate) ** 2
        for order in harmonics)
    if power == 0:
        raise MeasureError("harmonic power is exactly zero")
    return 10.0 * math.log10(power / carrier ** 2)


def rejection_db(time, signal, f_pass, f_stop, start, stop):
    """Passband tone over stopband tone in dB, both over the same window."""
    f_pass = _positive("f_pass", f_pass)
    f_stop = _positive("f_stop", f_stop)
    rate = 64.0 * max(f_pass, f_stop)
    passed = tone_amplitude(time, signal, f_pass, start, stop, rate)
    stopped = tone_amplitude(time, signal, f_stop, start, stop, rate)
    if passed == 0 or stopped == 0:
        raise MeasureError("a tone amplitude is exactly zero")
    return 20.0 * math.log10(passed / stopped)


# EDGES AND TIMING

def _crossing_times(time, signal, level, rising):
    before, after = signal[:-1], signal[1:]
    if rising:
        hits = np.nonzero((before < level) & (after >= level))[0]
    else:
        hits = np.nonzero((before > level) & (after <= level))[0]
    fraction = (level - signal[hits]) / (signal[hits + 1] - signal[hits])
    return time[hits] + fraction * (time[hits + 1] - time[hits])


def crossings(time, signal, level, rising=True):
    """Times where signal crosses level upward (or downward), interpolated."""
    time, signal = _series("time", time, "signal", signal)
    level = _number("level", level)
    times = _crossing_times(time, signal, level, rising)
    if times.size == 0:
        direction = "rising" if rising else "falling"
        raise MeasureError(f"signal has no {direction} crossing of {level:g}")
    return times


def oscillation(time, signal, level, t_step, periods=16, t_count=None):
    """Start delay after t_step and frequency of a sustained toggling output.

    The frequency is taken over the given periods from the first rising edge after t_count,
    or over the last periods of the data where t_count is None.
    """
    time, signal = _series("time", time, "signal", signal)
    level = _number("level", level)
    t_step = _number("t_step", t_step)
    periods = _count("periods", periods, 1)
    if not time[0] <= t_step < time[-1]:
        raise MeasureError(f"t_step {t_step:g} is outside the data")
    if t_count is not None:
        t_count = _number("t_count", t_count)
        if not t_step <= t_count < time[-1]:
            raise MeasureError(f"t_count {t_count:g} is not between t_step and the end of the data")

    edges = _crossing_times(time, signal, level, True)
    edges = edges[edges > t_step]
    if edges.size == 0:
        raise MeasureError(f"no rising edge through {level:g} after {t_step:g} s")
    if edges.size < periods + 1:
        raise MeasureError(
            f"{edges.size} rising edges after {t_step:g} s, {periods + 1} are needed")

    intervals = np.diff(edges)
    limit = 3.0 * float(np.median(intervals))
    if time[-1] - edges[-1] > limit:
        raise MeasureError(f"oscillation stops at {edges[-1]:g} s before the end of the data")
    gaps = np.nonzero(intervals > limit)[0]
    run = edges[gaps[-1] + 1:] if gaps.size else edges
    if run.size < periods + 1:
        raise MeasureError(
            f"steady oscillation from {run[0]:g} s has {run.size} rising edges, "
            f"{periods + 1} are needed")

    if t_count is None:
        frequency = periods / (run[-1] - run[-periods - 1])
    else:
        counted = run[run > t_count]
        if counted.size < periods + 1:
            raise MeasureError(
                f"{counted.size} steady rising edges after {t_count:g} s, {periods + 1} are needed")
        frequency = periods / (counted[periods] - counted[0])
    return Oscillation(float(run[0] - t_step), float(frequency))


def freq_error_pct(f_measured, f_reference):
    f_measured = _positive("f_measured", f_measured)
    f_reference = _positive("f_reference", f_reference)
    return 100.0 * (f_measured / f_reference - 1.0)


# COUNTER

def clock_count(edges, t_from, periods, clock_period):
    """Clock periods spanned by the given number of signal periods, from the first edge after t_from."""
    edges = _vector("edges", edges)
    t_from = _number("t_from", t_from)
    periods = _count("periods", periods, 1)
    clock_period = _positive("clock_period", clock_period)
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edges are not strictly increasing")
    later = edges[edges > t_from]
    if later.size < periods + 1:
        raise MeasureError(f"{later.size} edges after {t_from:g} s, {periods + 1} are needed")
    return float((later[periods] - later[0]) / clock_period)


def serial_word(time, signal, level, sample_times):
    """The word that a serial line shows at sample_times, most significant bit first."""
    time, signal = _series("time", time, "signal", signal)
    level = _positive("level", level)
    samples = _vector("sample_times", sample_times)
    if samples.size == 0:
        raise MeasureError("no sample times")
    if samples[0] < time[0] or samples[-1] > time[-1]:
        raise MeasureError(f"sample times [{samples[0]:g}, {samples[-1]:g}] fall outside the data")

    # A bit read within a quarter of the swing of the threshold is caught on an edge.
    values = np.interp(samples, time, signal)
    unresolved = np.nonzero(np.abs(values - level) < level / 2)[0]
    if unresolved.size:
        raise MeasureError(f"bit {unresolved[0]} reads {values[unresolved[0]]:g}, too near {level:g}")
    word = 0
    for value in values:
        word = 2 * word + int(value > level)
    return word


def settle_time(time, signal, final, band, t_from):
    """Seconds after t_from from which signal stays within band*|final| of final."""
    time, signal = _series("time", time, "signal", signal)
    final = _number("final", final)
    if final == 0:
        raise MeasureError("final is 0, so a relative band is undefined")
    band = _positive("band", band)
    t_from = _number("t_from", t_from)
    if not time[0] <= t_from < time[-1]:
        raise MeasureError(f"t_from {t_from:g} is outside the data")

    later = time > t_from
    times = np.concatenate(([t_from], time[later]))
    values = np.concatenate(([np.interp(t_from, time, signal)], signal[later]))
    width = band * abs(final)

    outside = np.nonzero(np.abs(values - final) > width)[0]
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    if k == values.size - 1:
        raise MeasureError(
            f"signal ends at {values[-1]:g}, outside {final:g} +/- {width:g}")

    edge = final + width if values[k] > final else final - width
    fraction = (edge - values[k]) / (values[k + 1] - values[k])
    return float(times[k] + fraction * (times[k + 1] - times[k]) - t_from)
