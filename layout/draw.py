from typing import NamedTuple

import klayout.db as db

# LAYERS
NWELL, DIFF, TAP = (64, 20), (65, 20), (65, 44)
POLY, LICON, LI, MCON = (66, 20), (66, 44), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2 = (68, 20), (68, 44), (69, 20), (69, 44)
MET3, VIA3, MET4 = (70, 20), (70, 44), (71, 20)
NSDM, PSDM, NPC = (93, 44), (94, 20), (95, 20)
RPM, POLYRES, CAPM = (86, 20), (66, 13), (89, 44)
TEXT = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# Interconnect from li up, and the cut above each level: (cut, half cut, half pad below, half pad above)
# The met4 pad is under met4's least area of 0.24 um2 on its own. Land a met4 wire or plate on
# it; a larger pad puts more capacitance on the filter nodes' drops.
LEVELS = (LI, MET1, MET2, MET3, MET4)
CUTS = {
    LI: (MCON, 85, (85, 165), (130, 160)),
    MET1: (VIA1, 75, (130, 160), (130, 160)),
    MET2: (VIA2, 100, (185, 185), (250, 250)),
    MET3: (VIA3, 100, (250, 250), (200, 200)),
}

# RULES (nm)
SD = 290           # source and drain beyond the gate
GATE_CLEAR = 780   # least pitch of source and drain columns, room for a gate pin's met1 between
DIFF_GAP = 400
PAD = 550          # gate contact above the diffusion
RAIL_GAP = 600     # diffusion to tap
METAL_CUTS = 1     # mcons at the end of each source and drain
RES_HEAD = 1000    # resistor body end to its head's via


def snap(value):
    return 5 * round(value / 5)


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.layers = {}

    def layer(self, layer):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        return self.layers[layer]

    def box(self, layer, x0, y0, x1, y1):
        box = db.Box(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.cell.shapes(self.layer(layer)).insert(box)

    def wire(self, layer, x0, y0, x1, y1, width):
        """A straight wire of the given width whose centre line runs from (x0, y0) to (x1, y1)."""
        if x0 == x1:
            self.box(layer, x0 - width / 2, y0, x0 + width / 2, y1)
        elif y0 == y1:
            self.box(layer, x0, y0 - width / 2, x1, y0 + width / 2)
        else:
            raise ValueError(f"wire from ({x0}, {y0}) to ({x1}, {y1}) is neither level nor upright")

    def via(self, lower, x, y):
        """The cut from one level to the next with both pads, centred on (x, y)."""
        cut, half, below, above = CUTS[lower]
        upper = LEVELS[LEVELS.index(lower) + 1]
        self.box(cut, x - half, y - half, x + half, y + half)
        self.box(lower, x - below[0], y - below[1], x + below[0], y + below[1])
        self.box(upper, x - above[0], y - above[1], x + above[0], y + above[1])

    def stack(self, x, y, one, other):
        """Cuts and pads at (x, y) from one interconnect level to another, in either order."""
        low, high = sorted((LEVELS.index(one), LEVELS.index(other)))
        for level in LEVELS[low:high]:
            self.via(level, x, y)

    def label(self, layer, text, x, y):
        """A port's name on the text purpose of the metal under (x, y)."""
        self.cell.shapes(self.layer(TEXT[layer])).insert(db.Text(text, db.Trans(snap(x), snap(y))))

    def write(self, path):
        self.layout.write(path)
        return self.cell.dbbox()


# DEVICE TABLES
# A table holds one row a device group: kind ("n" or "p"), w and l in um, drain, gate, source
# and count. A placement string lists a row segment's units left to right, one group name a unit.
class Unit(NamedTuple):
    w: int      # nm
    l: int
    drain: str
    gate: str
    source: str


def segment(table, order, kind, net=lambda name: name):
    """The units of one row segment with a dummy at each end the size of its neighbour.

    net turns a net of the table into its name where the segment is drawn.
    """
    rail = "vss" if kind == "n" else "vdd"
    units = []
    for name in order.split():
        group_kind, w, l, drain, gate, source, _ = table[name]
        if group_kind != kind:
            raise SystemExit(f"group {name} is {group_kind}, placed in a {kind} row")
        if w < 0.42:
            raise SystemExit(f"group {name} is {w} um wide, below the kit's 0.42 um")
        units.append(Unit(round(w * 1000), round(l * 1000), net(drain), net(gate), net(source)))
    first, last = units[0], units[-1]
    return [Unit(first.w, first.l, rail, rail, rail), *units, Unit(last.w, last.l, rail, rail, rail)]


def check_counts(table, orders, name):
    """Every group of a table placed as many times as it counts, over all of a cell's placement strings."""
    tokens = " ".join(orders).split()
    for group, entry in table.items():
        if tokens.count(group) != entry[6]:
            raise SystemExit(f"{name}: group {group} placed {tokens.count(group)} times, table says {entry[6]}")


# UNITS
def extension(l):
    """Source and drain length beyond the gate. Short gates get longer ones so that the gate pin's
    met1 clears the source and drain strips beside it."""
    return max(SD, GATE_CLEAR - l)


def length(unit):
    return 2 * extension(unit.l) + unit.l


def contact_columns(w):
    """Licon and mcon columns along a diffusion from local y = -w to 0: (count, first) for each."""
    contacts = (w - 370) // 340 + 1
    start = -w + (w - (170 + (contacts - 1) * 340)) // 2
    li = (contacts - 1) * 340 + 330
    cuts = (li - 170) // 360 + 1
    return (contacts, start), (cuts, start - 80 + (li - (170 + (cuts - 1) * 360)) // 2)


def arrange(units, favoured=()):
    """Offsets and orientations along a row, [(dx, unit, flipped)], and the row's length.

    Neighbours of equal w, both with l of 1 um or more, share a source or drain column where
    their nets allow, and a flipped unit has its drain on the left. The orientations come from a
    small dynamic programme in which a shared favoured net counts three times.
    """
    def ends(unit, flipped):
        return (unit.drain, unit.source) if flipped else (unit.source, unit.drain)

    def shares(left, left_flip, right, right_flip):
        if left.w != right.w or min(left.l, right.l) < 1000:
            return 0
        net = ends(left, left_flip)[1]
        if net != ends(right, right_flip)[0]:
            return 0
        return 3 if net in favoured else 1

    best = [{False: (0, [False]), True: (0, [True])}]
    for index in range(1, len(units)):
        step = {}
        for flipped in (False, True):
            step[flipped] = max(((score + shares(units[index - 1], previous, units[index], flipped), path + [flipped])
                                 for previous, (score, path) in best[-1].items()), key=lambda item: item[0])
        best.append(step)
    flips = max(best[-1].values(), key=lambda item: item[0])[1]

    placed, cursor = [], 0
    for index, (unit, flipped) in enumerate(zip(units, flips)):
        if index and shares(units[index - 1], flips[index - 1], unit, flipped):
            cursor -= extension(unit.l) + DIFF_GAP
        placed.append((cursor, unit, flipped))
        cursor += length(unit) + DIFF_GAP
    return placed, cursor - DIFF_GAP


class Pin(NamedTuple):
    net: str
    x: int
    local: int   # where met1 leaves the unit, toward the channel or, on the rail's net, toward the rail


class Row:
    """Units side by side on one gate line, their gates facing the channel: above when sign is +1.

    placed holds (x, unit, flipped) as arrange gives them. Pins are known from x alone, and the
    row is drawn once its gate line is placed. Neighbours that share diffusion and a gate net are
    joined by an li bar across their gate pads and take one gate pin, at the middle unit.
    """

    def __init__(self, kind, placed, sign=1):
        self.kind, self.placed, self.sign = kind, placed, sign
        self.rail = "vss" if kind == "n" else "vdd"
        self.depth = max(unit.w for _, unit, _ in placed)
        self.gate_y = None
        self.bare = set()
        self.bars = []        # (x0, x1) li bars across the gate pads of a run
        self.terminals = []   # per unit {"drain": Pin, "gate": Pin, "source": Pin}
        self.pins = []        # pins off the rail, each once
        self.to_rail = []     # (x, local y of the strip end nearest the rail)

        runs = []   # neighbours that share diffusion and a gate net, each [(gate, unit index, centre, end)]
        for index, (x, unit, flipped) in enumerate(placed):
            _, (cuts, cut_start) = contact_columns(unit.w)
            sd = extension(unit.l)
            columns = {"source": x + sd // 2, "drain": x + length(unit) - sd // 2}
            if flipped:
                columns = {"source": columns["drain"], "drain": columns["source"]}
            terminal = {}
            for side, column in columns.items():
                net = getattr(unit, side)
                if net == self.rail:
                    terminal[side] = Pin(net, column, cut_start - 60)
                    if (column, cut_start - 60) not in self.to_rail:
                        self.to_rail.append((column, cut_start - 60))
                else:
                    terminal[side] = self.pin(net, column, cut_start + (cuts - 1) * 360 + 230)
            self.terminals.append(terminal)
            if unit.gate == unit.drain:
                terminal["gate"] = terminal["drain"]
                continue
            if unit.gate == unit.source:
                terminal["gate"] = terminal["source"]
                continue
            gate_pad = (unit.gate, index, x + sd + unit.l // 2, x + length(unit))
            if runs and runs[-1][-1][0] == unit.gate and x < runs[-1][-1][3]:
                runs[-1].append(gate_pad)
            else:
                runs.append([gate_pad])

        self.gate_pins = set()
        for run in runs:
            middle = run[len(run) // 2][2]
            gate = self.pin(run[0][0], middle, 530)
            for _, index, _, _ in run:
                self.terminals[index]["gate"] = gate
            self.gate_pins.add(middle)
            if len(run) > 1:
                self.bars.append((run[0][2] - 165, run[-1][2] + 165))

    def pin(self, net, x, local):
        pin = Pin(net, x, local)
        if pin not in self.pins:
            self.pins.append(pin)
        return pin

    def leave_bare(self, nets):
        """Draw no metal on these nets, each on one diffusion column alone like the middle of a stack."""
        self.bare = set(nets)
        self.pins = [pin for pin in self.pins if pin.net not in self.bare]

    def y(self, local):
        return self.gate_y + self.sign * local

    def box(self, canvas, layer, x0, y0, x1, y1):
        canvas.box(layer, x0, self.y(y0), x1, self.y(y1))

    def draw(self, canvas):
        for x, unit, flipped in self.placed:
            self.unit(canvas, x, unit, flipped)
        for x0, x1 in self.bars:
            self.box(canvas, LI, x0, 220, x1, PAD)
        start = self.placed[0][0]
        end = max(x + length(unit) for x, unit, _ in self.placed)
        canvas.box(NSDM if self.kind == "n" else PSDM, start - 500, self.y(-self.depth - 130), end + 500, self.y(130))

    def unit(self, canvas, x, unit, flipped):
        w, l = unit.w, unit.l
        sd = extension(l)
        right = length(unit)
        box = lambda layer, *corners: self.box(canvas, layer, *corners)
        box(DIFF, x, -w, x + right, 0)
        box(POLY, x + sd, -w - 130, x + sd + l, PAD)
        centre = x + sd + l // 2
        if l < 270:   # poly head for a gate too narrow to hold its licon
            box(POLY, centre - 135, 220, centre + 135, PAD)
        box(LICON, centre - 85, 300, centre + 85, 470)
        box(NPC, centre - 185, 200, centre + 185, 570)
        box(LI, centre - 165, 220, centre + 165, PAD)

        (contacts, start), (cuts, cut_start) = contact_columns(w)
        # li carries each terminal along the diffusion, and met1 starts only at the end that
        # faces the terminal's rail or channel, to keep met1 off the neighbouring strips
        columns = {"s": x + sd // 2, "d": x + right - sd // 2}
        if flipped:
            columns = {"s": columns["d"], "d": columns["s"]}
        for side, column in columns.items():
            for index in range(contacts):
                box(LICON, column - 85, start + index * 340, column + 85, start + index * 340 + 170)
            box(LI, column - 85, start - 80, column + 85, start + (contacts - 1) * 340 + 250)
            net = unit.drain if side == "d" else unit.source
            if net in self.bare:
                continue
            first = 0 if net == self.rail else max(cuts - METAL_CUTS, 0)
            last = min(METAL_CUTS, cuts) - 1 if net == self.rail else cuts - 1
            for index in range(first, last + 1):
                box(MCON, column - 85, cut_start + index * 360, column + 85, cut_start + index * 360 + 170)
            box(MET1, column - 115, cut_start + first * 360 - 60, column + 115, cut_start + last * 360 + 230)

        # gate ties in li
        tied = [side for side, net in (("d", unit.drain), ("s", unit.source)) if net == unit.gate]
        for side in tied:
            column = columns[side]
            box(LI, column - 85, start, column + 85, PAD)
            box(LI, min(column - 85, centre), 220, max(column + 85, centre), PAD)
        if centre in self.gate_pins:
            box(MCON, centre - 85, 300, centre + 85, 470)
            box(MET1, centre - 115, 240, centre + 115, 530)


# TAPS
def tap(canvas, kind, x0, y0, x1, y1):
    """The body tap of kind's devices, 500 nm across with a row of contacts along it, under met1."""
    canvas.box(TAP, x0, y0, x1, y1)
    canvas.box(PSDM if kind == "n" else NSDM, x0 - 130, y0 - 130, x1 + 130, y1 + 130)
    along = x1 - x0 >= y1 - y0
    extent = (x1 - x0) if along else (y1 - y0)
    for index in range((extent - 570) // 510 + 1):
        offset = 200 + index * 510
        cut = (x0 + offset, y0 + 165) if along else (x0 + 165, y0 + offset)
        canvas.box(LICON, cut[0], cut[1], cut[0] + 170, cut[1] + 170)
        canvas.box(MCON, cut[0], cut[1], cut[0] + 170, cut[1] + 170)
    if along:
        canvas.box(LI, x0 + 100, y0 + 85, x1 - 100, y1 - 85)
        canvas.box(MET1, x0, y0 - 150, x1, y1 + 150)
    else:
        canvas.box(LI, x0 + 85, y0 + 100, x1 - 85, y1 - 100)
        canvas.box(MET1, x0 - 150, y0, x1 + 150, y1)


def rail(canvas, rows, y0, x0, x1):
    """Tap strip and met1 rail from y0 to y0 + 500, tied to the rail ends of the rows; returns the rail's centre."""
    tap(canvas, rows[0].kind, x0, y0, x1, y0 + 500)
    for row in rows:
        for x, local in row.to_rail:
            canvas.box(MET1, x - 115, row.y(local), x + 115, y0 + 250)
    return y0 + 250


# RESISTORS
def resistor(canvas, x, y, body, width=350):
    """res_high_po lying along x, its body from x to x + body, with a 2 um licon head at each end
    up to met1. Returns the centres of the heads, where the caller lands its via stacks."""
    head = 2080
    half = width // 2
    ends = x - head, x + body + head
    canvas.box(POLY, ends[0], y - half, ends[1], y + half)
    canvas.box(POLYRES, x, y - half, x + body, y + half)
    canvas.box(PSDM, ends[0] - 110, y - half - 110, ends[1] + 110, y + half + 110)
    canvas.box(NPC, ends[0] - 95, y - half - 95, ends[1] + 95, y + half + 95)
    canvas.box(RPM, ends[0] - 200, y - half - 460, ends[1] + 200, y + half + 460)

    slots = max(1, (width + 620) // 710)
    cuts = max(1, (width - 330) // 360 + 1)
    heads = []
    for inner, outer in ((x, x - 2000), (x + body, x + body + 2000)):
        low = min(inner, outer)
        for index in range(slots):
            sy = y + (index - (slots - 1) / 2) * 710
            canvas.box(LICON, low, sy - 95, low + 2000, sy + 95)
        canvas.box(LI, low - 80, y - half, low + 2080, y + half)
        for row in range(cuts):
            cy = y + (row - (cuts - 1) / 2) * 360
            for index in range(5):
                cx = low + 110 + index * 360
                canvas.box(MCON, cx, cy - 85, cx + 170, cy + 85)
        canvas.box(MET1, low + 50, y - half + 50, low + 1950, y + half - 50)
        heads.append((low + 1000, y))
    return heads
