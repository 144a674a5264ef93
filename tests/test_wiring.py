import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("wiring", Path(__file__).resolve().parent.parent / "layout" / "wiring.py")
wiring = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(wiring)

NETLIST = """.subckt bq_core inp inn xp xn outp outn vss
C0 xp vss 3f
C1 xp xn 2.0f
C2 xn vss 0.5f
C3 outp vss 4e-15
C4 outn vss 0.001p
X1 xp inn vss sky130_fd_pr__nfet_01v8 w=6 l=1
.ends
"""


def test_known_netlist():
    figures = wiring.figures(*wiring.wiring(NETLIST.split("\n")))
    assert figures["xp_wiring_ff"] == pytest.approx(5.0)
    assert figures["xn_wiring_ff"] == pytest.approx(2.5)
    assert figures["outp_wiring_ff"] == pytest.approx(4.0)
    assert figures["outn_wiring_ff"] == pytest.approx(1.0)
    assert figures["xp_to_xn_ff"] == pytest.approx(2.0)
    assert figures["x_minus_y_ff"] == pytest.approx(3.75 - 2.5)


def test_differences_keep_their_sign_in_both_orders():
    swapped = NETLIST.replace("C0 xp vss 3f", "C0 xn vss 3f").replace("C2 xn vss 0.5f", "C2 xp vss 0.5f")
    first = wiring.figures(*wiring.wiring(NETLIST.split("\n")))
    second = wiring.figures(*wiring.wiring(swapped.split("\n")))
    assert first["xp_minus_xn_ff"] == pytest.approx(2.5)
    assert second["xp_minus_xn_ff"] == pytest.approx(-2.5)
    assert first["outp_minus_outn_ff"] == pytest.approx(3.0)


@pytest.mark.parametrize("text", [
    NETLIST.replace("3f", "3x"),
    NETLIST.replace("C3 outp vss 4e-15", "C3 outp vss"),
    NETLIST.replace("C4 outn vss 0.001p", ""),
    "",
])
def test_garbled_or_missing_input_fails(text):
    with pytest.raises(ValueError):
        wiring.figures(*wiring.wiring(text.split("\n")))
