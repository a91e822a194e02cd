# Guard-ring check

import os
import sys

import klayout.db as db

# GDS layers of the kit (layer, datatype)
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
          "pSD": (14, 0), "NWell": (31, 0)}

# Every point of a ring's Activ within this of a ring contact, in um, so
# that contacts stand at most twice this apart along a thin ring
CONTACT_REACH = 0.5


def fail(message):
    """Stop with a message and a non-zero status.

    KLayout's -r runner exits 0 on SystemExit with a message, so every
    error leaves through sys.exit(1).
    """
    print(f"guard ring: FAIL: {message}")
    sys.stdout.flush()
    sys.exit(1)


def load(path, name):
    """Return the flattened regions of one cell of a GDS, and the layout.

    The caller keeps the layout while it uses the regions, because a region
    taken from a layout's shapes may still read them there.
    """
    if not os.path.isfile(path):
        fail(f"{path} not found")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"{path} is not a readable layout ({str(error).splitlines()[0]})")
    if not layout.has_cell(name):
        fail(f"{path} has no cell {name}")

    # Fill the PCell variants before flattening
    # With the kit's library loaded, KLayout links each PCell variant of
    # the file back to the library and draws its shapes only on demand, so
    # a region taken straight after reading can miss them.
    layout.update()
    cell = layout.cell(name)
    regions = {}
    for layer, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            regions[layer] = db.Region()
        else:
            regions[layer] = db.Region(cell.begin_shapes_rec(index)).merged()
    return regions, layout


def holes(polygon):
    """Return the holes of a polygon as regions."""
    return [db.Region(db.Polygon(list(polygon.each_point_hole(index))))
            for index in range(polygon.holes())]


def count(number, noun, plural=None):
    return f"{number} {noun}" if number == 1 else f"{number} {plural or noun + 's'}"


def describe(box, dbu):
    return f"{box.width() * dbu:.2f} x {box.height() * dbu:.2f} um at ({box.left * dbu:.2f}, {box.bottom * dbu:.2f})"


def check_kind(kind, devices, ties, regions, dbu):
    """Check that every device island of one kind sits in a closed ring.

    Returns a list of the failures found.
    """
    failures = []
    label = {"nmos": "nMOS", "pmos": "pMOS"}[kind]
    tie = {"nmos": "P+ substrate tie", "pmos": "N+ well tie"}[kind]
    islands = list(devices.each())
    if not islands:
        print(f"guard ring: {label}: no device islands")
        return [f"no {label} devices found"]
    print(f"guard ring: {label}: {count(len(islands), 'device island')}, {devices.bbox().width() * dbu:.2f} x "
          f"{devices.bbox().height() * dbu:.2f} um in all")

    # Find the closed rings of the tie and what each encloses
    enclosed = db.Region()
    rings = [polygon for polygon in ties.each() if polygon.holes() > 0]
    open_ties = [polygon for polygon in ties.each() if polygon.holes() == 0]
    print(f"guard ring: {label}: {count(len(rings), 'closed ' + tie + ' ring')}, "
          f"{count(len(open_ties), tie + ' piece')} without a hole")
    reach = int(round(CONTACT_REACH / dbu))
    for number, ring in enumerate(rings, 1):
        ring_region = db.Region(ring)
        inside = db.Region()
        for hole in holes(ring):
            inside += hole
        held = devices.inside(inside)
        name = f"ring {number}, {describe(ring.bbox(), dbu)}"

        # Check the contacts along the ring
        contacts = regions["Cont"] & ring_region
        bare = ring_region - contacts.sized(reach)
        if contacts.is_empty():
            failures.append(f"{label} {name} has no contacts")
            print(f"guard ring: {label}: {name}: no contacts")
            continue
        if not bare.is_empty():
            first = sorted(bare.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))[0]
            stretches = count(bare.count(), "stretch", "stretches")
            failures.append(f"{label} {name} has {stretches} farther than {CONTACT_REACH} um from a contact, "
                            f"the first {describe(first.bbox(), dbu)}")

        # Check that a closed Metal1 ring lies over it around the same devices
        metal = regions["Metal1"].interacting(contacts)
        metal_holes = db.Region()
        for polygon in metal.each():
            for hole in holes(polygon):
                metal_holes += hole
        closed = not metal_holes.is_empty() and held.inside(metal_holes).count() == held.count()
        if not closed:
            failures.append(f"{label} {name} has no closed Metal1 ring around its devices")
        reached = "every point" if bare.is_empty() else "not every point"
        print(f"guard ring: {label}: {name}: {contacts.count()} contacts, {reached} within {CONTACT_REACH} um "
              f"of one, Metal1 {'closed' if closed else 'open'}, encloses {held.count()} of {len(islands)} islands")
        if closed and bare.is_empty():
            enclosed += held

    # Every island must sit in a good ring
    outside = devices - enclosed
    if not outside.is_empty():
        loose = devices.interacting(outside)
        first = sorted(loose.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))[0]
        failures.append(f"{loose.count()} of {len(islands)} {label} islands are not inside a closed {tie} ring "
                        f"with contacts and Metal1, the first {describe(first.bbox(), dbu)}")
    return failures


def main():
    for name in ("gds", "cell"):
        if name not in globals():
            fail(f"give -rd {name}=...; usage: klayout -zz -r scripts/guard_ring.py -rd gds=GDS -rd cell=CELL "
                 "[-rd kinds=nmos,pmos]")
    path, name = gds, cell  # noqa: F821 (set by klayout -rd)
    kinds = globals().get("kinds", "nmos,pmos").split(",")
    for kind in kinds:
        if kind not in ("nmos", "pmos"):
            fail(f"kinds must name nmos or pmos, got '{kind}'")
    print(f"guard ring: checking {name} in {path}, contacts within {CONTACT_REACH} um")
    regions, layout = load(path, name)
    dbu = layout.dbu

    # Split the Activ into device islands and ties
    activ, well, implant = regions["Activ"], regions["NWell"], regions["pSD"]
    gates = activ & regions["GatPoly"]
    islands = activ.interacting(gates)
    plain = activ.not_interacting(gates)
    devices = {"nmos": islands.not_interacting(well), "pmos": islands.interacting(well)}
    ties = {"nmos": (plain.not_interacting(well)).inside(implant),
            "pmos": (plain.inside(well)).not_interacting(implant)}

    failures = []
    for kind in kinds:
        failures += check_kind(kind, devices[kind], ties[kind], regions, dbu)
    if failures:
        for failure in failures:
            print(f"guard ring: {failure}")
        fail(f"{count(len(failures), 'problem')} in {name}")
    print(f"guard ring: PASS, every {' and '.join(kind for kind in kinds)} device of {name} sits in a closed ring")


try:
    main()
except SystemExit:
    raise
except BaseException as error:
    fail(f"crashed: {error}")
