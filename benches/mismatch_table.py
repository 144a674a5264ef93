"""Writes doc/records/mismatch.md from the values of `signoff run benches/mismatch.toml`."""

import sys
import tomllib
from pathlib import Path

from crossings_table import read_values

CONFIG = Path("benches/mismatch.toml")
VALUES = Path("build/signoff/mismatch/spec/values.csv")


def summary(config, values, run):
    lines = ["# Mismatch sweeps of our own rows", "",
             f"Written by benches/mismatch_table.py from `make mismatch` ({run}). Each row runs 30 fixed-seed samples at "
             "its corner in the 4 MHz range on Magic's extraction of the drawn core (C only), with the bias, the "
             "negative-conductance cells and the comparator on the schematic. A sample whose run failed, for example "
             "one whose test-mode oscillation decays, has no value and counts as missed.", "",
             "| Row | Corner | Limit | Unit | Samples with a value | Least | Greatest | Missed |", "|---|---|---|---|---|---|---|---|"]
    misses = 0
    for row in config["spec"]:
        numbers = [float(record["value"]) for record in values if record["row"] == row["name"]]
        missed = [number for number in numbers
                  if "min" in row and number < row["min"] or "max" in row and number > row["max"]]
        misses += len(missed) + row["samples"] - len(numbers)
        limit = ", ".join(f"{word} {row[key]:g}" for key, word in (("min", "at least"), ("max", "at most")) if key in row)
        least, greatest = (f"{min(numbers):.4g}", f"{max(numbers):.4g}") if numbers else ("none", "none")
        lines.append(f"| {row['name']} | {', '.join(row['corners'])} | {limit} | {row.get('unit', '')} | {len(numbers)} of {row['samples']} | "
                     f"{least} | {greatest} | {len(missed)} |")
    lines += ["", f"{misses} samples missed their row or gave no value."]
    return lines


def main(output, run):
    config = tomllib.loads(CONFIG.read_text())
    values = read_values(VALUES, "mismatch")
    Path(output).write_text("\n".join(summary(config, values, run)) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: mismatch_table.py OUTPUT RUN")
    main(sys.argv[1], sys.argv[2])
