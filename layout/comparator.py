#!/usr/bin/env python3
# Comparator layout

import math


from drawing import (BAR, IMPLANT, LVTN, MET1, MET2, MET3, MET4, NSDM, NWELL, PAD, POLY, PSDM, STRIP, TAP_WIDTH, VIA1,
                     Drawing, Row, drop, mim, trunk, write_cells)

# Device sizes of spice/comparator.spice: finger width and length
CAP = 14.0                   # XCSP, XCSN
LOAD_SWITCH = 2.0            # XLN*, XLP*
SENSE_SWITCH = 4.0           # XSN*, XSP*
ZERO_SWITCH = 2.0            # XZN*, XZP*
SWITCH_L = (0.15, 0.35)      # NMOS and PMOS switches
PAIR = (8.0, 1.0)            # XP1, XP2: two fingers each
LOAD = (8.0, 1.0)            # XL1, XL2: two fingers each
PRE_TAIL = (5.0, 1.0)        # XPT: one finger on each side of the pair
TAIL = (12.0, 0.15)          # XMT
INPUT = (8.0, 1.0)           # XM1, XM2
LATCH_N = (16.0, 0.3)        # XM5, XM6
LATCH_P = (8.0, 0.5)         # XM7, XM8
PRECHARGE = (1.0, 0.15)      # XM9 to XM12
LOGIC_L = 0.15
LOGIC_N = (1.0, 0.5, 1.0, 1.0)   # XM22, XM26, XM15, XM16; XM24, XM28, XM19, XM20 on the right
LOGIC_P = (0.7, 1.0, 1.0, 1.0)   # XM21, XM25, XM13, XM14; XM23, XM27, XM17, XM18 on the right

# Floor plan, left half
HALF = 16.0          # outer edge of the substrate ring
CAP_GAP = 2.0        # capm gap between the sampling capacitors
CAP_TOP = -1.3       # capm top edge
X_VDD = 14.9         # vdd met3 trunks
X_LOAD, X_SENSE = -8.0, -6.5     # left edges of the load and sense switches
WELL_EDGE = -3.2     # inner edge of the PMOS switches' supply well
X_LATCH = -9.5       # gate centre of XM7 over XM5
X_PRECHARGE = -8.0   # left edge of XM9 and XM11
X_PRE_TAIL = -8.08   # left edge of XPT's left finger
X_LP, X_LN, X_XP = -10.7, -12.2, -6.3             # met3 trunks; ln is the one to XM7's and XM5's gates
X_CLK = X_PRECHARGE + 0.585                         # clk trunk, under the middle of XM9 and XM11
LOGIC_GAP = 0.7      # between the islands of the buffers and the SR latch
SPACE = 0.5          # between rows, bars and taps
BUS = 0.8            # pitch of the gate buses and channel tracks

# Right-hand names of the left half's nets
MIRROR = {"lp": "ln", "xp": "xn", "mp": "mn", "sp": "sn", "q": "qb", "sq": "sqb", "pp": "pn", "gp": "gn"}
MIRROR.update({value: key for key, value in MIRROR.items()})


def mirrored(net):
    return MIRROR.get(net, net)


def copy(d, part, sx, sy):
    """Add the shapes of a part drawing to d, as drawn and scaled by (sx, sy) about the origin."""
    for polygon in part.cell.polygons:
        d.cell.add(polygon.copy())
        d.cell.add(polygon.copy().scale(sx, sy))


def turned(d, part, dx, dy):
    """Add the shapes of a part drawing to d, turned a quarter counterclockwise and moved by (dx, dy)."""
    for polygon in part.cell.polygons:
        d.cell.add(polygon.copy().rotate(math.pi / 2).translate(dx, dy))


def twins(d, kind, w, l, strips, gates, x0, y0, top=(), **options):
    """Draw a one-island row at x0 and its mirror image about x = 0, which carries the right-hand names."""
    left = Row(kind, w, l, [(strips, gates)], top=top, **options).draw(d, x0, y0)
    strips, gates, top = ([mirrored(net) for net in nets] for nets in (strips[::-1], gates[::-1], top))
    right = Row(kind, w, l, [(strips, gates)], top=top, **options)
    return left, right.draw(d, -x0 - left.width, y0)


def bridge(d, row, net, side):
    """Join the contact pads of one net's neighbouring gates in poly, which L = 0.15 leaves 0.11 um apart."""
    xs = row.pads[(net, side)]
    y0, y1 = (row.y1 + 0.2, row.y1 + PAD) if side == "top" else (row.y0 - PAD, row.y0 - 0.2)
    for left, right in zip(xs, xs[1:]):
        d.box(POLY, left + row.l / 2, y0, right + row.l / 2, y1)


def diodes(d, row):
    """Join each finger's own pad above the row to the strip of its net beside it."""
    for (net, side, x), (x0, y0, x1, y1) in row.bars.items():
        for name, centre in row.strips:
            if name == net and abs(centre - x - row.l / 2) < row.l / 2 + STRIP:
                d.box(MET1, centre - 0.13, row.y1 - 0.3, centre + 0.13, y1)
                d.box(MET1, min(x0, centre - 0.18), y0, max(x1, centre + 0.18), y1)


def columns(d, row, net, y):
    """Run the metal1 columns of a net's strips on from the row to a tap edge at y."""
    for name, centre in row.strips:
        if name == net:
            d.box(MET1, centre - 0.13, y, centre + 0.13, row.y0 if y < row.y0 else row.y1)


def strap_at(row, net, y0, y1, left=None, right=None):
    """Draw a strap at absolute heights, for straps shared by rows of different widths."""
    return row.strap(net, y0 - row.y0, y1 - row.y0, left, right)


def dot(d, x, y):
    """Drop one via1 between metal1 and metal2 at (x, y)."""
    d.box(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    d.box(MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    d.cuts(VIA1, 0.15, 0.17, x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def centre(row, net, k=0):
    """Centre of the k-th strip of a net."""
    return [x for name, x in row.strips if name == net][k]


def pad(row, net, side):
    """Centre of a net's gate bar."""
    x0, y0, x1, y1 = row.bars[(net, side)]
    return (x0 + x1) / 2, (y0 + y1) / 2


def draw_switches(cap_bottom):
    """Draw XCSP and the switches of its outer plate; the mirror image is XCSN and its switches."""
    s = Drawing("left_switches")
    n_length, p_length = SWITCH_L
    mim(s, -(CAP_GAP + CAP) / 2, cap_bottom + CAP / 2, size=CAP)

    # Place heights, top down
    level = {"tap": cap_bottom - 2.0}
    level.update({net: level["tap"] - TAP_WIDTH - 0.7 - BUS * k for k, net in enumerate(("loadb", "senseb", "zerob"))})
    level["p"] = level["zerob"] - 0.2 - 0.3 - BAR[1]
    level["track"] = level["p"] - SENSE_SWITCH - 0.6
    level["track_in"] = level["track"] - BUS
    level["n"] = level["track_in"] - 0.8 - SENSE_SWITCH
    level.update({net: level["n"] - BAR[1] - 0.6 - BUS * k for k, net in enumerate(("load", "sense", "zero"))})

    # Draw load and sense switches
    p_load = Row("p", LOAD_SWITCH, p_length, [(["thp", "ap"], ["loadb"])], top=["loadb"], lvt=True)
    p_sense = Row("p", SENSE_SWITCH, p_length, [(["ap", "inp"], ["senseb"])], top=["senseb"], lvt=True)
    n_load = Row("n", LOAD_SWITCH, n_length, [(["thp", "ap"], ["load"])], top=[], lvt=True)
    n_sense = Row("n", SENSE_SWITCH, n_length, [(["ap", "inp"], ["sense"])], top=[], lvt=True)
    p_load.draw(s, X_LOAD, level["p"] - LOAD_SWITCH)
    p_sense.draw(s, X_SENSE, level["p"] - SENSE_SWITCH)
    n_load.draw(s, X_LOAD, level["n"])
    n_sense.draw(s, X_SENSE, level["n"])
    for layer, rows in ((PSDM, (p_load, p_sense)), (NSDM, (n_load, n_sense))):
        x0, x1 = rows[0].x0, rows[1].x1
        y0, y1 = min(row.y0 for row in rows), max(row.y1 for row in rows)
        s.box(layer, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
        s.box(LVTN, x0 - 0.3, y0 - 0.3, x1 + 0.3, y1 + 0.3)

    # Join strips across the channel
    for n_row, p_row in ((n_load, p_load), (n_sense, p_sense)):
        for (_, xn), (_, xp) in zip(n_row.strips, p_row.strips):
            s.box(MET1, min(xn, xp) - 0.13, n_row.y1 - 0.3, max(xn, xp) + 0.13, p_row.y0 + 0.3)

    # Take ap up to the bottom plate
    x0 = min(centre(n_load, "ap"), centre(p_load, "ap")) - 0.13
    x1 = centre(n_sense, "ap") + 0.13
    s.box(MET1, x0, level["track"] - 0.4, x1, level["track"] + 0.4)
    x_ap = (x0 + x1) / 2
    s.stack(x_ap, level["track"], 1, 3)
    s.box(MET3, x_ap - 0.25, level["track"] - 0.25, x_ap + 0.25, cap_bottom + 0.5)

    # Run thp and inp to the edge
    x_thp = centre(n_load, "thp")
    x_inp = (centre(n_sense, "inp") + centre(p_sense, "inp")) / 2
    dot(s, x_thp, level["track"])
    s.box(MET2, -HALF, level["track"] - 0.2, x_thp + 0.13, level["track"] + 0.2)
    dot(s, x_inp, level["track_in"])
    s.box(MET2, -HALF, level["track_in"] - 0.2, x_inp + 0.13, level["track_in"] + 0.2)

    # Run gates to the buses
    for row, net, side in ((p_load, "loadb", "top"), (p_sense, "senseb", "top"),
                           (n_load, "load", "bottom"), (n_sense, "sense", "bottom")):
        x, _ = pad(row, net, side)
        _, y0, _, y1 = row.bars[(net, side)]
        s.box(MET1, x - 0.13, min(y0, level[net] - 0.2), x + 0.13, max(y1, level[net] + 0.2))
        dot(s, x, level[net])
    for net in ("loadb", "senseb", "zerob", "load", "sense", "zero"):
        s.box(MET2, -HALF, level[net] - 0.2, 0, level[net] + 0.2)

    # Draw the supply well and tap
    s.tap("n", -X_VDD - 0.2, level["tap"] - TAP_WIDTH, WELL_EDGE - 0.18, level["tap"])
    s.box(NWELL, -X_VDD - 0.38, p_sense.y0 - 0.2, WELL_EDGE, level["tap"] + 0.18)
    s.stack(-X_VDD, level["tap"] - TAP_WIDTH / 2, 1, 3)
    return s, level


def draw_comparator():
    d = Drawing("comparator")
    cap_bottom = CAP_TOP - CAP
    side, level = draw_switches(cap_bottom)
    copy(d, side, -1, 1)
    n_length, p_length = SWITCH_L

    # Draw zero switches in a vocm well
    p_zero = Row("p", ZERO_SWITCH, p_length, [(["gp", "vocm", "gn"], ["zerob", "zerob"])], top=["zerob"], lvt=True)
    n_zero = Row("n", ZERO_SWITCH, n_length, [(["gp", "vocm", "gn"], ["zero", "zero"])], top=[], lvt=True)
    p_zero.draw(d, -p_zero.width / 2, level["p"] - ZERO_SWITCH)
    n_zero.draw(d, -n_zero.width / 2, level["n"])
    bridge(d, n_zero, "zero", "bottom")
    for (_, xn), (_, xp) in zip(n_zero.strips, p_zero.strips):
        d.box(MET1, min(xn, xp) - 0.13, n_zero.y1 - 0.3, max(xn, xp) + 0.13, p_zero.y0 + 0.3)
    for row, net, edge in ((p_zero, "zerob", "top"), (n_zero, "zero", "bottom")):
        _, y0, _, y1 = row.bars[(net, edge)]
        d.box(MET1, -0.13, min(y0, level[net] - 0.2), 0.13, max(y1, level[net] + 0.2))
        dot(d, 0, level[net])
    x_tap = p_zero.x1 + 0.47
    for sign in (-1, 1):
        d.tap("n", sign * x_tap, p_zero.y0, sign * (x_tap + TAP_WIDTH), p_zero.y1 + 0.6)
    vocm = p_zero.strap("vocm", 0.75, 1.25, -x_tap - TAP_WIDTH, x_tap + TAP_WIDTH)
    for sign in (-1, 1):
        x0, x1 = sorted((sign * (x_tap + 0.1), sign * (x_tap + TAP_WIDTH - 0.1)))
        d.cuts(VIA1, 0.15, 0.17, x0, vocm[1] + 0.1, x1, vocm[3] - 0.1)
    well = x_tap + TAP_WIDTH + 0.18
    d.box(NWELL, -well, p_zero.y0 - 0.2, well, p_zero.y1 + 0.78)
    assert well - WELL_EDGE >= 1.27, "vocm and vdd wells apart"

    # Place the P and N bands
    switch_ptap = level["zero"] - 0.2 - 0.6
    p_tap = switch_ptap - TAP_WIDTH - 0.95
    y_p = p_tap - TAP_WIDTH - SPACE - BAR[1]            # top of the P band rows
    p_well_bottom = y_p - LOAD[0] - BAR[1] - 0.38
    n_tap = p_well_bottom - 0.19
    y_n = n_tap - TAP_WIDTH - SPACE - BAR[1]            # top of the N band rows

    # Draw loads XL1 (A) and XL2 (B), ABBA
    # Each half is an island of its own with a dummy beside every drain strip, so that pn and pp match in
    # capacitance and A and B fingers in stress. The input pair's kick at the strobe then moves pp and pn alike.
    dummy_p = (["vdd", "vdd"], [None])
    load = Row("p", *LOAD, [dummy_p, (["pn", "vdd", "pp"], ["pn", "pp"]), dummy_p, (["pp", "vdd", "pn"], ["pp", "pn"]),
                            dummy_p], top=["pn", "pp"], lvt=True, bars=False)
    load.draw(d, -load.width / 2, y_p - LOAD[0])
    diodes(d, load)
    dummies = [x for net, x in load.strips if net == "vdd"]
    for x in dummies[:2] + dummies[4:6] + dummies[8:]:
        d.box(MET1, x - 0.13, load.y1, x + 0.13, p_tap - TAP_WIDTH + 0.1)

    # Draw pair XP1 (A) and XP2 (B), ABBA
    dummy_n = (["vss", "vss"], [None])
    pair = Row("n", *PAIR, [dummy_n, (["pn", "ptail", "pp"], ["gp", "gn"]), dummy_n,
                            (["pp", "ptail", "pn"], ["gn", "gp"]), dummy_n],
               top=["gp"], lvt=True, bars=False, drains=["pn", "pp"])
    pair.draw(d, -pair.width / 2, y_n - PAIR[0])
    x_gate = -centre(pair, "ptail")      # gp and gn met4 trunks, over the source strips, as far from pp as from pn
    x_pp = -(pair.x0 + 0.79)             # pp and pn met3 trunks, over the end dummies

    # Draw XPT beside the pair
    tails = twins(d, "n", *PRE_TAIL, ["vss", "ptail"], ["vbn"], X_PRE_TAIL, y_n - PRE_TAIL[0])
    for row in tails:
        columns(d, row, "vss", n_tap - 0.1)
    y_vbn = [row.bar_to("vbn", "bottom", pad(row, "vbn", "bottom")[0], high=2) for row in tails][0]
    d.box(MET2, tails[0].x0 + 0.3, y_vbn - 0.2, tails[1].x1 - 0.3, y_vbn + 0.2)
    assert y_vbn + 0.2 < pair.y0 + 3.2, "vbn passes under the pair's straps"

    # Draw input pair XM1 and XM2
    y_input = pair.y0 - pair.below - SPACE - BAR[1] - INPUT[0]
    inputs = Row("n", *INPUT, [dummy_n, (["xp", "tail", "xn"], ["pp", "pn"]), dummy_n], top=["pp", "pn"], lvt=True)
    inputs.draw(d, -inputs.width / 2, y_input)

    # Draw XMT lying under the pair
    part = Drawing("tail")
    Row("n", *TAIL, [(["vss", "tail"], ["clk"])], top=[]).draw(part, 0, 0)
    y_tail = inputs.y0 - 0.8 - 2 * STRIP - TAIL[1]
    turned(d, part, TAIL[0] / 2, y_tail)
    d.box(MET1, -0.13, y_tail + 0.5, 0.13, inputs.y0)
    y_clk = y_tail + STRIP + TAIL[1] / 2
    d.stack(TAIL[0] / 2 + 0.42, y_clk, 1, 2)
    logic_tap = y_tail - 0.56
    d.box(MET1, -TAIL[0] / 2, logic_tap - 0.2, TAIL[0] / 2, y_tail + 0.27)

    # Draw latch and precharge devices
    latch_p = twins(d, "p", *LATCH_P, ["lp", "vdd"], ["ln"], X_LATCH - LATCH_P[1] / 2 - STRIP, y_p - LATCH_P[0],
                    lvt=True)
    precharge = twins(d, "p", *PRECHARGE, ["lp", "vdd", "xp"], ["clk", "clk"], X_PRECHARGE, y_p - PRECHARGE[0])
    latch_n = twins(d, "n", *LATCH_N, ["lp", "xp"], ["ln"], X_LATCH - LATCH_N[1] / 2 - STRIP, y_n - LATCH_N[0],
                    top=["ln"])
    for row in latch_p + precharge:
        columns(d, row, "vdd", p_tap - TAP_WIDTH + 0.1)
    for row in precharge:
        bridge(d, row, "clk", "bottom")

    # Place the logic rows
    y_logic_n = logic_tap - TAP_WIDTH - SPACE - max(LOGIC_N)
    tracks = [y_logic_n - BAR[1] - 0.5 - 0.7 * k for k in range(3)]
    y_logic_p = tracks[-1] - 0.2 - 0.3 - BAR[1]
    logic_ntap = y_logic_p - max(LOGIC_P) - SPACE
    bottom = logic_ntap - TAP_WIDTH - 0.18 - 0.3 - TAP_WIDTH

    # Draw buffers and NAND latch
    n_strips = [["vss", "lp", "mp"], ["vss", "mp", "sp"], ["sq", "sp", "q"], ["sq", "qb", "vss"]]
    p_strips = [["vdd", "lp", "mp"], ["vdd", "mp", "sp"], ["vdd", "sp", "q"], ["q", "qb", "vdd"]]
    x = X_LP + 0.1
    logic = []
    for k in range(4):
        n_nets, p_nets = n_strips[k], p_strips[k]
        n_rows = twins(d, "n", LOGIC_N[k], LOGIC_L, [n_nets[0], n_nets[2]], [n_nets[1]], x, y_logic_n)
        p_rows = twins(d, "p", LOGIC_P[k], LOGIC_L, [p_nets[0], p_nets[2]], [p_nets[1]], x, y_logic_p - LOGIC_P[k],
                       top=[p_nets[1]])
        logic.append((n_rows, p_rows))
        x += n_rows[0].width + LOGIC_GAP

    # Wire the logic
    # A column's gate is reached from outside the column, because its drain runs down the inner side in metal2.
    for sign, index in ((-1, 0), (1, 1)):
        name = (lambda net: net) if sign < 0 else mirrored
        for k, (n_rows, p_rows) in enumerate(logic):
            n_row, p_row = n_rows[index], p_rows[index]
            net = name(n_strips[k][1])
            x, y_top = pad(n_row, net, "bottom")
            _, y_bottom = pad(p_row, net, "top")
            d.box(MET1, x - 0.215, y_bottom, x + 0.215, y_top)
            columns(d, n_row, "vss", logic_tap - 0.1)
            columns(d, p_row, "vdd", logic_ntap - 0.1)
        for k, net in ((0, "mp"), (1, "sp"), (2, "q")):
            n_row, p_row = logic[k][0][index], logic[k][1][index]
            x = centre(n_row, name(net))
            y_top = n_row.y0 + min(0.25, n_row.w / 2)
            y_bottom = p_row.y1 - min(0.3, p_row.w / 2)
            dot(d, x, y_top)
            dot(d, x, y_bottom)
            d.box(MET2, x - 0.13, y_bottom - 0.13, x + 0.13, y_top + 0.13)
        for k, net, heights in ((0, "sq", (0.6, 0.92)), (1, "q", (-0.46, -0.14))):
            first, second = logic[2][k][index], logic[3][k][index]
            xs = [centre(first, name(net)), centre(second, name(net))]
            base = first.y0 if k == 0 else first.y1
            for row in (first, second):
                strap_at(row, name(net), base + heights[0], base + heights[1], min(xs) - 0.2, max(xs) + 0.2)

        def reach(k, y):
            """Reach column k's gate from outside the column at channel height y."""
            x_gate, _ = pad(logic[k][0][index], name(n_strips[k][1]), "bottom")
            x = x_gate + sign * 0.465
            d.box(MET1, min(x - 0.13, x_gate - 0.215), y - 0.2, max(x + 0.13, x_gate + 0.215), y + 0.2)
            dot(d, x, y)
            return x

        for k, net in ((1, "mp"), (2, "sp")):
            x_pad = reach(k, tracks[0])
            x_drain = centre(logic[k - 1][0][index], name(net))
            d.box(MET2, min(x_pad, x_drain) - 0.13, tracks[0] - 0.2, max(x_pad, x_drain) + 0.13, tracks[0] + 0.2)
        d.stack(reach(0, tracks[0]), tracks[0], 2, 3)

        # Cross-couple the NAND gates
        y = tracks[2] if sign < 0 else tracks[1]
        x_pad = reach(3, y)
        x_drain = centre(logic[2][0][1 - index], name("qb"))
        d.box(MET2, min(x_pad, x_drain) - 0.13, y - 0.2, max(x_pad, x_drain) + 0.13, y + 0.2)

    # Draw taps, wells and ring
    for y in (switch_ptap, n_tap, logic_tap):
        d.tap("p", -HALF, y - TAP_WIDTH, HALF, y)
    for y in (p_tap, logic_ntap):
        d.tap("n", -X_VDD - 0.2, y - TAP_WIDTH, X_VDD + 0.2, y)
    d.box(NWELL, -X_VDD - 0.38, p_well_bottom, X_VDD + 0.38, p_tap + 0.18)
    d.box(NWELL, -X_VDD - 0.38, logic_ntap - TAP_WIDTH - 0.18, X_VDD + 0.38, y_logic_p + BAR[1] + 0.3)
    d.ring("p", -HALF, bottom, HALF, 0)

    # Run the vdd trunks
    for sign in (-1, 1):
        x = sign * X_VDD
        trunk(d, x, logic_ntap - TAP_WIDTH, level["tap"] - TAP_WIDTH / 2)
        d.stack(x, p_tap - TAP_WIDTH / 2, 1, 3)
        d.stack(x, logic_ntap - TAP_WIDTH / 2, 1, 3)

    # Strap the preamplifier
    # The straps are ordered so that pp and pn have like neighbours, pn beside vbn and pp beside vss.
    trunks = {"left": -x_pp - 0.25, "right": x_pp + 0.25}
    loads = {net: load.strap(net, *heights, **ends) for net, heights, ends in (
        ("pn", (2.65, 3.15), trunks), ("vdd", (3.75, 4.25), {}), ("pp", (4.85, 5.35), trunks))}
    ptail = [centre(row, "ptail") for row in tails]
    pairs = {net: pair.strap(net, *heights, **ends) for net, heights, ends in (
        ("pn", (3.35, 3.85), trunks), ("ptail", (4.45, 4.95), {"left": ptail[0] - 0.2, "right": ptail[1] + 0.2}),
        ("pp", (5.55, 6.05), trunks), ("vss", (6.75, 7.25), {}))}
    for row in tails:
        strap_at(row, "ptail", *pairs["ptail"][1::2])
    for sign, net in ((-1, "pp"), (1, "pn")):
        x = sign * x_pp
        y = inputs.bar_to(net, "top", x)
        trunk(d, x, y - 0.25, loads[net][3])
        drop(d, x, loads[net])
        drop(d, x, pairs[net])

    # Run gp and gn in met4
    # The trunks are of equal length, and the lower bar as long as the upper one. Each pad keeps its own li,
    # because a joined li bar would cross the middle dummy's tie.
    for sign in (-1, 1):
        x = sign * (abs(centre(n_zero, "gp")) + abs(centre(p_zero, "gp"))) / 2
        dot(d, x, level["track"])
        d.box(MET2, min(x, sign * x_gate), level["track"] - 0.2, max(x, sign * x_gate), level["track"] + 0.2)
        d.stack(sign * x_gate, level["track"], 2, 4)
    spans = [box for key, box in pair.bars.items() if key[0] == "gp"]
    x0, x1 = min(box[0] for box in spans), max(box[2] for box in spans)
    for net in ("gp", "gn"):
        _, y0, _, y1 = next(box for key, box in pair.bars.items() if key[0] == net)
        pair.bars[(net, "top" if net == "gp" else "bottom")] = d.box(MET1, x0, y0, x1, y1)
    y_gp = pair.bar_to("gp", "top", -x_gate, high=4)
    y_gn = pair.bar_to("gn", "bottom", x_gate, high=4)
    for x, y in ((-x_gate, y_gp), (x_gate, y_gn), (-x_gate, level["track"]), (x_gate, level["track"])):
        d.box(MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    for sign in (-1, 1):
        d.box(MET4, sign * x_gate - 0.25, y_gn - 0.25, sign * x_gate + 0.25, cap_bottom + 0.6)

    # Strap precharge devices
    y = precharge[0].y0 + PRECHARGE[0] / 2
    for sign, index in ((-1, 0), (1, 1)):
        lp, xp = ("lp", "xp") if sign < 0 else ("ln", "xn")
        x_xp, x_clk = sign * -X_XP, sign * -X_CLK
        inward = {"right": x_xp + 0.25} if sign < 0 else {"left": x_xp - 0.25}
        x_drain = centre(latch_p[index], lp)
        precharge[index].strap(lp, 0.25, 0.75, **({"left": x_drain} if sign < 0 else {"right": x_drain}))
        strap_at(latch_p[index], lp, y - 0.25, y + 0.25)
        precharge[index].strap(xp, 0.25, 0.75, **inward)

        # Join XM7's drain to XM5's
        x_upper, x_lower = x_drain, centre(latch_n[index], lp)
        y_upper, y_lower = latch_p[index].y0 + 0.3, latch_n[index].y1 - 0.3
        dot(d, x_upper, y_upper)
        dot(d, x_lower, y_lower)
        d.box(MET2, min(x_upper, x_lower) - 0.13, y_lower - 0.16, max(x_upper, x_lower) + 0.13, y_upper + 0.16)

        # Land xp on XM5's top
        y_xp = y_n - 1.0
        strap_at(latch_n[index], xp, y_xp - 0.25, y_xp + 0.25, **inward)
        trunk(d, x_xp, y_xp - 0.25, y + 0.25)
        drop(d, x_xp, (x_xp - 0.25, y_xp - 0.25, x_xp + 0.25, y_xp + 0.25))
        drop(d, x_xp, (x_xp - 0.25, y - 0.25, x_xp + 0.25, y + 0.25))
        y_top = precharge[index].bar_to("clk", "bottom", x_clk)
        trunk(d, x_clk, y_clk - 0.25, y_top + 0.25)
        drop(d, x_clk, (x_clk - 0.25, y_clk - 0.2, x_clk + 0.25, y_clk + 0.2))
    d.box(MET2, X_CLK - 0.25, y_clk - 0.2, -X_CLK + 0.25, y_clk + 0.2)

    # Tie the pair's dummies up
    for x in (pair.x0 + STRIP / 2, pair.x1 - STRIP / 2):
        d.box(MET2, x - 0.13, pairs["vss"][1], x + 0.13, n_tap - 0.1)
        dot(d, x, n_tap - TAP_WIDTH / 2)

    # Strap the input pair row
    # The cross-coupling lines lp and ln lie symmetric about xp and xn, with a vss strap beyond each, so that
    # both have the same neighbours. An unequal load on lp and ln moved the flip by over 1 mV.
    heights = {"vss": (0.25, 0.75), "lp": (2.0, 2.5), "xp": (3.75, 4.25), "ln": (5.5, 6.0), "vss_top": (7.25, 7.75)}
    assert latch_n[0].y0 + 0.2 < inputs.y0 + heights["lp"][0], "XM5 reaches down to the lp line"
    for net in ("vss", "vss_top"):
        y0, y1 = (inputs.y0 + z for z in heights[net])
        inputs.strap("vss", *heights[net], -HALF + 0.2, HALF - 0.2)
        for sign in (-1, 1):
            d.via(1, sign * HALF, y0, sign * (HALF - TAP_WIDTH), y1)
    for index, (xp, lp, ln) in enumerate((("xp", "lp", "ln"), ("xn", "ln", "lp"))):
        sign = -1 if index == 0 else 1
        x_xp = centre(latch_n[index], xp)
        y0, y1 = (inputs.y0 + z for z in heights["xp"])
        inputs.strap(xp, *heights["xp"], **({"left": x_xp - 0.2} if sign < 0 else {"right": x_xp + 0.2}))
        strap_at(latch_n[index], xp, y0, y1)
        line = strap_at(latch_n[index], lp, *(inputs.y0 + z for z in heights[lp]),
                        left=X_LP - 0.25 if sign < 0 else X_LN - 0.25, right=-X_LN + 0.25 if sign < 0 else -X_LP + 0.25)
        drop(d, sign * -X_LP, line)
        drop(d, sign * X_LN, line)

        # Run lp down to the logic
        trunk(d, sign * -X_LP, tracks[0] - 0.25, inputs.y0 + heights["ln"][1])

        # Join XM7's and XM5's gates
        x_ln = sign * -X_LN
        y_top = latch_p[index].bar_to(ln, "bottom", x_ln)
        latch_n[index].bar_to(ln, "top", x_ln)
        trunk(d, x_ln, inputs.y0 + heights["lp"][0], y_top + 0.25)

    # Label ports
    d.label(MET1, "vss", 0, -TAP_WIDTH / 2)
    d.label(MET1, "vdd", 0, p_tap - TAP_WIDTH / 2)
    for net, y in (("thp", level["track"]), ("inp", level["track_in"])):
        d.label(MET2, net, -HALF + 0.5, y)
        d.label(MET2, net[:-1] + "n", HALF - 0.5, y)
    for net in ("loadb", "senseb", "zerob", "load", "sense", "zero"):
        d.label(MET2, net, -HALF + 0.5, level[net])
    d.label(MET2, "vocm", 0, (vocm[1] + vocm[3]) / 2)
    d.label(MET2, "vbn", 0, y_vbn)
    d.label(MET2, "clk", 0, y_clk)
    d.label(MET2, "q", 0, tracks[1])
    d.label(MET2, "qb", 0, tracks[2])
    return d.cell


def main():
    write_cells(draw_comparator())


if __name__ == "__main__":
    main()
