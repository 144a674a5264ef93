"""The trim search: the 16 codes swept in one ngspice session, and the code that a bench runs at."""

import dataclasses

from . import measure
from .simulate import fixture, run, table

CODES = range(16)
SWEEP = "ac dec 40 10k 100meg"
LOW_HZ, HIGH_HZ = 400e3, 4e6


@dataclasses.dataclass
class Search:
    figures: dict         # AcFigures by code
    low_db: dict          # gain at 400 kHz by code
    high_db: dict         # gain at 4 MHz by code

    @property
    def best(self):
        return measure.best_code({code: figures.f3db_hz for code, figures in self.figures.items()})

    @property
    def procedure(self):
        return measure.procedure_code(self.low_db, self.high_db)


AC_INPUT = "vsp sp 0 dc {vicm} ac 0.5\nvsn sn 0 dc {vicm} ac -0.5"


def sweep(corner, codes=CODES, name="search"):
    loop = "\n".join(f"alterparam code={code}\nreset\n{SWEEP}\nlet gain = db(v(outp)-v(outn))\nwrdata {name}{code}.txt gain\n"
                     for code in codes)
    run(corner, name, fixture(corner, AC_INPUT), loop)
    figures, low, high = {}, {}, {}
    for code in codes:
        data = table(corner, f"{name}{code}.txt", ["gain"])
        frequency, gain = data["frequency"], data["gain"]
        figures[code] = measure.ac_figures(frequency, gain)
        low[code] = measure.gain_at(frequency, gain, LOW_HZ)
        high[code] = measure.gain_at(frequency, gain, HIGH_HZ)
    return Search(figures, low, high)


def trimmed(corner):
    """All 16 codes at the bench's own corner and at the nominal input common mode, where trimming is done."""
    return sweep(dataclasses.replace(corner, vicm=corner.vcm))


def best_code(corner):
    return trimmed(corner).best
