import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from bioquad.measure import read_wrdata
from bioquad.simulate import ROOT

LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def admittance(tmp_path, track):
    # The ADC load driven at its input in AC, with the track line held high or low.
    deck = tmp_path / f"adc_{track}.sp"
    deck.write_text(f"""* ADC load admittance
.lib "{LIBRARY}" tt
.include "{ROOT / 'benches' / 'adc.spice'}"
vdd vdd 0 1.8
vss vss 0 0
vcm vcm 0 1.0
vtrack track 0 {track}
vin in 0 dc 1.0 ac 1
xadc in vcm track vdd vss adc_sample
.control
set wr_singlescale
set wr_vecnames
ac dec 10 100k 1g
let magnitude = mag(i(vin))
let phase = 180/pi*cph(-i(vin))
wrdata adc.txt magnitude phase
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return read_wrdata(tmp_path / "adc.txt", ["magnitude", "phase"])


def test_adc_load_in_track_is_300_ohm_and_half_a_picofarad(tmp_path):
    data = admittance(tmp_path, 1.8)
    frequency, magnitude = data["frequency"], data["magnitude"]
    low = frequency < 1e7
    capacitance = magnitude[low] / (2 * np.pi * frequency[low])
    assert capacitance == pytest.approx(np.full(low.sum(), 0.5e-12), rel=0.05)
    # The switch is the real part of the load's impedance, read where it is a fair share of it.
    high = frequency >= 1e8
    resistance = np.cos(np.radians(data["phase"][high])) / magnitude[high]
    assert resistance == pytest.approx(np.full(high.sum(), 300.0), rel=0.1)


def test_adc_load_in_hold_is_open(tmp_path):
    data = admittance(tmp_path, 0.0)
    assert np.all(data["magnitude"] < 1e-8)
