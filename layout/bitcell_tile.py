# Bit cell tile layout

# Run as: klayout -zz -r layout/bitcell_tile.py -rd out=build/gds/bitcell_tile.gds
# A 4 x 4 tile of bit cells, mirrored in X on odd columns and in Y on odd
# rows, so that DRC and LVS check every abutment. The VSS rails leave on
# the left to a Metal2 spine and the VDD rails on the right to another.

import os
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "layout"))
import bitcell  # noqa: E402
import common as c  # noqa: E402

import klayout.db as db  # noqa: E402

ROWS = 4
COLUMNS = 4
SPINE = 400        # spine width
SPINE_GAP = 600    # array edge to spine


def main():
    layout = c.new_layout()
    cell_bit, width, height, ports = bitcell.build(layout)
    tile = layout.create_cell("bitcell_tile")
    box = lambda name, *edges: c.box(tile, layout, name, *edges)  # noqa: E731

    # Place the cells, mirrored on odd columns and rows
    for row in range(ROWS):
        for column in range(COLUMNS):
            mirror_x = column % 2 == 1
            mirror_y = row % 2 == 1
            x = (column + 1) * width if mirror_x else column * width
            y = (row + 1) * height if mirror_y else row * height
            if mirror_x and mirror_y:
                rotation = db.Trans.R180
            elif mirror_x:
                rotation = db.Trans.M90
            elif mirror_y:
                rotation = db.Trans.M0
            else:
                rotation = db.Trans.R0
            tile.insert(db.CellInstArray(cell_bit.cell_index(), db.Trans(int(x), int(y)) * rotation))

    # Label the bitlines at the top and the wordlines at the left
    _, bl_x, _ = ports["BL"]
    _, blb_x, _ = ports["BLB"]
    _, _, wl_y = ports["WL"]
    top = ROWS * height - 300
    for column in range(COLUMNS):
        origin = column * width
        if column % 2 == 1:
            c.label(tile, layout, "Metal2", f"BL{column}", origin + width - bl_x, top, 140)
            c.label(tile, layout, "Metal2", f"BLB{column}", origin + width - blb_x, top, 140)
        else:
            c.label(tile, layout, "Metal2", f"BL{column}", origin + bl_x, top, 140)
            c.label(tile, layout, "Metal2", f"BLB{column}", origin + blb_x, top, 140)
    for row in range(ROWS):
        y = (row + 1) * height - wl_y if row % 2 == 1 else row * height + wl_y
        c.label(tile, layout, "Metal3", f"WL{row}", 200, y, 140)

    # Join the VSS rails on the left and the VDD rails on the right
    right = COLUMNS * width
    vss_spine = -SPINE_GAP - SPINE / 2
    vdd_spine = right + SPINE_GAP + SPINE / 2
    for row in range(ROWS + 1):
        y = row * height
        if row % 2 == 0:
            box("Metal1", vss_spine - SPINE / 2, y - bitcell.RAIL / 2, 0, y + bitcell.RAIL / 2)
            c.square(tile, layout, "Via1", vss_spine, y, c.VIA)
        else:
            box("Metal1", right, y - bitcell.RAIL / 2, vdd_spine + SPINE / 2, y + bitcell.RAIL / 2)
            c.square(tile, layout, "Via1", vdd_spine, y, c.VIA)
    bottom, top_edge = -bitcell.RAIL / 2, ROWS * height + bitcell.RAIL / 2
    box("Metal2", vss_spine - SPINE / 2, bottom, vss_spine + SPINE / 2, top_edge)
    box("Metal2", vdd_spine - SPINE / 2, bottom + height, vdd_spine + SPINE / 2, top_edge - height)
    c.label(tile, layout, "Metal2", "VSS", vss_spine, ROWS * height / 2, 200)
    c.label(tile, layout, "Metal2", "VDD", vdd_spine, ROWS * height / 2, 200)

    c.write(layout, tile, out)  # noqa: F821 (set by klayout -rd)


if __name__ == "__main__":
    c.run(main)
