"""Trim bench: f3db, peaking and DC gain at the best of the 16 codes, and the production procedure's code."""

import dataclasses
import sys

from .search import best_code, sweep
from .simulate import Corner, SimulationError


def main():
    corner = Corner.from_environment()
    nominal = dataclasses.replace(corner, vicm=corner.vcm)
    search = sweep(nominal)
    best, procedure = search.best, search.procedure
    figures = search.figures[best]

    # The code is trimmed at vcm; an input common mode elsewhere is then applied at that code.
    if abs(corner.vicm - corner.vcm) > 1e-6:
        figures = sweep(corner, [best], name="offcm").figures[best]

    print(f"best_code = {best}")
    print(f"f3db_mhz = {figures.f3db_hz / 1e6:.5f}")
    print(f"peak_db = {figures.peak_db:.5f}")
    print(f"dc_gain_db = {figures.dc_gain_db:.5f}")
    print(f"f3db_code0_mhz = {search.figures[0].f3db_hz / 1e6:.5f}")
    print(f"f3db_code15_mhz = {search.figures[15].f3db_hz / 1e6:.5f}")
    print(f"proc_code = {procedure}")
    print(f"proc_f3db_mhz = {search.figures[procedure].f3db_hz / 1e6:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        sys.exit(f"trim: {error}")
