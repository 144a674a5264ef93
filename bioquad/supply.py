"""Supply bench: f3db and f0 at the run's supply, at the code that the production trim picks at the trim supply."""

import dataclasses
import os

from . import measure, search
from .search import AC_INPUT, CODES, POINTS, RESPONSE, SPAN, trim_pins
from .simulate import Corner, SimulationError, command, fixture, report, run, table

TRIM_VDD = 1.80
SUPPLY_TOLERANCE = 1e-3       # volts between the supply asked for and the one in the operating point


def trim_supply():
    text = os.environ.get("SIGNOFF_TRIM_VDD") or str(TRIM_VDD)
    try:
        return float(text)
    except ValueError:
        raise SimulationError(f"SIGNOFF_TRIM_VDD is not a number: {text!r}") from None


def solved_supply(log, name, expected):
    """The supply in the operating point that the deck printed, which must be the one asked for."""
    found = measure.read_printed(log, f"{name}_supply")[f"{name}_supply"]
    if abs(found - expected) > SUPPLY_TOLERANCE:
        raise SimulationError(f"{name}: the deck ran at {found:g} V, not at {expected:g} V")
    return found


def supply_line(supply):
    """The header's own supply for None, else that supply set over it."""
    return "" if supply is None else f"alterparam vdd={supply:g}\nreset\n"


def pins(corner, supply, code):
    """The trim drivers at the code, high at the deck's supply."""
    return trim_pins(corner if supply is None else dataclasses.replace(corner, vdd=supply), code) + "\n"


def sweep(corner, supply, codes, name):
    """Coarse AC sweeps in one session; returns the supply in the operating point and the search over the codes."""
    at = corner if supply is None else dataclasses.replace(corner, vdd=supply)
    swept = search.sweep(at, codes, name, setup=f"{supply_line(supply)}op\nlet {name}_supply = v(vdd)\nprint {name}_supply\n")
    return solved_supply(swept.log, name, at.vdd), swept


def resonance(corner, supply, code, response, name):
    """f0 and Q from a dense sweep around the coarse estimate, as the trim bench takes them."""
    frequency, gain, phase = response
    dc_gain = measure.ac_figures(frequency, gain).dc_gain_db
    centre = measure.resonance(frequency, gain, phase, dc_gain).f0_hz
    control = (f"{supply_line(supply)}{pins(corner, supply, code)}"
               f"ac lin {POINTS} {centre * (1 - SPAN):g} {centre * (1 + SPAN):g}\n{RESPONSE}\nwrdata {name}.txt gain phase\n")
    run(corner, name, fixture(corner, AC_INPUT), control)
    data = table(corner, f"{name}.txt", ["gain", "phase"])
    return measure.resonance(data["frequency"], data["gain"], data["phase"], dc_gain)


def main():
    corner = Corner.from_environment()
    if abs(corner.vicm - corner.vcm) > 1e-6:
        raise SimulationError("the supply bench runs at the nominal input common mode only")
    trim_vdd = trim_supply()

    # TRIM AT THE TRIM SUPPLY
    _, trimmed = sweep(corner, trim_vdd, list(CODES), "trim")
    code = trimmed.procedure
    reference = trimmed.figures[code]
    reference_peak = resonance(corner, trim_vdd, code, trimmed.responses[code], "trim_resonance")

    # THE SAME CODE AT THIS RUN'S SUPPLY
    # The header's supply is left as signoff wrote it, so a supply that did not reach the deck fails the run.
    supply, held = sweep(corner, None, [code], "held")
    figures = held.figures[code]
    peak = resonance(corner, None, code, held.responses[code], "held_resonance")

    report({"code": code, "trim_vdd_v": trim_vdd, "vdd_v": supply,
            "f3db_trim_mhz": reference.f3db_hz / 1e6, "f0_trim_mhz": reference_peak.f0_hz / 1e6,
            "f3db_mhz": figures.f3db_hz / 1e6, "f0_mhz": peak.f0_hz / 1e6, "q": peak.q,
            "dc_gain_db": figures.dc_gain_db,
            "f3db_shift_pct": 100 * (figures.f3db_hz / reference.f3db_hz - 1),
            "f0_shift_pct": 100 * (peak.f0_hz / reference_peak.f0_hz - 1)})


if __name__ == "__main__":
    command("supply", main)
