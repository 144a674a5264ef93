"""Headroom bench: the least tail Vds - Vdsat while test mode oscillates, on the schematic core."""

import numpy as np

from .search import best_code
from .simulate import Corner, SimulationError, command, defined, report
from .testmode import oscillate

DEVICE = "msky130_fd_pr__nfet_01v8"

# TAILS WATCHED
TAILS = {
    "in_a": "xloop.xcore.xin.xat1", "in_b": "xloop.xcore.xin.xbt1",
    "fb_a": "xloop.xcore.xfb.xat1", "fb_b": "xloop.xcore.xfb.xbt1",
    "g2p_a": "xloop.xcore.xg2p.xat1", "g2p_b": "xloop.xcore.xg2p.xbt1",
    "g2n_a": "xloop.xcore.xg2n.xat1", "g2n_b": "xloop.xcore.xg2n.xbt1",
    "boost_fb": "xloop.xcore.xfb.xct1", "boost_fb_d": "xloop.xcore.xfb.xdt1",
    "cmx": "xloop.xcore.xcmx.xt1", "cmy": "xloop.xcore.xcmy.xt1",
    "negx": "xloop.xnegx.xtail_a", "negy": "xloop.xnegy.xtail_a", "comp": "xloop.xcomp.xtail_a",
}


def main():
    corner = Corner.from_environment()

    # An extracted core is flat and renumbered, so these device names exist only in the schematic.
    if "bq_core" in defined(corner.netlist.read_text()):
        raise SimulationError("the netlist supplies an extracted bq_core; this bench probes the schematic's devices")

    code = best_code(corner)
    saves, probes = [], {}
    for name, path in TAILS.items():
        device = f"@m.xdut.{path}.{DEVICE}"
        saves += [f"{device}[vds]", f"{device}[vdsat]"]
        probes[f"margin_{name}"] = f"{device}[vds] - {device}[vdsat]"
    result = oscillate(corner, code, "headroom", saves, probes)

    # The oscillation's troughs are judged over the counted window. The turn-on, where vbt settles
    # well before vpt and the test tails briefly pull X down, is printed apart.
    parts = {"tail_margin_mv": result.window, "turnon_margin_mv": result.turnon}
    figures, least = {"code": code}, {}
    for figure, samples in parts.items():
        margins = {name: float(np.min(result.data[f"margin_{name}"][samples])) for name in TAILS}
        least[figure] = min(margins, key=margins.get)
        figures[figure] = margins[least[figure]] * 1e3
    report(figures)
    print(f"* least tail headroom in {least['tail_margin_mv']}, at turn-on in {least['turnon_margin_mv']}")


if __name__ == "__main__":
    command("headroom", main)
