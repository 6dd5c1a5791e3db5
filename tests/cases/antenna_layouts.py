"""Small GDS layouts for the tests of the antenna bench, written at test time."""

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)

CELL = "antenna_case"


def write(path, diode):
    """One 0.3/0.13 um gate whose poly contact carries 29.5 um2 of Metal1, ratio 756."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)
    shapes = [
        (ACTIV, (0, 0, 1.0, 0.3)),
        (GATPOLY, (0.435, -0.2, 0.565, 0.6)),
        (GATPOLY, (0.35, 0.5, 0.65, 0.8)),
        (CONT, (0.42, 0.57, 0.58, 0.73)),
        (METAL1, (0, 0.52, 1.0, 30)),
    ]

    # an N+ area of 1 um2 contacted to the same Metal1 protects the gate
    if diode:
        shapes += [(ACTIV, (0, 28, 1.0, 29)), (CONT, (0.42, 28.42, 0.58, 28.58))]

    for (layer, datatype), box in shapes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    layout.write(str(path))
