"""THD bench: 200 mV pp differential at f_c/10, at the best code, harmonics 2 to 10."""

from . import measure
from .main_bench import STEP_MAX, adc_clock
from .search import best_code
from .simulate import Corner, command, fixture, report, run, table, tones

# 4 MHz RANGE, SCALED BY THE BAND
TONE_HZ, PEAK = 400e3, 0.2
START, PERIODS = 5e-6, 2


def window(band):
    """The tone and the start and end of the measured periods in a range."""
    tone, start = band.hz(TONE_HZ), band.seconds(START)
    return tone, start, start + PERIODS / tone


def transistor_thd(corner, code, name="thd"):
    band = corner.band
    tone, start, stop = window(band)
    body = fixture(corner, tones((tone, PEAK / 2)), track=adc_clock(band)) + f".param code={code}\n.options reltol=1e-4\n"
    run(corner, name, body, f"save v(outp) v(outn)\ntran 1n {stop * 1e6:g}u 0 {band.seconds(STEP_MAX):g}\n"
        f"let out = v(outp)-v(outn)\nwrdata {name}.txt out")
    data = table(corner, f"{name}.txt", ["out"])
    return measure.thd_dbc(data["time"], data["out"], tone, start, PERIODS)


def main():
    corner = Corner.from_environment()
    code = best_code(corner)
    report({"code": code, "thd_dbc": transistor_thd(corner, code)})


if __name__ == "__main__":
    command("thd", main)
