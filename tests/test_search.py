import math
import random
import re

import numpy as np
import pytest

from bioquad import measure, search, simulate


def counted(table):
    """f3db_at over a table, and the list of codes that it was asked for."""
    asked = []

    def f3db_at(code):
        asked.append(code)
        return table[code]

    return f3db_at, asked


def targets(table):
    """Every code's own f3db, each midpoint between neighbours, and points beyond both ends."""
    values = [table[code] for code in search.CODES]
    middles = [(low + high) / 2 for low, high in zip(values, values[1:])]
    return [values[0] / 2, values[0] - 1, *values, *middles, values[-1] + 1, values[-1] * 2]


# TABLES
# f3db in Hz by code, each rising with the code: even steps, steps that grow and shrink, and
# integer steps, on which a midpoint is an exact tie.
EVEN = {code: 2.8e6 + 0.16e6 * code for code in search.CODES}
GEOMETRIC = {code: 0.7e6 * 1.02 ** code for code in search.CODES}
SHRINKING = {code: 4e6 * math.sqrt(code + 1) for code in search.CODES}
INTEGER = {code: 3_000_000 + 100_000 * code + 1_000 * code * code for code in search.CODES}
TABLES = {"even": EVEN, "geometric": GEOMETRIC, "shrinking": SHRINKING, "integer": INTEGER}


@pytest.mark.parametrize("table", TABLES.values(), ids=TABLES.keys())
def test_bisection_picks_the_code_of_the_full_sweep(table):
    for target in targets(table):
        f3db_at, asked = counted(table)
        assert search.bisect(f3db_at, target) == measure.best_code(table, target), target
        assert len(asked) <= 5 and len(set(asked)) == len(asked)


def test_random_rising_tables():
    draw = random.Random(7)
    for _ in range(500):
        steps = [draw.uniform(0.01e6, 0.4e6) for _ in search.CODES]
        table = dict(zip(search.CODES, np.cumsum(steps) + 2e6))
        for target in [*targets(table), *(draw.uniform(1e6, 9e6) for _ in range(20))]:
            f3db_at, _ = counted(table)
            assert search.bisect(f3db_at, target) == measure.best_code(table, target)


def test_ends_of_the_range():
    f3db_at, asked = counted(EVEN)
    assert search.bisect(f3db_at, 1e6) == 0
    assert 0 in asked
    f3db_at, asked = counted(EVEN)
    assert search.bisect(f3db_at, 9e6) == 15
    assert 15 in asked
    assert search.bisect(counted(EVEN)[0], EVEN[0]) == 0
    assert search.bisect(counted(EVEN)[0], EVEN[15]) == 15


def test_a_tie_goes_to_the_lower_code():
    # Each target sits halfway between two codes, exactly, in whole hertz.
    table = {code: 3_000_000 + 100_000 * code for code in search.CODES}
    for low in range(15):
        target = (table[low] + table[low + 1]) // 2
        assert abs(table[low] - target) == abs(table[low + 1] - target)
        assert search.bisect(counted(table)[0], target) == low == measure.best_code(table, target)


def test_the_codes_either_side_of_the_target_are_swept():
    f3db_at, asked = counted(INTEGER)
    code = search.bisect(f3db_at, 3_950_000)
    above = min(code for code in search.CODES if INTEGER[code] >= 3_950_000)
    assert {above - 1, above} <= set(asked) and code in (above - 1, above)


def test_a_code_that_does_not_rise_stops_the_search():
    # The halving sees codes 8, 4, 2 and 3 for this target, and code 4 lies above code 8.
    table = dict(EVEN)
    table[4] = table[12]
    with pytest.raises(simulate.SimulationError, match="does not rise"):
        search.bisect(counted(table)[0], 3.9e6)
    flat = dict(EVEN)
    flat[7] = flat[8]
    with pytest.raises(simulate.SimulationError, match="does not rise"):
        search.bisect(counted(flat)[0], flat[8])


# THE SEARCHES ON A SYNTHETIC PART
# Each code's f0 rises by 3% of f_c; the response is a second-order Butterworth lowpass.

def ratio(code):
    return 0.73 + 0.03 * code


def response(corner, control, name):
    """Write NAME{code}.txt for each code set in the control lines, as the deck would."""
    steps = control.split("wrdata ")
    for before, after in zip(steps, steps[1:]):
        levels = [float(level) for level in re.findall(r"alter vtrim\d = (\S+)", before)]
        code = sum(1 << bit for bit, level in enumerate(levels) if level > 0)
        low, high = (float(word) for word in re.search(r"ac dec 40 (\S+) (\S+)", before).groups())
        frequency = np.logspace(math.log10(low), math.log10(high), 161)
        gain = -10 * np.log10(1 + (frequency / (corner.band.target_hz * ratio(code))) ** 4)
        rows = [f"{f:.10e} {g:.10e} 0" for f, g in zip(frequency, gain)]
        filename = after.split()[0]
        assert filename.startswith(name)
        (corner.folder / filename).write_text(" frequency gain phase\n" + "\n".join(rows) + "\n")


class Session:
    """Stands in for ngspice in pipe mode, and counts the codes swept."""

    swept = []

    def __init__(self, corner, name, body):
        self.corner, self.name, self.transcript = corner, name, ""

    def __enter__(self):
        return self

    def __exit__(self, *error):
        pass

    def send(self, control):
        Session.swept.append(control.count("wrdata "))
        response(self.corner, control, self.name)
        return ""


def test_bisected_and_full_searches_agree(monkeypatch, both_bands):
    monkeypatch.setattr(search, "run", lambda corner, name, body, control: response(corner, control, name) or "")
    monkeypatch.setattr(search, "Session", Session)
    Session.swept = []
    code, found = search.bisected(both_bands)
    assert code == search.trimmed(both_bands).best == 9
    assert sum(Session.swept) == len(found.figures) <= 5
    assert {8, 9} <= set(found.figures)


# NGSPICE IN PIPE MODE

def test_a_session_keeps_one_process(corner):
    with simulate.Session(corner, "session", "va a 0 dc 1\nra a 0 1k") as session:
        session.send("op\nlet first = v(a) * 2")
        assert re.search(r"(?m)^first = 2", session.send("print first"))
    assert "first = 2" in (corner.folder / "session.log").read_text()


def test_a_failed_block_stops_the_session(corner):
    with pytest.raises(simulate.SimulationError, match="ngspice failed on .*session.sp"):
        with simulate.Session(corner, "session", "va a 0 dc 1\nra a 0 1k") as session:
            session.send("op\nwrdata out.txt v(absent)")
