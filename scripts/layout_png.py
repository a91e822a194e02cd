# Layout picture from a GDS

import os
import sys

import klayout.db as db
import klayout.lay as lay


def fail(message):
    """Stop with a message and a non-zero status.

    KLayout's -r runner exits 0 on SystemExit with a message, so errors
    leave through sys.exit(1).
    """
    print(message, file=sys.stderr)
    sys.stdout.flush()
    sys.exit(1)


def main():
    for name in ("gds", "cell", "out"):
        if name not in globals():
            fail(f"layout_png: give -rd {name}=...; usage: klayout -zz -r scripts/layout_png.py -rd gds=GDS "
                 "-rd cell=CELL -rd out=PNG [-rd width=800]")
    gds_path, cell_name, out_path = gds, cell, out  # noqa: F821 (set by klayout -rd)
    width = int(globals().get("width", "800"))
    kit = os.environ.get("KLAYOUT_PATH", "")
    properties = os.path.join(kit, "tech", "sg13g2.lyp")
    if not os.path.isfile(properties):
        fail(f"layout_png: {properties} not found; is KLAYOUT_PATH set to the kit?")
    if not os.path.isfile(gds_path):
        fail(f"layout_png: {gds_path} not found")

    # Load the layout with the kit's layer colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds_path, True)
    view.load_layer_props(properties)
    layout = view.cellview(0).layout()
    if not layout.has_cell(cell_name):
        fail(f"layout_png: {gds_path} has no cell {cell_name}")
    view.select_cell(layout.cell(cell_name).cell_index(), 0)
    view.max_hier()

    # Fit the cell and write the picture at its own aspect ratio
    box = layout.cell(cell_name).dbbox()
    height = max(1, int(round(width * box.height() / box.width())))
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    os.makedirs(os.path.dirname(out_path) or ".", exist_ok=True)
    view.save_image(out_path, width, height)
    if not os.path.isfile(out_path) or os.path.getsize(out_path) == 0:
        fail(f"layout_png: {out_path} was not written")
    print(f"layout_png: wrote {out_path}, {width} x {height} pixels, {box.width():.2f} x {box.height():.2f} um")


try:
    main()
except SystemExit:
    raise
except BaseException as error:
    fail(f"layout_png: {error}")
