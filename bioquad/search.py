"""The trim search: the 16 codes swept in one ngspice session, and the code that a bench runs at."""

import dataclasses

from . import measure
from .simulate import ROOT, fixture, run, table

CODES = range(16)
SWEEP_HZ = (10e3, 100e6)     # 4 MHz range; every frequency here scales with the range
LOW_HZ, HIGH_HZ = 400e3, 4e6

# DENSE SWEEP AROUND F0
SPAN = 0.1            # either side of the coarse estimate, as a fraction of it
POINTS = 401          # 0.05% apart


@dataclasses.dataclass
class Search:
    figures: dict         # AcFigures by code
    low_db: dict          # gain at f_c/10 by code
    high_db: dict         # gain at f_c by code
    responses: dict       # (frequency, gain_db, phase_deg) by code
    target_hz: float
    log: str = ""

    @property
    def best(self):
        return measure.best_code({code: figures.f3db_hz for code, figures in self.figures.items()}, self.target_hz)

    @property
    def procedure(self):
        return measure.procedure_code(self.low_db, self.high_db)


AC_INPUT = "vsp sp 0 dc {vicm} ac 0.5\nvsn sn 0 dc {vicm} ac -0.5"
RESPONSE = "let gain = db(v(outp)-v(outn))\nlet phase = 180/pi*cph(v(outp)-v(outn))"


def ac_sweep(band, points_per_decade=40):
    low, high = (band.hz(frequency) for frequency in SWEEP_HZ)
    return f"ac dec {points_per_decade} {low:g} {high:g}"


def trim_pins(corner, code):
    """Control lines that set the code on the trim drivers.

    The drivers are altered in place, because alterparam needs a reset that parses the whole
    netlist again for every code.
    """
    return "\n".join(f"alter vtrim{bit} = {corner.vdd * ((code >> bit) & 1):g}" for bit in range(4))


def sweep(corner, codes=CODES, name="search", setup=""):
    """AC sweeps of the codes in one session, after the control lines in setup."""
    band = corner.band
    loop = "\n".join(f"{trim_pins(corner, code)}\n{ac_sweep(band)}\n{RESPONSE}\nwrdata {name}{code}.txt gain phase\n"
                      for code in codes)
    log = run(corner, name, fixture(corner, AC_INPUT), setup + loop)
    figures, low, high, responses = {}, {}, {}, {}
    for code in codes:
        data = table(corner, f"{name}{code}.txt", ["gain", "phase"])
        frequency, gain = data["frequency"], data["gain"]
        figures[code] = measure.ac_figures(frequency, gain)
        low[code] = measure.gain_at(frequency, gain, band.hz(LOW_HZ))
        high[code] = measure.gain_at(frequency, gain, band.hz(HIGH_HZ))
        responses[code] = (frequency, gain, data["phase"])
    return Search(figures, low, high, responses, band.target_hz, log)


def resonance(corner, search, code, name="resonance"):
    """f0 and Q at one code of a sweep, from a dense sweep around the coarse estimate and the sweep's DC gain."""
    dc_gain = search.figures[code].dc_gain_db
    centre = measure.resonance(*search.responses[code], dc_gain).f0_hz
    control = (f"{trim_pins(corner, code)}\n"
               f"ac lin {POINTS} {centre * (1 - SPAN):g} {centre * (1 + SPAN):g}\n{RESPONSE}\nwrdata {name}.txt gain phase\n")
    run(corner, name, fixture(corner, AC_INPUT), control)
    data = table(corner, f"{name}.txt", ["gain", "phase"])
    return measure.resonance(data["frequency"], data["gain"], data["phase"], dc_gain)


def at_vcm(corner):
    """The bench's own corner at the nominal input common mode, where trimming is done."""
    return dataclasses.replace(corner, vicm=corner.vcm)


def trimmed(corner):
    return sweep(at_vcm(corner))


def best_code(corner):
    return trimmed(corner).best


def block_at_best_code(corner, name, control):
    """Run the block deck benches/NAME.sp, biased from bq_bias at the corner's best code; return the code and the log."""
    code = best_code(corner)
    body = f'.param code={code}\n.include "{ROOT / "benches" / f"{name}.sp"}"\n'
    return code, run(corner, name, body, control)
