"""Once bench: f3db at the run's supply and temperature, at the code that the production trim picked once at 27 C and 1.80 V,
and its shift from 1.80 V at the same temperature."""

import dataclasses
import math
import os
import re

from . import measure
from .search import CODES, at_vcm, sweep
from .simulate import Corner, SimulationError, command, report
from .supply import TRIM_VDD, solved_supply

TRIM_TEMP = 27.0
TEMPERATURE_TOLERANCE = 0.01     # degrees between the temperature asked for and the one the devices saw

TEMP_LINE = re.compile(r"\.temp\s+\S+", re.I)
VDD_LINE = re.compile(r"\.param\s+vdd\s*=\s*\S+", re.I)
SETS_TEMP = re.compile(r"\.(temp|opt\w*\s.*\btemp\s*=)", re.I)
SETS_VDD = re.compile(r"\.param\s.*\bvdd\s*=", re.I)


def trim_header(text, temperature=TRIM_TEMP, supply=TRIM_VDD):
    """The corner's header with its one temperature line and its one supply line replaced, by default with the trim conditions."""
    lines = text.splitlines()
    for setter, form, line, what in ((SETS_TEMP, TEMP_LINE, f".temp {temperature:g}", "temperature"),
                                     (SETS_VDD, VDD_LINE, f".param vdd={supply:g}", "supply")):
        found = [index for index, entry in enumerate(lines) if setter.match(entry.strip())]
        if len(found) != 1:
            raise SimulationError(f"the header sets the {what} on {len(found)} lines, where one is needed")
        if not form.fullmatch(lines[found[0]].strip()):
            raise SimulationError(f"the header's {what} line {lines[found[0]].strip()!r} is not of the form {line!r}")
        lines[found[0]] = line
    return "\n".join(lines) + "\n"


def run_temperature():
    text = os.environ.get("SIGNOFF_TEMP", "")
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise SimulationError(f"SIGNOFF_TEMP is {text!r}, not a temperature: run this bench through signoff")
    return value


def conditions(name):
    """Control lines that print the supply in the operating point and the temperature of the input resistor."""
    return (f"op\nlet {name}_supply = v(vdd)\nprint {name}_supply\n"
            f"let {name}_temp = @rsp[temp]\nprint {name}_temp\n")


def solved_temperature(log, name, expected):
    found = measure.read_printed(log, f"{name}_temp")[f"{name}_temp"]
    if abs(found - expected) > TEMPERATURE_TOLERANCE:
        raise SimulationError(f"{name}: the deck ran at {found:g} C, not at {expected:g} C")
    return found


def at_conditions(corner, name, codes, temperature, supply, own_header=True):
    """Sweep the codes at one temperature and supply, and check both in the operating point.

    With own_header the deck gets the corner's header with those two lines replaced; without it
    the header is signoff's, so a supply or temperature that did not reach it fails the run.
    """
    if own_header:
        header = corner.folder / f"{name}_header.spice"
        header.write_text(trim_header(corner.header.read_text(), temperature, supply))
        corner = dataclasses.replace(corner, header=header, vdd=supply)
    search = sweep(corner, codes, name=name, setup=conditions(name))
    return search, solved_supply(search.log, name, supply), solved_temperature(search.log, name, temperature)


def main():
    corner = Corner.from_environment()
    temperature = run_temperature()
    corner.folder.mkdir(parents=True, exist_ok=True)

    # TRIM AT 27 C AND 1.80 V
    # The trim deck gets a header of its own, since a later .param vdd does not override the
    # header's. Its sample is the read deck's because ngspice draws the mismatch from the header's
    # .option seed as it reads the netlist, before any analysis, and every deck holds the same circuit.
    trimmed, trim_vdd, trim_temp = at_conditions(at_vcm(corner), "trim", CODES, TRIM_TEMP, TRIM_VDD)
    code = trimmed.procedure
    reference = trimmed.figures[code]

    # THE SAME CODE AT THIS RUN'S SUPPLY AND TEMPERATURE
    held, vdd, temp = at_conditions(corner, "read", [code], temperature, corner.vdd, own_header=False)
    figures = held.figures[code]

    # THE SAME CODE AT 1.80 V AND THIS RUN'S TEMPERATURE
    nominal, _, _ = at_conditions(corner, "nominal", [code], temperature, TRIM_VDD)
    at_nominal = nominal.figures[code]

    report({"code": code, "trim_vdd_v": trim_vdd, "trim_temp_c": trim_temp, "vdd_v": vdd, "temp_c": temp,
            "f3db_trim_mhz": reference.f3db_hz / 1e6, "f3db_mhz": figures.f3db_hz / 1e6,
            "shift_pct": measure.freq_error_pct(figures.f3db_hz, reference.f3db_hz),
            "supply_shift_pct": measure.freq_error_pct(figures.f3db_hz, at_nominal.f3db_hz),
            "dc_gain_db": figures.dc_gain_db, "peak_db": figures.peak_db})


if __name__ == "__main__":
    command("once", main)
