import importlib.util

import pytest

from bioquad import simulate, supply
from bioquad.simulate import ROOT


def load_table():
    spec = importlib.util.spec_from_file_location("supply_table", ROOT / "benches" / "supply_table.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_solved_supply_must_match():
    assert supply.solved_supply("held_supply = 1.62\n", "held", 1.62) == pytest.approx(1.62)
    with pytest.raises(simulate.SimulationError, match="not at 1.98"):
        supply.solved_supply("held_supply = 1.80\n", "held", 1.98)
    with pytest.raises(ValueError):
        supply.solved_supply("trim_supply = 1.80\n", "held", 1.80)
    with pytest.raises(ValueError):
        supply.solved_supply("held_supply = nan\n", "held", 1.80)


def test_trim_supply_from_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TRIM_VDD", raising=False)
    assert supply.trim_supply() == supply.TRIM_VDD
    monkeypatch.setenv("SIGNOFF_TRIM_VDD", "1.71")
    assert supply.trim_supply() == pytest.approx(1.71)
    monkeypatch.setenv("SIGNOFF_TRIM_VDD", "1.7x")
    with pytest.raises(simulate.SimulationError):
        supply.trim_supply()


def write_run(folder, corner, vdd, code, shift, f3db, extracted=True, band=None):
    run = folder / "spec" / "supply" / (f"{corner}_vdd_{vdd}" if band is None else f"{corner}_band_mhz_{band}_vdd_{vdd}")
    run.mkdir(parents=True)
    figures = {"code": code, "trim_vdd_v": 1.8, "vdd_v": vdd, "f0_trim_mhz": 4.1, "f3db_trim_mhz": 4.0,
               "f0_mhz": 4.1 * (1 + shift / 100), "f3db_mhz": f3db, "q": 0.69, "f0_shift_pct": shift,
               "f3db_shift_pct": shift}
    (run / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    (run / "cells.spice").write_text("* bq_core, extracted by Magic\n" if extracted else "* schematic\n")
    return run


def test_table_spans_and_misses(tmp_path):
    table = load_table()
    write_run(tmp_path, "tt", 1.62, 9, -1.5, 3.95)
    write_run(tmp_path, "tt", 1.98, 9, 1.25, 4.05)
    write_run(tmp_path, "ss_cold", 1.62, 14, -2.0, 3.75)
    write_run(tmp_path, "ss_cold", 1.98, 14, 0.5, 4.0)
    found = table.runs(tmp_path)
    assert list(found) == [4]
    shifts, f3db, supplies, widest, misses = table.table(found[4])
    assert supplies == [1.62, 1.98]
    assert widest == pytest.approx(2.75)
    assert misses == 1
    assert shifts[2].startswith("| tt | 9 |") and shifts[2].endswith("| 2.75 |")
    assert shifts[3].startswith("| ss_cold | 14 |") and shifts[3].endswith("| 2.50 |")


def test_table_keeps_the_ranges_apart(tmp_path):
    table = load_table()
    write_run(tmp_path, "ss_cold", 1.62, 14, -0.4, 3.98, band="4.0")
    write_run(tmp_path, "ss_cold", 1.62, 13, -0.5, 0.94, band="1.0")
    write_run(tmp_path, "ss_cold", 1.98, 13, 0.4, 0.96, band="1.0")
    found = table.runs(tmp_path)
    assert sorted(found) == [1, 4]
    assert table.table(found[4])[4] == 0
    assert table.table(found[1], table.Band(1))[4] == 1
    # 0.96 MHz judged against the 4 MHz window would be a second miss
    assert table.table(found[1])[4] == 2
    write_run(tmp_path / "garbled", "tt", 1.62, 9, -0.4, 3.98, band="2.0")
    with pytest.raises(SystemExit):
        table.runs(tmp_path / "garbled")


def test_table_refuses_bad_runs(tmp_path):
    table = load_table()
    with pytest.raises(SystemExit):
        table.runs(tmp_path)
    run = write_run(tmp_path, "tt", 1.62, 9, -1.5, 3.95)
    (run / "command.log").write_text("code = 9\nf0_shift_pct = garbled\n")
    with pytest.raises(SystemExit):
        table.runs(tmp_path)
    write_run(tmp_path / "other", "tt", 1.62, 9, -1.5, 3.95, extracted=False)
    with pytest.raises(SystemExit):
        table.runs(tmp_path / "other")
    write_run(tmp_path / "codes", "tt", 1.62, 9, -1.5, 3.95)
    write_run(tmp_path / "codes", "tt", 1.98, 10, 1.0, 4.0)
    with pytest.raises(SystemExit):
        table.table(table.runs(tmp_path / "codes")[4])
