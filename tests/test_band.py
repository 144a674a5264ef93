import pytest

from bioquad import main_bench, negr, search, thd
from bioquad.band import Band, BandError


def test_frequencies_and_times_scale_with_the_range():
    fast, slow = Band(4), Band(1)
    assert (fast.target_hz, slow.target_hz) == (4e6, 1e6)
    assert slow.hz(search.HIGH_HZ) == pytest.approx(1e6) and slow.hz(search.LOW_HZ) == pytest.approx(100e3)
    assert slow.seconds(main_bench.START) == pytest.approx(32e-6) and fast.seconds(main_bench.START) == pytest.approx(8e-6)
    assert (fast.lowband, slow.lowband) == (0, 1)


def test_sweep_and_clock_in_both_ranges():
    assert search.ac_sweep(Band(4)) == "ac dec 40 10000 1e+08"
    assert search.ac_sweep(Band(1)) == "ac dec 40 2500 2.5e+07"
    assert main_bench.adc_clock(Band(4)) == "pulse(0 {vdd} 0 1n 1n 4.9e-08 1e-07)"
    assert main_bench.adc_clock(Band(1)) == "pulse(0 {vdd} 0 1n 1n 1.99e-07 4e-07)"


def test_thd_window_in_both_ranges():
    assert thd.window(Band(4)) == pytest.approx((400e3, 5e-6, 10e-6))
    assert thd.window(Band(1)) == pytest.approx((100e3, 20e-6, 40e-6))


def test_negr_reads_its_conductance_at_f_c():
    assert "ac lin 1 1e+06 1e+06" in negr.CONTROL.format(f_c=Band(1).target_hz)


@pytest.mark.parametrize("text", [None, "", " ", "2", "1.5", "-4", "inf", "four"])
def test_a_missing_or_garbled_band_fails(text):
    with pytest.raises(BandError, match="band_mhz"):
        Band.parse(text)


@pytest.mark.parametrize("value", [0, 2, 4.5, True])
def test_a_band_outside_the_two_ranges_fails(value):
    with pytest.raises(BandError):
        Band(value)


def test_band_parses_both_ranges():
    assert Band.parse("4") == Band(4) and Band.parse("1.0") == Band(1)
