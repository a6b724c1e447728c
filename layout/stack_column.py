"""Stack column shared by both stacks: three rows of sixteen npn13G2 in groups of four, a substrate tie
between the groups, and Ck with its feed resistor in the middle gap of each base bus, over a Metal5 vss
return to a vss pin beside the e1 port."""
from common import CUT, VIA_ABOVE, Block, snap, vias_fitting, width_for

# DC current density at 85 C: SG13G2 Process Specification, section 2.15 Maximum Current Densities,
# Metal1 1 mA/um above 0.36 um, Metal2 to Metal5 2 mA/um above 0.3 um, Via1 to Via4 0.4 mA a cut.
# The document gives them for 11 years at 105 C, which covers 85 C.
JMAX_M1 = 1.0
JMAX_MN = 2.0
IMAX_VIA = 0.4

# Via resistance a cut, typical: the same document, section 2.14 (Contact & Via Resistances), Via1 to Via4
# 9 ohm (RVIA1 to RVIA4) and TopVia1 2.2 ohm (RTV1); design/wiring.py reads the drawn cuts with these.
# Every via stack on an RF current path (the stitches of the base straps, the b1 feed taps, the e1 joins)
# therefore takes as many cuts as its metals hold: a stack of n cuts a level costs 9/n ohm a level.
R_VIA = 9.0
R_TOPVIA = 2.2
TV1_M5_ENCLOSURE = 0.1                             # TV1.c; TopMetal1's 0.42 um (TV1.d) is the strap's
TV1_TM1_ENCLOSURE = 0.42

INSTANCES = 16
GROUP = 4                                          # instances between substrate-tie slots in a row

# e1 and b1 feeds, fitted on the row bench (signoff sim row on the drawn GDS before the tie slots and
# the middle Ck: 2.04 deg and 0.23 dB at tt, 2.01 deg at slow_cold, 2.06 deg at fast_hot): the Metal5
# e1 feeder 4 um below its bus, since over it its opposed current favoured the middle instances
# (9.3 deg); joins 3 um outside each half's middle; b1 joined at the third stitch from each end, where
# the base feed's inductance offsets part of what the e1 quarters leave. A bus twice as wide gave
# 1.67 deg for 11 um more height.
FEEDER_GAP = 4.0
E1_SHIFT = -3.0
B1_TAP = 2
JOIN_W = 11.4                                      # um along the e1 bus: the output stack's joins, on which the
                                                   # quarters were fitted

STITCH_HALF = 0.65                                 # a stitch's reach into a tie slot or the middle gap
EMITTER_SPACE = 0.3                                # a stitch's Metal2 from an emitter's, over Mn.e's 0.24 um
M5_SPACE = 0.3                                     # Metal5 beside a stitch, over the 0.21 um minimum
SLOT_LINE = 1.0                                    # Metal5 vss line down each tie slot
SLOT = 2 * STITCH_HALF + 2 * M5_SPACE + SLOT_LINE  # tie slot: a stitch at each flank, the line between
TIE_Y = (1.3, 2.3)                                 # 1 um ptap1 in a row, between its base bus and c bar
                                                   # and 0.3 um clear of the b1 bar's Metal4 in row 1


def tab(block, metals, x1, y_end, x2, y_bus, net, y_label):
    """A labelled tab from y_end to a bus edge at y_bus, on the bus's metals; its cuts stay 0.4 um
    off the bus so that they keep their space from the bus's own array."""
    for metal in metals:
        block.rect(metal, x1, y_end, x2, y_bus)
    for lower in metals[:-1]:
        inner = y_bus - 0.4 if y_end < y_bus else y_bus + 0.4
        block.vias(VIA_ABOVE[lower], x1, y_end, x2, inner)
    for metal in metals:
        block.label(metal, net, (x1 + x2) / 2, y_label)


def tie(block, x, y):
    """A 1 um ptap1 with its lower left corner at x, y, and a via stack from it up to Metal5."""
    block.device("ptap1", x, y, w="1u", l="1u")
    block.stack("Metal1", "Metal5", x, y, x + 1.0, y + 1.0)


def draw(name, script, nx, ck2_side, ck3_side, rfeed_w, rfeed_l, stack_ma, neck):
    """Draw one stack; stack_ma is the average current to size its buses for, neck the Metal2
    strap width in um where it crosses a base bus."""
    INSTANCE_MA = stack_ma / INSTANCES

    # c3 bus, fed from the middle: each half and each of the two tabs carries half the current, on
    # Metal2 alone up to 5 um and on Metal2 and Metal3 stacked above that (the output stack's c3 is
    # stacked, the driver's is Metal2 alone); e1 is Metal2 alone on both stacks, below
    half_ma = stack_ma / 2
    bus_metals = ("Metal2",) if width_for(half_ma, JMAX_MN, 0.3) <= 5.0 else ("Metal2", "Metal3")
    BUS_W = width_for(half_ma / len(bus_metals), JMAX_MN, 0.3)
    TAB_W = BUS_W

    # npn13G2 PCell, relative to its first emitter
    STRETCH = (nx - 1) * 1.85
    FRAME = (-3.35, -3.33, 3.35 + STRETCH, 3.78)
    EMITTER = (-0.925, 0.925 + STRETCH)            # Metal2 emitter and the collector cuts above it
    COLLECTOR = (-0.925, 1.02, 0.925 + STRETCH, 2.45)
    CUTS_Y = (1.5, 2.45)                           # Metal2 held 0.7 um off the emitter below, for less Cce
    BASE_BUS = (-2.02, -1.02)                      # Metal1 under the B strips

    # rows and columns
    PIN = (rfeed_l - 0.76, rfeed_l - 0.46)         # feed resistor's upper contact, relative to its row
    PAD = (PIN[0] - 0.05, PIN[1] + 0.05)
    BAR = (PAD[1] + 0.3, PAD[1] + 1.1)             # c1 and c2 ties, Metal2
    ROW = max(FRAME[3] - FRAME[1], BAR[1] + 0.3 - BASE_BUS[0])
    PITCH = FRAME[2] - FRAME[0]
    # Ck's Metal5 plate (MIM plus 0.6 um) fills the middle gap between the stitches at its flanks,
    # which also leaves room for the feed resistor and a tie each side of it under the plate
    PLATE_W = max(ck2_side, ck3_side) + 1.2
    GAP = PLATE_W + 2 * STITCH_HALF + 2 * M5_SPACE
    TIE_X = rfeed_w / 2 + 0.6                      # gap ties' inner edge from the middle, 0.4 um off EXTBlock
    assert TIE_X + 1.0 <= PLATE_W / 2

    collector_cuts = vias_fitting("Via1", EMITTER[1] - EMITTER[0]) * vias_fitting("Via1", CUTS_Y[1] - CUTS_Y[0])
    assert neck * JMAX_MN >= INSTANCE_MA and collector_cuts * IMAX_VIA >= INSTANCE_MA
    assert (EMITTER[1] - EMITTER[0]) * JMAX_M1 >= INSTANCE_MA

    # instances at the pitch within each group of four; a tie slot between groups, the middle gap
    # between the halves, so that every row is symmetric about its middle
    block = Block(name)
    half = INSTANCES // 2
    slot_before = [j for j in range(GROUP, INSTANCES, GROUP) if j != half]
    xs = [-FRAME[0] + i * PITCH + SLOT * sum(j <= i for j in slot_before) + (GAP if i >= half else 0)
          for i in range(INSTANCES)]
    ys = [k * ROW for k in range(3)]
    middle = (xs[half - 1] + FRAME[2] + xs[half] + FRAME[0]) / 2
    right = xs[-1] + FRAME[2]
    necks = [x + STRETCH / 2 for x in xs]
    slots = [(xs[j - 1] + FRAME[2] + xs[j] + FRAME[0]) / 2 for j in slot_before]

    # devices, collector cuts and the Metal2 over them
    for y in ys:
        for x in xs:
            block.device("npn13G2", x, y, Nx=nx)
            block.rect("Metal1", x + COLLECTOR[0], y + COLLECTOR[1], x + COLLECTOR[2], y + COLLECTOR[3])
            block.rect("Metal2", x + EMITTER[0], y + CUTS_Y[0], x + EMITTER[1], y + CUTS_Y[1])
            block.vias("Via1", x + EMITTER[0], y + CUTS_Y[0], x + EMITTER[1], y + CUTS_Y[1])

    # base buses, each fed from its middle
    for y in ys:
        block.rect("Metal1", 0.0, y + BASE_BUS[0], right, y + BASE_BUS[1])

    # TopMetal1 strap over each base bus, stitched between every pair of abutting instances, at both
    # flanks of each tie slot and of the middle gap, and at the ends; 2 um wide over b1 and 1.64 um
    # over b2 and b3, where it runs on through Ck's top plate in the middle gap. Each stitch reaches
    # into an instance up to EMITTER_SPACE from its Metal2 emitter (which the stitch's top overlaps in
    # height), and STITCH_HALF into a slot or the gap, whose Metal5 line or plane lies beside it: 4.25 um
    # between abutting instances (9 by 3 cuts a level, five TopVia1, 0.33 + 0.33 + 0.33 + 0.33 + 0.44 ohm
    # from the bus to the strap, against 1 + 1 + 1 + 1 + 2.2 ohm for the 1.3 um stitch with one TopVia1),
    # 2.775 um at a flank and 2.125 um at an end. No row grows: the stitches stay inside the frames.
    reach = EMITTER[0] - FRAME[0] - EMITTER_SPACE
    stitches = [(0.0, xs[0] + FRAME[0] + reach)]
    for i in range(INSTANCES - 1):
        edge, next_edge = xs[i] + FRAME[2], xs[i + 1] + FRAME[0]
        if abs(next_edge - edge) < 1e-6:
            stitches.append((edge - reach, edge + reach))
        else:
            stitches += [(edge - reach, edge + STITCH_HALF), (next_edge - STITCH_HALF, next_edge + reach)]
    stitches.append((right - reach, right))

    def stitch(x1, x2, y1, y2, strap):
        """A via stack from the base bus to its TopMetal1 strap (strap: its bottom and top): Via1 to
        Via4 filling the box, and TopVia1 filling what Metal5 (TV1.c) and the strap (TV1.d) leave."""
        block.stack("Metal1", "Metal5", x1, y1, x2, y2)
        block.rect("TopMetal1", x1, y1, x2, y2)
        window = [x1 + TV1_M5_ENCLOSURE, max(y1 + TV1_M5_ENCLOSURE, strap[0] + TV1_TM1_ENCLOSURE),
                  x2 - TV1_M5_ENCLOSURE, min(y2 - TV1_M5_ENCLOSURE, strap[1] - TV1_TM1_ENCLOSURE)]
        # the centred array's first cut on the drawing grid, so that every space stays the full 0.42 um
        # (TV1.b) where the cuts would otherwise fall half a grid step off and round apart unevenly
        size, space, _ = CUT["TopVia1"]
        for lo, hi in ((0, 2), (1, 3)):
            span = vias_fitting("TopVia1", window[hi] - window[lo], 0.0) * (size + space) - space
            window[lo] = snap((window[lo] + window[hi] - span) / 2)
            window[hi] = window[lo] + span
        return block.vias("TopVia1", *window, 0.0)

    strap_b1 = (ys[0] + BASE_BUS[0] - 0.5, ys[0] + BASE_BUS[1] + 0.5)
    for x1, x2 in stitches:
        stitch(x1, x2, ys[0] + BASE_BUS[0], ys[0] + BASE_BUS[1] + 0.5, strap_b1)
    block.rect("TopMetal1", 0.0, strap_b1[0], right, strap_b1[1])
    for y in ys[1:]:
        yc = y + (BASE_BUS[0] + BASE_BUS[1]) / 2
        for x1, x2 in stitches:
            stitch(x1, x2, y + BASE_BUS[0], yc + 0.82, (yc - 0.82, yc + 0.82))
        block.rect("TopMetal1", 0.0, yc - 0.82, right, yc + 0.82)

    # c1 and c2 straps: a neck from each collector to the emitter above, tied by a bar
    for k in (0, 1):
        for x in necks:
            block.rect("Metal2", x - neck / 2, ys[k] + CUTS_Y[0], x + neck / 2, ys[k + 1] - 0.5)
        block.rect("Metal2", necks[0] - neck / 2, ys[k] + BAR[0], necks[-1] + neck / 2, ys[k] + BAR[1])
        block.label("Metal2", ("c1", "c2")[k], necks[0], ys[k] + (BAR[0] + BAR[1]) / 2)

    # e1 at the bottom edge on Metal2 alone, joined near the middle of each half to a Metal5 feeder
    # below it that carries the port at the row's middle: no instance is much more than a quarter row
    # from a join, and both halves see the same path
    e1_top = ys[0] + BASE_BUS[0] - 0.55
    for x in necks:
        block.rect("Metal2", x - neck / 2, e1_top, x + neck / 2, ys[0] - 0.5)
    E1_W = width_for(half_ma, JMAX_MN, 0.3)
    block.rect("Metal2", 0.0, e1_top - E1_W, right, e1_top)
    quarters = ((0.0 + middle) / 2 + E1_SHIFT, (middle + right) / 2 - E1_SHIFT)
    # each join and feeder half carries half the stack current; a join (its via stack on the bus and its
    # Metal5 leg down to the feeder) is at least JOIN_W along the bus, wider than the current needs where
    # the feeder is narrow (the driver's 2.9 um), since its three levels of cuts are 9/n ohm each: at
    # JOIN_W, 24 by 6 cuts a level on the driver's 2.9 um bus, 0.19 ohm a join against 0.75 ohm for
    # 6 by 6; the output stack's 11.4 um joins hold 24 by 24 cuts a level (0.05 ohm)
    FEEDER_W = width_for(half_ma, JMAX_MN, 0.3)
    join_w = max(FEEDER_W, JOIN_W)
    join_cuts = vias_fitting("Via2", join_w) * vias_fitting("Via2", E1_W)
    assert join_cuts * IMAX_VIA >= half_ma
    feeder = (e1_top - E1_W - FEEDER_GAP - FEEDER_W, e1_top - E1_W - FEEDER_GAP)
    for xq in quarters:
        block.stack("Metal2", "Metal5", xq - join_w / 2, e1_top - E1_W, xq + join_w / 2, e1_top)
        block.rect("Metal5", xq - join_w / 2, feeder[0], xq + join_w / 2, e1_top - E1_W)
    block.rect("Metal5", min(quarters[0], middle / 2) - join_w / 2, feeder[0],
               max(quarters[1], (middle + right) / 2) + join_w / 2, feeder[1])
    block.label("Metal5", "e1", middle, (feeder[0] + feeder[1]) / 2)
    bottom = feeder[0] - 2.0

    # b1 port at the middle of a Metal4 bar over the first row, joined to the base strap at two
    # stitches; on Metal4 so that Ck's Metal5 return passes over it in the middle gap
    # stitch at each tap: its stack carries the feed down to the bus and up to the TopMetal1 strap, and
    # the tap is the stitch's full width on Metal4 so that every cut of the stack takes part
    taps = (stitches[B1_TAP], stitches[-1 - B1_TAP])
    feed_y = (ys[0] + BASE_BUS[1] + 0.8, ys[0] + BASE_BUS[1] + 2.0)
    for x1, x2 in taps:
        block.rect("Metal4", x1, ys[0] + BASE_BUS[0], x2, feed_y[1])
    block.rect("Metal4", taps[0][0], feed_y[0], taps[1][1], feed_y[1])
    block.label("Metal4", "b1", middle, (feed_y[0] + feed_y[1]) / 2)

    # c3 at the top edge
    c3_bottom = ys[2] + BAR[0]
    for x in xs:
        block.rect("Metal2", x + EMITTER[0], ys[2] + CUTS_Y[0], x + EMITTER[1], c3_bottom)
    block.stack(bus_metals[0], bus_metals[-1], 0.0, c3_bottom, right, c3_bottom + BUS_W)
    for x1 in (middle - 1.0 - TAB_W, middle + 1.0):
        tab(block, bus_metals, x1, c3_bottom + BUS_W + 2.0, x1 + TAB_W, c3_bottom + BUS_W, "c3",
            c3_bottom + BUS_W + 1.5)

    # feed resistors from t2 and t3 to the middle of their base bus
    for k, (net, port) in ((1, ("b2", "t2")), (2, ("b3", "t3"))):
        y = ys[k]
        block.device("rppd", middle - rfeed_w / 2, y + BASE_BUS[1] + 0.13, w=f"{rfeed_w}u", l=f"{rfeed_l}u")
        pad = (middle - rfeed_w / 2 + 0.02, y + PAD[0], middle + rfeed_w / 2 - 0.02, y + PAD[1])
        block.stack("Metal1", "Metal3", *pad)
        block.vias("Via3", *pad)
        block.rect("Metal4", pad[0], y + PAD[0] - 0.05, right + 1.0, y + PAD[1] + 0.05)
        block.label("Metal4", port, right + 0.5, y + (PAD[0] + PAD[1]) / 2)
        block.label("Metal1", net, 1.0, y + (BASE_BUS[0] + BASE_BUS[1]) / 2)

    # Ck2 and Ck3 centred on the middle of their base bus, over the feed resistor: the bus's TopMetal1
    # strap runs on through the top plate. Their Metal5 bottom plates lie in one Metal5 plane the
    # gap's width between the stitches, from Ck3 down over row 1 and the e1 bus to the vss pin,
    # 0.3 um above the e1 feeder at the e1 port
    pin_y = (feeder[1] + M5_SPACE, feeder[1] + M5_SPACE + 1.5)
    plane_top = ys[2] + (BASE_BUS[0] + BASE_BUS[1]) / 2 + ck3_side / 2 + 0.6
    for k, side in ((1, ck2_side), (2, ck3_side)):
        yc = ys[k] + (BASE_BUS[0] + BASE_BUS[1]) / 2
        block.device("cmim", middle - side / 2, yc - side / 2, w=f"{side}u", l=f"{side}u")
    block.rect("Metal5", middle - PLATE_W / 2, pin_y[0], middle + PLATE_W / 2, plane_top)
    block.label("Metal5", "vss", middle, (pin_y[0] + pin_y[1]) / 2)

    # substrate ties: a ptap strip the column's length under the e1 feeder and over the c3 tabs, joined
    # by a Metal1 column at each end, with a tie at both ends of every row; in every row a tie in each
    # slot between groups, whose via stack meets a Metal5 line from the slot to a Metal5 rail over the
    # upper strip, and one each side of the feed resistor in the middle gap, whose stack meets Ck's
    # plane; the vss pin joins the lower strip by a 2 um Metal3 strap under the e1 feeder
    tie_h = 0.8
    strips = (bottom - 0.6 - tie_h, c3_bottom + BUS_W + 2.6)
    columns = (-3.1, right + 1.5)
    for y0 in strips:
        block.device("ptap1", 0.0, y0, w=f"{right:.3f}u", l=f"{tie_h}u")
        block.rect("Metal1", columns[0], y0 + 0.1, columns[1] + 1.6, y0 + tie_h - 0.1)
    for x1 in columns:
        block.rect("Metal1", x1, strips[0] + 0.1, x1 + 1.6, strips[1] + tie_h - 0.1)
    for y in ys:
        yc = y + (BASE_BUS[0] + BASE_BUS[1]) / 2
        for x1 in columns:
            block.device("ptap1", x1 + 0.3, yc - 0.5, w="1u", l="1u")
        for xs_ in slots:
            tie(block, xs_ - 0.5, y + TIE_Y[0])
        for x1 in (middle - TIE_X - 1.0, middle + TIE_X):
            tie(block, x1, y + TIE_Y[0])
    rail = (strips[1] + 0.1, strips[1] + 1.6)
    block.rect("Metal5", columns[0], rail[0], columns[1] + 1.6, rail[1])
    for x in [c + 0.8 for c in columns] + slots:
        block.stack("Metal1", "Metal5", x - 0.5, strips[1] + 0.1, x + 0.5, strips[1] + tie_h - 0.1)
    for x in slots:
        block.rect("Metal5", x - SLOT_LINE / 2, ys[0] + TIE_Y[0], x + SLOT_LINE / 2, rail[0])
    block.stack("Metal3", "Metal5", middle - 1.0, pin_y[0], middle + 1.0, pin_y[1])
    block.rect("Metal3", middle - 1.0, strips[0] + 0.1, middle + 1.0, pin_y[1])
    block.stack("Metal1", "Metal3", middle - 1.0, strips[0] + 0.1, middle + 1.0, strips[0] + tie_h - 0.1)

    block.write(script)
