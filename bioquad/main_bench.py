"""Main bench: the whole circuit from a 1 us supply ramp, a f_c/8 and a 4*f_c tone, into the sampling ADC."""

from . import measure
from .search import best_code
from .simulate import Corner, command, fixture, report, run, table, tones

# 4 MHz RANGE, SCALED BY THE BAND
PASS_HZ, STOP_HZ, PEAK = 0.5e6, 16e6, 0.1
START, STOP = 8e-6, 12e-6
STEP_MAX = 2e-9
SAMPLE_S = 100e-9


def adc_clock(band):
    """The ADC's track clock, 10 MS/s in the 4 MHz range, with 1 ns edges."""
    period = band.seconds(SAMPLE_S)
    return f"pulse(0 {{vdd}} 0 1n 1n {period / 2 - 1e-9:g} {period:g})"


def main():
    corner = Corner.from_environment()
    band = corner.band
    code = best_code(corner)
    low, high = band.hz(PASS_HZ), band.hz(STOP_HZ)
    start, stop = band.seconds(START), band.seconds(STOP)
    body = fixture(corner, tones((low, PEAK), (high, PEAK)), supply="pwl(0 0 1u {vdd})", track=adc_clock(band))
    body += f".param code={code}\n"
    run(corner, "main", body, f"save v(outp) v(outn)\ntran 1n {stop * 1e6:g}u 0 {band.seconds(STEP_MAX):g}\n"
        "let out = v(outp)-v(outn)\nwrdata main.txt out")
    data = table(corner, "main.txt", ["out"])
    reject = measure.rejection_db(data["time"], data["out"], low, high, start, stop)
    report({"code": code, "reject_db": reject})


if __name__ == "__main__":
    command("main", main)
