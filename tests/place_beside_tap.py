"""A double-height osa cell between kit taps"""
import os
import sys

import klayout.db as db

TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
SITE = 460
ROW = 2720


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: place_beside_tap.py CELL.gds OUT.gds")
    cell_gds, out_gds = sys.argv[1:]
    kit = os.environ.get("PDK", "sky130A")
    kit_gds = f"{os.environ.get('PDK_ROOT', '')}/{kit}/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
    if not os.path.isfile(kit_gds):
        sys.exit(f"unknown kit {kit}: no file {kit_gds}")
    if not os.path.isfile(cell_gds):
        sys.exit(f"no file {cell_gds}")

    # Read the kit's cells and the osa cell into one layout
    layout = db.Layout()
    layout.read(kit_gds)
    known = {cell.cell_index() for cell in layout.each_cell()}
    layout.read(cell_gds)
    tops = [cell for cell in layout.top_cells() if cell.cell_index() not in known]
    if len(tops) != 1:
        sys.exit(f"{cell_gds} must hold one top cell, not {len(tops)}")
    cell = tops[0]
    tap = layout.cell(TAP)

    # Put taps against both side edges, unflipped in the lower row and
    # flipped in the upper one
    width = layout.cell(cell.cell_index()).bbox_per_layer(layout.layer(235, 4)).width()
    if width <= 0 or width % SITE:
        sys.exit(f"{cell.name} has no prBoundary of whole sites")
    placed = layout.create_cell("placed")
    placed.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, 0)))
    for x in (-SITE, width):
        placed.insert(db.CellInstArray(tap.cell_index(), db.Trans(x, 0)))
        placed.insert(db.CellInstArray(tap.cell_index(), db.Trans(db.Trans.M0, x, 2 * ROW)))

    options = db.SaveLayoutOptions()
    options.select_cell(placed.cell_index())
    layout.write(out_gds, options)
    print(f"placed {cell.name} ({width / 1000:.2f} um) between {TAP} in both rows")


if __name__ == "__main__":
    main()
