"""Intercell match layout: the 86 fF series capacitor (cmim) with a ptap tie; the driver collector's choke is
a lumped model in the top level, whose terminal is the pin in."""
from common import Block

SIDE = 7.55     # 86 fF, as in the schematic; a plain cmim like each Ck, since the planted fault's 8.6 fF
                # could not be drawn as the RF MIM (7 um a side at least)
PLATE = 0.6     # the PCell's Metal5 bottom plate past the MIM
FEED_W = 2.0    # TopMetal1 and Metal5 feeds, 2 um wide (TopMetal1's minimum is 1.64 um)
PAD = 3.0       # each feed's length past the plates, to its labelled pad

if __name__ == "__main__":
    block = Block("match_inter")
    mid = SIDE / 2
    block.device("cmim", 0.0, 0.0, w=f"{SIDE}u", l=f"{SIDE}u")
    # top plate (in, the driver's collector) on TopMetal1 to the left, from the plate's middle so that it
    # lands on the PCell's top plate whatever its size
    block.rect("TopMetal1", -PLATE - PAD, mid - FEED_W / 2, mid, mid + FEED_W / 2)
    block.label("TopMetal1", "in", -PLATE - PAD / 2, mid)
    # bottom plate (out, the output stack's base) on Metal5 to the right, from the plate's middle
    block.rect("Metal5", mid, mid - FEED_W / 2, SIDE + PLATE + PAD, mid + FEED_W / 2)
    block.label("Metal5", "out", SIDE + PLATE + PAD / 2, mid)
    # a substrate tie below the plate, the cell's vss
    block.device("ptap1", mid - 0.5, -PLATE - 2.0, w="1u", l="1u")
    block.label("Metal1", "vss", mid, -PLATE - 1.5)
    block.write("layout/match_inter.py")
