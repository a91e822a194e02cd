# StrongARM sense amplifier layout

import importlib.util
import math
import os
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "layout"))
import common as c  # noqa: E402

import klayout.db as db  # noqa: E402

SCHEMATIC_WRITER = "cells/sense_amp.py"

# Cell outline in nm
COLUMNS_WIDTH = 14880  # four shielded bit cell columns, 4 x 3.72 um
EDGE = 310             # cell edge to ring Activ, NW.e and the neighbour's ring
RING = 300             # ring Activ and Metal1 width
RING_CONTACT_PITCH = 400
MARGIN = 500           # ring Activ to the nearest device or track, pSD.d with room
WELL_GAP = 400         # N-well edge to the P+ ring, NW.f with room

# Rows and routing in nm
ACTIV_SPACE = 210      # Act.b
TRACK = 200            # Metal2 and Metal3 width
PITCH = 410            # track pitch, width plus M2.b
HEAD = 350             # Activ edge to the gate contact's centre
HEAD_SIZE = 300        # poly head around the gate contact, Cnt.d
GATE_FIRST = 760       # Activ bottom to the first gate track
PAD_FIRST = 350        # Activ top to the first pad track
TRACK_LENGTH = 800     # shortest Metal2 track, M2.d
ROW_GAP = 250          # top track of one row to the bottom track of the next
VIA_PAD = (290, 210)   # Metal1 under a Via1, V1.c1 on the long sides
LONE_PAD = 150         # Metal1 above the Activ of a pad without a track
GRID = 10

# Metal3 columns from the centre out, left and right of the centre line
# The inputs sit outermost between two VSS shield columns, so that neither
# SAE nor the latch outputs couple onto the bitlines beside them.
COLUMN_ORDER = [("TAIL", None), ("FP", "FN"), ("OP", "ON"), ("SAE", "SAE"),
                ("DOUT", "DOUTB"), ("SHIELD", "SHIELD"), ("INP", "INN"), ("SHIELD", "SHIELD")]
SHIELDED = ("INP", "INN")

# Mirrored pairs of nets, left of the centre line and right of it
MIRROR = {"INP": "INN", "FP": "FN", "OP": "ON", "DOUT": "DOUTB", "NA": "NB"}
MIRROR_OF = {right: left for left, right in MIRROR.items()}

# Ports and probed nets, with the cell edge their column reaches
PORTS = {"INP": "top", "INN": "top", "DOUT": "bottom", "DOUTB": "bottom",
         "SAE": None, "OP": None, "ON": None}

BULK = {"nmos": "VSS", "pmos": "VDD"}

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


class Block:
    """A run of fingers of one device, or a dummy finger."""

    def __init__(self, kind, finger, length, fingers, gate, pads, label):
        self.kind = kind
        self.finger = finger      # finger width, um
        self.length = length      # um
        self.fingers = fingers
        self.gate = gate          # gate net
        self.pads = pads          # pad nets, left to right
        self.label = label        # device name, or D for a dummy


def shape(rows, name):
    """Return (type, finger width um, length um, fingers) of a sheet row."""
    if name not in rows:
        c.fail(f"layout: the parameters have no row {name}")
    row = rows[name]
    finger = c.icsize_params.finger(row, lambda message: c.fail(f"layout: row {name}: {message}"))
    return row["type"], finger, row["L"] * 1e6, row["fingers"]


def block(rows, device, fingers, start):
    """Return a block of a device's fingers whose first pad is its drain or source."""
    row, drain, gate, source = DEVICES[device]
    kind, finger, length, _ = shape(rows, row)
    first, other = (drain, source) if start == "drain" else (source, drain)
    pads = [first if index % 2 == 0 else other for index in range(fingers + 1)]
    return Block(kind, finger, length, fingers, gate, pads, device)


def dummy(rows, device):
    """Return one dummy finger of a device's size, every terminal on the bulk."""
    kind, finger, length, _ = shape(rows, DEVICES[device][0])
    bulk = BULK[kind]
    return Block(kind, finger, length, 1, bulk, [bulk, bulk], "D")


def other_end(start, fingers):
    """Return which terminal a block ends on, drain or source."""
    if fingers % 2 == 0:
        return start
    return "source" if start == "drain" else "drain"


def matched_rows(rows, name, a, b, common):
    """Return the rows of a matched pair, each with a dummy at both ends.

    With an even finger count the pair is a cross-quad, A B over B A. Where
    the two devices share a source, each row abuts A and B on it. With an
    odd count one mirrored row A B is drawn, which is not common-centroid.
    """
    fingers = shape(rows, DEVICES[a][0])[3]
    if shape(rows, DEVICES[b][0])[3] != fingers:
        c.fail(f"layout: {a} and {b} have different finger counts")

    # Choose the first pad of each half so that the halves meet on the source
    def halves(left, right, count):
        if common:
            left_start = "source" if count % 2 == 0 else "drain"
            return [block(rows, left, count, left_start), block(rows, right, count, "source")]
        right_start = other_end("source", count)
        return [block(rows, left, count, "source"), block(rows, right, count, right_start)]

    if fingers % 2 == 0:
        half = fingers // 2
        return [(f"{name} 1", [dummy(rows, a)] + halves(a, b, half) + [dummy(rows, a)], False),
                (f"{name} 2", [dummy(rows, a)] + halves(b, a, half) + [dummy(rows, a)], True)]
    return [(name, [dummy(rows, a)] + halves(a, b, fingers) + [dummy(rows, a)], False)]


def plain_row(rows, name, devices):
    """Return a row of devices, each given with the pad its drain takes.

    first puts the drain on the block's first pad and last on its last
    pad, so that neighbours can meet on a shared source. inside starts on
    the source, which keeps the drain off the row's ends.
    """
    blocks = []
    for device, drain in devices:
        fingers = shape(rows, DEVICES[device][0])[3]
        if drain == "inside":
            start = "source"
        else:
            start = "drain" if drain == "first" else other_end("drain", fingers)
        blocks.append(block(rows, device, fingers, start))
    return (name, blocks, False)


def floorplan(rows):
    """Return the pMOS rows and the nMOS rows, bottom to top."""
    pair = shape(rows, DEVICES["M1"][0])[3]
    if pair % 2:
        c.fail(f"layout: the input pair has {pair} fingers a device; a cross-quad needs an even count")
    pmos = [plain_row(rows, "nand p, reset", [
        ("MA3", "first"), ("MA4", "last"),
        ("M9", "first"), ("M7", "last"), ("M8", "first"), ("M10", "last"),
        ("MB4", "first"), ("MB3", "last")])]
    pmos += matched_rows(rows, "latch p", "M5", "M6", common=True)
    nmos = [plain_row(rows, "nand n", [("MA1", "first"), ("MA2", "first"), ("MB2", "last"), ("MB1", "last")])]
    nmos += matched_rows(rows, "latch n", "M3", "M4", common=False)
    nmos += [plain_row(rows, "tail", [("MT", "inside")])]
    nmos += matched_rows(rows, "pair", "M1", "M2", common=True)

    # Check that every device of the schematic is drawn with all its fingers
    drawn = {}
    for _, blocks, _ in pmos + nmos:
        for item in blocks:
            if item.label != "D":
                drawn[item.label] = drawn.get(item.label, 0) + item.fingers
    for device, (row, _, _, _) in DEVICES.items():
        fingers = shape(rows, row)[3]
        if drawn.get(device, 0) != fingers:
            c.fail(f"layout: {device} is drawn with {drawn.get(device, 0)} fingers, the sheet gives {fingers}")
    for device in drawn:
        if device not in DEVICES:
            c.fail(f"layout: {device} is placed but is not in the schematic")
    return pmos, nmos


class Placed:
    """A row placed at y0, its Activ bottom, with its pads and gates in nm."""

    def __init__(self, name, region):
        self.name = name
        self.region = region
        self.pads = {}      # x centre: (net, Activ top)
        self.gates = []     # (x centre, width, net, poly bottom)
        self.instances = []
        self.left = None
        self.right = 0
        self.top = 0        # highest Activ top, relative to y0
        self.gate_nets = []
        self.pad_nets = []
        self.sequence = []


def build_row(layout, cells, name, region, blocks, flip):
    """Place a row's blocks left to right from x = 0, abutting on shared pads.

    flip takes the right net of each mirrored pair first in the track
    order, for the second row of a cross-quad.
    """
    row = Placed(name, region)
    cursor = 0
    previous = None
    for item in blocks:
        key = (item.kind, item.finger, item.length, item.fingers)
        if key not in cells:
            pcell = c.device(layout, item.kind, item.finger * item.fingers, item.length, item.fingers)
            cells[key] = (pcell, c.finger_geometry(layout, pcell))
        pcell, (pads, gates, activ) = cells[key]

        # Abut on the last pad where both blocks put the same signal net there
        shares = (previous is not None and previous.label != "D" and item.label != "D"
                  and previous.pads[-1] == item.pads[0] and previous.finger == item.finger)
        x = cursor - 300 if shares else (cursor + ACTIV_SPACE if previous else 0)
        origin = x - pads[0].left
        row.instances.append((pcell, origin, item.label == "D", activ))

        for pad, net in zip(pads, item.pads):
            row.pads[origin + pad.center().x] = (net, activ.top)
        for gate in gates:
            row.gates.append((origin + gate.center().x, gate.width(), item.gate, gate.bottom))
        row.left = origin + activ.left if row.left is None else row.left
        row.right = origin + activ.right
        row.top = max(row.top, activ.top)
        cursor = origin + pads[-1].right
        if activ.bottom != 0:
            c.fail(f"layout: PCell {pcell.name} has its Activ bottom at {activ.bottom} nm")

        # Record the row's pattern for the printout
        if not shares and previous is not None:
            row.sequence.append("|")
        for index, net in enumerate(item.pads):
            if index > 0 or not shares:
                row.sequence.append(net)
            if index < item.fingers:
                row.sequence.append(f"[{item.label}]")
        previous = item

    # Order the tracks so that each mirrored pair has like neighbours
    row.gate_nets = mirrored_order((net for _, _, net, _ in sorted(row.gates)), flip)
    row.pad_nets = mirrored_order((row.pads[x][0] for x in sorted(row.pads)), flip)
    return row


def mirrored_order(nets, flip=False):
    """Return a row's track order: supplies, left nets, others, right nets.

    Nets are taken in their first appearance from the left. The right net
    of each mirrored pair comes in the reverse order of the left ones, so
    the two nets of a pair sit at the same distance from the middle of the
    zone and see like neighbours, as FP and FN in FP OP SAE ON FN. With
    flip the right nets come first.
    """
    seen = []
    for net in nets:
        if net not in seen:
            seen.append(net)
    pairs = []
    for net in seen:
        key = net if net in MIRROR else MIRROR_OF.get(net)
        if key and key not in pairs:
            pairs.append(key)
    supplies = [net for net in seen if net in BULK.values()]
    others = [net for net in seen if net not in supplies and net not in MIRROR and net not in MIRROR_OF]
    first = [MIRROR[key] if flip else key for key in pairs]
    last = [key if flip else MIRROR[key] for key in reversed(pairs)]
    return supplies + [net for net in first if net in seen] + others + [net for net in last if net in seen]


def below(row):
    shields = 1 if set(row.gate_nets) & set(SHIELDED) else 0
    return GATE_FIRST + (len(row.gate_nets) - 1 + shields) * PITCH + TRACK // 2


def above(row):
    return row.top + PAD_FIRST + (len(row.pad_nets) - 1) * PITCH + TRACK // 2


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

    # Cover a substrate tie with pSD
    if width is not None:
        grow = 180
        implant = db.Region(db.Box(0, bottom - grow, width, top + grow))
        implant -= db.Region(db.Box(left + RING + grow, bottom + RING + grow, right - RING - grow, top - RING - grow))
        cell.shapes(c.layer(layout, "pSD")).insert(implant)


def main():
    params = globals().get("params", "build/params/sense_amp.tcl")
    rows = c.read_params(params)
    load_devices()
    print(f"layout: sense_amp from {params} and the devices of {SCHEMATIC_WRITER}")
    for name in sorted({row for row, _, _, _ in DEVICES.values()}):
        kind, finger, length, fingers = shape(rows, name)
        print(f"layout: {name} {kind} {fingers} x {finger:.2f}/{length:.2f} um")

    layout = c.new_layout()
    top = layout.create_cell("sense_amp")
    box = lambda name, *edges: c.box(top, layout, name, *edges)  # noqa: E731

    # Build the rows
    cells = {}
    pmos_plan, nmos_plan = floorplan(rows)
    pmos = [build_row(layout, cells, name, "pmos", blocks, flip) for name, blocks, flip in pmos_plan]
    nmos = [build_row(layout, cells, name, "nmos", blocks, flip) for name, blocks, flip in nmos_plan]
    for row in pmos + nmos:
        print(f"layout: row {row.name}: {' '.join(row.sequence)}")

    # Find the nets that land on one pad alone
    # Such a net, the node inside a NAND2 stack, needs no track.
    landings = {}
    for row in pmos + nmos:
        for net, _ in row.pads.values():
            landings[net] = landings.get(net, 0) + 1
        for _, _, net, _ in row.gates:
            landings[net] = landings.get(net, 0) + 1
    lone = {net for net, count in landings.items() if count == 1}
    for row in pmos + nmos:
        row.pad_nets = [net for net in row.pad_nets if net not in lone]

    # Size the cell to the widest row
    widest = max(row.right - row.left for row in pmos + nmos)
    inner = 2 * (EDGE + RING + MARGIN)
    width = max(COLUMNS_WIDTH, snap(widest + inner + GRID))
    centre = snap(width / 2)
    left_ring, right_ring = EDGE, width - EDGE

    # Stack the pMOS rows in the N-well ring, then the nMOS rows in the P+ ring
    y = EDGE + RING + MARGIN
    placed = []
    regions = {}
    for region, region_rows in (("pmos", pmos), ("nmos", nmos)):
        bottom_ring = y - MARGIN - RING
        for row in region_rows:
            y += below(row)
            placed.append((row, snap(centre - (row.left + row.right) / 2), snap(y)))
            y += above(row) + ROW_GAP
        top_ring = y - ROW_GAP + MARGIN + RING
        regions[region] = (bottom_ring, top_ring)
        if region == "pmos":
            y = top_ring + EDGE + WELL_GAP + RING + MARGIN
    height = regions["nmos"][1] + EDGE

    # Place the PCells
    for row, x0, y0 in placed:
        for pcell, origin, is_dummy, activ in row.instances:
            top.insert(db.CellInstArray(pcell.cell_index(), db.Trans(x0 + origin, y0)))

            # Copy a dummy's Activ into the top cell
            # In deep mode the kit's LVS deck kept the dummies of the latch
            # row, whose PCells touch nothing else, and dropped those of the
            # pair, whose neighbours abut. With this copy it drops them all.
            if is_dummy:
                box("Activ", x0 + origin + activ.left, y0 + activ.bottom, x0 + origin + activ.right, y0 + activ.top)

    # Draw each row's gate heads, pad risers and tracks
    tracks = {}  # net: {track y: [via x]}
    for row, x0, y0 in placed:
        gate_y = {net: y0 - GATE_FIRST - index * PITCH for index, net in enumerate(row.gate_nets)}
        pad_y = {net: y0 + row.top + PAD_FIRST + index * PITCH for index, net in enumerate(row.pad_nets)}
        for net, track_y in list(gate_y.items()) + list(pad_y.items()):
            tracks.setdefault(net, {})[track_y] = []

        # Shield the outer input track with one more VSS track
        # The two input tracks then each run between a VSS track and the
        # other input, in both rows of the pair.
        if set(row.gate_nets) & set(SHIELDED):
            tracks["VSS"][y0 - GATE_FIRST - len(row.gate_nets) * PITCH] = []

        # Contact each gate on a poly head below the row
        for x, length, net, poly_bottom in row.gates:
            x = x0 + x
            head = y0 - HEAD
            half = max(length, HEAD_SIZE) / 2
            box("GatPoly", x - length / 2, head, x + length / 2, y0 + poly_bottom + 10)
            box("GatPoly", x - half, head - HEAD_SIZE / 2, x + half, head + HEAD_SIZE / 2)
            c.square(top, layout, "Cont", x, head, c.CONT)
            box("Metal1", x - 80, gate_y[net], x + 80, head + c.CONT / 2 + 50)
            via(top, layout, x, gate_y[net])
            tracks[net][gate_y[net]].append(x)

        # Raise each pad's Metal1 to its net's track above the row
        for x, (net, activ_top) in sorted(row.pads.items()):
            x = x0 + x

            # Lengthen a lone pad's Metal1 to the least area, M1.d
            if net in lone:
                box("Metal1", x - 80, y0 + activ_top - 10, x + 80, y0 + activ_top + LONE_PAD)
                continue
            box("Metal1", x - 80, y0 + activ_top - 10, x + 80, pad_y[net])
            via(top, layout, x, pad_y[net])
            tracks[net][pad_y[net]].append(x)

        # Cover a pMOS row with pSD
        if row.region == "pmos":
            box("pSD", x0 + row.left - 180, y0 - 300, x0 + row.right + 180, y0 + row.top + 300)

    # Find the columns of the nets that join more than one track, or are ports
    columns = {}
    slot = 0
    order = list(COLUMN_ORDER)
    supplies = {"VSS", "VDD"}
    spanning = sorted(net for net in tracks if net not in supplies and (len(tracks[net]) > 1 or net in PORTS))
    listed = {net for pair in order for net in pair if net}
    order += [(net, None) for net in spanning if net not in listed]
    spanning.append("SHIELD")
    for left_net, right_net in order:
        if left_net == "TAIL" and right_net is None and "TAIL" in spanning:
            columns.setdefault("TAIL", []).append(centre)
            continue
        if left_net not in spanning and right_net not in spanning:
            continue
        slot += 1
        if left_net in spanning:
            columns.setdefault(left_net, []).append(centre - slot * PITCH)
        if right_net and right_net in spanning:
            columns.setdefault(right_net, []).append(centre + slot * PITCH)
    missing = [net for net in PORTS if net not in columns]
    if missing:
        c.fail(f"layout: no track for {', '.join(missing)}")

    # Draw the Metal2 tracks, out to their columns or to the ring's sides
    ring_vias = (left_ring + RING / 2, right_ring - RING / 2)
    for net, net_tracks in tracks.items():
        for track_y, xs in net_tracks.items():
            ends = list(xs)
            if net in supplies:
                ends += list(ring_vias)
                for x in ring_vias:
                    via(top, layout, x, track_y)
            for x in columns.get(net, []):
                ends.append(x)
                c.square(top, layout, "Via2", x, track_y, c.VIA)
            low, high = min(ends) - 145, max(ends) + 145
            if high - low < TRACK_LENGTH:
                low, high = (low + high - TRACK_LENGTH) / 2, (low + high + TRACK_LENGTH) / 2
            box("Metal2", GRID * math.floor(low / GRID), track_y - TRACK / 2,
                GRID * math.ceil(high / GRID), track_y + TRACK / 2)

    # Draw the VSS shields beside the inputs, from the top edge as far down
    # as the inputs reach, with a Via2 on each VSS track they cross
    reach = min(min(tracks[net]) for net in SHIELDED) - 145
    for x in columns.pop("SHIELD"):
        box("Metal3", x - TRACK / 2, reach, x + TRACK / 2, height)
        for track_y in tracks["VSS"]:
            if track_y > reach + 145:
                c.square(top, layout, "Via2", x, track_y, c.VIA)

    # Draw the Metal3 columns, ports out to their cell edge
    for net, xs in columns.items():
        ys = list(tracks[net])
        low, high = min(ys) - 145, max(ys) + 145
        edge = PORTS.get(net)
        if edge == "top":
            high = height
        if edge == "bottom":
            low = 0
        for x in xs:
            box("Metal3", x - TRACK / 2, low, x + TRACK / 2, high)

        # Label the port or probed net on its first column
        if net in PORTS:
            x = xs[0]
            label_y = {"top": height - 200, "bottom": 200}.get(edge, (low + high) / 2)
            c.label(top, layout, "Metal3", net, x, label_y, TRACK)

    # Draw the N-well ring in a well that covers the pMOS rows
    pmos_bottom, pmos_top = regions["pmos"]
    box("NWell", 0, 0, width, pmos_top + EDGE)
    ring(top, layout, left_ring, pmos_bottom, right_ring, pmos_top, None)

    # Draw the P+ ring above it
    nmos_bottom, nmos_top = regions["nmos"]
    ring(top, layout, left_ring, nmos_bottom, right_ring, nmos_top, width)

    # Label the supplies on the rings
    c.label(top, layout, "Metal1", "VDD", centre, pmos_bottom + RING / 2, RING)
    c.label(top, layout, "Metal1", "VSS", centre, nmos_top - RING / 2, RING)

    print(f"layout: sense_amp is {width / 1000:.3f} x {height / 1000:.3f} um, "
          f"widest row {widest / 1000:.3f} um")
    if width > COLUMNS_WIDTH:
        print(f"layout: sense_amp is {(width - COLUMNS_WIDTH) / 1000:.3f} um wider than "
              f"four columns ({COLUMNS_WIDTH / 1000:.3f} um)")
    else:
        print(f"layout: sense_amp fits four columns, {COLUMNS_WIDTH / 1000:.3f} um, "
              f"with {(COLUMNS_WIDTH - widest - inner) / 1000:.3f} um to spare beside its widest row")
    c.write(layout, top, out)  # noqa: F821 (set by klayout -rd)


def via(cell, layout, x, y):
    """Drop a Via1 with its Metal1 pad, long side across."""
    c.box(cell, layout, "Metal1", x - VIA_PAD[0] / 2, y - VIA_PAD[1] / 2, x + VIA_PAD[0] / 2, y + VIA_PAD[1] / 2)
    c.square(cell, layout, "Via1", x, y, c.VIA)


if __name__ == "__main__":
    c.run(main)
