"""THD bench: 200 mV pp differential at 400 kHz, at the best code, harmonics 2 to 10."""

from . import measure
from .search import best_code
from .simulate import Corner, command, fixture, report, run, table, tones

TONE_HZ, PEAK = 400e3, 0.2
START, PERIODS = 5e-6, 2
CLOCK = "pulse(0 {vdd} 0 1n 1n 49n 100n)"


def main():
    corner = Corner.from_environment()
    code = best_code(corner)
    stop = START + PERIODS / TONE_HZ
    body = fixture(corner, tones((TONE_HZ, PEAK / 2)), track=CLOCK) + f".param code={code}\n.options reltol=1e-4\n"
    run(corner, "thd", body, f"save v(outp) v(outn)\ntran 1n {stop * 1e6:g}u 0 2n\nlet out = v(outp)-v(outn)\nwrdata thd.txt out")
    data = table(corner, "thd.txt", ["out"])
    thd = measure.thd_dbc(data["time"], data["out"], TONE_HZ, START, PERIODS)
    report({"code": code, "thd_dbc": thd})


if __name__ == "__main__":
    command("thd", main)
