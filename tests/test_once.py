import importlib.util
import math
import re

import numpy as np
import pytest
from scipy.optimize import brentq

from bioquad import measure, once, search, simulate
from bioquad.simulate import ROOT

HEADER = """* ss_cold sample 3
.param MC_MM_SWITCH=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.option seed=3
.temp {temp}
.param vdd={vdd}
.param vcm=1.0
.param band_mhz={band}
"""

# SYNTHETIC PART
# Each code's f0 in units of f_c at 27 C and 1.80 V, moved by the supply and the temperature. A
# shelf of -0.5 dB between 10 kHz and f_c/10 (4 MHz range) keeps the procedure's code apart from
# the code whose f3db is nearest f_c.

SUPPLY_PER_V = 0.5
TEMP_PER_C = -1e-3
SHELF_DB, SHELF_HZ = -0.5, 50e3


def rising(code):
    return 0.73 + 0.03 * code          # code 9 sits on f_c


def factor(vdd, temp):
    return (1 + SUPPLY_PER_V * (vdd - 1.8)) * (1 + TEMP_PER_C * (temp - 27))


def gain_db(frequency, f0, scale):
    x = frequency / f0
    shelf = SHELF_DB * frequency**2 / (frequency**2 + (SHELF_HZ * scale) ** 2)
    return -10 * np.log10(1 + x**4) + shelf


def f3db_exact(f0, scale):
    dc = gain_db(10e3 * scale, f0, scale)
    return brentq(lambda frequency: gain_db(frequency, f0, scale) - dc + 3, 0.5 * f0, 1.5 * f0)


class Part:
    """Stands in for ngspice: reads the header and the trim pins as the deck would and writes wrdata files."""

    def __init__(self, ratio=rising, garble=None):
        self.ratio, self.garble, self.decks = ratio, garble, []

    def __call__(self, corner, name, body, control):
        header = corner.header.read_text()
        temp = float(re.search(r"(?m)^\.temp (\S+)$", header)[1])
        vdd = float(re.search(r"(?m)^\.param vdd=(\S+)$", header)[1])
        self.decks.append((name, temp, vdd))
        scale = corner.band.scale
        steps = control.split("wrdata ")
        for before, after in zip(steps, steps[1:]):
            levels = [float(level) for level in re.findall(r"alter vtrim\d = (\S+)", before)]
            assert all(level in (0, vdd) for level in levels), f"trim pins at {levels} with vdd = {vdd}"
            code = sum(1 << bit for bit, level in enumerate(levels) if level > 0)
            low, high = (float(word) for word in re.search(r"ac dec 40 (\S+) (\S+)", before).groups())
            frequency = np.logspace(math.log10(low), math.log10(high), 161)
            gain = gain_db(frequency, corner.band.target_hz * self.ratio(code) * factor(vdd, temp), scale)
            rows = [f"{f:.10e} {g:.10e} 0" for f, g in zip(frequency, gain)]
            if self.garble == name:
                rows[40] = "1.0e+05 garbled 0"
            (corner.folder / after.split()[0]).write_text(" frequency gain phase\n" + "\n".join(rows) + "\n")
        return f"{name}_supply = {vdd:.10e}\n{name}_temp = {temp:.10e}\n"


def environment(monkeypatch, tmp_path, vdd, temp, band=4, header=None):
    (tmp_path / "header.spice").write_text(header or HEADER.format(temp=temp, vdd=vdd, band=band))
    (tmp_path / "cells.spice").write_text("* cells\n")
    for key, value in (("HEADER", tmp_path / "header.spice"), ("NETLIST", tmp_path / "cells.spice"), ("DIR", tmp_path),
                       ("VDD", vdd), ("VCM", 1.0), ("TEMP", temp), ("BAND_MHZ", band)):
        monkeypatch.setenv(f"SIGNOFF_{key}", str(value))


def bench(monkeypatch, part, capsys):
    monkeypatch.setattr(search, "run", part)
    simulate.command("once", once.main)
    return measure.read_printed(capsys.readouterr().out, ["code", "f3db_trim_mhz", "f3db_mhz", "shift_pct", "supply_shift_pct",
                                                          "trim_vdd_v", "trim_temp_c", "vdd_v", "temp_c"])


# KNOWN ANSWER

@pytest.mark.parametrize("band", [4, 1])
@pytest.mark.parametrize("vdd, temp", [(1.62, -40), (1.98, 85), (1.62, 85)])
def test_trims_at_27c_and_reads_at_the_run(monkeypatch, tmp_path, capsys, band, vdd, temp):
    environment(monkeypatch, tmp_path, vdd, temp, band)
    part = Part()
    figures = bench(monkeypatch, part, capsys)
    scale, target = band / 4, band * 1e6
    assert part.decks == [("trim", 27, 1.8), ("read", temp, vdd), ("nominal", temp, 1.8)]
    assert figures["code"] == 9
    assert figures["f3db_trim_mhz"] * 1e6 == pytest.approx(f3db_exact(target, scale), rel=1e-3)
    assert figures["f3db_mhz"] * 1e6 == pytest.approx(f3db_exact(target * factor(vdd, temp), scale), rel=1e-3)
    # Interpolating on 40 points a decade moves each f3db by up to 0.1%.
    assert figures["shift_pct"] == pytest.approx(100 * (factor(vdd, temp) - 1), abs=0.15)
    assert figures["supply_shift_pct"] == pytest.approx(100 * SUPPLY_PER_V * (vdd - 1.8), abs=0.15)
    assert (figures["trim_vdd_v"], figures["trim_temp_c"], figures["vdd_v"], figures["temp_c"]) == (1.8, 27, vdd, temp)


def test_the_procedure_and_not_the_nearest_f3db(monkeypatch, tmp_path, capsys):
    # The shelf puts f3db near 0.94 f0, so code 11 has the f3db nearest 4 MHz and code 9 the procedure's drop.
    environment(monkeypatch, tmp_path, 1.8, 27)
    figures = bench(monkeypatch, Part(), capsys)
    assert figures["code"] == 9 and figures["shift_pct"] == pytest.approx(0, abs=1e-9)
    assert abs(figures["f3db_trim_mhz"] - 4) > abs(f3db_exact(4e6 * rising(11), 1) / 1e6 - 4)


@pytest.mark.parametrize("ratio, code", [
    (lambda code: 0.99 + 0.03 * (code - 8), 8),      # 1% under f_c against 2% over
    (lambda code: 0.98 + 0.03 * (code - 8), 9),      # 2% under against 1% over
    (lambda code: 1.02 - 0.03 * (code - 8), 9),      # falling with the code
    (lambda code: 1.01 - 0.03 * (code - 8), 8),
])
def test_picks_the_nearer_code_in_both_orders(monkeypatch, tmp_path, capsys, ratio, code):
    environment(monkeypatch, tmp_path, 1.62, -40)
    assert bench(monkeypatch, Part(ratio), capsys)["code"] == code


# HEADER OF THE TRIM DECK

def test_trim_header_replaces_the_two_lines_alone():
    text = HEADER.format(temp=-40, vdd=1.62, band=1)
    lines = once.trim_header(text).splitlines()
    assert lines == [".temp 27" if line == ".temp -40" else ".param vdd=1.8" if line == ".param vdd=1.62" else line
                     for line in text.splitlines()]


@pytest.mark.parametrize("change", [
    lambda text: text.replace(".temp -40\n", ""),
    lambda text: text.replace(".param vdd=1.62\n", ""),
    lambda text: text + ".temp 85\n",
    lambda text: text + ".param vdd=1.98\n",
    lambda text: text.replace(".param vdd=1.62\n.param vcm=1.0", ".param vdd=1.62 vcm=1.0"),
    lambda text: text + ".options temp=27\n",
])
def test_trim_header_refuses_a_missing_or_repeated_line(change):
    with pytest.raises(simulate.SimulationError, match="header"):
        once.trim_header(change(HEADER.format(temp=-40, vdd=1.62, band=4)))


# FAILURES

def test_a_header_without_its_temperature_fails(monkeypatch, tmp_path):
    environment(monkeypatch, tmp_path, 1.62, -40, header=HEADER.format(temp=-40, vdd=1.62, band=4).replace(".temp -40\n", ""))
    monkeypatch.setattr(search, "run", Part())
    with pytest.raises(SystemExit, match="once: the header sets the temperature on 0 lines"):
        simulate.command("once", once.main)


@pytest.mark.parametrize("name", ["trim", "read", "nominal"])
def test_a_garbled_response_fails(monkeypatch, tmp_path, name):
    environment(monkeypatch, tmp_path, 1.98, 85)
    monkeypatch.setattr(search, "run", Part(garble=name))
    with pytest.raises(SystemExit, match=f"once: {name}\\d+.txt:.*'garbled' is not a number"):
        simulate.command("once", once.main)


def test_a_missing_range_fails(monkeypatch, tmp_path):
    environment(monkeypatch, tmp_path, 1.62, -40)
    monkeypatch.delenv("SIGNOFF_BAND_MHZ")
    monkeypatch.setattr(search, "run", Part())
    with pytest.raises(SystemExit, match="band_mhz is not set"):
        simulate.command("once", once.main)


@pytest.mark.parametrize("text", [None, "", "cold"])
def test_a_missing_temperature_fails(monkeypatch, tmp_path, text):
    environment(monkeypatch, tmp_path, 1.62, -40)
    if text is None:
        monkeypatch.delenv("SIGNOFF_TEMP")
    else:
        monkeypatch.setenv("SIGNOFF_TEMP", text)
    monkeypatch.setattr(search, "run", Part())
    with pytest.raises(SystemExit, match="SIGNOFF_TEMP"):
        simulate.command("once", once.main)


def test_a_run_at_other_conditions_than_signoff_set_fails(monkeypatch, tmp_path):
    # The header says 85 C while signoff set -40 C, as when a deck's temperature never reached it.
    environment(monkeypatch, tmp_path, 1.62, -40, header=HEADER.format(temp=85, vdd=1.62, band=4))
    monkeypatch.setattr(search, "run", Part())
    with pytest.raises(SystemExit, match="read: the deck ran at 85 C, not at -40 C"):
        simulate.command("once", once.main)
    assert once.solved_temperature("trim_temp = 27.0\n", "trim", 27) == 27
    with pytest.raises(ValueError):
        once.solved_temperature("trim_temp = nan\n", "trim", 27)


# RECORD TABLE

def load_table(monkeypatch):
    monkeypatch.syspath_prepend(str(ROOT / "benches"))
    spec = importlib.util.spec_from_file_location("once_table", ROOT / "benches" / "once_table.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_table_lists_misses_and_missing_runs(monkeypatch, tmp_path):
    table = load_table(monkeypatch)
    config = {"corner": [{"name": "ss_cold"}],
              "spec": [{"name": "f3db_once_mismatch", "min": 3.8, "max": 4.2, "unit": "MHz", "samples": 3,
                        "at": {"vdd": [1.62], "temp": [-40]}},
                       {"name": "code_once_mismatch", "stretch": True, "samples": 3, "at": {"vdd": [1.62], "temp": [-40]}}]}
    values = []
    for sample, (f3db, code) in {1: (3.95, 14), 2: (4.25, 15)}.items():
        where = f"ss_cold temp=-40 vdd=1.62 sample {sample}"
        folder = table.run_folder(tmp_path, where)
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text("* The cells of bench once\n* bq_core, extracted by Magic\n")
        values += [{"row": "f3db_once_mismatch", "where": where, "value": str(f3db)},
                   {"row": "code_once_mismatch", "where": where, "value": f"{code}.0"}]
    failed = table.run_folder(tmp_path, "ss_cold temp=-40 vdd=1.62 sample 3")
    failed.mkdir(parents=True)
    (failed / "command.log").write_text("once: ngspice failed on read.sp: timestep too small\n")
    text = "\n".join(table.record(config, values, tmp_path, "commit abc1234"))
    assert "| ss_cold | 1.62 | -40 | 2 of 3 | 3.9500 | 4.2500 |" in text
    assert "| ss_cold | 14 (1), 15 (1) |" in text
    assert "sample 2: 4.2500 MHz, above 4.2." in text
    assert "sample 3: no value (once: ngspice failed on read.sp: timestep too small)." in text
    assert text.endswith("In all, 1 of the values missed their limit and 1 of the sample runs gave no value.")
    assert table.spans([1, 2, 3, 7, 9, 10]) == "1 to 3, 7, 9 to 10"
