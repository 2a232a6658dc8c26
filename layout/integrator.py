#!/usr/bin/env python3
# Integrator layout

from drawing import (LI, MET1, MET2, MET3, MET4, MIM_ENCLOSURE, NWELL, TAP_WIDTH, Drawing, Row, drop, island, mim, trunk,
                     write_cells)

UNIT = 12.18               # capm side of one MIM unit, four make the 24.5 um capacitor of the schematic
GAP_X = 2.6                # capm gap between columns, room for two met2 verticals in the centre one
GAP_MID = 6.9              # capm gap between the two matched rows, holding the colp and coln lanes
LANE_SPACE = 1.5           # between the colp and coln lanes, which halves their coupling against 0.3 um
GAP_OUT = 3.4              # capm gap between a matched row and a dummy row, holding an outp or outn lane
M3_SPACE = 1.4             # met3 of another net to any capm (capm.11 asks 1.34)


def copy(d, part, sx, sy):
    """Add the shapes of a part drawing to d, as drawn and scaled by (sx, sy) about the origin."""
    for polygon in part.cell.polygons:
        d.cell.add(polygon.copy())
        d.cell.add(polygon.copy().scale(sx, sy))


def draw_integrator():
    d = Drawing("integrator")

    # Array of 6 by 4 units: a dummy ring round ABBA over BAAB, A = colp/outp, B = coln/outn
    pitch = UNIT + GAP_X
    xs = [(i - 2.5) * pitch for i in range(6)]
    y_row = GAP_MID / 2 + UNIT / 2
    y_dummy = y_row + UNIT + GAP_OUT
    ys = [-y_dummy, -y_row, y_row, y_dummy]
    for x in xs:
        for y in ys:
            mim(d, x, y, size=UNIT)
    half = UNIT / 2
    plate = half + MIM_ENCLOSURE
    top_edge = y_dummy + half            # outer capm edge of the dummy rows
    x_edge = xs[-1] + half               # outer capm edge of the dummy columns

    # Draw the A side's array wiring once; its copy turned by 180 degrees is the B side's
    a = Drawing("a_side")
    y_colp = (LANE_SPACE / 2, LANE_SPACE / 2 + 0.5)    # colp lane, coln at the negative heights
    y_pad = (y_colp[1] + 0.3, y_colp[1] + 0.8)         # coln via pad over the colp lane, colp's under the coln lane
    y_outp = y_row + half + GAP_OUT / 2  # outp lane in the upper outer channel
    x_jump = 0.8                         # colp jumper and outp vertical at -x_jump, B's at +x_jump
    x_outp = -(x_edge + M3_SPACE + 0.41) # trunks of the left block
    x_colp = x_outp - 1.0
    assert y_pad[1] + M3_SPACE <= GAP_MID / 2 + 1e-6

    # Top-row A units (columns 1 and 4): top plates down to the colp lane, bottom plates up to the outp lane
    for x in (xs[1], xs[4]):
        a.box(MET4, x - 0.5, y_colp[0], x + 0.5, y_row - half + 0.05)
        a.box(MET3, x - 0.5, y_row + half, x + 0.5, y_outp + 0.3)
    a.box(MET4, x_colp - 0.25, y_colp[0], xs[4] + 0.5, y_colp[1])
    a.box(MET3, x_outp - 0.25, y_outp - 0.3, xs[4] + 0.5, y_outp + 0.3)
    a.via(3, x_colp - 0.25, y_colp[0], x_colp + 0.25, y_colp[1])

    # Bottom-row A units (columns 2 and 3): bridged across the centre gap
    a.box(MET4, -GAP_X / 2 - 0.1, -y_row - 1, GAP_X / 2 + 0.1, -y_row + 1)
    a.box(MET3, -GAP_X / 2 + MIM_ENCLOSURE - 0.05, -y_row - 1, GAP_X / 2 - MIM_ENCLOSURE + 0.05, -y_row + 1)

    # Top plates up to the colp lane, through a met3 jumper under the coln lane
    xj0, xj1 = -x_jump - 0.25, -x_jump + 0.25
    a.box(MET4, -GAP_X / 2 - 0.1, -y_row + 0.95, xj1, -y_pad[0])
    a.via(3, xj0, -y_pad[1], xj1, -y_pad[0])
    a.box(MET3, xj0, -y_pad[1], xj1, y_colp[1])
    a.via(3, xj0, y_colp[0], xj1, y_colp[1])

    # Bottom plates up to the outp lane on a met2 vertical in the centre gap
    a.via(2, xj0, y_outp - 0.25, xj1, y_outp + 0.25)
    a.box(MET2, xj0, -y_row - 0.25, xj1, y_outp + 0.25)
    a.via(2, xj0, -y_row - 0.25, xj1, -y_row + 0.25)

    # Dummy ring: top row bridged on both plates with a via3 in each gap, and each unit shorted on its outer side;
    # the copy ties the bottom row alike and the columns' bridges short the column units
    for x0, x1 in zip(xs, xs[1:]):
        a.box(MET3, x0 + plate - 0.05, y_dummy - 1, x1 - plate + 0.05, y_dummy + 1)
        a.box(MET4, x0 + half - 0.05, y_dummy - 1, x1 - half + 0.05, y_dummy + 1)
        a.via(3, (x0 + x1) / 2 - 0.25, y_dummy - 0.25, (x0 + x1) / 2 + 0.25, y_dummy + 0.25)
    for x in xs:
        a.box(MET4, x - 1, top_edge - 0.05, x + 1, top_edge + 0.85)
        a.box(MET3, x - 1, top_edge, x + 1, top_edge + 0.85)
        a.via(3, x - 0.25, top_edge + 0.35, x + 0.25, top_edge + 0.85)

    # Left column: met4 over the outp lane, met3 under the colp lane with a short above it, both below
    x = xs[0]
    a.box(MET4, x - 1, y_row + half - 0.05, x + 1, y_dummy - half + 0.05)
    a.box(MET3, x - 1, -y_row + half - 0.05, x + 1, y_row - half + 0.05)
    a.box(MET4, x - 1, y_colp[1] + 0.95, x + 1, y_row - half + 0.05)
    a.via(3, x - 0.25, y_row - half - 1.15, x + 0.25, y_row - half - 0.65)
    a.box(MET3, x - 1, -y_dummy + half - 0.05, x + 1, -y_row - half + 0.05)
    a.box(MET4, x - 1, -y_dummy + half - 0.05, x + 1, -y_row - half + 0.05)
    a.via(3, x - 0.25, -y_dummy + half + 1.45, x + 0.25, -y_dummy + half + 1.95)
    copy(d, a, -1, -1)

    # Draw the left block, whose mirror image is the right block
    b = Drawing("left_block")
    inner = -47.4                        # inner diffusion edge of the rows
    x_vocm, x_vcmi, x_rstob, x_rsto, x_rsti, x_rstib = -54.0, -55.0, -56.0, -57.0, -58.0, -59.0
    x_ring = -60.4                       # outer edge of the substrate ring
    nets = ["rstob", "rsto", "rsti", "rstib", "vcmi", "vocm", "vdd"]
    buses = {net: -top_edge - 0.65 - 0.9 * k for k, net in enumerate(nets)}
    y_ring = (buses["vdd"] - 0.95, top_edge + 1.7)     # lower and upper edges of the substrate ring

    # PMOS half of the transmission gate in a well on vocm, above the outp lane's height
    pmos = Row("p", 7.5, 0.35, [island("vocm", [("outp", "rstob", "rstob")] * 4)], top=["rstob"], lvt=True,
               drains=["outp"])
    pmos.draw(b, inner - pmos.width, 17.0)
    assert pmos.y0 + 0.75 >= y_outp + 0.3
    ntap = (pmos.y1 + 1.2, pmos.y1 + 1.2 + TAP_WIDTH)
    b.tap("n", pmos.x0, ntap[0], pmos.x1, ntap[1])
    b.box(NWELL, pmos.x0 - 0.2, pmos.y0 - 0.2, pmos.x1 + 0.2, ntap[1] + 0.2)
    b.box(MET1, x_vocm - 0.2, ntap[0], pmos.x0, ntap[1])
    b.stack(x_vocm, sum(ntap) / 2, 1, 3)

    # NMOS half, its mirror image about the centre line
    # At L = 0.15 two pads side by side are too close, so alternate fingers are contacted above and below.
    nmos = Row("n", 7.5, 0.15, [island("vocm", [("outp", "rsto_a", "rsto_b")] * 2)], top=["rsto_a"], lvt=True,
               drains=["outp"])
    nmos.draw(b, inner - nmos.width, -17.0 - 7.5)

    # Input-plate switch and its half-size dummy side by side, the switch nearer the array
    switch = Row("n", 3.0, 0.15, [(["vcmi", "colp"], ["rsti"])], top=[])
    switch.draw(b, inner - switch.width, -1.5)
    dummy = Row("n", 1.5, 0.15, [(["colp", "colp"], ["rstib"])], top=["rstib"])
    dummy.draw(b, switch.x0 - 1.0 - dummy.width, 0.0)

    # Straps and trunks
    p_straps = pmos.straps(["vocm", "outp"])
    n_straps = nmos.straps(["outp", "vocm"])
    s_straps = switch.straps(["colp", "vcmi"])
    d_straps = dummy.straps(["colp"])
    outp_span = (n_straps["outp"][1], p_straps["outp"][3])
    trunk(b, x_outp, *outp_span)
    drop(b, x_outp, p_straps["outp"])
    drop(b, x_outp, n_straps["outp"])
    trunk(b, x_colp, -y_colp[1], s_straps["colp"][3])
    drop(b, x_colp, s_straps["colp"])
    drop(b, x_colp, d_straps["colp"])
    trunk(b, x_vocm, buses["vocm"] - 0.25, ntap[1])
    drop(b, x_vocm, p_straps["vocm"])
    drop(b, x_vocm, n_straps["vocm"])
    trunk(b, x_vcmi, buses["vcmi"] - 0.25, s_straps["vcmi"][3])
    drop(b, x_vcmi, s_straps["vcmi"])
    for row, net, side, x in ((pmos, "rstob", "top", x_rstob), (nmos, "rsto_b", "bottom", x_rsto),
                              (switch, "rsti", "bottom", x_rsti), (dummy, "rstib", "top", x_rstib)):
        y = row.bar_to(net, side, x)
        trunk(b, x, buses[net.split("_")[0]] - 0.25, y + 0.25)
    y = nmos.bar_to("rsto_a", "top", x_rsto)
    trunk(b, x_rsto, buses["rsto"] - 0.25, y + 0.25)

    # Substrate tap beside the NMOS, down to the ring
    x_tap = inner + 0.79
    b.tap("p", x_tap, y_ring[0] + TAP_WIDTH, x_tap + TAP_WIDTH, 3.0)
    b.box(LI, x_tap + 0.04, y_ring[0] + 0.2, x_tap + TAP_WIDTH - 0.04, y_ring[0] + TAP_WIDTH + 0.2)
    copy(d, b, -1, 1)

    # Buses under the array, joined by both blocks' trunks
    trunks = {"rstob": x_rstob, "rsto": x_rsto, "rsti": x_rsti, "rstib": x_rstib, "vcmi": x_vcmi, "vocm": x_vocm}
    for net, y in buses.items():
        x = trunks.get(net, x_ring + TAP_WIDTH + 0.3)
        lane = d.box(MET2, x - 0.25, y - 0.25, -x + 0.25, y + 0.25)
        if net in trunks:
            for sign in (1, -1):
                drop(d, sign * x, lane)
        d.label(MET2, net, 0, y)

    # Substrate ring, and the dummy ring tied to it through the top row
    d.ring("p", x_ring, y_ring[0], -x_ring, y_ring[1])
    for x in xs:
        d.box(MET3, x - 1, top_edge, x + 1, y_ring[1])
        d.stack(x, y_ring[1] - TAP_WIDTH / 2, 1, 3)

    # Label ports
    d.label(MET1, "vss", 0, y_ring[1] - TAP_WIDTH / 2)
    d.label(MET4, "colp", xs[0] - half - 0.7, sum(y_colp) / 2)
    d.label(MET4, "coln", -xs[0] + half + 0.7, -sum(y_colp) / 2)
    d.label(MET3, "outp", xs[0] - half - 0.7, y_outp)
    d.label(MET3, "outn", -xs[0] + half + 0.7, -y_outp)
    return d.cell


def main():
    write_cells(draw_integrator())


if __name__ == "__main__":
    main()
