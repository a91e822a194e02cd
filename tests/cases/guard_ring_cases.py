# Guard-ring check cases

import os
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "layout"))
import common as c  # noqa: E402

import klayout.db as db  # noqa: E402

RING = 300
PITCH = 400


def ring(cell, layout, left, bottom, right, top, implant, activ_gap=False, metal_gap=False, skip=None):
    """Draw a tie ring on its outer box, in nm.

    activ_gap and metal_gap cut a 0.3 um gap into the right side of the
    Activ or the Metal1. skip is a (low, high) range of y on the left side
    where no contacts are set.
    """
    box = lambda name, *edges: c.box(cell, layout, name, *edges)  # noqa: E731
    sides = [(left, bottom, right, bottom + RING), (left, top - RING, right, top),
             (left, bottom, left + RING, top)]
    middle = (bottom + top) // 2
    for name, gap in (("Activ", activ_gap), ("Metal1", metal_gap)):
        for side in sides:
            box(name, *side)
        if gap:
            box(name, right - RING, bottom, right, middle - 150)
            box(name, right - RING, middle + 150, right, top)
        else:
            box(name, right - RING, bottom, right, top)
    if implant:
        region = db.Region(db.Box(left - 180, bottom - 180, right + 180, top + 180))
        region -= db.Region(db.Box(left + RING + 180, bottom + RING + 180, right - RING - 180, top - RING - 180))
        cell.shapes(c.layer(layout, "pSD")).insert(region)

    # Set contacts along each side, leaving out the skipped stretch
    spots = set()
    for y in (bottom + 150, top - 150):
        spots.update((x, y) for x in range(left + 150, right - 149, PITCH))
    for x in (left + 150, right - 150):
        spots.update((x, y) for y in range(bottom + 150, top - 149, PITCH))
    for x, y in sorted(spots):
        if activ_gap and x == right - 150 and abs(y - middle) < 400:
            continue
        if skip and x == left + 150 and skip[0] <= y <= skip[1]:
            continue
        c.square(cell, layout, "Cont", x, y, c.CONT)


def left_contacts(cell, layout, left, ys):
    """Set contacts on the left side at the given y."""
    for y in ys:
        c.square(cell, layout, "Cont", left + 150, y, c.CONT)


def nmos_case(layout, name, **changes):
    """An nMOS in a P+ ring 6 um square."""
    cell = layout.create_cell("case")
    device = c.device(layout, "nmos", 1.0, 0.5)
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans(2500, 2500)))
    if changes.pop("second_outside", False):
        cell.insert(db.CellInstArray(device.cell_index(), db.Trans(8000, 2500)))
    implant = changes.pop("implant", True)
    if not changes.pop("no_ring", False):
        ring(cell, layout, 0, 0, 6000, 6000, implant, **changes)
    return cell


def pmos_case(layout, name, **changes):
    """A pMOS in an N+ ring 6 um square, in a well."""
    cell = layout.create_cell("case")
    device = c.device(layout, "pmos", 1.0, 0.5)
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans(2500, 2500)))
    c.box(cell, layout, "NWell", -310, -310, 6310, 6310)
    ring(cell, layout, 0, 0, 6000, 6000, False, **changes)
    return cell


def contact_gap_case(layout, gap):
    """An nMOS ring whose left side has one contact gap of gap nm, edge to edge."""
    cell = layout.create_cell("case")
    device = c.device(layout, "nmos", 1.0, 0.5)
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans(2500, 2500)))
    ring(cell, layout, 0, 0, 6000, 6000, True, skip=(450, 5550))
    below = [150 + index * PITCH for index in range(7)]
    above = [below[-1] + c.CONT + gap + index * PITCH for index in range(20)]
    left_contacts(cell, layout, 0, below + [y for y in above if y <= 5350])
    return cell


CASES = {
    "nmos_closed": lambda layout: nmos_case(layout, "nmos_closed"),
    "nmos_no_ring": lambda layout: nmos_case(layout, "nmos_no_ring", no_ring=True),
    "nmos_activ_gap": lambda layout: nmos_case(layout, "nmos_activ_gap", activ_gap=True),
    "nmos_metal_gap": lambda layout: nmos_case(layout, "nmos_metal_gap", metal_gap=True),
    "nmos_without_implant": lambda layout: nmos_case(layout, "nmos_without_implant", implant=False),
    "nmos_partly_enclosed": lambda layout: nmos_case(layout, "nmos_partly_enclosed", second_outside=True),
    "nmos_contact_gap_inside": lambda layout: contact_gap_case(layout, 980),
    "nmos_contact_gap_past": lambda layout: contact_gap_case(layout, 1020),
    "pmos_closed": lambda layout: pmos_case(layout, "pmos_closed"),
    "pmos_activ_gap": lambda layout: pmos_case(layout, "pmos_activ_gap", activ_gap=True),
}


def main():
    folder = out  # noqa: F821 (set by klayout -rd)
    os.makedirs(folder, exist_ok=True)
    for name, make in CASES.items():
        layout = c.new_layout()
        cell = make(layout)
        path = os.path.join(folder, f"{name}.gds")
        options = db.SaveLayoutOptions()
        options.select_cell(cell.cell_index())
        layout.write(path, options)
        print(f"guard ring cases: wrote {path}")


if __name__ == "__main__":
    c.run(main)
