"""Trim bench: f3db, peaking, DC gain, f0 and Q at the best of the 16 codes, and the production procedure's code."""

import os

from .search import at_vcm, resonance, sweep, trimmed
from .simulate import Corner, command, report


def main():
    corner = Corner.from_environment()
    search = trimmed(corner)
    best, procedure = search.best, search.procedure

    # The code is trimmed at vcm; an input common mode elsewhere is then applied at that code.
    if abs(corner.vicm - corner.vcm) > 1e-6:
        at, swept, name = corner, sweep(corner, [best], name="offcm"), "offcm_resonance"
    else:
        at, swept, name = at_vcm(corner), search, "resonance"
    figures = swept.figures[best]

    # A mismatch sample (signoff sets SIGNOFF_SEED) skips f0 and Q, which no row reads there. Their
    # dense sweep was a seventh of each of the 180 sample runs in CI.
    resonant = {}
    if not os.environ.get("SIGNOFF_SEED"):
        peak = resonance(at, swept, best, name=name)
        resonant = {"f0_mhz": peak.f0_hz / 1e6, "q": peak.q}

    report({"best_code": best, "f3db_mhz": figures.f3db_hz / 1e6, "peak_db": figures.peak_db,
            "dc_gain_db": figures.dc_gain_db, **resonant,
            "f3db_code0_mhz": search.figures[0].f3db_hz / 1e6, "f3db_code15_mhz": search.figures[15].f3db_hz / 1e6,
            "proc_code": procedure, "proc_f3db_mhz": search.figures[procedure].f3db_hz / 1e6})


if __name__ == "__main__":
    command("trim", main)
