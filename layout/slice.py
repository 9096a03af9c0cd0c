"""The column with its write driver and two read senses as one slice, and sixteen slices abutted.

usage: python3 layout/slice.py COLUMN_GDS DRIVER_GDS SENSE_GDS SLICE_GDS SLICES_GDS
"""

import sys

import klayout.db as db

PITCH = 4.34
SENSE_WIDTH = 2.17
DRIVER_BOTTOM = -5.0  # the driver fills y -5 to -1 under the column's tie row
METAL2 = (10, 0)
D_TRACK = (2.07, 2.27)
SLICES = 16


def copy_top(target, path, name):
    source = db.Layout()
    source.read(path)
    top = source.cell(name)
    if top is None:
        sys.exit(f"slice: no cell {name} in {path}")
    cell = target.create_cell(name)
    cell.copy_tree(top)
    return cell


def main(argv):
    if len(argv) != 5:
        sys.exit(__doc__.strip())
    column_path, driver_path, sense_path, slice_path, slices_path = argv
    layout = db.Layout()
    layout.dbu = 0.001
    column = copy_top(layout, column_path, "column")
    driver = copy_top(layout, driver_path, "write_driver")
    sense = copy_top(layout, sense_path, "rbl_sense")

    # SLICE
    # The sense's RBL stub is its top, and it meets the column's bitline end at y = 0.
    sense_bottom = -sense.dbbox().top
    slice_cell = layout.create_cell("slice")
    slice_cell.insert(db.DCellInstArray(column.cell_index(), db.DTrans(0, 0)))
    slice_cell.insert(db.DCellInstArray(driver.cell_index(), db.DTrans(0, DRIVER_BOTTOM)))
    slice_cell.insert(db.DCellInstArray(sense.cell_index(), db.DTrans(0, sense_bottom)))
    slice_cell.insert(db.DCellInstArray(sense.cell_index(), db.DTrans(db.DTrans.M90, 2 * SENSE_WIDTH, sense_bottom)))

    # D runs down between the two senses to the register below.
    slice_cell.shapes(layout.layer(*METAL2)).insert(db.DBox(D_TRACK[0], sense_bottom, D_TRACK[1], DRIVER_BOTTOM + 0.2))

    # ARRAY
    slices = layout.create_cell("slices")
    slices.insert(db.DCellInstArray(slice_cell.cell_index(), db.DTrans(0, 0), db.DVector(PITCH, 0), db.DVector(0, 0),
                                    SLICES, 1))

    layout.write(slices_path)
    one_slice = db.SaveLayoutOptions()
    one_slice.select_cell(slice_cell.cell_index())
    layout.write(slice_path, one_slice)

    box = slice_cell.dbbox()
    print(f"slice_um = {PITCH:.3f} x {box.height():.3f}")
    print(f"slice_area_um2 = {PITCH * box.height():.2f}")
    print(f"slices_area_um2 = {SLICES * PITCH * box.height():.1f}")


if __name__ == "__main__":
    main(sys.argv[1:])
