"""The trim search: AC sweeps of the 16 codes, or of the few that bisection needs, and the code that a bench runs at."""

import dataclasses

from . import measure
from .simulate import ROOT, Session, SimulationError, fixture, run, table

CODES = range(16)
SWEEP_HZ = (10e3, 100e6)     # 4 MHz range; every frequency here scales with the range
LOW_HZ, HIGH_HZ = 400e3, 4e6

# DENSE SWEEP AROUND F0
SPAN = 0.1            # either side of the coarse estimate, as a fraction of it
POINTS = 401          # 0.05% apart


@dataclasses.dataclass
class Search:
    target_hz: float
    figures: dict = dataclasses.field(default_factory=dict)      # AcFigures by code
    low_db: dict = dataclasses.field(default_factory=dict)       # gain at f_c/10 by code
    high_db: dict = dataclasses.field(default_factory=dict)      # gain at f_c by code
    responses: dict = dataclasses.field(default_factory=dict)    # (frequency, gain_db, phase_deg) by code
    log: str = ""

    @property
    def best(self):
        return measure.best_code({code: figures.f3db_hz for code, figures in self.figures.items()}, self.target_hz)

    @property
    def procedure(self):
        return measure.procedure_code(self.low_db, self.high_db)

    def read(self, corner, name, code):
        """Take in the response that code_sweep wrote for one code."""
        band = corner.band
        data = table(corner, f"{name}{code}.txt", ["gain", "phase"])
        frequency, gain = data["frequency"], data["gain"]
        self.figures[code] = measure.ac_figures(frequency, gain)
        self.low_db[code] = measure.gain_at(frequency, gain, band.hz(LOW_HZ))
        self.high_db[code] = measure.gain_at(frequency, gain, band.hz(HIGH_HZ))
        self.responses[code] = (frequency, gain, data["phase"])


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


def code_sweep(corner, name, code):
    """Control lines that set one code and write its response to NAME{code}.txt."""
    return f"{trim_pins(corner, code)}\n{ac_sweep(corner.band)}\n{RESPONSE}\nwrdata {name}{code}.txt gain phase\n"


def sweep(corner, codes=CODES, name="search", setup=""):
    """AC sweeps of the codes in one session, after the control lines in setup."""
    loop = "\n".join(code_sweep(corner, name, code) for code in codes)
    search = Search(corner.band.target_hz)
    search.log = run(corner, name, fixture(corner, AC_INPUT), setup + loop)
    for code in codes:
        search.read(corner, name, code)
    return search


def bisect(f3db_at, target_hz):
    """The code whose f3db is nearest target_hz, as measure.best_code picks it over all codes, from five at most.

    f3db rises with the code, so halving the codes finds the first code at or above the target and,
    on the way, the code below it; no other code can be nearer. f3db_at(code) runs one code. A code
    whose f3db is not above that of every lower code seen stops the search, since the halving would
    then miss the best code.
    """
    seen = {}
    low, high = 0, len(CODES)
    while low < high:
        middle = (low + high) // 2
        seen[CODES[middle]] = f3db_at(CODES[middle])
        if seen[CODES[middle]] < target_hz:
            low = middle + 1
        else:
            high = middle

    ordered = [seen[code] for code in sorted(seen)]
    if any(upper <= lower for lower, upper in zip(ordered, ordered[1:])):
        raise SimulationError(f"f3db does not rise with the code: {', '.join(f'{code}: {seen[code]:g} Hz' for code in sorted(seen))}")
    return measure.best_code(seen, target_hz)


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
    """All 16 codes at vcm."""
    return sweep(at_vcm(corner))


def bisected(corner, name="search"):
    """The best code at vcm by bisection in one ngspice session; returns it with the search over the codes swept."""
    corner = at_vcm(corner)
    search = Search(corner.band.target_hz)
    with Session(corner, name, fixture(corner, AC_INPUT)) as session:
        def f3db_at(code):
            session.send(code_sweep(corner, name, code))
            search.read(corner, name, code)
            return search.figures[code].f3db_hz

        code = bisect(f3db_at, search.target_hz)
        search.log = session.transcript
    return code, search


def best_code(corner):
    return bisected(corner)[0]


def block_at_best_code(corner, name, control):
    """Run the block deck benches/NAME.sp, biased from bq_bias at the corner's best code; return the code and the log."""
    code = best_code(corner)
    body = f'.param code={code}\n.include "{ROOT / "benches" / f"{name}.sp"}"\n'
    return code, run(corner, name, body, control)
