# Layout helpers for SG13G2

import os
import re
import sys
import traceback

import klayout.db as db

# Share the parameters reader of the schematic writers
sys.path.append(os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, "cells"))
import icsize_params  # noqa: E402

# GDS layers of the kit (layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Via3": (49, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
}

# Cut sizes and enclosures in nm, from the kit's layout rules
CONT = 160
VIA = 190


def fail(message):
    """Stop with a message and a non-zero status.

    KLayout's -r runner exits 0 on SystemExit and on uncaught exceptions
    that carry a message, so every error leaves through sys.exit(1).
    """
    print(message, file=sys.stderr)
    sys.stdout.flush()
    sys.exit(1)


def run(main):
    """Run a generator's main step, failing loudly on any exception."""
    try:
        main()
    except SystemExit:
        raise
    except BaseException:
        traceback.print_exc()
        fail("layout: generator crashed")


def new_layout():
    """Return a layout set up for the kit's PCells."""
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def box(cell, layout, name, left, bottom, right, top):
    """Draw one rectangle, coordinates in nm."""
    cell.shapes(layer(layout, name)).insert(
        db.Box(int(round(left)), int(round(bottom)), int(round(right)), int(round(top))))


def square(cell, layout, name, x, y, size):
    half = size / 2
    box(cell, layout, name, x - half, y - half, x + half, y + half)


def label(cell, layout, metal, text, x, y, size=200):
    """Label a port on a metal, with a pin shape under the text.

    The text goes on the pin datatype, which Magic reads for signoff, and
    again on the text datatype 25, the only one the kit's KLayout LVS reads.
    """
    pin = layer(layout, metal + ".pin")
    half = size / 2
    cell.shapes(pin).insert(db.Box(int(x - half), int(y - half), int(x + half), int(y + half)))
    cell.shapes(pin).insert(db.Text(text, db.Trans(int(x), int(y))))
    cell.shapes(layer(layout, metal + ".text")).insert(db.Text(text, db.Trans(int(x), int(y))))


def device(layout, kind, width_um, length_um, fingers=1):
    """Return the SG13_dev PCell variant of one MOS device.

    width_um is the total width of all fingers, as the PCell takes it.
    """
    parameters = {"w": f"{width_um:g}u", "l": f"{length_um:g}u", "ng": str(fingers)}
    cell = layout.create_cell(kind, "SG13_dev", parameters)
    if cell is None:
        fail(f"layout: PCell {kind} not found; is KLAYOUT_PATH set to the kit?")
    return cell


def geometry(layout, cell):
    """Return the pads and gate of a one-finger PCell, in nm.

    pads: the two contacted Activ pads, left to right, as boxes.
    gate: the GatPoly box.
    """
    activ = db.Region(cell.begin_shapes_rec(layer(layout, "Activ")))
    contacts = db.Region(cell.begin_shapes_rec(layer(layout, "Cont")))
    pads = sorted((polygon.bbox() for polygon in activ.each()
                   if polygon.bbox().width() == 300
                   and not (db.Region(polygon.bbox()) & contacts).is_empty()),
                  key=lambda pad: pad.left)
    gate = db.Region(cell.begin_shapes_rec(layer(layout, "GatPoly"))).bbox()
    if len(pads) != 2:
        fail(f"layout: {cell.name} has {len(pads)} contacted pads, expected 2")
    return pads, gate


def finger_geometry(layout, cell):
    """Return the pads, gates and Activ of a PCell of any finger count, in nm.

    pads: the contacted Activ pads, left to right, as boxes.
    gates: the GatPoly boxes, left to right.
    activ: the bounding box of all Activ.
    """
    activ = db.Region(cell.begin_shapes_rec(layer(layout, "Activ")))
    contacts = db.Region(cell.begin_shapes_rec(layer(layout, "Cont")))
    pads = sorted({polygon.bbox() for polygon in activ.each()
                   if polygon.bbox().width() == 300
                   and not (db.Region(polygon.bbox()) & contacts).is_empty()},
                  key=lambda pad: pad.left)
    poly = db.Region(cell.begin_shapes_rec(layer(layout, "GatPoly")))
    gates = sorted((polygon.bbox() for polygon in poly.merged().each()), key=lambda gate: gate.left)
    if len(pads) != len(gates) + 1:
        fail(f"layout: {cell.name} has {len(pads)} contacted pads for {len(gates)} gates")
    return pads, gates, activ.bbox()


def read_params(path):
    """Return {row: {type, W, L, fingers}} of an icsize parameters file.

    W and L are in metres, as icsize writes them.
    """
    rows = icsize_params.read(path, lambda message: fail(f"layout: {message}"),
                              "bin/icsize sheet on its sheet", types=("nmos", "pmos"))
    if not rows:
        fail(f"layout: {path} has no device rows")
    return rows


def read_devices(path, subckt):
    """Return {instance: (model, w_um, l_um)} of one subcircuit in a SPICE file."""
    if not os.path.exists(path):
        fail(f"layout: schematic {path} not found")
    devices = {}
    inside = False
    with open(path) as source:
        for line in source:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt" and words[1] == subckt:
                inside = True
                continue
            if words[0].lower().startswith(".ends"):
                inside = False
                continue
            if inside and words[0][0] in "xX":
                model = next(word for word in words if word.startswith("sg13_"))
                width = re.search(r"\bw=([0-9.]+)u", line)
                length = re.search(r"\bl=([0-9.]+)u", line)
                if not width or not length:
                    fail(f"layout: {path}: no w or l on {words[0]}")
                devices[words[0]] = (model, float(width.group(1)), float(length.group(1)))
    if not devices:
        fail(f"layout: {path}: subcircuit {subckt} has no devices")
    return devices


def write(layout, cell, path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(path, options)
    print(f"layout: wrote {path} ({cell.dbbox().width():.3f} x {cell.dbbox().height():.3f} um)")
