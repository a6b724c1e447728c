"""Writes a small synthetic stack GDS for the wiring tests, with the klayout module ($PYTHON_EXE).

Four stand-in npn13G2 cells a row in two rows (emitter on Metal2, B and C strips on Metal1), a 1 um
Metal1 base bus and a 4 um Metal2 emitter bus a row, a Metal2 tie with necks to the second row's
emitters, and one cmim whose top plate comes down a via stack onto the second row's base bus at x = 1.
Options leave out one label or the capacitor's cuts, for the tests that must fail, or ("strap") add a
2 um Metal3 strap over b1, joined to it at x = 10, 20 and 30 by one Via1 and two Via2 cuts.
"""
import sys

try:
    import klayout.db as db
except ImportError:
    import pya as db

PITCH = 10.0
COLUMNS = 4
ROW = 10.0
LAYER = {"Metal1": 8, "Via1": 19, "Metal2": 10, "Via2": 29, "Metal3": 30, "Via3": 49, "Metal4": 50,
         "Via4": 66, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126, "MIM": 36}


def main(path, leave_out=""):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("stack_test")

    def box(cell, name, x1, y1, x2, y2):
        cell.shapes(layout.layer(LAYER[name], 0)).insert(db.DBox(x1, y1, x2, y2))

    def label(name, metal, x, y):
        if name != leave_out:
            top.shapes(layout.layer(LAYER[metal], 25)).insert(db.DText(name, x, y))

    npn = layout.create_cell("npn13G2")
    box(npn, "Metal2", -1.0, -0.8, 1.0, 0.8)      # emitter
    box(npn, "Metal1", -1.0, -1.3, 1.0, -1.0)     # base strip
    box(npn, "Metal1", -1.0, 1.0, 1.0, 1.5)       # collector strip
    xs = [5.0 + i * PITCH for i in range(COLUMNS)]
    for k in (0, 1):
        for x in xs:
            top.insert(db.DCellInstArray(npn.cell_index(), db.DTrans(x, k * ROW)))

    right = COLUMNS * PITCH
    # row 0: base bus under the strips, fed from a stub in the middle; emitter bus below with necks
    box(top, "Metal1", 0.0, -2.0, right, -1.0)
    box(top, "Metal1", right / 2 - 0.5, -8.0, right / 2 + 0.5, -2.0)
    label("b1", "Metal1", right / 2, -7.5)
    box(top, "Metal2", 0.0, -6.0, right, -2.0 - 0.5)
    for x in xs:
        box(top, "Metal2", x - 0.5, -2.5, x + 0.5, -0.8)
    label("e1", "Metal2", right / 2, -4.0)
    if leave_out == "strap":
        box(top, "Metal3", 0.0, -2.5, right, -0.5)
        for x in (10.0, 20.0, 30.0):
            box(top, "Via1", x - 0.1, -1.6, x + 0.1, -1.4)
            box(top, "Metal2", x - 0.4, -1.9, x + 0.4, -1.1)
            box(top, "Via2", x - 0.35, -1.6, x - 0.15, -1.4)
            box(top, "Via2", x + 0.15, -1.6, x + 0.35, -1.4)
    # row 1: base bus from x = 0, and the c1 tie with necks up to the row's emitters
    box(top, "Metal1", 0.0, ROW - 2.0, right, ROW - 1.0)
    label("b2", "Metal1", 3.0, ROW - 1.5)
    box(top, "Metal2", xs[0] - 0.5, 4.0, xs[-1] + 0.5, 5.0)
    for x in xs:
        box(top, "Metal2", x - 0.5, 5.0, x + 0.5, ROW - 0.8)
    label("c1", "Metal2", xs[0], 4.5)

    # the capacitor and its via stack onto the b2 bus at x = 1
    cap = layout.create_cell("cmim")
    box(cap, "MIM", -12.0, ROW - 4.0, -6.0, ROW + 2.0)
    box(cap, "TopMetal1", -11.8, ROW - 3.8, -6.2, ROW + 1.8)
    top.insert(db.DCellInstArray(cap.cell_index(), db.DTrans(0, 0)))
    box(top, "TopMetal1", -6.5, ROW - 2.0, 2.0, ROW - 1.0)
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        box(top, metal, 0.0, ROW - 2.0, 2.0, ROW - 1.0)
    cuts = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
    for via in cuts:
        if via != leave_out:
            box(top, via, 0.8, ROW - 1.7, 1.2, ROW - 1.3)
    layout.write(path)


if __name__ == "__main__":
    main(*sys.argv[1:])
