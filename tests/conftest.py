import pytest

from bioquad import simulate
from bioquad.band import Band


def make_corner(folder, band_mhz):
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return simulate.Corner(header, netlist, folder, "tt", 1.8, 1.0, 1.0, Band(band_mhz))


@pytest.fixture
def corner(tmp_path):
    return make_corner(tmp_path, 4)


@pytest.fixture(params=[4, 1], ids=["4mhz", "1mhz"])
def both_bands(request, tmp_path):
    return make_corner(tmp_path, request.param)
