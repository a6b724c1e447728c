"""Writes a small synthetic stack GDS for the wiring tests, with the klayout module ($PYTHON_EXE).

Four stand-in npn13G2 cells a row in two rows (emitter on Metal2, B and C strips on Metal1), a 1 um
Metal1 base bus and a 4 um Metal2 emitter bus a row, a Metal2 tie with necks to the second row's
emitters, and one stand-in cmim (MIM, TopMetal1 top plate, Metal5 bottom plate) whose top plate comes
down a via stack onto the second row's base bus at x = 1. The first option leaves out one label or the
capacitor's cuts, for the tests that must fail, or draws a variant:
  strap      a 2 um Metal3 strap over b1, joined to it at x = 10, 20 and 30 by one Via1 and two Via2 cuts
  b1_feed    b1 fed from a Metal3 feeder (x = 8 to 32, label at its middle) joined at x = 10 and 30 by
             stacks that go on up to a 1.6 um TopMetal1 strap over b1, also stitched at x = 1 and 39
  ck_end     b2 strapped in 1.6 um TopMetal1, stitched at x = 1, 10, 30 and 39; the cmim's 2 um TopMetal1
             runs from its plate (right edge x = -6.2) to the strap's left end at x = 0; its Metal5 bottom
             plate is part of a plane with a Metal5 vss label at (-13, 5.5)
  ck_middle  the same strap with the cmim above b2 at the row's middle (plate x = 17.2 to 22.8), its 2 um
             TopMetal1 neck coming down onto the strap at x = 20; a 3 um Metal5 return from the bottom
             plate down to a Metal5 vss label beside e1 at (44, -4)
  ck_split   b2's 1.6 um TopMetal1 strap drawn as two bars, x = 0 to 17.2 and 22.8 to 40 (each under half
             the bus), joined through the top plate of a cmim centred on b2 at x = 20 (plate x = 17.2 to
             22.8, over the strap's whole height), stitched at x = 1, 10, 30 and 39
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
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]


def main(path, leave_out=""):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("stack_test")

    def box(cell, name, x1, y1, x2, y2):
        cell.shapes(layout.layer(LAYER[name], 0)).insert(db.DBox(x1, y1, x2, y2))

    def label(name, metal, x, y):
        if name != leave_out:
            top.shapes(layout.layer(LAYER[metal], 25)).insert(db.DText(name, x, y))

    def stack(x, y, bottom="Metal1", upper="TopMetal1"):
        """A 0.8 um via stack centred on (x, y), one cut a level."""
        levels = METALS[METALS.index(bottom):METALS.index(upper) + 1]
        for metal in levels:
            box(top, metal, x - 0.4, y - 0.4, x + 0.4, y + 0.4)
        for metal in levels[:-1]:
            box(top, CUTS[METALS.index(metal)], x - 0.1, y - 0.1, x + 0.1, y + 0.1)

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
    if leave_out == "b1_feed":
        box(top, "Metal3", 8.0, -2.5, 32.0, -0.5)
        label("b1", "Metal3", 20.0, -1.5)
        box(top, "TopMetal1", 0.0, -2.3, right, -0.7)
        for x in (1.0, 10.0, 30.0, 39.0):
            stack(x, -1.5)
    else:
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

    cap = layout.create_cell("cmim")
    if leave_out == "ck_split":
        for x1, x2 in ((0.0, 17.2), (22.8, right)):
            box(top, "TopMetal1", x1, ROW - 2.3, x2, ROW - 0.7)
        for x in (1.0, 10.0, 30.0, 39.0):
            stack(x, ROW - 1.5)
        box(cap, "MIM", 17.0, ROW - 4.5, 23.0, ROW + 1.5)
        box(cap, "TopMetal1", 17.2, ROW - 4.3, 22.8, ROW + 1.3)
        box(cap, "Metal5", 16.4, ROW - 5.1, 23.6, ROW + 2.1)
        top.insert(db.DCellInstArray(cap.cell_index(), db.DTrans(0, 0)))
    elif leave_out in ("ck_end", "ck_middle"):
        # b2's TopMetal1 strap, stitched away from the capacitor's landing
        box(top, "TopMetal1", 0.0, ROW - 2.3, right, ROW - 0.7)
        for x in (1.0, 10.0, 30.0, 39.0):
            stack(x, ROW - 1.5)
    if leave_out == "ck_split":
        pass
    elif leave_out == "ck_end":
        box(cap, "MIM", -12.0, ROW - 4.0, -6.0, ROW + 2.0)
        box(cap, "TopMetal1", -11.8, ROW - 3.8, -6.2, ROW + 1.8)
        box(cap, "Metal5", -12.6, ROW - 4.6, -5.4, ROW + 2.6)
        top.insert(db.DCellInstArray(cap.cell_index(), db.DTrans(0, 0)))
        box(top, "TopMetal1", -6.5, ROW - 2.5, 0.0, ROW - 0.5)
        box(top, "Metal5", -14.0, ROW - 6.0, -5.4, ROW + 4.0)
        label("vss", "Metal5", -13.0, ROW - 4.5)
    elif leave_out == "ck_middle":
        box(cap, "MIM", 17.0, ROW + 3.0, 23.0, ROW + 9.0)
        box(cap, "TopMetal1", 17.2, ROW + 3.2, 22.8, ROW + 8.8)
        box(cap, "Metal5", 16.4, ROW + 2.4, 23.6, ROW + 9.6)
        top.insert(db.DCellInstArray(cap.cell_index(), db.DTrans(0, 0)))
        box(top, "TopMetal1", 19.0, ROW - 1.0, 21.0, ROW + 3.5)
        # the return: along the row above the capacitor to beyond the column, then down beside e1
        box(top, "Metal5", 20.0, ROW + 6.0, 45.5, ROW + 9.0)
        box(top, "Metal5", 42.5, -5.0, 45.5, ROW + 9.0)
        label("vss", "Metal5", 44.0, -4.0)
    else:
        # the capacitor and its via stack onto the b2 bus at x = 1
        box(cap, "MIM", -12.0, ROW - 4.0, -6.0, ROW + 2.0)
        box(cap, "TopMetal1", -11.8, ROW - 3.8, -6.2, ROW + 1.8)
        box(cap, "Metal5", -12.6, ROW - 4.6, -5.4, ROW + 2.6)
        top.insert(db.DCellInstArray(cap.cell_index(), db.DTrans(0, 0)))
        box(top, "TopMetal1", -6.5, ROW - 2.0, 2.0, ROW - 1.0)
        for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
            box(top, metal, 0.0, ROW - 2.0, 2.0, ROW - 1.0)
        for via in CUTS:
            if via != leave_out:
                box(top, via, 0.8, ROW - 1.7, 1.2, ROW - 1.3)
    layout.write(path)


if __name__ == "__main__":
    main(*sys.argv[1:])
