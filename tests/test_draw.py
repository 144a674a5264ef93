import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("draw", Path(__file__).resolve().parent.parent / "layout" / "draw.py")
draw = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(draw)

TABLE = {
    "m": ("n", 6, 1, "d", "g", "s", 2),
    "sw": ("n", 0.5, 0.15, "y", "a", "vss", 1),
    "ld": ("p", 6, 2, "d", "d", "vdd", 1),
}


def shapes(canvas, layer):
    return [shape.box for shape in canvas.cell.shapes(canvas.layer(layer)).each()]


def test_segment_puts_a_dummy_of_its_neighbours_size_at_each_end():
    units = draw.segment(TABLE, "sw m m", "n", lambda net: f"x1.{net}")
    assert len(units) == 5
    assert units[0] == draw.Unit(500, 150, "vss", "vss", "vss")
    assert units[-1] == draw.Unit(6000, 1000, "vss", "vss", "vss")
    assert units[2] == draw.Unit(6000, 1000, "x1.d", "x1.g", "x1.s")


def test_segment_refuses_a_group_of_the_other_kind():
    with pytest.raises(SystemExit, match="placed in a n row"):
        draw.segment(TABLE, "m ld", "n")


def test_counts_must_match_the_table():
    draw.check_counts(TABLE, ["sw m", "m", "ld"], "cell")
    with pytest.raises(SystemExit, match="group m placed 1 times"):
        draw.check_counts(TABLE, ["sw m", "ld"], "cell")


def test_equal_neighbours_share_a_column_and_one_gate_pin():
    units = [draw.Unit(6000, 1000, "d", "g", "s"), draw.Unit(6000, 1000, "d", "g", "s")]
    placed, length = draw.arrange(units)
    assert length == 2 * (2 * draw.SD + 1000) - draw.SD
    row = draw.Row("n", placed)
    gates = [pin for pin in row.pins if pin.net == "g"]
    assert len(gates) == 1 and len(row.bars) == 1
    assert row.terminals[0]["gate"] == row.terminals[1]["gate"] == gates[0]
    assert len({pin.x for pin in row.pins if pin.net in ("d", "s")}) == 3


def test_favoured_nets_decide_which_column_is_shared():
    units = [draw.Unit(6000, 1000, "a", "g", "b"), draw.Unit(6000, 1000, "a", "g", "b")]
    for net in ("a", "b"):
        placed, _ = draw.arrange(units, {net})
        row = draw.Row("n", placed)
        assert len({pin.x for pin in row.pins if pin.net == net}) == 1


def test_a_short_gate_leaves_room_for_its_pin_between_source_and_drain():
    placed, _ = draw.arrange([draw.Unit(500, 150, "y", "a", "b")])
    terminal = draw.Row("n", placed).terminals[0]
    xs = sorted(terminal[side].x for side in ("source", "gate", "drain"))
    assert min(b - a for a, b in zip(xs, xs[1:])) >= draw.GATE_CLEAR // 2


def test_rail_nets_tie_to_the_rail_and_tied_gates_take_no_pin():
    placed, _ = draw.arrange([draw.Unit(6000, 2000, "d", "d", "vdd")])
    row = draw.Row("p", placed, sign=-1)
    assert [pin.net for pin in row.pins] == ["d"]
    assert len(row.to_rail) == 1
    assert row.terminals[0]["gate"] == row.terminals[0]["drain"]


def test_leave_bare_drops_the_pins_of_a_net():
    units = [draw.Unit(6000, 1000, "m", "g", "s"), draw.Unit(6000, 1000, "d", "g", "m")]
    row = draw.Row("n", draw.arrange(units)[0])
    row.leave_bare({"m"})
    assert "m" not in {pin.net for pin in row.pins}


def test_stack_draws_every_cut_between_two_levels_in_either_order():
    canvas = draw.Canvas("test")
    canvas.stack(0, 0, draw.MET3, draw.LI)
    assert [len(shapes(canvas, cut)) for cut in (draw.MCON, draw.VIA1, draw.VIA2, draw.VIA3)] == [1, 1, 1, 0]


def test_a_pad_below_met4_meets_its_metal_minimum_area():
    canvas = draw.Canvas("test")
    canvas.stack(0, 0, draw.LI, draw.MET4)
    minimum = {draw.LI: 0.0561, draw.MET1: 0.083, draw.MET2: 0.0676, draw.MET3: 0.24}
    for layer, area in minimum.items():
        assert min(box.area() for box in shapes(canvas, layer)) * 1e-6 >= area


def test_wires_run_straight():
    canvas = draw.Canvas("test")
    canvas.wire(draw.MET2, 0, 100, 5000, 100, 320)
    assert shapes(canvas, draw.MET2)[0].height() == 320
    with pytest.raises(ValueError):
        canvas.wire(draw.MET2, 0, 0, 100, 100, 320)


def test_resistor_heads_sit_beyond_the_body():
    canvas = draw.Canvas("test")
    heads = draw.resistor(canvas, 0, 0, 40000)
    assert heads == [(-draw.RES_HEAD, 0), (40000 + draw.RES_HEAD, 0)]
    body = shapes(canvas, draw.POLYRES)[0]
    assert (body.width(), body.height()) == (40000, 350)
