import re
import sys
from collections import defaultdict

NODES = ("xp", "xn", "outp", "outn")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


def farads(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnua]?)", text.lower())
    if not match:
        raise ValueError(f"unreadable capacitance {text!r}")
    return float(match[1]) * SCALE[match[2]]


def wiring(lines):
    """Wiring capacitance in fF from the C cards of an extracted netlist: each node's total, and each pair's."""
    total, between = defaultdict(float), defaultdict(float)
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].lower().startswith("c"):
            continue
        if len(fields) < 4:
            raise ValueError(f"short capacitor card: {line.strip()}")
        a, b, value = fields[1], fields[2], farads(fields[3]) * 1e15
        for one, other in ((a, b), (b, a)):
            total[one] += value
            between[(one, other)] += value
    missing = [node for node in NODES if node not in total]
    if missing:
        raise ValueError(f"no wiring capacitance on {', '.join(missing)}")
    return total, between


def figures(total, between):
    x, y = (total["xp"] + total["xn"]) / 2, (total["outp"] + total["outn"]) / 2
    return {**{f"{node}_wiring_ff": total[node] for node in NODES},
            "x_minus_y_ff": x - y,
            "xp_minus_xn_ff": total["xp"] - total["xn"],
            "outp_minus_outn_ff": total["outp"] - total["outn"],
            "xp_to_xn_ff": between[("xp", "xn")],
            "outp_to_outn_ff": between[("outp", "outn")]}


if __name__ == "__main__":
    path = sys.argv[1] if len(sys.argv) > 1 else "build/extracted/bq_core.spice"
    try:
        with open(path) as netlist:
            results = figures(*wiring(netlist))
    except (OSError, ValueError) as error:
        sys.exit(f"wiring: {error}")
    for name, value in results.items():
        print(f"{name} = {value:.2f}")
