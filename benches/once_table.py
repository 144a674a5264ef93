"""Writes doc/records/once.md from the values of `signoff run benches/once.toml`."""

import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

from crossings_table import read_values

CONFIG = Path("benches/once.toml")
FOLDER = Path("build/signoff/once")
EXTRACTED = "* bq_core, extracted by Magic"


def parse_where(where):
    """(range in MHz, corner, vdd, temp, sample) of a point that signoff names as 'ss_cold band_mhz=1 temp=-40 vdd=1.62 sample 3'."""
    found = re.fullmatch(r"(\S+)((?: \w+=\S+)*) sample (\d+)", where)
    if not found:
        sys.exit(f"once table: {where!r} is not a sample's point")
    settings = dict(part.split("=") for part in found[2].split())
    try:
        return (int(float(settings.get("band_mhz", 4))), found[1], float(settings["vdd"]), float(settings["temp"]),
                int(found[3]))
    except (KeyError, ValueError):
        sys.exit(f"once table: {where!r} lacks a range, supply or temperature")


def where_of(row, corner, vdd, temp, sample):
    """The point's name as signoff writes it, with the row's conditions in sorted order."""
    changes = {name: value for name, value in row["at"].items() if not isinstance(value, list)} | {"vdd": vdd, "temp": temp}
    return " ".join([corner, *(f"{name}={changes[name]}" for name in sorted(changes)), f"sample {sample}"])


def run_folder(folder, where):
    return folder / "spec" / "once" / re.sub(r"[^\w.+-]", "_", where)


def reason(folder):
    """Why a run left no value, from its own log."""
    log = folder / "command.log"
    if not log.is_file():
        return "not run"
    text = log.read_text()
    if re.search(r"(?m)^f3db_mhz = ", text):
        return "the run printed its figures, and signoff kept no value of the row because another of its runs failed"
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "the run printed nothing"


def spans(samples):
    """Sample numbers as runs of consecutive numbers: [1, 2, 3, 7] reads '1 to 3, 7'."""
    groups, start = [], None
    for index, sample in enumerate(samples):
        if start is None:
            start = sample
        if index + 1 == len(samples) or samples[index + 1] != sample + 1:
            groups.append(f"{start}" if start == sample else f"{start} to {sample}")
            start = None
    return ", ".join(groups)


def record(config, values, folder, run):
    corners = [corner["name"] for corner in config["corner"]]
    rows = [row for row in config["spec"] if not row.get("stretch")]
    code_rows = {row["at"].get("band_mhz", 4): row["name"] for row in config["spec"] if row.get("stretch")}
    by_row = defaultdict(dict)
    for value in values:
        by_row[value["row"]][parse_where(value["where"])] = float(value["value"])
        extracted = run_folder(folder, value["where"]) / "cells.spice"
        if not extracted.is_file() or EXTRACTED not in extracted.read_text():
            sys.exit(f"once table: {extracted} does not hold the extracted core")

    lines = ["# Single trim at test over mismatch", "",
             f"Written by benches/once_table.py from `make once-record` ({run}). Each fixed-seed sample at "
             f"{' and '.join(corners)} picks its code by the production procedure at 27 C and 1.80 V, the code whose "
             "gain at f_c lies nearest 3 dB below its gain at f_c/10, and is then read at that code at the four ends "
             "of 1.62 to 1.98 V and -40 to 85 C with the same mismatch draw. Every run simulates Magic's extraction "
             "of the drawn core (C only), with the bias, the negative-conductance cells and the comparator on the "
             "schematic."]
    faults, missed, empty = [], 0, 0
    for row in rows:
        band = row["at"].get("band_mhz", 4)
        found, codes = by_row[row["name"]], by_row[code_rows.get(band)]
        lines += ["", f"## {band} MHz range", "",
                  f"Row {row['name']} holds f3db between {row['min']:g} and {row['max']:g} {row['unit']}.", "",
                  "| Corner | Supply (V) | Temperature (C) | Samples with a value | Least f3db (MHz) | Greatest f3db (MHz) |",
                  "|---|---|---|---|---|---|"]
        for corner in corners:
            for vdd in row["at"]["vdd"]:
                for temp in row["at"]["temp"]:
                    numbers, absent = [], defaultdict(list)
                    for sample in range(1, row["samples"] + 1):
                        value = found.get((band, corner, float(vdd), float(temp), sample))
                        if value is None:
                            absent[reason(run_folder(folder, where_of(row, corner, vdd, temp, sample)))].append(sample)
                            continue
                        numbers.append(value)
                        if not row["min"] <= value <= row["max"]:
                            side = f"below {row['min']:g}" if value < row["min"] else f"above {row['max']:g}"
                            faults.append(f"{corner} at {vdd:g} V and {temp:g} C, sample {sample}: "
                                          f"{value:.4f} {row['unit']}, {side}.")
                            missed += 1
                    for text, samples in absent.items():
                        label = "sample" if len(samples) == 1 else "samples"
                        faults.append(f"{corner} at {vdd:g} V and {temp:g} C, {label} {spans(samples)}: no value ({text}).")
                        empty += len(samples)
                    least, greatest = (f"{min(numbers):.4f}", f"{max(numbers):.4f}") if numbers else ("none", "none")
                    lines.append(f"| {corner} | {vdd:g} | {temp:g} | {len(numbers)} of {row['samples']} | {least} | {greatest} |")

        lines += ["", "| Corner | Codes picked (samples) |", "|---|---|"]
        for corner in corners:
            picked = defaultdict(set)
            for (_, where_corner, _, _, sample), code in codes.items():
                if where_corner == corner:
                    picked[sample].add(int(code))
            for sample, seen in sorted(picked.items()):
                if len(seen) > 1:
                    faults.append(f"{corner}, sample {sample} picked codes {sorted(seen)} at different ends of one trim.")
            counts = defaultdict(int)
            for seen in picked.values():
                for code in seen:
                    counts[code] += 1
            lines.append(f"| {corner} | " + (", ".join(f"{code} ({counts[code]})" for code in sorted(counts)) or "none") + " |")
        lines += ["", "### Failures and missing values", ""]
        lines += [f"- {fault}" for fault in faults] or ["None."]
        faults = []

    lines += ["", f"In all, {missed} of the values missed their limit and {empty} of the sample runs gave no value."]
    return lines


def main(output, run, folder=FOLDER):
    config = tomllib.loads(CONFIG.read_text())
    folder = Path(folder)
    values = read_values(folder / "spec" / "values.csv", "once")
    Path(output).write_text("\n".join(record(config, values, folder, run)) + "\n")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: once_table.py OUTPUT RUN [FOLDER]")
    main(*sys.argv[1:])
