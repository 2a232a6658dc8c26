#!/usr/bin/env python3
# Bias generator layout

from drawing import BAR, ENDCAP, MET1, MET3, NWELL, TAP_WIDTH, Drawing, Row, drop, island, trunk, write_cells

# Device sizes of spice/bias.spice: finger width and length, and finger count where there are several
UNIT = (5.12, 1.0)                # PMOS bias unit: XMR, XMM1, XMM5, XMV and each finger of XMS
FEED = 20                         # XMS fingers, half on each side of XMV
FEED_CASCODE = (11.4, 0.5, 8)     # XMSC
VBP_CASCODE = (4.56, 0.5)         # XMVC
PCASCODE_DIODE = (2.0, 1.5)       # XMC4
NMIRROR = (2.0, 1.0)              # XMM4, XMM3, XMM6
NCASCODE_DIODE = (1.0, 3.5)       # XMC1
REPLICA_CASCODE = (8.8, 0.5, 4)   # XMC2, two fingers on each side of XMC3
REPLICA_SINK = (5.0, 1.0, 8)      # XMC3

SPACE = 0.5       # between rows, bars and taps
GAP = 0.8         # between rows side by side
PAIR_GAP = 0.7    # between XMC3 and the halves of XMC2, for 0.38 of nsdm spacing


def mirror_row(kind, w, l, gate, centre, left, right, supply):
    """Three devices of one gate as islands left, centre, right, the outer two mirrored with a dummy at the row ends.

    The centre device is one finger whose gate sits at the row's centre, the outer ones face it with their drains.
    """
    return Row(kind, w, l, [([supply, supply, left], [None, gate]), ([centre, supply], [gate]),
                            ([right, supply, supply], [gate, None])], top=[gate], drains=[left, right])


def columns(d, row, net, y):
    """Run the metal1 columns of a net's strips on from the row to a tap edge at y."""
    for name, centre in row.strips:
        if name == net:
            d.box(MET1, centre - 0.13, y, centre + 0.13, row.y0 if y < row.y0 else row.y1)


def diode(d, row, net):
    """Join a diode's drain strips to its gate bar above the row."""
    x0, y0, x1, y1 = row.bars[(net, "top")]
    for name, centre in row.strips:
        if name == net:
            d.box(MET1, centre - 0.13, row.y1 - 0.3, centre + 0.13, y1)
            x0, x1 = min(x0, centre - 0.18), max(x1, centre + 0.18)
    row.bars[(net, "top")] = d.box(MET1, x0, y0, x1, y1)


def strap_at(row, net, y0, y1, left=None, right=None):
    """Draw a strap at absolute heights, for straps shared by rows of different widths."""
    return row.strap(net, y0 - row.y0, y1 - row.y0, left, right)


def draw_bias():
    d = Drawing("bias")
    assert FEED % 4 == 0 and REPLICA_CASCODE[2] % 4 == 0, "XMS and XMC2 are split into two equal halves of pairs"

    # Define rows
    # XMV is a single finger that ends the left island at the row's centre, so the 20 feed fingers fall
    # 10 on each side of it and their centroid lies 0.3 um from XMV's gate.
    feed = ("vbns", "vbp", "vbp")
    row_v = Row("p", *UNIT, [
        island("vdd", [feed] * (FEED // 4), left_dummy=True, right_single=("vbps", "vbp")),
        island("vdd", [feed] * (FEED // 4), right_dummy=True)], top=[], drains=["vbns", "vbps"])
    w, l, nf = FEED_CASCODE
    row_sc = Row("p", w, l, [island("vbns", [("vbn", "vbpc", "vbpc")] * (nf // 2))], top=["vbpc"], drains=["vbn"])
    row_vc = Row("p", *VBP_CASCODE, [(["vbps", "vbp"], ["vbpc"])], top=["vbpc"], drains=["vbp"])
    row_c4 = Row("p", *PCASCODE_DIODE, [(["vdd", "vbpc"], ["vbpc"])], top=["vbpc"])
    row_r = mirror_row("p", *UNIT, "iref", "iref", "vbnc", "vbpn", "vdd")
    w, l, nf = REPLICA_CASCODE
    row_c2 = [Row("n", w, l, [island("nrs", [("vbn", "vbnc", "vbnc")] * (nf // 4))], top=["vbnc"], drains=["vbn"])
              for _ in range(2)]
    w, l, nf = REPLICA_SINK
    row_c3 = Row("n", w, l, [island("vss", [("nrs", "vbn", "vbn")] * (nf // 2), True, True)], top=["vbn"], drains=["nrs"])
    row_c1 = Row("n", *NCASCODE_DIODE, [(["vbnc", "vss"], ["vbnc"])], top=["vbnc"])
    row_m = mirror_row("n", *NMIRROR, "vbpn", "vbpn", "vbp", "vbpc", "vss")

    # Place the NMOS band: XMC3 between the halves of XMC2, then XMC1 and the NMOS mirror
    nrow = [(row_c2[0], PAIR_GAP), (row_c3, PAIR_GAP), (row_c2[1], GAP), (row_c1, GAP), (row_m, 0)]
    n_width = sum(row.width + gap for row, gap in nrow)
    half = max(row_v.width, n_width) / 2 + SPACE + TAP_WIDTH
    xs, x = {}, -n_width / 2
    for row, gap in nrow:
        xs[id(row)] = x
        x += row.width + gap
    x_replica = xs[id(row_c3)] + row_c3.width / 2

    # Draw the vbp row under the vdd tap
    y1 = -TAP_WIDTH - SPACE - row_v.above
    row_v.draw(d, -row_v.width / 2, y1 - row_v.w)

    # Draw the cascodes, their diode and the iref row, tops aligned so that the vbpc bars line up
    # XMSC sits over XMC3, the iref row over the NMOS mirror.
    p2_top = row_v.y0 - row_v.below - SPACE - BAR[1]
    x = x_replica - row_sc.width / 2
    for row in (row_sc, row_vc, row_c4):
        row.draw(d, x, p2_top - row.w)
        x += row.width + GAP
    x_vbpc, x_vbp = x + 0.3, x + 1.9
    row_r.draw(d, xs[id(row_m)], p2_top - row_r.w)
    assert row_r.x0 > x_vbp + 1.0
    p_bottom = min(row.y0 for row in (row_sc, row_vc, row_c4, row_r)) - ENDCAP - SPACE - TAP_WIDTH

    # Draw the supply well and its tap ring
    d.ring("n", -half, p_bottom, half, 0)
    d.box(NWELL, -half - 0.18, p_bottom - 0.18, half + 0.18, 0.18)

    # Draw the NMOS band, tops aligned, under the vbnc route and the vss ring
    n_ring_top = p_bottom - 0.18 - 0.43
    route = (n_ring_top - TAP_WIDTH - SPACE - 0.4, n_ring_top - TAP_WIDTH - SPACE)
    n_top = route[0] - 0.3 - BAR[1]
    for row, _ in nrow:
        row.draw(d, xs[id(row)], n_top - row.w)
    n_bottom = min(row.y0 for row, _ in nrow) - ENDCAP - SPACE - TAP_WIDTH
    d.ring("p", -half, n_bottom, half, n_ring_top)

    # Run supply columns to the rings
    columns(d, row_v, "vdd", -TAP_WIDTH + 0.1)
    for row in (row_c4, row_r):
        columns(d, row, "vdd", p_bottom + TAP_WIDTH - 0.1)
    for row in (row_c3, row_c1, row_m):
        columns(d, row, "vss", n_bottom + TAP_WIDTH - 0.1)

    # Join the diodes
    diode(d, row_c4, "vbpc")
    diode(d, row_r, "iref")
    diode(d, row_m, "vbpn")
    diode(d, row_c1, "vbnc")

    # Draw straps
    # The feed row's drains run to the trunks above XMSC and XMVC; the replica's nrs strap crosses XMC3
    # at its middle and the vbn strap passes under it, both from one half of XMC2 to the other.
    w = row_v.w
    s_vbns = row_v.strap("vbns", w - 0.75, w - 0.25)
    s_vbps = row_v.strap("vbps", 0.25, 0.75)
    w = row_sc.w
    s_sc = {"vbns": row_sc.strap("vbns", w - 0.75, w - 0.25), "vbn": row_sc.strap("vbn", 0.25, 0.75)}
    w = row_vc.w
    s_vc = {"vbps": row_vc.strap("vbps", w - 0.75, w - 0.25), "vbp": row_vc.strap("vbp", 0.25, 0.75)}
    s_r = {net: row_r.strap(net, 0.25, 0.75) for net in ("vbnc", "vbpn")}
    s_m = {"vbpc": row_m.strap("vbpc", 1.25, 1.75), "vbp": row_m.strap("vbp", 0.25, 0.75)}
    left, right = row_c2[0].strips[0][1] - 0.2, row_c2[1].strips[-1][1] + 0.2
    y = n_top - row_c3.w / 2
    for row in row_c2 + [row_c3]:
        strap_at(row, "nrs", y - 0.25, y + 0.25, left, right)
    y = row_c2[0].y0 + 0.5
    assert y + 0.5 < row_c3.y0 - ENDCAP - 0.3, "the vbn strap passes under XMC3"
    s_vbn = strap_at(row_c2[0], "vbn", y, y + 0.5, right=row_c2[1].strips[1][1])
    strap_at(row_c2[1], "vbn", y, y + 0.5)

    # Join the vbpc bars of XMSC, XMVC and XMC4, and the vbnc bars of XMC2 and XMC1 over a route above them
    x0, y0, _, y1 = row_sc.bars[("vbpc", "top")]
    d.box(MET1, x0, y0, x_vbpc + 0.2, y1)
    y_vbpc = (y0 + y1) / 2
    d.stack(x_vbpc, y_vbpc, 1, 3)
    x_vbnc = dict(row_r.strips)["vbnc"]
    bars = [row_c2[0].bars[("vbnc", "top")], row_c2[1].bars[("vbnc", "top")], row_c1.bars[("vbnc", "top")]]
    d.box(MET1, bars[0][0], bars[0][1], bars[0][2], route[1])
    d.box(MET1, bars[1][0], bars[1][1], bars[2][2], route[1])
    d.box(MET1, bars[0][0], route[0], x_vbnc + 0.2, route[1])
    d.stack(x_vbnc, sum(route) / 2, 1, 3)

    # Run trunks
    x_vbns = x_replica - 1.6
    trunk(d, x_vbns, s_sc["vbns"][1], s_vbns[3])
    drop(d, x_vbns, s_vbns)
    drop(d, x_vbns, s_sc["vbns"])
    x_vbps = dict(row_vc.strips)["vbps"]
    trunk(d, x_vbps, s_vc["vbps"][1], s_vbps[3])
    drop(d, x_vbps, s_vbps)
    drop(d, x_vbps, s_vc["vbps"])
    y_top = row_v.bar_to("vbp", "bottom", x_vbp)
    trunk(d, x_vbp, s_m["vbp"][1], y_top + 0.25)
    drop(d, x_vbp, s_vc["vbp"])
    drop(d, x_vbp, s_m["vbp"])
    trunk(d, x_vbpc, s_m["vbpc"][1], y_vbpc + 0.25)
    drop(d, x_vbpc, s_m["vbpc"])
    trunk(d, x_vbnc, route[0] - 0.05, s_r["vbnc"][3])
    drop(d, x_vbnc, s_r["vbnc"])
    x_vbpn = dict(row_r.strips)["vbpn"]
    y_vbpn = row_m.bar_to("vbpn", "top", x_vbpn)
    trunk(d, x_vbpn, y_vbpn - 0.25, s_r["vbpn"][3])
    drop(d, x_vbpn, s_r["vbpn"])
    y_vbn = row_c3.bar_to("vbn", "top", x_replica)
    trunk(d, x_replica, s_vbn[1], s_sc["vbn"][3])
    drop(d, x_replica, s_sc["vbn"])
    drop(d, x_replica, s_vbn)
    x_iref = row_r.pads[("iref", "top")][1] + row_r.l / 2
    y_iref = row_r.bar_to("iref", "top", x_iref)
    d.box(MET3, x_iref - 0.3, y_iref - 0.25, x_iref + 0.3, y_iref + 0.25)

    # Label ports
    d.label(MET1, "vdd", 0, -TAP_WIDTH / 2)
    d.label(MET1, "vss", 0, n_bottom + TAP_WIDTH / 2)
    d.label(MET3, "iref", x_iref, y_iref)
    d.label(MET3, "vbp", x_vbp, (s_vc["vbp"][1] + s_vc["vbp"][3]) / 2)
    d.label(MET3, "vbpc", x_vbpc, y_vbpc)
    d.label(MET3, "vbnc", x_vbnc, sum(route) / 2)
    d.label(MET3, "vbn", x_replica, y_vbn)
    return d.cell


def main():
    write_cells(draw_bias())


if __name__ == "__main__":
    main()
