# StrongARM sense amplifier layout

import importlib.util
import itertools
import os
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "layout"))
import common as c  # noqa: E402

import klayout.db as db  # noqa: E402

SCHEMATIC_WRITER = "cells/sense_amp.py"

# Outline in nm
COLUMNS_WIDTH = 14880  # four shielded bit cell columns, 4 x 3.72 um
HEIGHT_LIMIT = 25000
EDGE = 310             # cell edge to ring Activ
RING = 300             # ring Activ and Metal1 width
RING_CONTACT_PITCH = 400
SIDE_MARGIN = 300      # ring Activ to a device's Activ beside it
WELL_SPACE = 240       # NW.e and NW.f, each side of the well's edge between the rings
RING_IMPLANT = 100     # pSD of the substrate ring beyond its Activ, inward

# Rows in nm
ACTIV_SPACE = 210      # Act.b
HEAD = 350             # Activ edge to the gate contact's centre
HEAD_SIZE = 300        # poly head around the gate contact, Cnt.d
BAR_HALF = 145         # half height of the Metal1 bar over the gate contacts
BAR_LENGTH = 320       # shortest bar, M1.d
ZONE_HALF = 180        # half height of a Metal2 piece in the gate zone
ZONE_LENGTH = 400      # shortest Metal2 piece there, M2.d
POLY_END = 180         # Gat.c
PSD_ROW = 300          # pSD of a pMOS row beyond its Activ, pSD.i
LONE_PAD = 150         # Metal1 above the Activ of a pad without a track, M1.d

# Tracks and columns in nm
TRACK = 200            # Metal2 and Metal3 width
PITCH = 410            # track pitch, width plus M2.b
COLUMN_PITCH = 420     # column pitch, which keeps Magic from merging vias, below
SLOT_FIRST = 145       # Activ bottom to the first track's centre
TRACK_LENGTH = 800     # shortest Metal2 track, M2.d
VIA_PAD = (210, 290)   # Metal1 under a Via1 on a pad, V1.c1 on the long sides
VIA_END = 145          # via centre to the metal's end, half the via and V1.c1
JOINER_RISE = 500      # gate zone to the input joiner above the pair
GRID = 5

# Spacings in nm
M1_SPACE = 180
M2_SPACE = 210
POLY_SPACE = 180

# Vias of different nets at least this far apart, centre to centre, in a row
# or a column. Magic reads each via layer grown by 110 nm and shrunk back, so
# two vias at the 220 nm of V1.b and V2.b become one cut and short their nets.
VIA_APART = 415

# Sizing envelope that the floorplan is drawn for: finger counts, finger
# width and length in um, each range inclusive
ENVELOPE = {
    "M1": ((4,), (2.0, 3.5), (0.25, 0.35)),
    "M3": ((2, 4), (2.0, 5.0), (0.35, 0.5)),
    "M5": ((2,), (1.5, 3.0), (0.25, 0.25)),
    "MT": ((1, 2), (0.5, 3.0), (0.13, 0.13)),
    "M7": ((1,), (0.5, 2.0), (0.13, 0.5)),
    "M9": ((1,), (0.5, 2.0), (0.13, 0.5)),
    "ME": ((1,), (0.5, 2.0), (0.13, 0.5)),
    "MF": ((1,), (0.5, 2.0), (0.13, 0.5)),
    "MIN": ((1,), (0.5, 2.5), (0.13, 0.13)),
    "MIP": ((1,), (0.5, 2.5), (0.13, 0.13)),
    "MQN": ((1,), (0.5, 2.5), (0.13, 0.13)),
    "MQP": ((1,), (0.5, 2.5), (0.13, 0.13)),
}
TAIL_TOTAL = (1.0, 3.0)  # um, all fingers of MT

BULK = {"nmos": "VSS", "pmos": "VDD"}
SUPPLIES = ("VSS", "VDD")

# Mirrored nets and devices, the OP side drawn right of the centre line
MIRROR_NET = {"OP": "ON", "OPB": "ONB", "DOUT": "DOUTB", "XB": "XA", "FP": "FN", "INP": "INN"}
MIRROR_NET.update({value: key for key, value in list(MIRROR_NET.items())})
MIRROR_DEVICE = {"MIA": "MJA", "MIB": "MJB", "MQ1": "MR1", "MQ2": "MR2", "MQ3": "MR3", "MQ4": "MR4"}
MIRROR_DEVICE.update({value: key for key, value in list(MIRROR_DEVICE.items())})

# Ports and probed nets, with the cell edge their column reaches
PORTS = {"INP": "top", "INN": "top", "DOUT": "bottom", "DOUTB": "bottom",
         "SAE": None, "OP": None, "ON": None}

# Tracks over each row's Activ, bottom up; nets in one slot share it
SLOTS = {
    "pair": [["VSS"], ["FP"], ["TAIL"], ["FN"], ["VSS"]],
    "latch n": [["FP"], ["OP"], ["VSS"], ["ON"], ["FN"]],
    "nor n": [["VSS"], ["DOUTB"], ["OPB", "ONB"], ["DOUT"]],
    "latch p": [["OP"], ["VDD"], ["ON"]],
    "nor p": [["VDD"], ["OPB", "ONB"], ["DOUT"], ["FP"], ["OP"], ["ON"], ["FN"], ["DOUTB"]],
}

# Devices: sheet row, drain, gate, source, filled from the schematic writer
DEVICES = {}


def load_devices():
    """Take the devices and their nets from the schematic writer's table.

    The writer and this generator then draw the same devices on the same
    nets from the same sheet rows.
    """
    if not os.path.isfile(SCHEMATIC_WRITER):
        c.fail(f"layout: {SCHEMATIC_WRITER} not found")
    spec = importlib.util.spec_from_file_location("sense_amp_writer", SCHEMATIC_WRITER)
    writer = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(writer)
    for row, (kind, devices) in writer.ROWS.items():
        for device, drain, gate, source, bulk in devices:
            if bulk != BULK[kind]:
                c.fail(f"layout: {device} has its bulk on {bulk}; the rings hold {BULK[kind]}")
            DEVICES[device] = (row, drain, gate, source)


def snap(value):
    return int(round(value / GRID)) * GRID


def shape(rows, name):
    """Return (type, finger width um, length um, fingers) of a sheet row."""
    if name not in rows:
        c.fail(f"layout: the parameters have no row {name}")
    row = rows[name]
    finger = c.icsize_params.finger(row, lambda message: c.fail(f"layout: row {name}: {message}"))
    return row["type"], finger, round(row["L"] * 1e6, 4), row["fingers"]


def check_envelope(rows):
    """Stop on a drawn row whose sizing lies outside the floorplan's envelope."""
    drawn = sorted({row for row, _, _, _ in DEVICES.values()})
    for name in drawn:
        if name not in ENVELOPE:
            c.fail(f"layout: row {name} of the schematic has no place in the floorplan")
    for name, (counts, widths, lengths) in ENVELOPE.items():
        if name not in drawn:
            c.fail(f"layout: the floorplan draws row {name}, which the schematic does not have")
        _, finger, length, fingers = shape(rows, name)
        if fingers not in counts:
            c.fail(f"layout: row {name} has {fingers} fingers; the floorplan takes "
                   f"{' or '.join(str(count) for count in counts)}")
        if not widths[0] - 1e-6 <= finger <= widths[1] + 1e-6:
            c.fail(f"layout: row {name} has {finger:.2f} um fingers; the floorplan takes "
                   f"{widths[0]:g} to {widths[1]:g} um")
        if not lengths[0] - 1e-6 <= length <= lengths[1] + 1e-6:
            span = f"{lengths[0]:g} um" if lengths[0] == lengths[1] else f"{lengths[0]:g} to {lengths[1]:g} um"
            c.fail(f"layout: row {name} has L = {length:g} um; the floorplan takes {span}")
    _, finger, _, fingers = shape(rows, "MT")
    total = finger * fingers
    if not TAIL_TOTAL[0] - 1e-6 <= total <= TAIL_TOTAL[1] + 1e-6:
        c.fail(f"layout: row MT is {total:.2f} um wide in all; the floorplan takes "
               f"{TAIL_TOTAL[0]:g} to {TAIL_TOTAL[1]:g} um")


class Block:
    """A run of fingers of one device, or a dummy finger, on one Activ.

    link says how the block meets the one before it in its group: abut
    shares the pad and fails if it cannot, may abuts where the pads and
    sizes agree, and None leaves the Activ space between.
    """

    def __init__(self, kind, finger, length, fingers, gate, pads, label, heads="bottom", link=None):
        self.kind = kind
        self.finger = finger      # finger width, um
        self.length = length      # um
        self.fingers = fingers
        self.gate = gate          # gate net
        self.pads = pads          # pad nets, left to right
        self.label = label        # device name, or D for a dummy
        self.heads = heads        # side of the gate contacts
        self.link = link


def block(rows, device, fingers, start, link=None, heads="bottom"):
    """Return a block of a device's fingers whose first pad is its drain or source."""
    row, drain, gate, source = DEVICES[device]
    kind, finger, length, _ = shape(rows, row)
    first, other = (drain, source) if start == "drain" else (source, drain)
    pads = [first if index % 2 == 0 else other for index in range(fingers + 1)]
    return Block(kind, finger, length, fingers, gate, pads, device, heads, link)


def dummy(rows, device):
    """Return one dummy finger of a device's size, every terminal on the bulk."""
    kind, finger, length, _ = shape(rows, DEVICES[device][0])
    bulk = BULK[kind]
    return Block(kind, finger, length, 1, bulk, [bulk, bulk], "D")


def mirrored(item):
    """Return a block seen in the centre line's mirror.

    A device of the ON side takes the OP side's place; a matched device
    keeps its name.
    """
    device = MIRROR_DEVICE.get(item.label, item.label)
    pads = list(reversed(item.pads))
    if device != item.label:
        row, drain, gate, source = DEVICES[device]
        pads = [MIRROR_NET.get(net, net) for net in pads]
        if gate != MIRROR_NET.get(item.gate, item.gate) or set(pads) != {drain, source}:
            c.fail(f"layout: {device} is not the mirror of {item.label}")
        return Block(item.kind, item.finger, item.length, item.fingers, gate, pads, device, item.heads)
    return Block(item.kind, item.finger, item.length, item.fingers, item.gate, pads, device, item.heads)


def mirror_group(blocks):
    """Return a group of blocks mirrored, links kept between the same pairs."""
    out = [mirrored(item) for item in reversed(blocks)]
    for index in range(1, len(out)):
        out[index].link = blocks[len(blocks) - index].link
    return out


class Row:
    """A row of blocks, its Activ bottom at y, with its pads and gates in nm."""

    def __init__(self, name, region):
        self.name = name
        self.region = region
        self.placed = []      # (block, origin x, PCell, pads, gates, Activ)
        self.y = 0
        self.slots = SLOTS[name]
        self.floor = {}  # least slot centre of some nets

    def pads(self):
        """Yield (x, net, Activ top, block) of every pad, shared pads once."""
        seen = set()
        for item, origin, _, pads, _, activ in self.placed:
            for pad, net in zip(pads, item.pads):
                x = origin + pad.center().x
                if x not in seen:
                    seen.add(x)
                    yield x, net, activ.top, item

    def gates(self):
        """Yield (x, length, net, side, block) of every gate."""
        for item, origin, _, _, gates, _ in self.placed:
            for gate in gates:
                yield origin + gate.center().x, gate.width(), item.gate, item.heads, item

    def slot(self, index):
        """Return the centre of a track slot above the Activ bottom.

        Where the tallest Activ holds the slots at more than the track
        pitch, they spread evenly over it, which keeps them clear of the
        gate zones and of each other; else they stack at the pitch.
        """
        count = len(self.slots)
        spread = self.top() // (count + 1)
        if spread >= PITCH and spread - TRACK // 2 >= SLOT_FIRST - TRACK // 2:
            return snap(spread * (index + 1))
        y = SLOT_FIRST
        for number in range(index + 1):
            if number:
                y += PITCH
            y = max([y] + [self.floor.get(net, 0) for net in self.slots[number]])
        return y

    def left(self):
        return min(origin + activ.left for _, origin, _, _, _, activ in self.placed)

    def right(self):
        return max(origin + activ.right for _, origin, _, _, _, activ in self.placed)

    def top(self):
        return max(activ.top for _, _, _, _, _, activ in self.placed)


class Layouter:
    """Places groups of blocks in rows, sharing one PCell per shape."""

    def __init__(self, layout):
        self.layout = layout
        self.cells = {}

    def pcell(self, item):
        key = (item.kind, item.finger, item.length, item.fingers)
        if key not in self.cells:
            pcell = c.device(self.layout, item.kind, item.finger * item.fingers, item.length, item.fingers)
            pads, gates, activ = c.finger_geometry(self.layout, pcell)
            if activ.bottom != 0:
                c.fail(f"layout: PCell {pcell.name} has its Activ bottom at {activ.bottom} nm")
            self.cells[key] = (pcell, pads, gates, activ)
        return self.cells[key]

    def lay(self, blocks):
        """Return [(block, origin)] of a group laid from x = 0, and its Activ left and right."""
        out = []
        cursor = None
        previous = None
        for item in blocks:
            pcell, pads, gates, activ = self.pcell(item)
            same = (previous is not None and previous.pads[-1] == item.pads[0]
                    and previous.finger == item.finger and previous.length == item.length
                    and previous.kind == item.kind and "D" not in (previous.label, item.label))
            if item.link == "abut" and not same:
                # Different finger widths leave the pads apart, as a fault's wider device does
                if previous.pads[-1] != item.pads[0] or previous.kind != item.kind:
                    c.fail(f"layout: {previous.label} and {item.label} cannot share a pad")
                print(f"layout: {previous.label} and {item.label} differ in size and are not abutted")
            shares = same and item.link in ("abut", "may")
            if cursor is None:
                x = 0
            else:
                x = cursor - (pads[0].right - pads[0].left) if shares else cursor + ACTIV_SPACE
            origin = x - pads[0].left
            out.append((item, origin))
            cursor = origin + pads[-1].right
            previous = item
        left = out[0][1] + self.pcell(out[0][0])[3].left
        right = out[-1][1] + self.pcell(out[-1][0])[3].right
        return out, left, right

    def place(self, row, blocks, left=None, centre=None, right=None, anchor=None):
        """Place a group in a row by its left edge, centre or right edge.

        With anchor = (index, x) the group's block index starts at x.
        Returns the group's Activ left and right.
        """
        laid, low, high = self.lay(blocks)
        if anchor is not None:
            index, x = anchor
            shift = x - (laid[index][1] + self.pcell(laid[index][0])[3].left)
        elif left is not None:
            shift = left - low
        elif right is not None:
            shift = right - high
        else:
            shift = snap(centre - (low + high) / 2)
        for item, origin in laid:
            pcell, pads, gates, activ = self.pcell(item)
            row.placed.append((item, origin + shift, pcell, pads, gates, activ))
        return low + shift, high + shift


def floorplan(rows, layouter):
    """Return the rows from the top of the cell down, and the columns about the centre line.

    The nMOS rows are the pair with the tail, the latch nMOS and the
    inverter and NOR2 nMOS; the pMOS rows are the latch pMOS and the
    switches with the inverter and NOR2 pMOS.
    """
    pair, latch_n, nor_n = Row("pair", "nmos"), Row("latch n", "nmos"), Row("nor n", "nmos")
    latch_p, nor_p = Row("latch p", "pmos"), Row("nor p", "pmos")

    # Pair as A A B B B B A A on one Activ, sharing TAIL
    half = shape(rows, "M1")[3] // 2
    core = [dummy(rows, "M1"),
            block(rows, "M1", half, "source", heads="top"),
            block(rows, "M2", half, "source", "abut", "top"),
            block(rows, "M2", half, "source", "abut", "top"),
            block(rows, "M1", half, "source", "abut", "top"),
            dummy(rows, "M1")]
    low, high = layouter.place(pair, core, centre=0)

    # Tail fingers outside the dummies, one each side, or one on the left
    tail = shape(rows, "MT")[3]
    layouter.place(pair, [block(rows, "MT", 1, "source")], right=low - ACTIV_SPACE)
    if tail == 2:
        layouter.place(pair, [block(rows, "MT", 1, "drain")], left=high + ACTIV_SPACE)

    # Latch nMOS as A B B A with a dummy in the middle as well
    # M3 and M4 share no net, so each half of a device stands on its own
    # Activ. The pads next to the outer and middle dummies belong to
    # mirrored nets, OP and ON or FP and FN, and FP faces FN, so that the
    # matched nets see like neighbours.
    unit = shape(rows, "M3")[3] // 2
    left_half = [dummy(rows, "M3"), block(rows, "M3", unit, "drain" if unit % 2 else "source"),
                 block(rows, "M4", unit, "source")]
    layouter.place(latch_n, left_half + [dummy(rows, "M3")] + mirror_group(left_half), centre=0)

    # Latch pMOS the same way, M5 and M6 sharing VDD in each half
    left_half = [dummy(rows, "M5"), block(rows, "M5", 1, "drain"), block(rows, "M6", 1, "source", "abut")]
    layouter.place(latch_p, left_half + [dummy(rows, "M5")] + mirror_group(left_half), centre=0)

    # Set the columns: SAE on the centre line, then FP or FN, OP, ON and
    # FP or FN again on each side at one spacing, OP's over its gates in
    # both latch rows, so that OP and ON each see FP or FN and the other
    def window(row, net):
        bar = next(bar for bar in zone_bars(row, "bottom") if bar.net == net and bar.high < 0)
        return -(bar.free_high - 105), -(bar.free_low + 105)
    near = max(window(latch_n, "OP")[0], window(latch_p, "OP")[0])
    far = min(window(latch_n, "OP")[1], window(latch_p, "OP")[1])
    if near > far:
        near = far = (sum(window(latch_n, "OP")) + sum(window(latch_p, "OP"))) / 4
    inner = COLUMN_PITCH
    output = max(2 * COLUMN_PITCH, snap((near + far) / 2))
    spacing = output - inner
    offsets = {"FP": inner, "OP": output, "ON": output + spacing, "FP2": output + 2 * spacing}
    columns = {"SAE": [0], "OP": [-offsets["OP"], offsets["OP"]], "ON": [-offsets["ON"], offsets["ON"]],
               "FP": [-offsets["FP"], -offsets["FP2"]], "FN": [offsets["FP"], offsets["FP2"]]}

    # Switches on one Activ, all gates on SAE
    chain = [block(rows, "M7", 1, "source"), block(rows, "ME1", 1, "drain", "may"),
             block(rows, "M8", 1, "drain", "may"), block(rows, "M9", 1, "source", "may"),
             block(rows, "MF1", 1, "drain", "may"), block(rows, "M10", 1, "drain", "may")]
    low, high = layouter.place(nor_p, chain, centre=0)

    # Keep the tracks that the latch and pair outputs' columns reach above the switches
    # SAE's bar under the switches would otherwise lie under the columns of
    # OP but not of ON. The offset bench moved by about 50 mV for each fF
    # of SAE on one latch output alone.
    # DOUT keeps its place just under FP, as DOUTB's just over FN.
    switches_top = max(layouter.pcell(item)[3].top for item in chain)
    nor_p.floor = {"DOUT": switches_top - PITCH, "FP": switches_top}

    # NOR2 pMOS of the OP side right of the switches, its inverter outside it, mirrored left
    # The NOR2's first gate, under the column of OPB, keeps a column's
    # pitch from the outer column of FN.
    nor = [block(rows, "MQ4", 1, "drain"), block(rows, "MQ3", 1, "drain", "abut")]
    inverter = [block(rows, "MIB", 1, "drain")]
    first_gate = layouter.pcell(nor[0])[2][0].center().x - layouter.pcell(nor[0])[3].left
    nor_left = max(high + ACTIV_SPACE, snap(offsets["FP2"] + COLUMN_PITCH - first_gate))
    _, nor_right = layouter.place(nor_p, nor, left=nor_left)
    layouter.place(nor_p, inverter, left=nor_right + ACTIV_SPACE)
    layouter.place(nor_p, mirror_group(nor), right=-nor_left)
    layouter.place(nor_p, mirror_group(inverter), right=-(nor_right + ACTIV_SPACE))

    # NOR2 and inverter nMOS under the same gate columns
    nor = [block(rows, "MQ1", 1, "source"), block(rows, "MQ2", 1, "drain", "abut")]
    inverter = [block(rows, "MIA", 1, "drain")]
    _, nor_right = layouter.place(nor_n, nor, left=nor_left)
    layouter.place(nor_n, inverter, left=nor_right + ACTIV_SPACE)
    layouter.place(nor_n, mirror_group(nor), right=-nor_left)
    layouter.place(nor_n, mirror_group(inverter), right=-(nor_right + ACTIV_SPACE))

    # Check that every device of the schematic is drawn with all its fingers
    placed = [pair, latch_n, nor_n, latch_p, nor_p]
    drawn = {}
    for row in placed:
        for item, _, _, _, _, _ in row.placed:
            if item.label != "D":
                drawn[item.label] = drawn.get(item.label, 0) + item.fingers
    for device, (name, _, _, _) in DEVICES.items():
        fingers = shape(rows, name)[3]
        if drawn.get(device, 0) != fingers:
            c.fail(f"layout: {device} is drawn with {drawn.get(device, 0)} fingers, the sheet gives {fingers}")
    for device in drawn:
        if device not in DEVICES:
            c.fail(f"layout: {device} is placed but is not in the schematic")
    return placed, columns


class Bar:
    """A Metal1 bar over the gate contacts of one net in a gate zone."""

    def __init__(self, net, low, high, dummy=None):
        self.net = net
        self.low = low
        self.high = high
        self.free_low = low
        self.free_high = high
        self.dummy = dummy        # the dummy block whose pads the bar ties, if any


def zone_bars(row, side):
    """Return the bars of a row's gate zone, left to right.

    Neighbouring gates of one net share a bar. A dummy's bar spans its two
    pads, which it ties to the gate. Each bar may grow towards its
    neighbours up to half the space between them, less half M1.b.
    """
    heads = sorted((x, net, item) for x, _, net, heads, item in row.gates() if heads == side)
    bars = []
    for x, net, item in heads:
        if item.label == "D":
            pads = [origin + pad.center().x for other, origin, _, pad_boxes, _, _ in row.placed
                    if other is item for pad in pad_boxes]
            bars.append(Bar(net, min(pads) - 80, max(pads) + 80, item))
            continue
        if bars and bars[-1].net == net and bars[-1].dummy is None:
            bars[-1].high = x + BAR_LENGTH // 2
        else:
            bars.append(Bar(net, x - BAR_LENGTH // 2, x + BAR_LENGTH // 2))
    for left, right in zip(bars, bars[1:]):
        middle = (left.high + right.low) / 2
        left.free_high = max(left.high, snap(middle - M1_SPACE / 2))
        right.free_low = min(right.low, snap(middle + M1_SPACE / 2))
    return bars


def route_zone(row, bars, columns):
    """Join each bar of a gate zone to a column of its net on Metal2.

    A bar grows on Metal1 towards the column as far as it may, and a
    Metal2 piece runs on from its Via1 to the column. Returns
    [(bar, via x, column x, Metal2 low, Metal2 high)] with no two pieces
    of different nets nearer than M2.b, or stops.
    """
    options = []
    for bar in bars:
        if bar.dummy is not None:
            continue
        choices = []
        for x in columns.get(bar.net, []):
            via = min(max(x, bar.free_low + 105), bar.free_high - 105)
            low, high = min(via, x) - 100, max(via, x) + 100
            spare = ZONE_LENGTH - (high - low)
            if spare <= 0:
                choices.append((high - low, via, x, low, high))
                continue
            for share in (0, spare // 2, spare):
                choices.append((ZONE_LENGTH, via, x, low - share, high + spare - share))
        if not choices:
            c.fail(f"layout: row {row.name}: no column of {bar.net} reaches its gate zone")
        options.append((bar, sorted(choices)))

    # Search the choices, shortest first, for one set without clashes
    best = None
    for pick in itertools.product(*(choices for _, choices in options)):
        pieces = [(bar, via, x, low, high) for (bar, _), (_, via, x, low, high) in zip(options, pick)]
        if any(a[0].net != b[0].net and (a[3] < b[4] + M2_SPACE and b[3] < a[4] + M2_SPACE
                                         or abs(a[1] - b[1]) < VIA_APART or abs(a[2] - b[2]) < VIA_APART)
               for a, b in itertools.combinations(pieces, 2)):
            continue
        cost = sum(choice[0] for choice in pick)
        if best is None or cost < best[0]:
            best = (cost, pieces)
    if best is None:
        c.fail(f"layout: row {row.name}: the gate zone's Metal2 pieces cannot all be placed apart")
    return best[1]


def ring(cell, layout, left, bottom, right, top, width=None):
    """Draw a closed tie ring of Activ, contacts and Metal1 on its outer box.

    With width given it is a substrate tie, and its pSD reaches the cell's
    side edges at 0 and width, so that abutted neighbours share it.
    """
    box = lambda name, *edges: c.box(cell, layout, name, *edges)  # noqa: E731
    sides = [(left, bottom, right, bottom + RING), (left, top - RING, right, top),
             (left, bottom, left + RING, top), (right - RING, bottom, right, top)]
    for side in sides:
        box("Activ", *side)
        box("Metal1", *side)

    # Set the contacts on each side at a fixed pitch, corners once
    half = RING / 2
    spots = set()
    for y in (bottom + half, top - half):
        count = int((right - left - RING) // RING_CONTACT_PITCH)
        start = (left + right) / 2 - count * RING_CONTACT_PITCH / 2
        spots.update((snap(start + index * RING_CONTACT_PITCH), snap(y)) for index in range(count + 1))
    for x in (left + half, right - half):
        count = int((top - bottom - RING) // RING_CONTACT_PITCH)
        start = (bottom + top) / 2 - count * RING_CONTACT_PITCH / 2
        spots.update((snap(x), snap(start + index * RING_CONTACT_PITCH)) for index in range(1, count))
    for x, y in sorted(spots):
        c.square(cell, layout, "Cont", x, y, c.CONT)

    # Cover a substrate tie with pSD, out to the cell's sides
    if width is not None:
        grow = 180
        implant = db.Region(db.Box(0, bottom - grow, width, top + grow))
        implant -= db.Region(db.Box(left + RING + RING_IMPLANT, bottom + RING + RING_IMPLANT,
                                    right - RING - RING_IMPLANT, top - RING - RING_IMPLANT))
        cell.shapes(c.layer(layout, "pSD")).insert(implant)


# Every via drawn: (layer, net, x, y)
CUTS = []


def cut(cell, layout, name, net, x, y):
    """Drop a via of one net, and note it for the check of their spacing."""
    c.square(cell, layout, name, x, y, c.VIA)
    CUTS.append((name, net, x, y))


def via1(cell, layout, net, x, y, pad=True):
    """Drop a Via1, with a Metal1 pad under it on a device's pad."""
    if pad:
        c.box(cell, layout, "Metal1", x - VIA_PAD[0] / 2, y - VIA_PAD[1] / 2, x + VIA_PAD[0] / 2, y + VIA_PAD[1] / 2)
    cut(cell, layout, "Via1", net, x, y)


def check_cuts():
    """Stop where two vias of different nets stand nearer than VIA_APART."""
    for (name, net, x, y), (other_name, other, other_x, other_y) in itertools.combinations(CUTS, 2):
        if name == other_name and net != other and abs(x - other_x) < VIA_APART and abs(y - other_y) < VIA_APART:
            c.fail(f"layout: {name} of {net} at ({x / 1000:.3f}, {y / 1000:.3f}) um stands too near "
                   f"one of {other} at ({other_x / 1000:.3f}, {other_y / 1000:.3f}) um")


def lone_nets():
    """Return the nets that only join two fingers inside one Activ, as in a NOR2 stack."""
    count = {}
    for _, drain, gate, source in DEVICES.values():
        for net in (drain, gate, source):
            count[net] = count.get(net, 0) + 1
    return {net for net, number in count.items() if number == 2 and net not in SUPPLIES
            and all(gate != net for _, _, gate, _ in DEVICES.values())}


def read_sizes(params):
    """Return the sheet rows of a parameters file, stopping outside the envelope."""
    rows = c.read_params(params)
    load_devices()
    print(f"layout: sense_amp from {params} and the devices of {SCHEMATIC_WRITER}")
    for name in sorted({row for row, _, _, _ in DEVICES.values()}):
        kind, finger, length, fingers = shape(rows, name)
        print(f"layout: {name} {kind} {fingers} x {finger:.2f}/{length:.2f} um")
    check_envelope(rows)
    return rows


def main():
    params = globals().get("params", "build/params/sense_amp.tcl")
    rows = read_sizes(params)

    layout = c.new_layout()
    top = layout.create_cell("sense_amp")
    box = lambda name, *edges: c.box(top, layout, name, *edges)  # noqa: E731
    layouter = Layouter(layout)
    placed, columns = floorplan(rows, layouter)
    by_name = {row.name: row for row in placed}
    width = COLUMNS_WIDTH
    centre = width // 2
    inner_left, inner_right = EDGE + RING, width - EDGE - RING
    lone = lone_nets()

    # Check the rows against the rings beside them
    for row in placed:
        if row.left() < inner_left + SIDE_MARGIN - centre or row.right() > inner_right - SIDE_MARGIN - centre:
            c.fail(f"layout: row {row.name} is {(row.right() - row.left()) / 1000:.3f} um wide, more than the "
                   f"{(inner_right - inner_left - 2 * SIDE_MARGIN) / 1000:.3f} um inside the rings")
        print(f"layout: row {row.name}: " + " | ".join(
            f"{item.label} {' '.join(item.pads)}" for item, _, _, _, _, _ in sorted(row.placed, key=lambda p: p[1])))

    # Find each pad's tracks: the slots of its net, or none for a lone net
    tracks = {}  # (row name, slot): {net: [x]}
    reach = {}   # (row name, pad x): highest slot centre it needs
    for row in placed:
        for x, net, activ_top, item in row.pads():
            if net in lone:
                continue
            slots = [index for index, slot in enumerate(row.slots) if net in slot]
            if not slots:
                c.fail(f"layout: row {row.name} has no track for {net}")
            for index in slots:
                tracks.setdefault((row.name, index), {}).setdefault(net, []).append(x)
                y = row.slot(index)
                if item.heads == "top" and y + VIA_PAD[1] / 2 > activ_top:
                    c.fail(f"layout: row {row.name}: track {index} lies above the {activ_top / 1000:.2f} um "
                           f"Activ of {item.label}, whose gates are contacted above it")
                reach[(row.name, x)] = max(reach.get((row.name, x), 0), y)

    # Find each row's extent on each layer, relative to its Activ bottom
    extents = {}
    for row in placed:
        activ = row.top()
        head_top = max((a.top for item, _, _, _, _, a in row.placed if item.heads == "top"), default=0)
        poly_top = max([a.top + POLY_END for _, _, _, _, _, a in row.placed]
                       + ([head_top + HEAD + HEAD_SIZE // 2] if head_top else []))
        m1_top = max([activ] + [reach[(row.name, x)] + VIA_PAD[1] // 2 for x, _, _, _ in row.pads()
                                if (row.name, x) in reach]
                     + [a.top + LONE_PAD for item, _, _, pads, _, a in row.placed
                        if any(net in lone for net in item.pads)]
                     + ([head_top + HEAD + BAR_HALF] if head_top else []))
        m2_top = row.slot(len(row.slots) - 1) + TRACK // 2
        bottom_heads = any(item.heads == "bottom" for item, _, _, _, _, _ in row.placed)
        extents[row.name] = {
            "activ": activ, "head_top": head_top, "poly_top": poly_top, "m1_top": m1_top, "m2_top": m2_top,
            "poly_bottom": -(HEAD + HEAD_SIZE // 2) if bottom_heads else -POLY_END,
            "m1_bottom": -(HEAD + BAR_HALF) if bottom_heads else 0,
            "m2_bottom": -(HEAD + ZONE_HALF) if bottom_heads else row.slot(0) - TRACK // 2,
        }

    def gap(upper, lower):
        """Return the least distance from the lower row's Activ bottom to the upper row's."""
        a, b = extents[upper.name], extents[lower.name]
        return snap(max(b["poly_top"] + POLY_SPACE - a["poly_bottom"],
                        b["m1_top"] + M1_SPACE - a["m1_bottom"],
                        b["m2_top"] + M2_SPACE - a["m2_bottom"],
                        b["activ"] + ACTIV_SPACE) + GRID)

    def below(row):
        """Return the least distance from a ring's inner edge below to the row's Activ bottom."""
        a = extents[row.name]
        implant = PSD_ROW + 30 if row.region == "pmos" else RING_IMPLANT + 300
        return snap(max(M1_SPACE - a["m1_bottom"], 70 - a["poly_bottom"], implant) + GRID)

    def above(row):
        """Return the least distance from the row's Activ bottom to a ring's inner edge above."""
        a = extents[row.name]
        implant = a["activ"] + (PSD_ROW + 30 if row.region == "pmos" else RING_IMPLANT + 300)
        return snap(max(a["m1_top"] + M1_SPACE, a["poly_top"] + 70, implant) + GRID)

    # Stack the pMOS rows in the N-well ring, then the nMOS rows in the P+ ring
    pair, latch_n, nor_n, latch_p, nor_p = placed
    nwell_bottom = EDGE
    nor_p.y = nwell_bottom + RING + below(nor_p)
    latch_p.y = nor_p.y + gap(latch_p, nor_p)
    nwell_top = latch_p.y + above(latch_p) + RING
    well_edge = nwell_top + WELL_SPACE
    substrate_bottom = well_edge + WELL_SPACE
    nor_n.y = substrate_bottom + RING + below(nor_n)
    latch_n.y = nor_n.y + gap(latch_n, nor_n)
    pair.y = latch_n.y + gap(pair, latch_n)
    substrate_top = pair.y + above(pair) + RING
    height = substrate_top + EDGE

    # Place the PCells
    for row in placed:
        for item, origin, pcell, _, _, activ in row.placed:
            x = centre + origin
            top.insert(db.CellInstArray(pcell.cell_index(), db.Trans(x, row.y)))

            # Copy a dummy's Activ into the top cell
            # In deep mode the kit's LVS deck kept the dummies of a row whose
            # PCells touch nothing else, and dropped those whose neighbours
            # abut. With this copy it drops them all.
            if item.label == "D":
                box("Activ", x + activ.left, row.y + activ.bottom, x + activ.right, row.y + activ.top)

    # Draw the gate heads and the bars over their contacts
    zones = {}
    for row in placed:
        for side in ("bottom", "top"):
            if side == "bottom":
                head = row.y - HEAD
            else:
                head = row.y + extents[row.name]["head_top"] + HEAD
            for x, length, net, heads, item in row.gates():
                if heads != side:
                    continue
                x += centre
                half = max(length, HEAD_SIZE) / 2
                activ_top = row.y + next(a.top for other, _, _, _, _, a in row.placed if other is item)
                if side == "bottom":
                    box("GatPoly", x - length / 2, head, x + length / 2, row.y - POLY_END + 10)
                else:
                    box("GatPoly", x - length / 2, activ_top + POLY_END - 10, x + length / 2, head)
                box("GatPoly", x - half, head - HEAD_SIZE / 2, x + half, head + HEAD_SIZE / 2)
                c.square(top, layout, "Cont", x, head, c.CONT)
            bars = zone_bars(row, side)
            if bars:
                zones[(row.name, side)] = (head, bars)

    # Tie each dummy's gate to its pads under its bar
    for (name, side), (head, bars) in zones.items():
        row = by_name[name]
        for bar in bars:
            if bar.dummy is None:
                continue
            box("Metal1", centre + bar.low, head - BAR_HALF, centre + bar.high, head + BAR_HALF)
            for x in (bar.low, bar.high - 160):
                box("Metal1", centre + x, head - BAR_HALF, centre + x + 160, row.y)

    # Set the NOR2 and inverter gates' columns over their gates
    # The inverters' columns join their gates in both NOR2 rows to the
    # latch output's track over the switches.
    gate_x = {item.label: centre + x for x, _, _, _, item in nor_p.gates()}
    columns = {net: [centre + x for x in xs] for net, xs in columns.items()}
    columns.update({"OPB": [gate_x["MQ4"]], "ONB": [gate_x["MR4"]], "DOUT": [gate_x["MQ3"]],
                    "DOUTB": [gate_x["MR3"]]})
    inverters = {"OP": gate_x["MIB"], "ON": gate_x["MJB"]}
    for device, net in (("MQ1", "OPB"), ("MQ2", "DOUT"), ("MR1", "ONB"), ("MR2", "DOUTB"),
                        ("MIA", "OP"), ("MJA", "ON")):
        x = next(centre + x for x, _, _, _, item in nor_n.gates() if item.label == device)
        if x != inverters.get(net, columns[net][0]):
            c.fail(f"layout: the gate of {device} is not under the column of {net}")

    # Note each column's gate zones and tracks
    uses = {}  # (net, x): (rows whose gate zone it joins, rows whose tracks it joins)
    plan = {"SAE": ({"pair", "nor p"}, set()),
            "OP": ({"latch n", "latch p"}, {"latch n", "latch p", "nor p"}),
            "FP": (set(), {"pair", "latch n", "nor p"}),
            "OPB": ({"nor n", "nor p"}, {"nor n", "nor p"}),
            "DOUT": ({"nor n", "nor p"}, {"nor n", "nor p"})}
    for net, use in list(plan.items()):
        plan[MIRROR_NET.get(net, net)] = use
    for net, xs in columns.items():
        for x in xs:
            uses[(net, x)] = plan[net]
    for net, x in inverters.items():
        columns[net].append(x)
        uses[(net, x)] = ({"nor n", "nor p"}, {"nor p"})
    vias2 = {}  # (net, column x): [y]

    # Join the gate zones' bars to their columns
    for (name, side), (head, bars) in zones.items():
        row = by_name[name]
        if name == "pair" and side == "top":
            continue
        available = {net: [x - centre for x in xs if name in uses[(net, x)][0]] for net, xs in columns.items()}
        pieces = route_zone(row, bars, available)
        for bar in bars:
            if bar.dummy is not None:
                continue
            low, high = bar.low, bar.high
            for piece in pieces:
                if piece[0] is bar:
                    low, high = min(low, piece[1] - 105), max(high, piece[1] + 105)
            box("Metal1", centre + low, head - BAR_HALF, centre + high, head + BAR_HALF)

        # Merge the pieces of one net, then draw them with their vias
        merged = {}
        for bar, via, x, low, high in pieces:
            via1(top, layout, bar.net, centre + via, head, pad=False)
            cut(top, layout, "Via2", bar.net, centre + x, head)
            vias2.setdefault((bar.net, centre + x), []).append(head)
            merged.setdefault(bar.net, []).append([low, high])

        # Add to each net the mirror image of its partner's pieces, where it clears the others
        for net in list(merged):
            partner = MIRROR_NET.get(net)
            if partner not in merged:
                continue
            others = [span for other, spans in merged.items() if other != net for span in spans]
            for low, high in list(merged[partner]):
                image = [-high, -low]
                if all(image[0] >= other_high + M2_SPACE or other_low >= image[1] + M2_SPACE
                       for other_low, other_high in others):
                    merged[net].append(image)
        for net, spans in merged.items():
            spans.sort()
            joined = [spans[0]]
            for low, high in spans[1:]:
                if low < joined[-1][1] + M2_SPACE:
                    joined[-1][1] = max(joined[-1][1], high)
                else:
                    joined.append([low, high])
            for low, high in joined:
                box("Metal2", centre + low, head - ZONE_HALF, centre + high, head + ZONE_HALF)

    # Join the inputs above the pair
    # INN's bar in the middle meets its column; INP's two outer bars rise
    # to a joiner above it, which its column meets.
    head, bars = zones[("pair", "top")]
    inputs = {"INP": [centre - COLUMN_PITCH], "INN": [centre + COLUMN_PITCH]}
    joiner = head + JOINER_RISE
    for bar in bars:
        box("Metal1", centre + bar.low, head - BAR_HALF, centre + bar.high, head + BAR_HALF)
    inn = [bar for bar in bars if bar.net == "INN"]
    inp = [bar for bar in bars if bar.net == "INP"]
    if len(inn) != 1 or len(inp) != 2 or not inn[0].low + 105 <= COLUMN_PITCH <= inn[0].high - 105:
        c.fail("layout: the pair's gates are not INP, INN, INP from the left, with INN under its column")
    via1(top, layout, "INN", inputs["INN"][0], head, pad=False)
    cut(top, layout, "Via2", "INN", inputs["INN"][0], head)
    box("Metal2", inputs["INN"][0] - ZONE_LENGTH / 2, head - ZONE_HALF, inputs["INN"][0] + ZONE_LENGTH / 2,
        head + ZONE_HALF)
    vias2[("INN", inputs["INN"][0])] = [head]
    spots = [centre + (bar.low + bar.high) // 2 for bar in inp]
    for x in spots:
        via1(top, layout, "INP", x, head, pad=False)
        box("Metal2", x - TRACK / 2, head - VIA_END, x + TRACK / 2, joiner + TRACK / 2)
    box("Metal2", min(spots) - TRACK / 2, joiner - TRACK / 2, max(spots) + TRACK / 2, joiner + TRACK / 2)
    cut(top, layout, "Via2", "INP", inputs["INP"][0], joiner)
    # Start INP's column as low as INN's, for its area and a like length
    vias2[("INP", inputs["INP"][0])] = [joiner, head]
    columns.update(inputs)

    # Draw each row's tracks, with a Via1 on each pad and a Via2 under each column
    for row in placed:
        spans = {}
        for index, slot in enumerate(row.slots):
            for net in slot:
                xs = [centre + x for x in tracks.get((row.name, index), {}).get(net, [])]
                xs += [x for x in columns.get(net, []) if row.name in uses[(net, x)][1]]
                if net in SUPPLIES:
                    xs += [inner_left - RING / 2, inner_right + RING / 2]
                if len(xs) < 2 and net not in SUPPLIES:
                    c.fail(f"layout: row {row.name}: the track of {net} joins nothing")
                spans[(index, net)] = [min(xs), max(xs)]

        # Balance mirrored nets, so that each track is the other's mirror image
        for (index, net), span in list(spans.items()):
            other = [key for key in spans if key[1] == MIRROR_NET.get(net)]
            for key in other:
                low, high = spans[key]
                span[0], span[1] = min(span[0], 2 * centre - high), max(span[1], 2 * centre - low)

        # Draw the tracks, keeping those that share a slot apart
        for index, slot in enumerate(row.slots):
            y = row.y + row.slot(index)
            drawn = []
            for net in slot:
                if (index, net) not in spans:
                    continue
                low, high = spans[(index, net)]
                low, high = low - VIA_END, high + VIA_END
                if high - low < TRACK_LENGTH:
                    low, high = (low + high - TRACK_LENGTH) / 2, (low + high + TRACK_LENGTH) / 2
                for other, other_low, other_high in drawn:
                    if low < other_high + M2_SPACE and other_low < high + M2_SPACE:
                        c.fail(f"layout: row {row.name}: the tracks of {net} and {other} clash in slot {index}")
                drawn.append((net, low, high))
                box("Metal2", snap(low), y - TRACK / 2, snap(high), y + TRACK / 2)
                for x in tracks.get((row.name, index), {}).get(net, []):
                    via1(top, layout, net, centre + x, y)
                for x in columns.get(net, []):
                    if row.name in uses[(net, x)][1]:
                        cut(top, layout, "Via2", net, x, y)
                        vias2.setdefault((net, x), []).append(y)
                if net in SUPPLIES:
                    for x in (inner_left - RING / 2, inner_right + RING / 2):
                        via1(top, layout, net, x, y, pad=False)

        # Raise each pad's Metal1 to its highest track, or a lone pad's to M1.d
        for x, net, activ_top, item in row.pads():
            if (row.name, x) in reach:
                end = reach[(row.name, x)] + VIA_PAD[1] // 2
                if end > activ_top:
                    box("Metal1", centre + x - 80, row.y + activ_top - 10, centre + x + 80, row.y + end)
            elif net in lone:
                box("Metal1", centre + x - 80, row.y + activ_top - 10, centre + x + 80,
                    row.y + activ_top + LONE_PAD)

    # Find each column's extent between its vias, a port's out to its cell edge
    extent = {}
    for (net, x), ys in vias2.items():
        low, high = min(ys) - VIA_END, max(ys) + VIA_END
        edge = PORTS.get(net)
        if edge == "top":
            high = height
        if edge == "bottom":
            low = 0
        extent[(net, x)] = (low, high)

    # Give the columns of a net and its mirror that serve alike one extent, for like lengths
    for (net, x), (low, high) in list(extent.items()):
        group = [key for key in extent if key[0] in (net, MIRROR_NET.get(net))
                 and uses.get(key) == uses.get((net, x))]
        extent[(net, x)] = (min(extent[key][0] for key in group), max(extent[key][1] for key in group))

    # Draw the Metal3 columns
    spans = []
    for (net, x), (low, high) in sorted(extent.items()):
        for other, other_x, other_low, other_high in spans:
            if other != net and abs(other_x - x) < COLUMN_PITCH and low < other_high + M2_SPACE \
                    and other_low < high + M2_SPACE:
                c.fail(f"layout: the columns of {net} and {other} clash")
        spans.append((net, x, low, high))
        box("Metal3", x - TRACK / 2, low, x + TRACK / 2, high)
    for net in columns:
        if not any(span[0] == net for span in spans):
            c.fail(f"layout: the column of {net} joins nothing")

    # Label each port or probed net on its column nearest the centre line, the left one of two
    for net, edge in PORTS.items():
        x, low, high = min(((x, low, high) for other, x, low, high in spans if other == net),
                           key=lambda span: (abs(span[0] - centre), span[0]))
        label_y = {"top": height - 200, "bottom": 200}.get(edge, snap((low + high) / 2))
        c.label(top, layout, "Metal3", net, x, label_y, TRACK)

    # Cover the pMOS rows with one pSD, and the pMOS region with the N-well
    pmos = [row for row in placed if row.region == "pmos"]
    box("pSD", centre + min(row.left() for row in pmos) - 180, min(row.y for row in pmos) - PSD_ROW,
        centre + max(row.right() for row in pmos) + 180, max(row.y + row.top() for row in pmos) + PSD_ROW)
    box("NWell", 0, 0, width, well_edge)

    # Draw the N-well ring and the P+ ring above it
    ring(top, layout, EDGE, nwell_bottom, width - EDGE, nwell_top, None)
    ring(top, layout, EDGE, substrate_bottom, width - EDGE, substrate_top, width)

    # Label the supplies on the rings
    c.label(top, layout, "Metal1", "VDD", centre, nwell_bottom + RING / 2, RING)
    c.label(top, layout, "Metal1", "VSS", centre, substrate_top - RING / 2, RING)

    check_cuts()
    for row in placed:
        print(f"layout: row {row.name} at y = {row.y / 1000:.3f} um, {(row.right() - row.left()) / 1000:.3f} um wide")
    print(f"layout: sense_amp is {width / 1000:.3f} x {height / 1000:.3f} um")
    if height > HEIGHT_LIMIT:
        c.fail(f"layout: sense_amp is {height / 1000:.3f} um tall, more than {HEIGHT_LIMIT / 1000:.3f} um")
    c.write(layout, top, out)  # noqa: F821 (set by klayout -rd)


if __name__ == "__main__":
    c.run(main)
