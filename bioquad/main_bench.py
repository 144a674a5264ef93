"""Main bench: the whole circuit from a 1 us supply ramp, a 0.5 MHz and a 16 MHz tone, into the sampling ADC."""

from . import measure
from .search import best_code
from .simulate import Corner, command, fixture, report, run, table, tones

PASS_HZ, STOP_HZ, PEAK = 0.5e6, 16e6, 0.1
START, STOP = 8e-6, 12e-6
CLOCK = "pulse(0 {vdd} 0 1n 1n 49n 100n)"


def main():
    corner = Corner.from_environment()
    code = best_code(corner)
    body = fixture(corner, tones((PASS_HZ, PEAK), (STOP_HZ, PEAK)), supply="pwl(0 0 1u {vdd})", track=CLOCK)
    body += f".param code={code}\n"
    run(corner, "main", body, f"save v(outp) v(outn)\ntran 1n {STOP * 1e6:g}u 0 2n\nlet out = v(outp)-v(outn)\nwrdata main.txt out")
    data = table(corner, "main.txt", ["out"])
    reject = measure.rejection_db(data["time"], data["out"], PASS_HZ, STOP_HZ, START, STOP)
    report({"code": code, "reject_db": reject})


if __name__ == "__main__":
    command("main", main)
