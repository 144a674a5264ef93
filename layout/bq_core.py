import sys

import klayout.db as db

# LAYERS
NWELL, DIFF, TAP = (64, 20), (65, 20), (65, 44)
POLY, LICON, LI, MCON = (66, 20), (66, 44), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2 = (68, 20), (68, 44), (69, 20), (69, 44)
MET3, VIA3, MET4 = (70, 20), (70, 44), (71, 20)
NSDM, PSDM, NPC = (93, 44), (94, 20), (95, 20)
RPM, POLYRES, CAPM = (86, 20), (66, 13), (89, 44)
TEXT = {MET1: (68, 5), MET2: (69, 5)}

# DEVICE TABLES
# One row a device group: kind, w and l (um), drain, gate, source, count. Each placement row
# lists groups left to right, one token a unit; D is a dummy the size of its neighbour.
OTA = {
    "aw": ("n", 6, 1, "outa", "ina", "sa", 6),
    "anu1": ("n", 6.75, 1, "outb", "inb", "ma1", 1),   # lone side, two stacks of two
    "anl1": ("n", 6.75, 1, "ma1", "inb", "sa", 1),
    "anu2": ("n", 6.75, 1, "outb", "inb", "ma2", 1),
    "anl2": ("n", 6.75, 1, "ma2", "inb", "sa", 1),
    "at": ("n", 12, 2, "sa", "vbn", "vss", 7),
    "bw": ("n", 6, 1, "outb", "inb", "sb", 6),
    "bnu1": ("n", 6.75, 1, "outa", "ina", "mb1", 1),
    "bnl1": ("n", 6.75, 1, "mb1", "ina", "sb", 1),
    "bnu2": ("n", 6.75, 1, "outa", "ina", "mb2", 1),
    "bnl2": ("n", 6.75, 1, "mb2", "ina", "sb", 1),
    "bt": ("n", 12, 2, "sb", "vbn", "vss", 7),
    "cw": ("n", 7, 1, "outa", "ina", "sc", 3),
    "cn": ("n", 3.5, 1, "outb", "inb", "sc", 1),
    "ct": ("n", 7, 1, "sc", "vbt", "vss", 3),
    "cth": ("n", 3.5, 1, "sc", "vbt", "vss", 1),
    "dw": ("n", 7, 1, "outb", "inb", "sd", 3),
    "dn": ("n", 3.5, 1, "outa", "ina", "sd", 1),
    "dt": ("n", 7, 1, "sd", "vbt", "vss", 3),
    "dth": ("n", 3.5, 1, "sd", "vbt", "vss", 1),
    "la": ("p", 6, 2, "outa", "lda", "vdd", 7),
    "lb": ("p", 6, 2, "outb", "ldb", "vdd", 7),
    "pa": ("p", 7, 2, "outa", "vpt", "vdd", 3),
    "pah": ("p", 3.5, 2, "outa", "vpt", "vdd", 1),
    "pb": ("p", 7, 2, "outb", "vpt", "vdd", 3),
    "pbh": ("p", 3.5, 2, "outb", "vpt", "vdd", 1),
}
OTA_ROWS = {
    "pair": "D cw cw dw cn aw aw bw bw bnl1 bnu1 bnu2 bnl2 bw aw aw bw anl1 anu1 anu2 anl2 bw bw aw aw dn cw dw dw D",
    "tail": "D ct ct dt cth at at bt bt at bt at at bt bt bt bt at at dth ct dt dt D",
    "load": "D pa pa pb pah la la lb lb la lb la la lb lb lb lb la la pbh pa pb pb D",
}

CMFB = {
    "ip": ("n", 6, 1, "vdd", "inp", "s1", 1),
    "rp": ("n", 6, 1, "refd", "ref", "s2", 1),
    "im": ("n", 6, 1, "vdd", "inn", "s3", 1),
    "rm": ("n", 6, 1, "refd", "ref", "s4", 1),
    "t1": ("n", 12, 2, "s1", "vbn", "vss", 1),
    "t2": ("n", 12, 2, "s2", "vbn", "vss", 1),
    "t3": ("n", 12, 2, "s3", "vbn", "vss", 1),
    "t4": ("n", 12, 2, "s4", "vbn", "vss", 1),
    "nd": ("n", 6, 1, "nd", "nd", "vss", 2),
    "nc": ("n", 6, 1, "ld", "nd", "vss", 2),
    "pr": ("p", 6, 0.5, "refd", "refd", "vdd", 4),
    "pm": ("p", 6, 0.5, "nd", "refd", "vdd", 4),
    "pd": ("p", 6, 2, "ld", "ld", "vdd", 2),
}
CMFB_ROWS = {
    "pair": "D ip rp nd nc nc nd rm im D",
    "tail": "D t1 t2 t4 t3 D",
    "load": "D pr pm pr pm pd pd pm pr pm pr D",
}
CMFB_RESISTORS = (("s1", "s2"), ("s3", "s4"))  # res_high_po, w = 0.35 um, l = rdeg

# CORE
# Instances left to right with their port nets; ports not named keep their own name. Each CMFB
# sits between a g2 cell and its gm neighbour, so the row stays mirror-symmetric.
PLACEMENT = (
    ("xg2p", "ota", {"ina": "xp", "inb": "outp", "outa": "xp", "outb": "outp",
                     "lda": "ldx", "ldb": "ldy", "vbt": "vss", "vpt": "vdd"}, None),
    ("xcmx", "cmfb", {"inp": "xp", "inn": "xn", "ref": "vcm", "ld": "ldxo"}, 40),
    ("xin", "ota", {"ina": "inp", "inb": "inn", "outa": "xn", "outb": "xp", "lda": "ldx", "ldb": "ldx",
                    "vbt": "vss", "vpt": "vdd"}, None),
    ("xfb", "ota", {"ina": "outp", "inb": "outn", "outa": "xp", "outb": "xn", "lda": "ldx", "ldb": "ldx"}, None),
    ("xcmy", "cmfb", {"inp": "outp", "inn": "outn", "ref": "vcm", "ld": "ldyo"}, 2),
    ("xg2n", "ota", {"ina": "xn", "inb": "outn", "outa": "xn", "outb": "outn",
                     "lda": "ldx", "ldb": "ldy", "vbt": "vss", "vpt": "vdd"}, None),
)
PORTS = ("inp", "inn", "xp", "xn", "outp", "outn", "vcm", "ldxo", "ldx", "ldyo", "ldy", "vbn", "vbt", "vpt")
GLOBAL = set(PORTS) | {"vdd", "vss"}
PAIRS = (("xp", "xn"), ("outp", "outn"))
ROW_KINDS = {"pair": "n", "tail": "n", "load": "p"}

# Each filter capacitor is two MIM units, and C1 and C3 are each a cross-quad of their p and n units.
CAP_UNIT = 35300
QUAD_GAP = 6000    # between the columns of a quad, where the drops come down
QUADS = (("xp", "xn"), ("outp", "outn"))

# RULES (nm)
SD = 290           # source and drain beyond the gate
DIFF_GAP = 400
PAD = 550          # gate contact above the diffusion
TRACK = 320        # met2 track width
NODE_TRACK = 200   # filter-node tracks, widened only at their vias
TRACK_PITCH = 700
CHANNEL_START = 450
RAIL_GAP = 600     # diffusion to tap
STRAP = 400        # met3 strap width
STRAP_CLEAR = 1000
METAL_CUTS = 1     # mcons at the end of each source and drain


def snap(value):
    return 5 * round(value / 5)


class Canvas:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("bq_core")
        self.layers = {}

    def box(self, layer, x0, y0, x1, y1):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        box = db.Box(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.cell.shapes(self.layers[layer]).insert(box)

    def label(self, layer, text, x, y):
        target = TEXT[layer]
        if target not in self.layers:
            self.layers[target] = self.layout.layer(*target)
        self.cell.shapes(self.layers[target]).insert(db.Text(text, db.Trans(snap(x), snap(y))))

    def via(self, cut, x, y):
        """A single cut with its metals above and below, centred on (x, y)."""
        if cut == VIA1:
            self.box(VIA1, x - 75, y - 75, x + 75, y + 75)
            self.box(MET1, x - 130, y - 160, x + 130, y + 160)
            self.box(MET2, x - 130, y - 160, x + 130, y + 160)
        elif cut == VIA2:
            self.box(VIA2, x - 100, y - 100, x + 100, y + 100)
            self.box(MET2, x - 185, y - 185, x + 185, y + 185)
            self.box(MET3, x - 250, y - 250, x + 250, y + 250)
        elif cut == VIA3:
            self.box(VIA3, x - 100, y - 100, x + 100, y + 100)
            self.box(MET3, x - 250, y - 250, x + 250, y + 250)
            self.box(MET4, x - 200, y - 200, x + 200, y + 200)


# UNITS
def contact_columns(w):
    """Licon and mcon columns along a diffusion from local y = -w to 0: (count, first) for each."""
    contacts = (w - 370) // 340 + 1
    start = -w + (w - (170 + (contacts - 1) * 340)) // 2
    li = (contacts - 1) * 340 + 330
    cuts = (li - 170) // 360 + 1
    return (contacts, start), (cuts, start - 80 + (li - (170 + (cuts - 1) * 360)) // 2)


class Row:
    """A row of units whose gates face its channel. sign is +1 when the channel lies above.

    Pins and rail ties are known from x alone; the row is drawn once its gate line is placed.
    """

    def __init__(self, kind, sign, units):
        self.kind, self.sign, self.units = kind, sign, units
        self.rail = "vss" if kind == "n" else "vdd"
        self.depth = max(w for _, w, *_ in units)
        self.gate_y = None
        self.pins = []      # (net, x, local y where the strip leaves the unit)
        self.to_rail = []   # (x, local y of the strip end nearest the rail)
        self.bars = []      # (x0, x1) li bars across the gate pads of a run
        self.bare = set()   # nets on one diffusion column alone, left without metal
        runs = []           # neighbours that share diffusion and a gate net, each [(gate, centre, end)]
        for x, w, l, drain, gate, source, flipped in units:
            (_, _), (cuts, cut_start) = contact_columns(w)
            right = 2 * SD + l
            left_net, right_net = (drain, source) if flipped else (source, drain)
            for column, net in ((x + SD // 2, left_net), (x + right - SD // 2, right_net)):
                if net == self.rail:
                    self.to_rail.append((column, cut_start - 60))
                else:
                    self.pins.append((net, column, cut_start + (cuts - 1) * 360 + 230))
            if gate in (drain, source):
                continue
            gate_pad = (gate, x + SD + l // 2, x + right)
            if runs and runs[-1][-1][0] == gate and x < runs[-1][-1][2]:
                runs[-1].append(gate_pad)
            else:
                runs.append([gate_pad])

        # one pin a run, from its middle gate
        self.gate_pins = set()
        for run in runs:
            self.pins.append((run[0][0], run[len(run) // 2][1], 530))
            self.gate_pins.add(run[len(run) // 2][1])
            if len(run) > 1:
                self.bars.append((run[0][1] - 165, run[-1][1] + 165))

    def y(self, local):
        return self.gate_y + self.sign * local

    def box(self, canvas, layer, x0, y0, x1, y1):
        canvas.box(layer, x0, self.y(y0), x1, self.y(y1))

    def draw(self, canvas):
        for unit in self.units:
            self.unit(canvas, *unit)
        for x0, x1 in self.bars:
            self.box(canvas, LI, x0, 220, x1, PAD)
        end = max(x + 2 * SD + l for x, _, l, *_ in self.units)
        canvas.box(NSDM if self.kind == "n" else PSDM, self.units[0][0] - 500, self.y(-self.depth - 130), end + 500, self.y(130))

    def unit(self, canvas, x, w, l, drain, gate, source, flipped):
        right = 2 * SD + l
        box = lambda layer, *corners: self.box(canvas, layer, *corners)
        box(DIFF, x, -w, x + right, 0)
        box(POLY, x + SD, -w - 130, x + SD + l, PAD)
        centre = x + SD + l // 2
        box(LICON, centre - 85, 300, centre + 85, 470)
        box(NPC, centre - 185, 200, centre + 185, 570)
        box(LI, centre - 165, 220, centre + 165, PAD)

        (contacts, start), (cuts, cut_start) = contact_columns(w)
        # li carries each terminal along the diffusion, and met1 starts only at the end that
        # faces the terminal's rail or channel, to keep met1 off the neighbouring strips
        columns = {"s": x + SD // 2, "d": x + right - SD // 2}
        if flipped:
            columns = {"s": columns["d"], "d": columns["s"]}
        for side, column in columns.items():
            for index in range(contacts):
                box(LICON, column - 85, start + index * 340, column + 85, start + index * 340 + 170)
            box(LI, column - 85, start - 80, column + 85, start + (contacts - 1) * 340 + 250)
            net = drain if side == "d" else source
            if net in self.bare:
                continue
            first = 0 if net == self.rail else max(cuts - METAL_CUTS, 0)
            last = min(METAL_CUTS, cuts) - 1 if net == self.rail else cuts - 1
            for index in range(first, last + 1):
                box(MCON, column - 85, cut_start + index * 360, column + 85, cut_start + index * 360 + 170)
            box(MET1, column - 115, cut_start + first * 360 - 60, column + 115, cut_start + last * 360 + 230)

        # gate ties in li
        tied = [side for side, net in (("d", drain), ("s", source)) if net == gate]
        for side in tied:
            column = columns[side]
            box(LI, column - 85, start, column + 85, PAD)
            box(LI, min(column - 85, centre), 220, max(column + 85, centre), PAD)
        if centre in self.gate_pins:
            box(MCON, centre - 85, 300, centre + 85, 470)
            box(MET1, centre - 115, 240, centre + 115, 530)


def units_of(table, order, ports, prefix, kind):
    """Units of one placement row in order, with nets named at the top level: (w, l, d, g, s) in nm."""
    def net(local):
        if local in ports:
            return ports[local]
        return local if local in GLOBAL else f"{prefix}.{local}"

    tokens, units = order.split(), []
    rail = "vss" if kind == "n" else "vdd"
    for index, token in enumerate(tokens):
        if token == "D":
            neighbour = tokens[index + 1] if index == 0 else tokens[index - 1]
            _, w, l, *_ = table[neighbour]
            units.append((w, l, rail, rail, rail))
        else:
            group_kind, w, l, drain, gate, source, _ = table[token]
            if group_kind != kind:
                raise SystemExit(f"{prefix}: group {token} is {group_kind}, placed in a {kind} row")
            units.append((w, l, net(drain), net(gate), net(source)))
    return [(round(w * 1000), round(l * 1000), d, g, s) for w, l, d, g, s in units]


def check_counts(table, orders, prefix):
    tokens = " ".join(orders.values()).split()
    for name, entry in table.items():
        if tokens.count(name) != entry[6]:
            raise SystemExit(f"{prefix}: group {name} placed {tokens.count(name)} times, table says {entry[6]}")


def arrange(units):
    """Offsets and orientations along a row: [(dx, w, l, d, g, s, flipped)] and the row's width.

    Neighbours of equal w, both with l of 1 um or more, share a source or drain column where
    their nets allow, and a flipped unit has its drain on the left. The orientations come from a
    small dynamic programme that favours sharing the filter nodes, whose strips cost the most.
    """
    def ends(unit, flipped):
        _, _, d, _, s = unit
        return (d, s) if flipped else (s, d)

    def shares(left, left_flip, right, right_flip):
        """0 if the two units cannot share; a shared filter node counts three times."""
        if left[0] != right[0] or min(left[1], right[1]) < 1000:
            return 0
        net = ends(left, left_flip)[1]
        if net != ends(right, right_flip)[0]:
            return 0
        return 3 if any(net in pair for pair in PAIRS) else 1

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
        w, l, d, g, s = unit
        if index and shares(units[index - 1], flips[index - 1], unit, flipped):
            cursor -= SD + DIFF_GAP
        placed.append((cursor, w, l, d, g, s, flipped))
        cursor += 2 * SD + l + DIFF_GAP
    return placed, cursor - DIFF_GAP


# CHANNELS
class Channel:
    def __init__(self, row, flip=False):
        self.row, self.flip = row, flip
        self.points = {}    # net: x positions that must be reached
        self.lanes = {}     # net: lane index
        self.spans = {}     # net: (x0, x1)

    def add(self, net, x):
        self.points.setdefault(net, []).append(x)

    def track_y(self, net):
        return self.row.y(CHANNEL_START + self.lanes[net] * TRACK_PITCH)

    def assign(self, extent):
        """Filter-node tracks in one channel run equally long, which matches X with Y and p with n.
        They take every other lane next to the row, with one more lane between X and Y, so no
        track runs beside them, and p and n swap places between the channels of a row pair to
        even out their strip lengths. Other nets share lanes beyond, left-edge first."""
        spans = {net: [min(xs) - 300, max(xs) + 300] for net, xs in self.points.items()}
        nodes = [net for pair in PAIRS for net in pair if net in spans]
        length = max((spans[net][1] - spans[net][0] for net in nodes), default=0)
        for net in nodes:
            x0, x1 = spans[net]
            grow = length - (x1 - x0)
            spans[net] = [x0, x1 + grow] if x1 + grow <= extent else [x0 - grow, x1]
        self.spans = spans
        nodes = [net for pair in PAIRS for net in (pair[::-1] if self.flip else pair) if net in spans]
        for index, net in enumerate(nodes):
            self.lanes[net] = 2 * index + index // 2
        first = max(self.lanes.values(), default=-2) + 2
        lanes = []
        for net in sorted(set(spans) - set(nodes), key=lambda net: (spans[net][0], net)):
            x0, x1 = spans[net]
            for index, lane in enumerate(lanes):
                if all(x1 + 1000 < a or b + 1000 < x0 for a, b in lane):
                    lane.append((x0, x1))
                    break
            else:
                index = len(lanes)
                lanes.append([(x0, x1)])
            self.lanes[net] = first + index
        return first + len(lanes)

    def draw(self, canvas):
        for net, (x0, x1) in self.spans.items():
            y = self.track_y(net)
            width = NODE_TRACK if any(net in pair for pair in PAIRS) else TRACK
            canvas.box(MET2, x0, y - width // 2, x1, y + width // 2)
            if width < TRACK:
                # close the notches that via pads a little apart would leave on a narrow track
                xs = sorted(set(self.points[net]))
                for a, b in zip(xs, xs[1:]):
                    if b - a < 700:
                        canvas.box(MET2, a, y - TRACK // 2, b, y + TRACK // 2)
        for net, x, local in self.row.pins:
            y = self.track_y(net)
            canvas.box(MET1, x - 115, self.row.y(local - 60), x + 115, y)
            canvas.via(VIA1, x, y)


def tap(canvas, kind, x0, y0, x1, y1):
    """A tap 500 nm across with a row of contacts along it, under met1."""
    canvas.box(TAP, x0, y0, x1, y1)
    canvas.box(PSDM if kind == "n" else NSDM, x0 - 130, y0 - 130, x1 + 130, y1 + 130)
    along = x1 - x0 >= y1 - y0
    length = (x1 - x0) if along else (y1 - y0)
    for index in range((length - 570) // 510 + 1):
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


def rail(canvas, rows, kind, y0, x0, x1):
    """Tap strip and met1 rail from y0 to y0 + 500, tied to the rail ends of the given rows."""
    tap(canvas, kind, x0, y0, x1, y0 + 500)
    for row in rows:
        for x, local in row.to_rail:
            canvas.box(MET1, x - 115, row.y(local), x + 115, y0 + 250)
    return y0 + 250


# RESISTOR
def resistor(canvas, x, y, length):
    """res_high_po, w = 0.35 um, body from x to x + length; the heads' vias sit 1 um beyond each end."""
    head = 2080
    canvas.box(POLY, x - head, y - 175, x + length + head, y + 175)
    canvas.box(POLYRES, x, y - 175, x + length, y + 175)
    canvas.box(PSDM, x - head - 110, y - 285, x + length + head + 110, y + 285)
    canvas.box(NPC, x - head - 95, y - 270, x + length + head + 95, y + 270)
    canvas.box(RPM, x - head - 200, y - 635, x + length + head + 200, y + 635)
    for inner, outer in ((x, x - 2000), (x + length, x + length + 2000)):
        canvas.box(LICON, inner, y - 95, outer, y + 95)
        canvas.box(LI, min(inner, outer) - 80, y - 175, max(inner, outer) + 80, y + 175)
        cuts = 5
        for index in range(cuts):
            cx = min(inner, outer) + 100 + 10 + index * 360
            canvas.box(MCON, cx, y - 85, cx + 170, y + 85)
        canvas.box(MET1, min(inner, outer) + 50, y - 125, min(inner, outer) + 1950, y + 125)
        centre = (inner + outer) // 2
        canvas.via(VIA1, centre, y)
        canvas.via(VIA2, centre, y)


# CAPACITORS
def quad(canvas, x, y, nets):
    """Four MIM units in a cross-quad, the bottom plates joined on vss by met3 bars at both sides.

    Returns the two channel tracks {net: (y, x0, x1)}, and the quad's width and height.
    """
    gap, margin = QUAD_GAP, 1500
    channel = margin + 500 + 700 + 500 + margin
    size = CAP_UNIT
    width = 2 * size + gap
    top_row, bottom_row = y + size + channel, y
    track_y = {nets[0]: bottom_row + size + margin + 250, nets[1]: bottom_row + size + margin + 250 + 1200}
    rows = ((top_row, (nets[0], nets[1])), (bottom_row, (nets[1], nets[0])))
    stubs = {nets[0]: [], nets[1]: []}
    for row_y, row_nets in rows:
        facing_up = row_y == bottom_row
        for column, net in enumerate(row_nets):
            x0 = x + column * (size + gap)
            canvas.box(CAPM, x0, row_y, x0 + size, row_y + size)
            inward = 2000 if facing_up else 4000
            stub_x = x0 + size - inward if column == 0 else x0 + inward
            edge = row_y + size if facing_up else row_y
            direction = -1 if facing_up else 1
            for dx in (-400, 0, 400):
                for depth in (500, 900):
                    vy = edge + direction * depth
                    canvas.box(VIA3, stub_x + dx - 100, vy - 100, stub_x + dx + 100, vy + 100)
            canvas.box(MET4, stub_x - 565, edge + direction * 335, stub_x + 565, edge + direction * 1065)
            track = track_y[net]
            canvas.box(MET4, stub_x - 200, edge + direction * 400, stub_x + 200, track)
            canvas.via(VIA3, stub_x, track)
            stubs[net].append(stub_x)
            canvas.box(MET3, x0 - 300, row_y - 300, x0 + size + 300, row_y + size + 300)
    canvas.box(MET3, x - 300, y - 300, x + 700, y + 2 * size + channel + 300)
    canvas.box(MET3, x + width - 700, y - 300, x + width + 300, y + 2 * size + channel + 300)
    tracks = {}
    for net, xs in stubs.items():
        x0, x1 = min(xs) - 300, max(xs) + 300
        canvas.box(MET3, x0, track_y[net] - 250, x1, track_y[net] + 250)
        tracks[net] = (track_y[net], x0, x1)
    return tracks, width, 2 * size + channel


def build(path):
    canvas = Canvas()

    # UNITS
    placed = []   # (instance, cell, rdeg, {row: units})
    for instance, cell, ports, rdeg in PLACEMENT:
        table, orders = (OTA, OTA_ROWS) if cell == "ota" else (CMFB, CMFB_ROWS)
        check_counts(table, orders, instance)
        placed.append((instance, cell, rdeg, {row: units_of(table, order, ports, instance, ROW_KINDS[row])
                                              for row, order in orders.items()}))

    spans, x = [], 0
    for instance, cell, rdeg, rows in placed:
        width = max(arrange(units)[1] for units in rows.values()) + 2000
        spans.append((x, width))
        x += width
    total = x

    def row_units(name):
        located = []
        for (x0, width), (_, _, _, rows) in zip(spans, placed):
            units, length = arrange(rows[name])
            start = x0 + (width - length) // 2
            located += [(start + dx, *unit) for dx, *unit in units]
        return located

    pair, tail, load = Row("n", 1, row_units("pair")), Row("n", -1, row_units("tail")), Row("p", -1, row_units("load"))
    # A net on a single diffusion column, such as the middle of a stack, needs no track.
    sites = {}
    for row in (pair, tail, load):
        for net, x, _ in row.pins:
            sites.setdefault(net, set()).add((row.kind, row.sign, x))
    for row in (pair, tail, load):
        row.bare = {net for net, *_ in row.pins if net not in GLOBAL and len(sites[net]) == 1}
        row.pins = [pin for pin in row.pins if pin[0] not in row.bare]

    channels = {"pair": Channel(pair), "tail": Channel(tail, flip=True), "load": Channel(load, flip=True)}
    for channel in channels.values():
        for net, x, _ in channel.row.pins:
            channel.add(net, x)

    # STRAPS
    # Vertical met3 joins a net's tracks in every channel it uses and carries other nets to them.
    straps = []  # (net, x, kind)

    def free(x):
        return all(abs(x - other) >= STRAP_CLEAR for _, other, *_ in straps)

    def reserve(net, x, kind):
        if not free(x):
            raise SystemExit(f"{kind} of {net} at {x} nm collides with a strap")
        straps.append((net, x, kind))

    def claim(net, near, low, high, kind):
        for step in range(800):
            for candidate in (near + step * 250, near - step * 250):
                if low <= candidate <= high and free(candidate):
                    straps.append((net, candidate, kind))
                    return candidate
        raise SystemExit(f"no room for a strap on {net}")

    # resistor heads, beside the quads on their CMFB's side, so the quads can sit just below the
    # tail channel and the drops stay short
    centre = total // 2
    quad_width = 2 * CAP_UNIT + QUAD_GAP
    quad_x = [centre - quad_width - 3000, centre + 3000]
    resistors = []
    for (x0, width), (instance, cell, rdeg, _) in zip(spans, placed):
        if cell != "cmfb":
            continue
        length = rdeg * 1000
        for index, (a, b) in enumerate(CMFB_RESISTORS):
            if x0 < centre:
                start = quad_x[0] - 6000 - length - index * 3000
            else:
                start = quad_x[1] + quad_width + 6000 + index * 3000
            for net, head in ((f"{instance}.{a}", start - 1000), (f"{instance}.{b}", start + length + 1000)):
                reserve(net, head, "resistor")
                for channel in channels.values():
                    if net in channel.points:
                        channel.add(net, head)
            resistors.append((start, length, index))

    # capacitor drops into the middle of each quad, which also join a node's channels, and the
    # quads' vss tabs
    drops = {}
    for qx, nets in zip(quad_x, QUADS):
        for offset, net in zip((-1500, 1500), nets):
            drops[net] = qx + quad_width // 2 + offset
            reserve(net, drops[net], "drop")
            for channel in channels.values():
                xs = channel.points.get(net, [])
                if xs and min(xs) <= drops[net] <= max(xs):
                    channel.add(net, drops[net])
        for tab in (qx + 200, qx + quad_width - 200):
            reserve("vss", tab, "tab")

    # one strap a net that uses more than one channel
    names = sorted({net for channel in channels.values() for net in channel.points})
    for net in names:
        using = [channel for channel in channels.values() if net in channel.points]
        if len(using) < 2 or any(n == net and kind == "resistor" for n, _, kind in straps):
            continue
        if net in drops and all(drops[net] in channel.points[net] for channel in using):
            continue
        low = max(min(channel.points[net]) for channel in using)
        high = min(max(channel.points[net]) for channel in using)
        everything = [x for channel in using for x in channel.points[net]]
        if low > high:
            low, high = min(everything), max(everything)
        x = claim(net, (low + high) // 2, min(everything), max(everything), "join")
        for channel in using:
            channel.add(net, x)

    # vdd from N pins up to the P rail, one strap a cluster of pins
    clusters = []
    for x in sorted(channels["pair"].points.get("vdd", [])):
        if clusters and x - clusters[-1][-1] < 20000:
            clusters[-1].append(x)
        else:
            clusters.append([x])
    for cluster in clusters:
        x = claim("vdd", (cluster[0] + cluster[-1]) // 2, cluster[0] - 5000, cluster[-1] + 5000, "vdd")
        channels["pair"].add("vdd", x)

    # HEIGHTS
    lanes = {name: channel.assign(total) for name, channel in channels.items()}
    pair.gate_y = 0
    vss_tap = -pair.depth - RAIL_GAP - 500
    tail.gate_y = vss_tap - RAIL_GAP - tail.depth
    load.gate_y = CHANNEL_START + (lanes["pair"] - 1) * TRACK_PITCH + 1400 + (lanes["load"] - 1) * TRACK_PITCH + CHANNEL_START
    vdd_tap = load.gate_y + load.depth + RAIL_GAP
    tail_bottom = tail.gate_y - CHANNEL_START - (lanes["tail"] - 1) * TRACK_PITCH

    # ROWS, RAILS AND WELLS
    left, right = -2000, total + 2000
    for row in (pair, tail, load):
        row.draw(canvas)
    vss_y = rail(canvas, (pair, tail), "n", vss_tap, left, right)
    vdd_y = rail(canvas, (load,), "p", vdd_tap, left, right)
    canvas.box(NWELL, left - 400, load.gate_y - 900, right + 400, vdd_tap + 900)
    for x in (left, right - 500):
        tap(canvas, "n", x, tail.gate_y, x + 500, vss_tap)
        tap(canvas, "n", x, vss_tap + 500, x + 500, pair.gate_y)
        tap(canvas, "p", x, load.gate_y, x + 500, vdd_tap)
    for channel in channels.values():
        channel.draw(canvas)

    # RESISTORS
    res_y = tail_bottom - 3500
    heads = [(net, x) for net, x, kind in straps if kind == "resistor"]
    ends = {}
    for (start, length, index), pair_of_heads in zip(resistors, zip(heads[0::2], heads[1::2])):
        y = res_y - index * 3000
        resistor(canvas, start, y, length)
        for net, x in pair_of_heads:
            ends[x] = y

    # straps
    for net, x, kind in straps:
        if kind in ("drop", "tab"):
            continue
        ys = [channel.track_y(net) for channel in channels.values() if net in channel.spans]
        for y in ys:
            canvas.via(VIA2, x, y)
        if kind == "resistor":
            ys.append(ends[x])
        elif kind == "vdd":
            ys.append(vdd_y)
            canvas.via(VIA2, x, vdd_y)
            canvas.via(VIA1, x, vdd_y)
        canvas.box(MET3, x - STRAP // 2, min(ys) - 250, x + STRAP // 2, max(ys) + 250)

    # CAPACITOR QUADS
    quad_top = tail_bottom - 2500
    for nets, qx in zip(QUADS, quad_x):
        height = 2 * CAP_UNIT + 1500 + 500 + 700 + 500 + 1500
        qy = quad_top - height
        tracks, width, height = quad(canvas, qx, qy, nets)
        for net in nets:
            x = drops[net]
            y = tracks[net][0]
            tops = [channel.track_y(net) for channel in channels.values() if x in channel.points.get(net, [])]
            canvas.box(MET4, x - 200, y, x + 200, max(tops))
            canvas.via(VIA3, x, y)
            for top in tops:
                canvas.via(VIA2, x, top)
                canvas.via(VIA3, x, top)
        for tab in (qx + 200, qx + width - 200):
            canvas.box(MET3, tab - 250, qy + height, tab + 250, vss_y + 250)
            canvas.via(VIA2, tab, vss_y)
            canvas.via(VIA1, tab, vss_y)

    # LABELS
    for net in PORTS:
        channel = next(channel for channel in channels.values() if net in channel.spans)
        canvas.label(MET2, net, channel.spans[net][0] + 150, channel.track_y(net))
    canvas.label(MET1, "vss", left + 500, vss_y)
    canvas.label(MET1, "vdd", left + 500, vdd_y)

    canvas.layout.write(path)
    box = canvas.cell.dbbox()
    print(f"bq_core: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/bq_core.gds")
