"""Writes doc/supply.md from the runs of `signoff sim benches/supply.toml supply --at vdd=...`."""

import subprocess
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bioquad.band import Band, BandError
from bioquad.measure import MeasureError, read_printed

CORNERS = ["tt", "ss_cold", "ff_hot", "ss_hot", "ff_cold"]
FIGURES = ["code", "trim_vdd_v", "vdd_v", "f0_trim_mhz", "f3db_trim_mhz", "f0_mhz", "f3db_mhz", "q", "f0_shift_pct", "f3db_shift_pct"]
EXTRACTED = "* bq_core, extracted by Magic"


def runs(folder):
    """Figures by range, corner and supply, from run folders named CORNER[_band_mhz_B]_vdd_V."""
    found = defaultdict(lambda: defaultdict(dict))
    for log in sorted((folder / "spec" / "supply").glob("*/command.log")):
        name = log.parent.name.split("_vdd_")[0]
        corner, _, band = name.partition("_band_mhz_")
        try:
            figures = read_printed(log.read_text(), FIGURES)
            band = Band.parse(band or "4")
        except (OSError, MeasureError, BandError) as error:
            sys.exit(f"supply table: {log}: {error}")
        cells = log.parent / "cells.spice"
        if not cells.is_file() or EXTRACTED not in cells.read_text():
            sys.exit(f"supply table: {cells} does not hold the extracted core")
        found[band.mhz][corner][round(figures["vdd_v"], 3)] = figures
    if not found:
        sys.exit(f"supply table: no runs in {folder / 'spec' / 'supply'}")
    return found


def revision():
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    changed = git("status", "--porcelain", "--", "cells", "layout", "benches/fixture.spice", "benches/adc.spice")
    return commit + (", with uncommitted changes to the circuit" if changed else "")


def window(band):
    """The 5% window of f3db around the range's corner, in MHz."""
    return 0.95 * band.mhz, 1.05 * band.mhz


def table(found, band=Band(4)):
    corners = [corner for corner in CORNERS if corner in found] + sorted(set(found) - set(CORNERS))
    supplies = sorted({supply for runs in found.values() for supply in runs})
    columns = " | ".join(f"{supply:.2f} V" for supply in supplies)
    rule = "|---" * len(supplies) + "|"
    shifts = ["| Corner | Code | f0 at the trim supply (MHz) | " + columns + " | Span |", "|---|---|---" + rule + "---|"]
    f3db = ["| Corner | Code | " + columns + " |", "|---|---" + rule]
    spans = []
    for corner in corners:
        runs = found[corner]
        codes = {int(figures["code"]) for figures in runs.values()}
        if len(codes) != 1:
            sys.exit(f"supply table: {corner} trimmed to codes {sorted(codes)} in different runs")
        code = codes.pop()
        reference = next(iter(runs.values()))["f0_trim_mhz"]
        present = [runs[supply]["f0_shift_pct"] for supply in supplies if supply in runs]
        spans.append(max(present) - min(present))
        shifts.append(f"| {corner} | {code} | {reference:.4f} | "
                      + " | ".join(f"{runs[supply]['f0_shift_pct']:+.2f}" if supply in runs else "not run" for supply in supplies)
                      + f" | {spans[-1]:.2f} |")
        f3db.append(f"| {corner} | {code} | "
                    + " | ".join(f"{runs[supply]['f3db_mhz']:.3f}" if supply in runs else "not run" for supply in supplies) + " |")
    low, high = window(band)
    misses = sum(1 for runs in found.values() for figures in runs.values() if not low <= figures["f3db_mhz"] <= high)
    return shifts, f3db, supplies, max(spans), misses


def main(folder, output):
    folder = Path(folder)
    found = runs(folder)
    trim_vdd = {figures["trim_vdd_v"] for corners in found.values() for runs in corners.values() for figures in runs.values()}
    if len(trim_vdd) != 1:
        sys.exit(f"supply table: the runs trim at different supplies {sorted(trim_vdd)}")
    text = [
        "# f0 against supply at a fixed code",
        "",
        f"Written by benches/supply_table.py from the runs in {folder} (`make supply`, which runs "
        f"`signoff sim benches/supply.toml supply` at each corner of both ranges with `--at vdd=...`), on the circuit "
        f"of commit {revision()}. Every run simulates Magic's extraction of the drawn core (C only) with the bias, the "
        "negative-conductance cells and the comparator on the schematic, into the ADC load, with no mismatch.",
        "",
        f"Each run trims at {trim_vdd.pop():.2f} V and the corner's own temperature with the production procedure "
        "(the code whose gain at f_c lies nearest 3 dB below its gain at f_c/10), holds that code, and measures f0 "
        "(phase of -90 degrees) and f3db at the run's own supply. The shift is against f0 at the trim supply. The span "
        "is the largest less the smallest shift over the supplies run. The corner's process, temperature, resistors "
        "and capacitors are those of the locked corners, whatever their own supply.",
    ]
    for mhz in sorted(found, reverse=True):
        band = Band(mhz)
        shifts, f3db, supplies, widest, misses = table(found[mhz], band)
        low, high = window(band)
        text += [
            "",
            f"## {mhz} MHz range",
            "",
            "f0 at each supply against f0 at the trim supply, same code (%):",
            "",
            *shifts,
            "",
            "f3db at each supply, same code (MHz):",
            "",
            *f3db,
            "",
            f"The widest span is {widest:.2f}% of f0 over {supplies[0]:.2f} to {supplies[-1]:.2f} V. "
            f"{misses} of the {sum(len(runs) for runs in found[mhz].values())} runs put f3db outside {low:g} to {high:g} MHz "
            "at the held code.",
        ]
    Path(output).write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/sim/supply", sys.argv[2] if len(sys.argv) > 2 else "doc/supply.md")
