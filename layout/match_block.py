"""A match's 1 pF DC block and its stabiliser resistor, shared by match_in and match_out: the kit's RF MIM
(rfcmim) with its own ptap ring, its TopMetal1 feed (PLUS, top plate) and Metal5 feed (MINUS, bottom plate)
run on to labelled pads, and an rppd below the ring whose upper end joins the ring (vss) and whose lower end
is a labelled pad for the stabiliser coil, stacked up to Metal5."""
from common import Block

SIDE = 26.0          # 1 pF, as in the schematic; the RF MIM is valid from 7 to 75 um a side
WFEED = 2.0          # the model's default feed width, which is what Magic's extraction (w and l) simulates
RING = 5.6           # the PCell's ptap ring: outer edge 5.6 um outside the MIM, 2 um wide
PAD = 3.0            # each feed runs on 3 um past the ring to its labelled pad
RSTAB_W, RSTAB_L = 4.0, 1.2   # rppd, about 78 ohm, as in the schematic
RSTAB_GAP = 1.5      # rppd's pSD and EXTBlock 1.5 um below the ring's pSD
PSD_OVER = 0.03      # the ring's pSD past its Activ
RPPD_ABOVE = 1.81    # rppd PCell: pSD and EXTBlock from -0.61 to 1.81 um, Metal1 contacts at
RPPD_LOW = (-0.43, -0.13)   # -0.43 to -0.13 um and 1.33 to 1.63 um
RPPD_HIGH = (1.33, 1.63)


def draw(name, script, plus, minus, stab):
    """plus, minus: the nets of the MIM's top and bottom plates; stab: the stabiliser coil's terminal."""
    block = Block(name)
    mid = SIDE / 2
    block.device("rfcmim", 0.0, 0.0, w=f"{SIDE}u", l=f"{SIDE}u", wfeed=f"{WFEED}u")
    feed = (mid - WFEED / 2, mid + WFEED / 2)

    # top plate: the TopMetal1 feed on the left runs on to its pad (1 um over the PCell's feed)
    block.rect("TopMetal1", -RING - PAD, feed[0], -RING + 1.0, feed[1])
    block.label("TopMetal1", plus, -RING - PAD / 2, mid)
    # bottom plate: the Metal5 feed on the right runs on to its pad (1 um over the PCell's feed)
    block.rect("Metal5", SIDE + RING - 1.0, feed[0], SIDE + RING + PAD, feed[1])
    block.label("Metal5", minus, SIDE + RING + PAD / 2, mid)
    # the ring is the cell's vss and substrate tie
    block.label("Metal1", "vss", mid, -RING + 1.0)

    # stabiliser resistor centred below the ring, its upper contact strapped to the ring on Metal1
    y0 = -RING - PSD_OVER - RSTAB_GAP - RPPD_ABOVE
    x0 = mid - RSTAB_W / 2
    block.device("rppd", x0, y0, w=f"{RSTAB_W}u", l=f"{RSTAB_L}u")
    block.rect("Metal1", x0 + 0.02, y0 + RPPD_HIGH[0], x0 + RSTAB_W - 0.02, -RING + 1.0)
    # its lower contact runs down to a pad stacked from Metal1 to Metal5, the stabiliser coil's terminal
    pad = (y0 - 3.2, y0 - 0.9)
    block.rect("Metal1", x0 + 0.02, pad[0], x0 + RSTAB_W - 0.02, y0 + RPPD_LOW[1])
    block.stack("Metal1", "Metal5", x0 + 0.02, pad[0], x0 + RSTAB_W - 0.02, pad[1])
    block.label("Metal5", stab, mid, (pad[0] + pad[1]) / 2)

    block.write(script)
