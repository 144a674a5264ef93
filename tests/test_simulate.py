import re
from pathlib import Path

import pytest

from bioquad import search, simulate


def test_environment_missing_fails(monkeypatch):
    for key in ("HEADER", "NETLIST", "DIR", "VDD", "VCM"):
        monkeypatch.delenv(f"SIGNOFF_{key}", raising=False)
    with pytest.raises(simulate.SimulationError, match="not set"):
        simulate.Corner.from_environment()


def test_environment_missing_file_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VCM", "1.0")
    with pytest.raises(simulate.SimulationError, match="does not exist"):
        simulate.Corner.from_environment()


def set_environment(monkeypatch, corner, band="4"):
    for key, value in (("HEADER", corner.header), ("NETLIST", corner.netlist), ("DIR", corner.folder),
                       ("VDD", "1.62"), ("VCM", "1.0"), ("BAND_MHZ", band)):
        monkeypatch.setenv(f"SIGNOFF_{key}", str(value))


def test_band_from_the_environment(monkeypatch, corner):
    set_environment(monkeypatch, corner, "1")
    band = simulate.Corner.from_environment().band
    assert (band.mhz, band.lowband, band.target_hz) == (1, 1, 1e6)
    set_environment(monkeypatch, corner, "4")
    assert simulate.Corner.from_environment().band.lowband == 0


@pytest.mark.parametrize("text", ["", "2", "0.25", "4 MHz", "nan"])
def test_band_garbled_fails(monkeypatch, corner, text):
    set_environment(monkeypatch, corner, text)
    with pytest.raises(simulate.SimulationError, match="band_mhz"):
        simulate.Corner.from_environment()


def test_band_missing_fails(monkeypatch, corner):
    set_environment(monkeypatch, corner)
    monkeypatch.delenv("SIGNOFF_BAND_MHZ")
    with pytest.raises(simulate.SimulationError, match="band_mhz is not set"):
        simulate.Corner.from_environment()


def test_input_common_mode_defaults_to_vcm(monkeypatch, corner):
    set_environment(monkeypatch, corner)
    monkeypatch.delenv("SIGNOFF_VICM", raising=False)
    assert simulate.Corner.from_environment().vicm == 1.0
    monkeypatch.setenv("SIGNOFF_VICM", "0.95")
    assert simulate.Corner.from_environment().vicm == 0.95


def test_tones_drive_the_sides_in_antiphase():
    lines = simulate.tones((0.5e6, 0.1), (16e6, 0.04)).split("\n")
    amplitudes = {line.split()[0]: float(re.search(r"sin\(0 (\S+) ", line)[1]) for line in lines if "sin(" in line}
    assert amplitudes == {"vsp0": 0.05, "vsp1": 0.02, "vsn0": -0.05, "vsn1": -0.02}
    assert "vspdc p1 0 dc {vicm}" in lines and "vsndc n1 0 dc {vicm}" in lines


def test_fixture_names_every_driven_node(corner):
    text = simulate.fixture(corner, "vsp sp 0 dc 1\nvsn sn 0 dc 1", supply="pwl(0 0 1u {vdd})")
    assert "vdd vdd 0 pwl(0 0 1u {vdd})" in text
    assert re.search(r"(?m)^vtest tests 0 ", text) and re.search(r"(?m)^vtrack track 0 ", text)
    assert "fixture.spice" in text


def test_failed_run_raises(corner, tmp_path):
    with pytest.raises(simulate.SimulationError):
        simulate.run(corner, "broken", "xnothing a b no_such_subcircuit", "op")


def test_report_prints_in_the_form_signoff_reads(capsys):
    simulate.report({"f3db_mhz": 3.98731, "best_code": 8, "dc_gain_db": -0.27})
    assert capsys.readouterr().out.split("\n")[:3] == ["f3db_mhz = 3.98731", "best_code = 8", "dc_gain_db = -0.27"]


def test_command_exits_non_zero_on_a_failed_measurement():
    def main():
        raise simulate.MeasureError("gain never falls 3 dB")

    with pytest.raises(SystemExit) as stop:
        simulate.command("trim", main)
    assert stop.value.code == "trim: gain never falls 3 dB"


# SCHEMATICS AGAINST SIGNOFF'S NETLIST

def included(text):
    return [line.split('"')[1] for line in text.split("\n") if line.startswith(".include")]


def test_every_schematic_is_included_where_signoff_supplies_none(corner):
    files = [Path(path).name for path in included(simulate.cells(corner))]
    assert files[:2] == ["header.spice", "cells.spice"]
    assert {"bq_core.spice", "bioquad.spice", "bq_ota.spice", "bq_bias.spice"} <= set(files)


def test_an_extracted_core_is_the_only_bq_core_in_the_deck(corner):
    corner.netlist.write_text(".subckt bq_core inp inn xp xn\nc1 xp 0 1f\n.ends bq_core\n"
                              ".subckt bq_bias trim0 vbn\n.ends bq_bias\n")
    files = included(simulate.cells(corner))
    assert str(corner.netlist) in files
    names = [Path(path).name for path in files]
    assert "bq_core.spice" not in names and "bq_bias.spice" not in names
    assert "bioquad.spice" in names and "bioquad_loops.spice" in names
    definitions = [name for path in files for name in simulate.defined(Path(path).read_text())]
    assert definitions.count("bq_core") == 1
    # A flat extraction of bq_bias leaves out the schematic's R_B stack with the rest of its file.
    assert "bq_rstack" not in definitions


def test_a_core_defined_twice_stops_the_run(corner):
    corner.netlist.write_text(".subckt bq_core a\n.ends\n.SUBCKT BQ_CORE a\n.ends\n")
    with pytest.raises(simulate.SimulationError, match="defined twice"):
        simulate.cells(corner)


def test_a_netlist_with_part_of_a_file_stops_the_run(corner):
    corner.netlist.write_text(".subckt bq_rstack a b vss\n.ends\n")
    with pytest.raises(simulate.SimulationError, match="bq_rstack.*but not bq_bias"):
        simulate.cells(corner)


def test_trim_pins_set_each_bit_of_the_code(corner):
    levels = {}
    for line in search.trim_pins(corner, 9).split("\n"):
        name, value = re.fullmatch(r"alter (vtrim\d) = (\S+)", line).groups()
        levels[name] = float(value)
    assert levels == {"vtrim0": corner.vdd, "vtrim1": 0.0, "vtrim2": 0.0, "vtrim3": corner.vdd}
    assert " = 0" not in search.trim_pins(corner, 15) and f" = {corner.vdd:g}" not in search.trim_pins(corner, 0)
