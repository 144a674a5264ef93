"""Test-mode bench: f0 at the best code, then test asserted with a 20 mV differential input step."""

import dataclasses

import numpy as np

from . import measure
from .search import at_vcm, resonance, trimmed
from .simulate import Corner, SimulationError, command, fixture, report, run, table

STEP_S, RUN_S = 1e-6, 25e-6
STEP = 0.02
PERIODS = 16
DECAY = 0.9           # least ratio of the last periods' X swing to that of earlier periods

NODES = ["v(tmout)", "v(outp)", "v(outn)", "v(xdut.xloop.xp)", "v(xdut.xloop.xn)"]
VECTORS = {"comp": "v(tmout)", "xcm": "(v(xdut.xloop.xp)+v(xdut.xloop.xn))/2", "ycm": "(v(outp)+v(outn))/2",
           "xdiff": "v(xdut.xloop.xp)-v(xdut.xloop.xn)", "ydiff": "v(outp)-v(outn)"}


@dataclasses.dataclass
class Run:
    data: dict
    oscillation: measure.Oscillation
    before: np.ndarray    # samples in the last half microsecond before the step
    after: np.ndarray     # samples after the step
    window: np.ndarray    # samples in the last PERIODS periods


def step_sources():
    ramp = f"pwl(0 0 {STEP_S:g} 0 {STEP_S + 1e-9:g} {{sign}})"
    return "\n".join(f"vs{side} sp{side}0 0 {ramp.format(sign=sign * STEP / 2)}\nvs{side}dc {node} sp{side}0 dc {{vicm}}"
                     for side, node, sign in (("p", "sp", 1), ("n", "sn", -1)))


def oscillate(corner, code, name="testmode", saves=(), probes=None):
    """Test mode at one code. probes maps extra vector names to expressions over the extra saved vectors."""
    vectors = {**VECTORS, **(probes or {})}
    test = f"pwl(0 0 {STEP_S:g} 0 {STEP_S + 1e-9:g} {{vdd}})"
    body = fixture(corner, step_sources(), test=test) + f".param code={code}\n"
    control = "\n".join([f"save {' '.join([*NODES, *saves])}", f"tran 1n {RUN_S * 1e6:g}u 0 2n",
                         *(f"let {vector} = {expression}" for vector, expression in vectors.items()),
                         f"wrdata {name}.txt {' '.join(vectors)}"])
    run(corner, name, body, control)
    data = table(corner, f"{name}.txt", list(vectors))
    time = data["time"]

    oscillation = measure.oscillation(time, data["comp"], corner.vdd / 2, STEP_S, PERIODS)
    period = 1 / oscillation.frequency_hz
    window = time >= time[-1] - PERIODS * period
    earlier = (time >= time[-1] - 3 * PERIODS * period) & (time < time[-1] - 2 * PERIODS * period)
    before = (time > STEP_S - 0.5e-6) & (time < STEP_S)
    if not before.any() or not window.any() or not earlier.any():
        raise SimulationError("the run holds no samples before the step or in the last periods")

    # A loop that is barely damped still toggles tmout for a while as its swing dies away.
    last, first = np.ptp(data["xdiff"][window]), np.ptp(data["xdiff"][earlier])
    if last < DECAY * first:
        raise SimulationError(f"the oscillation decays: X swings {last * 1e3:.1f} mV pp at the end, "
                              f"{first * 1e3:.1f} mV pp {2 * PERIODS} periods before")
    return Run(data, oscillation, before, time > STEP_S, window)


def main():
    corner = Corner.from_environment()
    search = trimmed(corner)
    code = search.best
    f0 = resonance(at_vcm(corner), search, code).f0_hz
    result = oscillate(corner, code)
    data, window, before = result.data, result.window, result.before
    frequency = result.oscillation.frequency_hz

    report({"code": code, "f0_mhz": f0 / 1e6, "f3db_mhz": search.figures[code].f3db_hz / 1e6,
            "fosc_mhz": frequency / 1e6, "start_us": result.oscillation.start_s * 1e6,
            "freq_err_pct": measure.freq_error_pct(frequency, f0),
            "x_peak_mv": np.max(np.abs(data["xdiff"][window])) / 2 * 1e3,
            "y_peak_mv": np.max(np.abs(data["ydiff"][window])) / 2 * 1e3,
            "x_cm_shift_mv": (np.mean(data["xcm"][window]) - np.mean(data["xcm"][before])) * 1e3,
            "y_cm_shift_mv": (np.mean(data["ycm"][window]) - np.mean(data["ycm"][before])) * 1e3})


if __name__ == "__main__":
    command("testmode", main)
