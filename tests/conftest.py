import pytest

from bioquad import simulate


@pytest.fixture
def corner(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return simulate.Corner(header, netlist, tmp_path, "tt", 1.8, 1.0, 1.0)
