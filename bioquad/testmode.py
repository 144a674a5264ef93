"""Test-mode bench: f3db at the best code, then test asserted with a 20 mV differential input step."""

import numpy as np

from . import measure
from .search import trimmed
from .simulate import Corner, SimulationError, command, fixture, report, run, table

STEP_S, RUN_S = 1e-6, 25e-6
STEP = 0.02
DEVICE = "msky130_fd_pr__nfet_01v8"

# TAILS WATCHED FOR HEADROOM
TAILS = {
    "in_a": "xloop.xcore.xin.xat1", "in_b": "xloop.xcore.xin.xbt1",
    "fb_a": "xloop.xcore.xfb.xat1", "fb_b": "xloop.xcore.xfb.xbt1",
    "g2p_a": "xloop.xcore.xg2p.xat1", "g2p_b": "xloop.xcore.xg2p.xbt1",
    "g2n_a": "xloop.xcore.xg2n.xat1", "g2n_b": "xloop.xcore.xg2n.xbt1",
    "boost_in": "xloop.xcore.xin.xct1", "boost_fb": "xloop.xcore.xfb.xct1", "boost_fb_d": "xloop.xcore.xfb.xdt1",
    "cmx": "xloop.xcore.xcmx.xt1", "cmy": "xloop.xcore.xcmy.xt1",
    "negx": "xloop.xnegx.xtail_a", "negy": "xloop.xnegy.xtail_a", "comp": "xloop.xcomp.xtail_a",
}


def step_sources():
    ramp = f"pwl(0 0 {STEP_S:g} 0 {STEP_S + 1e-9:g} {{sign}})"
    return "\n".join(f"vs{side} sp{side}0 0 {ramp.format(sign=sign * STEP / 2)}\nvs{side}dc {node} sp{side}0 dc {{vicm}}"
                     for side, node, sign in (("p", "sp", 1), ("n", "sn", -1)))


def main():
    corner = Corner.from_environment()
    search = trimmed(corner)
    code = search.best
    f3db = search.figures[code].f3db_hz

    test = f"pwl(0 0 {STEP_S:g} 0 {STEP_S + 1e-9:g} {{vdd}})"
    body = fixture(corner, step_sources(), test=test) + f".param code={code}\n"
    saves = ["v(tmout)", "v(outp)", "v(outn)", "v(xdut.xloop.xp)", "v(xdut.xloop.xn)"]
    lets = []
    for name, path in TAILS.items():
        device = f"@m.xdut.{path}.{DEVICE}"
        saves += [f"{device}[vds]", f"{device}[vdsat]"]
        lets.append(f"let margin_{name} = {device}[vds] - {device}[vdsat]")
    control = "\n".join([f"save {' '.join(saves)}", f"tran 1n {RUN_S * 1e6:g}u 0 2n",
                         "let ycm = (v(outp)+v(outn))/2", "let xcm = (v(xdut.xloop.xp)+v(xdut.xloop.xn))/2",
                         "let ydiff = v(outp)-v(outn)", "let xdiff = v(xdut.xloop.xp)-v(xdut.xloop.xn)", "let comp = v(tmout)", *lets,
                         "wrdata testmode.txt comp xcm ycm xdiff ydiff " + " ".join(f"margin_{name}" for name in TAILS)])
    run(corner, "testmode", body, control)
    data = table(corner, "testmode.txt", ["comp", "xcm", "ycm", "xdiff", "ydiff", *(f"margin_{name}" for name in TAILS)])
    time = data["time"]

    oscillation = measure.oscillation(time, data["comp"], corner.vdd / 2, STEP_S)
    window = time >= time[-1] - 16 / oscillation.frequency_hz
    before = (time > 0.5e-6) & (time < STEP_S)
    if not before.any() or not window.any():
        raise SimulationError("the run holds no samples before the step or in the last periods")
    margins = {name: float(np.min(data[f"margin_{name}"][time > STEP_S])) for name in TAILS}
    least = min(margins, key=margins.get)

    report({"code": code, "f3db_mhz": f3db / 1e6, "fosc_mhz": oscillation.frequency_hz / 1e6,
            "start_us": oscillation.start_s * 1e6, "freq_err_pct": measure.freq_error_pct(oscillation.frequency_hz, f3db),
            "x_peak_mv": np.max(np.abs(data["xdiff"][window])) / 2 * 1e3,
            "y_peak_mv": np.max(np.abs(data["ydiff"][window])) / 2 * 1e3,
            "x_cm_shift_mv": (np.mean(data["xcm"][window]) - np.mean(data["xcm"][before])) * 1e3,
            "y_cm_shift_mv": (np.mean(data["ycm"][window]) - np.mean(data["ycm"][before])) * 1e3,
            "tail_margin_mv": margins[least] * 1e3})
    print(f"* least tail headroom in {least}")


if __name__ == "__main__":
    command("testmode", main)
