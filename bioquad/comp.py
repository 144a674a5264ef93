"""comp bench: bq_comp biased from bq_bias at the corner's best code."""

from . import measure
from .search import block_at_best_code
from .simulate import Corner, command, report

FIGURES = ["hyst_mv", "delay_ns", "toggles", "out_off_mv"]

# The sine of the deck starts at 9.5 us, and its toggles are counted over 20 of its periods.
SINE_S = 9.5e-6
TOGGLES = 20

CONTROL = """save out wave half
tran 0.5n {stop:g} 0 0.5n

* TEST LOW
let off_window = (time gt 0.1u) * (time lt 1u)
let out_off_mv = vecmax(v(out) * off_window) * 1000

* HYSTERESIS
meas tran trip_rise find v(wave) when v(out)=v(half) rise=1 from=2u to=4u
meas tran trip_fall find v(wave) when v(out)=v(half) fall=1 from=4u to=6u
let hyst_mv = (trip_rise - trip_fall) * 1000

* DELAY, THE SLOWER EDGE
meas tran step_up when v(wave)=0 rise=1 from=6.9u
meas tran out_up when v(out)=v(half) rise=1 from=6.9u
meas tran step_down when v(wave)=0 fall=1 from=7.9u
meas tran out_down when v(out)=v(half) fall=1 from=7.9u
let delay_rise = out_up - step_up
let delay_fall = out_down - step_down
let delay_ns = (delay_rise + delay_fall + abs(delay_rise - delay_fall)) / 2 * 1e9

* TOGGLES
* Rising edges of out over 20 periods of the sine, as low-to-high steps of the thresholded output.
let high = v(out) gt v(half)
let count = length(high)
let edges = high[1,count-1] - high[0,count-2]
let inside = (time[1,count-1] gt {sine:g}) * (time[1,count-1] lt {end:g})
let rising = (edges gt 0.5) * inside
let toggles = mean(rising) * length(rising)

print hyst_mv delay_ns toggles out_off_mv
"""


def main():
    corner = Corner.from_environment()
    end = SINE_S + TOGGLES / corner.band.target_hz
    code, log = block_at_best_code(corner, "comp", CONTROL.format(sine=SINE_S, end=end, stop=end + 0.1e-6))

    # A failed meas keeps an old value in ngspice, so each one must have printed its own result.
    for name in ("trip_rise", "trip_fall", "step_up", "out_up", "step_down", "out_down"):
        measure.read_printed(log, name)
    report({"code": code, **measure.read_printed(log, FIGURES)})


if __name__ == "__main__":
    command("comp", main)
