"""negr bench: one bq_negr cell against g2, biased from bq_bias at the corner's best code."""

from . import measure
from .search import block_at_best_code
from .simulate import Corner, command, report

FIGURES = ["negr_ratio", "negr_30mv_ratio", "negr_xy_ratio", "g_negr_us", "g_negr_30mv_us", "g2_us", "idc_na",
           "g_off_us"]

# Conductances per half circuit at f_c, each from the current of a node over its own voltage,
# so that the 1 kohm source resistors drop out. negr_xy_ratio is the X cell at 0 mV and the Y cell
# at 30 mV together, over g2.
CONTROL = """save vp#branch vn#branch vp_dc#branch vn_dc#branch vp_off#branch vn_off#branch vb#branch
save p n p_dc n_dc p_off n_off a b
op
let idc_na = -(i(vp) + i(vn)) * 1e9
print idc_na
ac lin 1 {f_c:g} {f_c:g}
let g_negr_us = real((i(vp) - i(vn)) / (v(p) - v(n))) * 1e6
let g_off_us = -real((i(vp_off) - i(vn_off)) / (v(p_off) - v(n_off))) * 1e6
let g2_us = real(i(vb) / (v(a) - v(b))) * 1e6
let g_negr_30mv_us = real((i(vp_dc) - i(vn_dc)) / (v(p_dc) - v(n_dc))) * 1e6
let negr_ratio = g_negr_us / g2_us
let negr_30mv_ratio = g_negr_30mv_us / g2_us
let negr_xy_ratio = negr_ratio + negr_30mv_ratio
print g_negr_us g_negr_30mv_us g2_us negr_ratio negr_30mv_ratio negr_xy_ratio g_off_us
"""


def main():
    corner = Corner.from_environment()
    code, log = block_at_best_code(corner, "negr", CONTROL.format(f_c=corner.band.target_hz))
    report({"code": code, **measure.read_printed(log, FIGURES)})


if __name__ == "__main__":
    command("negr", main)
