import sys

from draw import (CAPM, MET1, MET2, MET3, MET4, NWELL, RAIL_GAP, RES_HEAD, VIA3, Canvas, Row, arrange,
                  check_counts, length, rail, resistor, segment, tap)

# DEVICE TABLES
# One row a device group: kind, w and l (um), drain, gate, source, count. Each placement row
# lists a cell's groups left to right, one token a unit, and gets a dummy at each end.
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
    "pair": "cw cw dw cn aw aw bw bw bnl1 bnu1 bnu2 bnl2 bw aw aw bw anl1 anu1 anu2 anl2 bw bw aw aw dn cw dw dw",
    "tail": "ct ct dt cth at at bt bt at bt at at bt bt bt bt at at dth ct dt dt",
    "load": "pa pa pb pah la la lb lb la lb la la lb lb lb lb la la pbh pa pb pb",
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
    "sw12": ("n", 1, 0.15, "m12", "lowbandb", "s2", 1),
    "sw34": ("n", 1, 0.15, "m34", "lowbandb", "s4", 1),
    "nd": ("n", 6, 1, "nd", "nd", "vss", 1),
    "nc": ("n", 6, 1, "ld", "nd", "vss", 2),
    "pr": ("p", 6, 0.5, "refd", "refd", "vdd", 4),
    "pm": ("p", 6, 0.5, "nd", "refd", "vdd", 2),
    "pd": ("p", 6, 2, "ld", "ld", "vdd", 2),
    "cl": ("p", 1, 0.25, "ld", "pdb", "vdd", 1),
    "bp": ("p", 1, 0.25, "lowbandb", "lowband", "vdd", 1),
    "bn": ("n", 0.5, 0.15, "lowbandb", "lowband", "vss", 1),
    "pp": ("p", 1, 0.25, "pdb", "pd", "vdd", 1),
    "pn": ("n", 0.5, 0.15, "pdb", "pd", "vss", 1),
}
CMFB_ROWS = {
    "pair": "ip rp nc nd nc rm im",
    "tail": "t1 t2 t4 t3",
    "load": "pr pm pr pd pd pr pm pr",
}
# The band switches, the inverters and the clamp sit in an island below the cell's resistors, so
# none of their nets runs in a filter-node channel.
CMFB_ISLAND = {"n": "sw12 sw34 bn pn", "p": "bp pp cl"}
# res_high_po at w = 0.35 um, one segment a row from the top: net at the left head, net at the
# right head, the instance parameter that gives the length in um, and the number of equal series
# segments it is drawn in. rband is folded in two so that X's fits beside and under its quad.
CMFB_RESISTORS = (
    ("m12", "s1", "rdeg", 1),
    ("m34", "s3", "rdeg", 1),
    ("m12", "fold12", "rband", 2),
    ("m34", "fold34", "rband", 2),
    ("s4", "fold34", "rband", 2),
    ("s2", "fold12", "rband", 2),
)

CELLS = {"ota": (OTA, OTA_ROWS, (), {}), "cmfb": (CMFB, CMFB_ROWS, CMFB_RESISTORS, CMFB_ISLAND)}

# CORE
# Instances left to right with their port nets and parameters; ports not named keep their own
# name. Each CMFB sits between a g2 cell and its gm neighbour, so the row stays mirror-symmetric.
PLACEMENT = (
    ("xg2p", "ota", {"ina": "xp", "inb": "outp", "outa": "xp", "outb": "outp",
                     "lda": "ldx", "ldb": "ldy", "vbt": "vss", "vpt": "vdd"}, {}),
    ("xcmx", "cmfb", {"inp": "xp", "inn": "xn", "ref": "vcm", "ld": "ldxo"}, {"rdeg": 56, "rband": 170}),
    ("xin", "ota", {"ina": "inp", "inb": "inn", "outa": "xn", "outb": "xp", "lda": "ldx", "ldb": "ldx",
                    "vbt": "vss", "vpt": "vdd"}, {}),
    ("xfb", "ota", {"ina": "outp", "inb": "outn", "outa": "xp", "outb": "xn", "lda": "ldx", "ldb": "ldx"}, {}),
    ("xcmy", "cmfb", {"inp": "outp", "inn": "outn", "ref": "vcm", "ld": "ldyo"}, {"rdeg": 2, "rband": 6}),
    ("xg2n", "ota", {"ina": "xn", "inb": "outn", "outa": "xn", "outb": "outn",
                     "lda": "ldx", "ldb": "ldy", "vbt": "vss", "vpt": "vdd"}, {}),
)
PORTS = ("inp", "inn", "xp", "xn", "outp", "outn", "vcm", "ldxo", "ldx", "ldyo", "ldy", "lowband", "pd", "vbn", "vbt",
         "vpt")
GLOBAL = set(PORTS) | {"vdd", "vss"}
PAIRS = (("xp", "xn"), ("outp", "outn"))
NODES = {net for pair in PAIRS for net in pair}
ROWS = (("pair", "n", 1), ("tail", "n", -1), ("load", "p", -1))   # name, kind, side its gates face

# Each filter capacitor is two MIM units, and C1 and C3 are each a cross-quad of their p and n units.
CAP_UNIT = 35300
QUAD_GAP = 6000    # between the columns of a quad, where the drops come down
QUADS = (("xp", "xn"), ("outp", "outn"))
QUAD_WIDTH = 2 * CAP_UNIT + QUAD_GAP
QUAD_CLEAR = 2000  # from a quad to the straps and islands beside it, over met3's 1.2 um to a bottom plate

# WIRING (nm)
TRACK = 320        # met2 track width
NODE_TRACK = 200   # filter-node tracks, widened only at their vias
TRACK_PITCH = 700
CHANNEL_START = 450
STRAP = 400        # met3 strap width
STRAP_CLEAR = 1000


def naming(instance, ports):
    def net(local):
        if local in ports:
            return ports[local]
        return local if local in GLOBAL else f"{instance}.{local}"
    return net


# CHANNELS
class Channel:
    def __init__(self, *rows, flip=False):
        self.rows, self.flip = rows, flip
        self.row = rows[0]   # all of a channel's rows share one gate line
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
            width = NODE_TRACK if net in NODES else TRACK
            canvas.wire(MET2, x0, y, x1, y, width)
            if width < TRACK:
                # close the notches that via pads a little apart would leave on a narrow track
                xs = sorted(set(self.points[net]))
                for a, b in zip(xs, xs[1:]):
                    if b - a < 700:
                        canvas.wire(MET2, a, y, b, y, TRACK)
        for row in self.rows:
            for net, x, local in row.pins:
                y = self.track_y(net)
                canvas.wire(MET1, x, row.y(local - 60), x, y, 230)
                canvas.stack(x, y, MET1, MET2)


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
            canvas.wire(MET4, stub_x, edge + direction * 400, stub_x, track, 400)
            canvas.stack(stub_x, track, MET3, MET4)
            stubs[net].append(stub_x)
            canvas.box(MET3, x0 - 300, row_y - 300, x0 + size + 300, row_y + size + 300)
    canvas.box(MET3, x - 300, y - 300, x + 700, y + 2 * size + channel + 300)
    canvas.box(MET3, x + width - 700, y - 300, x + width + 300, y + 2 * size + channel + 300)
    tracks = {}
    for net, xs in stubs.items():
        x0, x1 = min(xs) - 300, max(xs) + 300
        canvas.wire(MET3, x0, track_y[net], x1, track_y[net], 500)
        tracks[net] = (track_y[net], x0, x1)
    return tracks, width, 2 * size + channel


def row_ends(row):
    """Where a row's diffusion starts and ends, with room for its tap strip's contacts."""
    x, unit, _ = row.placed[-1]
    return row.placed[0][0] - 500, x + length(unit) + 500


def build(path):
    canvas = Canvas("bq_core")

    # UNITS
    cells = []   # (instance, cell, parameters, net naming, {row: units})
    for instance, cell, ports, parameters in PLACEMENT:
        table, orders, _, island = CELLS[cell]
        check_counts(table, [*orders.values(), *island.values()], instance)
        net = naming(instance, ports)
        cells.append((instance, cell, parameters, net,
                      {name: segment(table, orders[name], kind, net) for name, kind, _ in ROWS}))

    spans, x = [], 0
    for *_, units in cells:
        width = max(arrange(row, NODES)[1] for row in units.values()) + 2000
        spans.append((x, width))
        x += width
    total = x
    left, right = -2000, total + 2000
    centre = total // 2
    quad_x = [centre - QUAD_WIDTH - 3000, centre + 3000]
    left_of_quads, right_of_quads = quad_x[0] - QUAD_CLEAR, quad_x[1] + QUAD_WIDTH + QUAD_CLEAR

    rows = {}
    for name, kind, sign in ROWS:
        placed = []
        for (x0, width), (*_, units) in zip(spans, cells):
            arranged, extent = arrange(units[name], NODES)
            start = x0 + (width - extent) // 2
            placed += [(start + dx, unit, flipped) for dx, unit, flipped in arranged]
        rows[name] = Row(kind, placed, sign)
    pair, tail, load = rows["pair"], rows["tail"], rows["load"]

    # islands below the resistor blocks, each N part beside its quad and each P part at the die
    # edge, where vdd comes down
    islands = []   # (N part, P part)
    for (x0, _), (_, cell, _, net, _) in zip(spans, cells):
        parts = CELLS[cell][3]
        if not parts:
            continue
        arranged = {kind: arrange(segment(CELLS[cell][0], parts[kind], kind, net)) for kind in "np"}
        if x0 < centre:
            at = {"p": left + 1000, "n": left_of_quads - arranged["n"][1]}
        else:
            at = {"n": right_of_quads, "p": right - 1000 - arranged["p"][1]}
        islands.append(tuple(Row(kind, [(at[kind] + dx, unit, flipped) for dx, unit, flipped in arranged[kind][0]])
                             for kind in "np"))
    for index, (n_part, p_part) in enumerate(islands):
        rows[f"island{index}n"], rows[f"island{index}p"] = n_part, p_part

    # A net on a single diffusion column, such as the middle of a stack, needs no track unless a
    # resistor ends on it.
    sites = {}
    for row in rows.values():
        for pin in row.pins:
            sites.setdefault(pin.net, set()).add((row.kind, row.sign, pin.x))
    heads = {net(end) for _, cell, _, net, _ in cells for *ends, _, _ in CELLS[cell][2] for end in ends}
    for row in rows.values():
        row.leave_bare({pin.net for pin in row.pins
                        if pin.net not in GLOBAL | heads and len(sites[pin.net]) == 1})

    channels = {"pair": Channel(pair), "tail": Channel(tail, flip=True), "load": Channel(load, flip=True),
                "island": Channel(*(part for island in islands for part in island))}
    for channel in channels.values():
        for row in channel.rows:
            for pin in row.pins:
                channel.add(pin.net, pin.x)

    # STRAPS
    # Vertical met3 joins a net's tracks in every channel it uses and carries other nets to them.
    straps = []  # (net, x, kind)

    def free(x):
        return all(abs(x - other) >= STRAP_CLEAR for _, other, *_ in straps)

    def reserve(net, x, kind):
        if not free(x):
            raise SystemExit(f"{kind} of {net} at {x} nm collides with a strap")
        straps.append((net, x, kind))

    def land(net, head, outward, body, low, high):
        """A resistor strap at the free place nearest the head, outward first, and inward over no
        more than half the body, so that its met1 run keeps clear of the other head."""
        for step in range(80):
            reach = step * 250
            for candidate in (head + outward * reach, head - outward * reach):
                inward = candidate != head + outward * reach
                if low <= candidate <= high and not (inward and reach > body // 2) and free(candidate):
                    straps.append((net, candidate, "resistor"))
                    return candidate
        raise SystemExit(f"no room for the resistor strap of {net}")

    def claim(net, near, low, high, kind):
        for step in range(800):
            for candidate in (near + step * 250, near - step * 250):
                if low <= candidate <= high and free(candidate):
                    straps.append((net, candidate, kind))
                    return candidate
        raise SystemExit(f"no room for a strap on {net}")

    # capacitor drops into the middle of each quad, which also join a node's channels, and the
    # quads' vss tabs
    drops = {}
    for qx, nets in zip(quad_x, QUADS):
        for offset, net in zip((-1500, 1500), nets):
            drops[net] = qx + QUAD_WIDTH // 2 + offset
            reserve(net, drops[net], "drop")
            for channel in channels.values():
                xs = channel.points.get(net, [])
                if xs and min(xs) <= drops[net] <= max(xs):
                    channel.add(net, drops[net])
        for tab in (qx + 200, qx + QUAD_WIDTH - 200):
            reserve("vss", tab, "tab")

    # island supplies: vdd down the die edge beside each P part, vss up beside each N part
    edges = (left + 250, right - 250)
    for edge in edges:
        reserve("vdd", edge, "edge")
    beside = []
    for n_part, _ in islands:
        n0, n1 = row_ends(n_part)
        if n0 < centre:
            beside.append(claim("vss", n1, n0, left_of_quads, "island"))
        else:
            beside.append(claim("vss", n0, right_of_quads, n1, "island"))

    # RESISTOR BLOCKS
    # Each CMFB's segments lie in rows with their left ends in line, X's from the left edge on
    # under its quad and Y's right of its quad. A net that leaves the block takes one strap, short
    # met1 runs join its heads to it, and a fold joins its two heads where they are.
    resistors = []   # (start, body, row)
    landings = {}    # (head x, row): strap x
    folds = []       # (x, first row, last row)
    for (x0, width), (instance, cell, parameters, net, _) in zip(spans, cells):
        listed = CELLS[cell][2]
        if not listed:
            continue
        start = left + 4500 if x0 < centre else right_of_quads + 6000
        low, high = (left + 1250, left_of_quads) if x0 < centre else (right_of_quads, right - 1250)
        landed, ends = {}, {}
        for index, (a, b, name, parts) in enumerate(listed):
            body = round(1000 * parameters[name] / parts)
            resistors.append((start, body, index))
            for end, head, outward in ((net(a), start - RES_HEAD, -1), (net(b), start + body + RES_HEAD, 1)):
                ends.setdefault(end, []).append((head, index))
                if not any(end in channel.points for channel in channels.values()):
                    continue
                if end not in landed:
                    landed[end] = land(end, head, outward, body, low, high)
                    for channel in channels.values():
                        if end in channel.points:
                            channel.add(end, landed[end])
                landings[(head, index)] = landed[end]
        for end, places in ends.items():
            if end in landed:
                continue
            if len(places) != 2 or places[0][0] != places[1][0]:
                raise SystemExit(f"{instance}: fold {end} needs two heads one above the other")
            folds.append((places[0][0], places[0][1], places[1][1]))

    # one strap a net that uses more than one channel
    names = sorted({net for channel in channels.values() for net in channel.points})
    for net in names:
        using = [channel for channel in channels.values() if net in channel.points]
        if len(using) < 2 or any(n == net and kind == "resistor" for n, _, kind in straps):
            continue
        if net in drops and all(drops[net] in channel.points[net] for channel in using):
            continue
        first = max(min(channel.points[net]) for channel in using)
        last = min(max(channel.points[net]) for channel in using)
        everything = [x for channel in using for x in channel.points[net]]
        low, high = min(everything), max(everything)
        near = (first + last) // 2 if first <= last else (low + high) // 2
        if channels["island"] in using:
            # a strap down to an island passes beside the quad, as near the cell as it may
            if low < centre:
                high = near = left_of_quads
            else:
                low = near = right_of_quads
        x = claim(net, near, low, high, "join")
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
    res_y = tail_bottom - 3500
    block_rows = max(len(CELLS[cell][2]) for _, cell, *_ in cells)
    island_y = res_y - (block_rows - 1) * 3000 - 2500 - CHANNEL_START - (lanes["island"] - 1) * TRACK_PITCH
    for island in islands:
        for part in island:
            part.gate_y = island_y

    # ROWS, RAILS AND WELLS
    for row in rows.values():
        row.draw(canvas)
    vss_y = rail(canvas, (pair, tail), vss_tap, left, right)
    vdd_y = rail(canvas, (load,), vdd_tap, left, right)
    canvas.box(NWELL, left - 400, load.gate_y - 900, right + 400, vdd_tap + 900)
    for x in (left, right - 500):
        tap(canvas, "n", x, tail.gate_y, x + 500, vss_tap)
        tap(canvas, "n", x, vss_tap + 500, x + 500, pair.gate_y)
        tap(canvas, "p", x, load.gate_y, x + 500, vdd_tap)
    for (n_part, p_part), x in zip(islands, beside):
        n0, n1 = row_ends(n_part)
        n_y = rail(canvas, (n_part,), island_y - n_part.depth - RAIL_GAP - 500, min(n0, x - 250), max(n1, x + 250))
        canvas.stack(x, n_y, MET1, MET3)
        canvas.stack(x, vss_y, MET1, MET3)
        canvas.wire(MET3, x, n_y - 250, x, vss_y + 250, STRAP)
        p0, p1 = row_ends(p_part)
        edge = edges[0] if p0 < centre else edges[1]
        p0, p1 = min(p0, edge - 250), max(p1, edge + 250)
        p_tap = island_y - p_part.depth - RAIL_GAP - 500
        p_y = rail(canvas, (p_part,), p_tap, p0, p1)
        canvas.box(NWELL, p0 - 400, p_tap - 900, p1 + 400, island_y + 900)
        canvas.stack(edge, p_y, MET1, MET3)
        canvas.stack(edge, vdd_y, MET1, MET3)
        canvas.wire(MET3, edge, p_y - 250, edge, vdd_y + 250, STRAP)
    for channel in channels.values():
        channel.draw(canvas)

    # RESISTORS
    ends = {}   # strap x: head ys
    for start, body, index in resistors:
        for hx, hy in resistor(canvas, start, res_y - index * 3000, body):
            if (hx, index) in landings:
                x = landings[(hx, index)]
                if x != hx:
                    canvas.wire(MET1, hx, hy, x, hy, 250)
                canvas.stack(x, hy, MET1, MET3)
                ends.setdefault(x, []).append(hy)
    for x, first, last in folds:
        top, bottom = res_y - first * 3000, res_y - last * 3000
        if last - first == 1:
            canvas.wire(MET1, x, bottom, x, top, 300)
        else:
            # a fold across other rows runs over their heads in met2
            canvas.stack(x, top, MET1, MET2)
            canvas.stack(x, bottom, MET1, MET2)
            canvas.wire(MET2, x, bottom, x, top, 300)

    # straps
    for net, x, kind in straps:
        if kind in ("drop", "tab", "edge", "island"):
            continue
        ys = [channel.track_y(net) for channel in channels.values() if net in channel.spans]
        for y in ys:
            canvas.stack(x, y, MET2, MET3)
        if kind == "resistor":
            ys += ends[x]
        elif kind == "vdd":
            ys.append(vdd_y)
            canvas.stack(x, vdd_y, MET1, MET3)
        canvas.wire(MET3, x, min(ys) - 250, x, max(ys) + 250, STRAP)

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
            canvas.wire(MET4, x, y, x, max(tops), 400)
            canvas.stack(x, y, MET3, MET4)
            for top in tops:
                canvas.stack(x, top, MET2, MET4)
        for tab in (qx + 200, qx + width - 200):
            canvas.wire(MET3, tab, qy + height, tab, vss_y + 250, 500)
            canvas.stack(tab, vss_y, MET1, MET3)

    # LABELS
    for net in PORTS:
        channel = next(channel for channel in channels.values() if net in channel.spans)
        canvas.label(MET2, net, channel.spans[net][0] + 150, channel.track_y(net))
    canvas.label(MET1, "vss", left + 500, vss_y)
    canvas.label(MET1, "vdd", left + 500, vdd_y)

    box = canvas.write(path)
    print(f"bq_core: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/bq_core.gds")
