"""Writes doc/crossings.md from the values of `signoff run benches/crossings.toml`."""

import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CONFIG = Path("benches/crossings.toml")
VALUES = Path("build/signoff/crossings/spec/values.csv")



def limit_text(row):
    parts = [f"{word} {row[key]:g}" for key, word in (("min", "at least"), ("max", "at most")) if key in row]
    return ", ".join(parts)


def missed(row, value):
    return "min" in row and value < row["min"] or "max" in row and value > row["max"]


def table(config, values):
    corners = [corner["name"] for corner in config["corner"]]
    found = defaultdict(dict)
    for record in values:
        found[record["row"]].setdefault(record["where"].split()[0], []).append(float(record["value"]))
    lines = ["| Row | Limit | Unit | " + " | ".join(corners) + " |", "|---|---|---|" + "---|" * len(corners)]
    for row in config["spec"]:
        cells = []
        for corner in corners:
            numbers = found[row["name"]].get(corner)
            if not numbers:
                cells.append("not run")
                continue
            text = " / ".join(f"{number:.4g}" for number in numbers)
            cells.append(text + (" **missed**" if any(missed(row, number) for number in numbers) else ""))
        lines.append(f"| {row['name']} | {limit_text(row)} | {row.get('unit', '')} | " + " | ".join(cells) + " |")
    return lines


def read_values(path, name):
    """The rows of a values.csv that signoff wrote; a missing or empty file ends the script."""
    try:
        with path.open() as handle:
            values = list(csv.DictReader(handle))
    except OSError as error:
        sys.exit(f"{name}: {error}")
    if not values:
        sys.exit(f"{name}: {path} holds no values")
    return values


def main(output):
    config = tomllib.loads(CONFIG.read_text())
    values = read_values(VALUES, "crossings")
    header = Path(output).read_text().split("| Row |")[0] if Path(output).exists() else "# Crossings\n\n"
    lines = table(config, values)
    misses = sum(line.count("**missed**") for line in lines)
    unrun = sum(line.count("not run") for line in lines)
    lines += ["", f"{misses} values missed their row, and {unrun} row and corner pairs gave no value."]
    Path(output).write_text(header + "\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "doc/crossings.md")
