"""Test-mode bench: f0 at the best code, then test asserted with a 20 mV differential input step."""

import argparse
import dataclasses
import math
import re
import subprocess

import numpy as np

from . import measure
from .search import at_vcm, bisected, resonance
from .simulate import ROOT, Corner, SimulationError, command, fixture, report, run, table

STEP_S = 1e-6
STEP = 0.02
PERIODS = 16
STEP_MAX_S = 2e-9     # 4 MHz range, scaled by the band in a run without the counter

# The datasheet's procedure starts the count 1 us after the step (4 us in the 1 MHz range), and
# the run ends once the count is read. A loop that is barely damped still toggles tmout for a
# while as its swing dies away, so the counted window must not lose more than 10% of its swing
# over 32 periods.
WAIT_S = 1e-6         # 4 MHz range, scaled by the band
DECAY_PER_PERIOD = 0.9 ** (1 / 32)
SLOWEST = 0.85        # lowest oscillation that the run leaves room for, as a fraction of f_c

# COUNTER TIMING
# Edges sit half a clock away from the bench clock's own, so that no input changes at a sampling edge.
CLOCK_S = 10e-9
LEAD_S = 400e-9           # clock running and reset held before start
RELEASE_S = 105e-9        # reset released, after the clock starts
BIT_S = 50e-9             # sclk at 20 MHz
BITS = 16
ARMED_S = 30e-9           # start's synchroniser and edge detector
DONE_S = 200e-9           # done's synchroniser, and margin


@dataclasses.dataclass(frozen=True)
class Timeline:
    """Times of one test-mode run in a range: clock start, reset release, start, first sclk edge, end."""

    clock_s: float
    release_s: float
    start_s: float
    read_s: float
    stop_s: float
    step_max_s: float

    @classmethod
    def of(cls, band, counter=True):
        clock = STEP_S + band.seconds(WAIT_S) - LEAD_S
        start = clock + LEAD_S + CLOCK_S / 2
        count = start + ARMED_S + (PERIODS + 1) / (SLOWEST * band.target_hz) + DONE_S
        read = clock + BIT_S * math.ceil((count - clock) / BIT_S) + 55e-9
        stop = read + BITS * BIT_S + 50e-9 if counter else count

        # With bq_counter in the run the step stays at 2 ns in both ranges. A step that is rejected
        # after d_cosim has passed a clock edge sends Icarus back in time, which it cannot undo, and
        # 8 ns steps in the 1 MHz range did so after a comparator edge.
        step_max = STEP_MAX_S if counter else band.seconds(STEP_MAX_S)
        return cls(clock, clock + RELEASE_S, start, read, stop, step_max)


# A step that ngspice rejects after d_cosim has advanced Icarus makes the shim report a time
# reversal, which Icarus cannot undo. Once the count is latched only sclk and sdo remain, sdo is
# read 10 ns before each sclk edge, and a reversal of under a tenth of a clock period there leaves
# the count as it was. Any other reversal fails the run.
REVERSAL = re.compile(r"^Error: time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI!$", re.M)
REVERSAL_MAX_S = CLOCK_S / 10


def reversals(timeline):
    """The log without the shim's time reversals in the readout; any other reversal raises."""
    def accepted(log):
        for found in REVERSAL.finditer(log):
            ahead, back = float(found[1]), float(found[2])
            if back < timeline.read_s or ahead - back > REVERSAL_MAX_S:
                raise SimulationError(f"d_cosim went back in time from {ahead * 1e6:.6f} to {back * 1e6:.6f} us, "
                                      f"before the readout at {timeline.read_s * 1e6:g} us or by more than "
                                      f"{REVERSAL_MAX_S * 1e9:g} ns")
        return REVERSAL.sub("", log)
    return accepted


COUNTER_INPUTS = "counter_inputs.txt"


def counter_inputs(timeline):
    """The tester's digital inputs as d_source lines: time, then clock, rst_n, start and sclk."""
    picoseconds = {name: round(getattr(timeline, name) * 1e12) for name in ("clock_s", "release_s", "start_s", "read_s", "stop_s")}
    clock, half_clock = round(CLOCK_S * 1e12), round(CLOCK_S * 1e12) // 2
    bit, half_bit = round(BIT_S * 1e12), round(BIT_S * 1e12) // 2
    stop = picoseconds["stop_s"]
    times = {0, picoseconds["release_s"], picoseconds["start_s"]}
    times.update(range(picoseconds["clock_s"], stop, half_clock))
    times.update(range(picoseconds["read_s"], stop, half_bit))

    def level(time, first, period, high):
        return time >= first and (time - first) % period < high

    lines = []
    for time in sorted(times):
        states = (level(time, picoseconds["clock_s"], clock, half_clock), time >= picoseconds["release_s"],
                  time >= picoseconds["start_s"], level(time, picoseconds["read_s"], bit, half_bit))
        lines.append(f"{time * 1e-12:.9e} " + " ".join("1s" if state else "0s" for state in states))
    return "\n".join(lines) + "\n"


def counter_deck():
    # The clock, reset, start and sclk are digital sources. As analog pulses behind bridges their
    # 1 ns edges set a breakpoint every 5 ns and made the run about 1.5 times as long.
    return f"""* COUNTER THROUGH D_COSIM
.model counter_source d_source(input_file="{COUNTER_INPUTS}")
.model counter_in adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}})
.model counter_out dac_bridge(out_low=0 out_high={{vdd}})
.model counter_logic d_cosim simulation="ivlng" sim_args=["bq_counter.vvp"]
atester [clock_d reset_n_d start_d sclk_d] counter_source
acounter_in [tmout] [tmout_d] counter_in
acounter [clock_d reset_n_d start_d tmout_d sclk_d] [sdo_d done_d timeout_d] counter_logic
acounter_out [sdo_d done_d timeout_d] [counter_sdo counter_done counter_timeout] counter_out
"""


COUNTER_VECTORS = {"sdo": "v(counter_sdo)", "done": "v(counter_done)", "timeout": "v(counter_timeout)"}

NODES = ["v(tmout)", "v(outp)", "v(outn)", "v(xdut.xloop.xp)", "v(xdut.xloop.xn)"]
VECTORS = {"comp": "v(tmout)", "xcm": "(v(xdut.xloop.xp)+v(xdut.xloop.xn))/2", "ycm": "(v(outp)+v(outn))/2",
           "xdiff": "v(xdut.xloop.xp)-v(xdut.xloop.xn)", "ydiff": "v(outp)-v(outn)"}


@dataclasses.dataclass
class Run:
    data: dict
    oscillation: measure.Oscillation
    before: np.ndarray    # samples in the last half microsecond before the step
    turnon: np.ndarray    # samples from the step to the counted window
    window: np.ndarray    # samples in the counted window, the first PERIODS periods after start


def step_sources():
    ramp = f"pwl(0 0 {STEP_S:g} 0 {STEP_S + 1e-9:g} {{sign}})"
    return "\n".join(f"vs{side} sp{side}0 0 {ramp.format(sign=sign * STEP / 2)}\nvs{side}dc {node} sp{side}0 dc {{vicm}}"
                     for side, node, sign in (("p", "sp", 1), ("n", "sn", -1)))


def compile_counter(corner):
    """bq_counter for d_cosim, built into the run's folder."""
    sources = [ROOT / "rtl" / "bq_counter.sv", ROOT / "benches" / "counter_cosim.sv"]
    corner.folder.mkdir(parents=True, exist_ok=True)
    try:
        done = subprocess.run(["iverilog", "-g2012", "-o", "bq_counter.vvp", *map(str, sources)],
                              cwd=corner.folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError("iverilog is not installed") from None
    if done.returncode != 0:
        raise SimulationError(f"iverilog failed on bq_counter: {(done.stdout + done.stderr).strip()}")


def swing_holds(time, xdiff, edges):
    """Fail a run whose X swing falls over the counted window faster than DECAY_PER_PERIOD allows.

    The swing of the first four periods of the window is held against that of the last four.
    """
    quarter = PERIODS // 4
    first = (time >= edges[0]) & (time < edges[quarter])
    last = (time >= edges[PERIODS - quarter]) & (time < edges[PERIODS])
    if not first.any() or not last.any():
        raise SimulationError("the counted window holds no samples at one end")
    early, late = np.ptp(xdiff[first]), np.ptp(xdiff[last])
    if late < DECAY_PER_PERIOD ** (PERIODS - quarter) * early:
        raise SimulationError(f"the oscillation decays: X swings {late * 1e3:.1f} mV pp at the end of the count, "
                              f"{early * 1e3:.1f} mV pp at its start")


def oscillate(corner, code, name="testmode", saves=(), probes=None, counter=False):
    """Test mode at one code, run to the end of the counted window. probes maps extra vector names to expressions over the extra saved vectors.

    With counter set, bq_counter runs in the deck through d_cosim, reads tmout and shifts its count out.
    """
    timeline = Timeline.of(corner.band, counter)
    vectors = {**VECTORS, **(COUNTER_VECTORS if counter else {}), **(probes or {})}
    test = f"pwl(0 0 {STEP_S:g} 0 {STEP_S + 1e-9:g} {{vdd}})"
    body = fixture(corner, step_sources(), test=test) + f".param code={code}\n"
    if counter:
        compile_counter(corner)
        (corner.folder / COUNTER_INPUTS).write_text(counter_inputs(timeline))
        body += counter_deck()
        saves = [*saves, *COUNTER_VECTORS.values()]
    control = "\n".join([f"save {' '.join([*NODES, *saves])}",
                         f"tran 1n {timeline.stop_s * 1e6:g}u 0 {timeline.step_max_s:g}",
                         *(f"let {vector} = {expression}" for vector, expression in vectors.items()),
                         f"wrdata {name}.txt {' '.join(vectors)}"])
    run(corner, name, body, control, accepted=reversals(timeline) if counter else None)
    data = table(corner, f"{name}.txt", list(vectors))
    time = data["time"]

    oscillation = measure.oscillation(time, data["comp"], corner.vdd / 2, STEP_S, PERIODS, timeline.start_s + ARMED_S)
    edges = measure.crossings(time, data["comp"], corner.vdd / 2)
    counted = edges[edges > timeline.start_s + ARMED_S][:PERIODS + 1]
    swing_holds(time, data["xdiff"], counted)

    window = (time >= counted[0]) & (time <= counted[-1])
    before = (time > STEP_S - 0.5e-6) & (time < STEP_S)
    turnon = (time > STEP_S) & (time < counted[0])
    if not before.any() or not window.any():
        raise SimulationError("the run holds no samples before the step or in the counted window")
    return Run(data, oscillation, before, turnon, window)


def read_counter(corner, data, timeline):
    """The count shifted out after the window, and the count that the measured tmout edges call for."""
    time, level = data["time"], corner.vdd / 2
    at_read = np.interp(timeline.read_s - BIT_S / 2, time, data["done"]) > level
    timed_out = np.interp(timeline.read_s - BIT_S / 2, time, data["timeout"]) > level
    if not at_read or timed_out:
        raise SimulationError(f"the counter is not done with a count at {timeline.read_s * 1e6:g} us "
                              f"(done {at_read}, timeout {timed_out})")

    # Each bit is read just before the sclk edge that shifts it out.
    samples = timeline.read_s - 10e-9 + BIT_S * np.arange(BITS)
    count = measure.serial_word(time, data["sdo"], level, samples)
    edges = measure.crossings(time, data["comp"], level)
    expected = measure.clock_count(edges, timeline.start_s + ARMED_S, PERIODS, CLOCK_S)
    return count, expected


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="testmode", allow_abbrev=False)
    parser.add_argument("--no-counter", dest="counter", action="store_false",
                        help="time tmout alone, without bq_counter in the run")
    counter = parser.parse_args(arguments).counter

    corner = Corner.from_environment()
    code, search = bisected(corner)
    f0 = resonance(at_vcm(corner), search, code).f0_hz
    result = oscillate(corner, code, counter=counter)
    data, window, before = result.data, result.window, result.before
    frequency = result.oscillation.frequency_hz
    figures = {}
    if counter:
        count, expected = read_counter(corner, data, Timeline.of(corner.band))
        figures = {"count": count, "count_err": count - expected}

    report({"code": code, "f0_mhz": f0 / 1e6, "f3db_mhz": search.figures[code].f3db_hz / 1e6,
            "fosc_mhz": frequency / 1e6, "start_us": result.oscillation.start_s * 1e6,
            "freq_err_pct": measure.freq_error_pct(frequency, f0),
            "x_peak_mv": np.max(np.abs(data["xdiff"][window])) / 2 * 1e3,
            "y_peak_mv": np.max(np.abs(data["ydiff"][window])) / 2 * 1e3,
            "x_cm_shift_mv": (np.mean(data["xcm"][window]) - np.mean(data["xcm"][before])) * 1e3,
            "y_cm_shift_mv": (np.mean(data["ycm"][window]) - np.mean(data["ycm"][before])) * 1e3,
            **figures})


if __name__ == "__main__":
    command("testmode", main)
