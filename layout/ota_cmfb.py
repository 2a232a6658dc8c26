#!/usr/bin/env python3
# OTA and CMFB layout


import gdstk

from drawing import (BAR, ENDCAP, LVTN, MET1, MET2, MET3, MET4, MIM_ENCLOSURE, NWELL, PAD, POLY, TAP_WIDTH, VIA1, Drawing,
                     Row, drop, island, mim, trunk, units, write_cells)


def draw_ota():
    d = Drawing("ota")
    half = 19.6          # outer edge of the vdd ring
    nhalf = 16.2         # outer edge of the vss ring
    space = 0.5          # between rows, bars and taps

    # Trunk columns, P side left, N side mirrored
    x_fold, x_in, x_tail, x_out, x_top, x_tails, x_vbp, x_sink = 1.6, 3.2, 5.0, 6.0, 8.5, 9.9, 16.6, 14.9

    def below(row, top, gap=space):
        """Place a row centred on x = 0 whose top bar or endcap is gap under top."""
        row.draw(d, -row.width / 2, top - gap - row.above - row.w)
        return row.y0 - row.below

    # Draw top sources XMP3 (A) and XMP4 (B)
    # nf = 25 is odd, so the first row breaks at its centre, where each island ends in a one-finger drain.
    top_a, top_b = ("topp", "vbp", "vbp"), ("topn", "vbp", "vbp")
    d.tap("n", -half, -TAP_WIDTH, half, 0)
    row_a1 = Row("p", 5.12, 1.0, [
        island("vdd", units("ABBAAB", top_a, top_b), left_dummy=True, right_single=("topp", "vbp")),
        island("vdd", units("ABBAAB", top_a, top_b), left_single=("topn", "vbp"), right_dummy=True)], top=["vbp"], drains=["topp", "topn"])
    y = below(row_a1, -TAP_WIDTH)
    row_a2 = Row("p", 5.12, 1.0, [
        island("vdd", units("BAABBABAABBA", top_a, top_b), left_dummy=True, right_dummy=True)], top=["vbp"],
                 drains=["topp", "topn"])
    y = below(row_a2, y)
    y_ab = y - space
    d.tap("n", -half, y_ab - TAP_WIDTH, half, y_ab)
    y = y_ab - TAP_WIDTH

    # Draw PMOS cascodes XMP5 (A) and XMP6 (B), with the tail cascode XMTC (T) at both ends
    # Their sources differ, so each island holds two fingers round one drain. XMTC's fingers are
    # the output cascodes' own size and share their vbpc bar, so its halves take the row's ends.
    cascode_p = {"A": island("topp", [("outp", "vbpc", "vbpc")]), "B": island("topn", [("outn", "vbpc", "vbpc")]),
                 "T": island("tails", [("tail", "vbpc", "vbpc")])}
    dummy_p = (["vdd", "vdd"], [None])
    row_b = Row("p", 14.25, 0.5, [dummy_p] + [cascode_p[c] for c in "TTTTABBABAABTTTT"] + [dummy_p], top=["vbpc"],
                drains=["outp", "outn", "tail"])
    y = below(row_b, y)
    y_bc = y - space
    d.tap("n", -half, y_bc - TAP_WIDTH, half, y_bc)
    y_bc -= TAP_WIDTH

    # Size the input pair XMP1 (A) and XMP2 (B), ABBA over BAAB, and its well
    pair_a, pair_b = ("foldp", "inp", "inp"), ("foldn", "inn", "inn")
    row_i1 = Row("p", 12.0, 0.5, [island("tail", units("ABBA", pair_a, pair_b), True, True)], top=["inp"], lvt=True,
                 drains=["foldp", "foldn"])
    row_i2 = Row("p", 12.0, 0.5, [island("tail", units("BAAB", pair_a, pair_b), True, True)], top=["inp"], lvt=True,
                 drains=["foldp", "foldn"])
    ring_height = 2 * TAP_WIDTH + 3 * space + sum(row.above + row.w + row.below for row in (row_i1, row_i2))
    ring_x = row_i1.width / 2 + 0.8 + TAP_WIDTH
    well_x = ring_x + 0.18
    hole_x = well_x + 1.27

    # Draw tail halves XMT beside the pair, five rows of five units each
    # Each row ends in a one-finger drain on the side of the pair, so the halves stay mirror images.
    tail_rows = []
    for sign in (-1, 1):
        y = y_bc
        for k in range(5):
            single = {"left_single": ("tails", "vbp")} if sign > 0 else {"right_single": ("tails", "vbp")}
            row = Row("p", 5.12, 1.0, [island("vdd", [("tails", "vbp", "vbp")] * 2, **single)], top=["vbp"],
                      drains=["tails"])
            x0 = hole_x + 0.4 if sign > 0 else -hole_x - 0.4 - row.width
            row.draw(d, x0, y - space - row.above - row.w)
            y = row.y0 - ENDCAP
            tail_rows.append((sign, row))

    # Draw input pair at the foot of the tail column
    # The tail rows reach lower than the pair, so the pair moves down with them and the folding
    # trunks keep their length.
    arm_tap = min(y_bc - 0.18 - 1.27 - 0.18 - ring_height, y - space - TAP_WIDTH)
    ring_bottom = arm_tap
    ring_top = ring_bottom + ring_height
    well_top = ring_top + 0.18
    hole_top = well_top + 1.27
    y = below(row_i1, ring_top - TAP_WIDTH)
    below(row_i2, y)
    d.ring("n", -ring_x, ring_bottom, ring_x, ring_top)
    well_bottom = ring_bottom - 0.18
    d.box(NWELL, -well_x, well_bottom, well_x, well_top)
    d.box(LVTN, row_i1.x0 - 0.3, row_i2.y0 - 0.3, row_i1.x1 + 0.3, row_i1.y1 + 0.3)

    # Draw supply well round the pair's well
    outer = gdstk.rectangle((-half - 0.18, well_bottom), (half + 0.18, 0.18))
    hole = gdstk.rectangle((-hole_x, well_bottom - 1), (hole_x, hole_top))
    for polygon in gdstk.boolean(outer, hole, "not", layer=NWELL[0], datatype=NWELL[1]):
        d.cell.add(polygon)
    for sign in (-1, 1):
        d.tap("n", sign * half, arm_tap, sign * (hole_x + 0.18), arm_tap + TAP_WIDTH)
        d.tap("n", sign * half, arm_tap, sign * (half - TAP_WIDTH), 0)

    # Draw NMOS cascodes XMN5 (A) and XMN6 (B)
    # ABAB rather than ABBA keeps the surroundings of foldp and foldn mirror images.
    cascode_n = {"A": island("foldn", [("outp", "vbnc", "vbnc")]), "B": island("foldp", [("outn", "vbnc", "vbnc")])}
    dummy_n = (["vss", "vss"], [None])
    ptap_top = well_bottom - 0.13 - 0.3
    row_d = Row("n", 11.0, 0.5, [dummy_n] + [cascode_n[c] for c in "ABAB"] + [dummy_n], top=["vbnc"], drains=["outp", "outn"],
                gap=1.0)
    y = below(row_d, ptap_top - TAP_WIDTH)
    y_de = y - space
    d.tap("p", -nhalf, y_de - TAP_WIDTH, nhalf, y_de)
    y = y_de - TAP_WIDTH

    # Draw sinks XMN1 to XMN4
    # Each drain is shared by a vbn and a vcmfb finger of one side, and the second row reverses their order.
    def sink_units(first, flip):
        found = []
        for k in range(10):
            side = "foldn" if (k % 2 == 0) == (first == "N") else "foldp"
            order = ("vbn", "vcmfb") if (k // 2 % 2 == 0) != flip else ("vcmfb", "vbn")
            found.append((side, *order))
        return found

    row_e1 = Row("n", 5.0, 1.0, [island("vss", sink_units("N", False), True, True)], top=["vbn"], drains=["foldp", "foldn"])
    row_e2 = Row("n", 5.0, 1.0, [island("vss", sink_units("P", True), True, True)], top=["vbn"], drains=["foldp", "foldn"])
    y = below(row_e1, y)
    y = below(row_e2, y)
    ptap_bottom = y - space - TAP_WIDTH
    d.ring("p", -nhalf, ptap_bottom, nhalf, ptap_top)

    # Draw straps, top net first
    supply = {"vdd": (-half, half)}
    ground = {"vss": (-nhalf, nhalf)}
    straps = {}
    for name, row, nets, pitch, align, ends in [
            ("a1", row_a1, ["topp", "topn", "vdd"], None, "top", supply),
            ("a2", row_a2, ["vdd", "topp", "topn"], None, "top", supply),
            ("b", row_b, ["topp", "topn", "tails", "outn", "vdd", "outp", "tail"], 1.0, "bottom", supply),
            ("i1", row_i1, ["tail", "foldn", "foldp"], 1.0, "bottom", {"tail": (-ring_x, ring_x)}),
            ("i2", row_i2, ["tail", "foldp", "foldn"], 1.0, "bottom", {"tail": (-ring_x, ring_x)}),
            ("d", row_d, ["foldn", "outp", "vss", "outn", "foldp"], 1.0, "top",
             {"outp": (-x_out - 0.25, None), "outn": (None, x_out + 0.25), **ground}),
            ("e1", row_e1, ["foldp", "foldn", "vss"], 1.0, "top", ground),
            ("e2", row_e2, ["foldn", "foldp", "vss"], 1.0, "top", ground)]:
        straps[name] = row.straps(nets, pitch=pitch, align=align, ends=ends)
    for sign, row in tail_rows:
        ends = {"vdd": (-half, None) if sign < 0 else (None, half)}
        straps.setdefault("tails", []).append((sign, row.straps(["vdd", "tails"], ends=ends)))

    # Join straps to the rings
    for name in ("a1", "a2", "b"):
        for sign in (-1, 1):
            _, y0, _, y1 = straps[name]["vdd"]
            d.via(1, sign * half, y0, sign * (half - TAP_WIDTH), y1)
    for sign, found in straps["tails"]:
        _, y0, _, y1 = found["vdd"]
        d.via(1, sign * half, y0, sign * (half - TAP_WIDTH), y1)
    for name in ("d", "e1", "e2"):
        for sign in (-1, 1):
            _, y0, _, y1 = straps[name]["vss"]
            d.via(1, sign * nhalf, y0, sign * (nhalf - TAP_WIDTH), y1)
    for name in ("i1", "i2"):
        for sign in (-1, 1):
            _, y0, _, y1 = straps[name]["tail"]
            d.via(1, sign * ring_x, y0, sign * (ring_x - TAP_WIDTH), y1)

    # Run trunks of the mirrored nets
    def run(x, pieces):
        ys = [y for _, y0, _, y1 in pieces for y in (y0, y1)]
        trunk(d, x, min(ys), max(ys))
        for piece in pieces:
            drop(d, x, piece)

        # Fill notches between straps of one net that nearly touch at the trunk
        spans = sorted((y0, y1, x0, x1) for x0, y0, x1, y1 in pieces)
        for (_, top, a0, a1), (bottom, _, b0, b1) in zip(spans, spans[1:]):
            if 0 < bottom - top < 0.3:
                d.box(MET2, min(x - 0.25, max(a0, b0)), top, max(x + 0.25, min(a1, b1)), bottom)

    run(-x_top, [straps["a1"]["topp"], straps["a2"]["topp"], straps["b"]["topp"]])
    run(x_top, [straps["a1"]["topn"], straps["a2"]["topn"], straps["b"]["topn"]])
    run(-x_out, [straps["b"]["outp"], straps["d"]["outp"]])
    run(x_out, [straps["b"]["outn"], straps["d"]["outn"]])
    run(-x_fold, [straps[k]["foldp"] for k in ("i1", "i2", "d", "e1", "e2")])
    run(x_fold, [straps[k]["foldn"] for k in ("i1", "i2", "d", "e1", "e2")])
    for sign in (-1, 1):
        run(sign * x_tail, [straps["i1"]["tail"], straps["i2"]["tail"], straps["b"]["tail"]])
        run(sign * x_tails, [straps["b"]["tails"]] + [found["tails"] for s, found in straps["tails"] if s == sign])

    # Run gate trunks
    def gates(x, net, side, rows, width=0.5):
        ys = [row.bar_to(net, side, x) for row in rows]
        trunk(d, x, min(ys) - 0.25, max(ys) + 0.25, width)
        return (min(ys) + max(ys)) / 2

    y_inp = gates(-x_in, "inp", "top", [row_i1, row_i2])
    y_inn = gates(x_in, "inn", "bottom", [row_i1, row_i2])
    for sign in (-1, 1):
        y_vbp = gates(sign * x_vbp, "vbp", "top", [row_a1, row_a2] + [row for s, row in tail_rows if s == sign])
    y_vbn = gates(-x_sink, "vbn", "top", [row_e1, row_e2])
    y_vcmfb = gates(x_sink, "vcmfb", "bottom", [row_e1, row_e2])

    # Label ports
    d.label(MET1, "vdd", 0, -TAP_WIDTH / 2)
    d.label(MET1, "vss", 0, ptap_bottom + TAP_WIDTH / 2)
    d.label(MET3, "inp", -x_in, y_inp)
    d.label(MET3, "inn", x_in, y_inn)
    d.label(MET3, "outp", -x_out, (straps["b"]["outp"][1] + straps["b"]["outp"][3]) / 2)
    d.label(MET3, "outn", x_out, (straps["b"]["outn"][1] + straps["b"]["outn"][3]) / 2)
    d.label(MET3, "vbp", x_vbp, y_vbp)
    d.label(MET3, "vbn", -x_sink, y_vbn)
    d.label(MET3, "vcmfb", x_sink, y_vcmfb)
    x0, y0, x1, y1 = row_b.bars[("vbpc", "top")]
    d.label(MET1, "vbpc", (x0 + x1) / 2, (y0 + y1) / 2)
    x0, y0, x1, y1 = row_d.bars[("vbnc", "top")]
    d.label(MET1, "vbnc", (x0 + x1) / 2, (y0 + y1) / 2)
    return d.cell


def draw_cmfb():
    d = Drawing("cmfb")

    # Draw capacitors, C1P and C1N on one diagonal, C2P and C2N on the other
    pitch = 11.0 + 2 * MIM_ENCLOSURE + 1.6
    c = pitch / 2
    for x, y in ((-c, c), (c, c), (-c, -c), (c, -c)):
        mim(d, x, y)
    edge = c + 5.5 + MIM_ENCLOSURE       # outer edge of the bottom plates
    top_edge = c + 5.5                   # outer edge of the top plates
    inner = c - 5.5                      # inner edge of the top plates
    below = -edge - 1.7                  # centre of the landings under the array
    x_out, x_r, x_rb = 13.8, 12.9, 11.7  # margin columns of out, ra/rb bottom and rb top

    # Run bottom plates out on tabs and down the margins: C1P, C2P, C2N, C1N
    for sign, y, x in [(-1, 1.0, x_out), (-1, -1.9, x_r), (1, 1.0, x_r), (1, -1.9, x_out)]:
        d.box(MET3, sign * edge, y, sign * (x + 0.25), y + 0.9)
        d.via(2, sign * (x - 0.25), y, sign * (x + 0.25), y + 0.9)
        d.box(MET2, sign * (x - 0.25), below - 0.25, sign * (x + 0.25), y + 0.9)
        d.via(2, sign * (x - 0.25), below - 0.25, sign * (x + 0.25), below + 0.25)

    # Join top plates: vcmfb down the centre gap, rbp and rbn down to landings
    d.box(MET4, -inner - 0.4, 1.5, 0.3, 2.3)
    d.box(MET4, -0.3, -2.3, inner + 0.4, -1.5)
    d.box(MET4, -0.3, below - 0.25, 0.3, 2.3)
    d.stack(0, below, 3, 4, size=0.5)
    d.box(MET4, -x_rb - 0.25, below - 0.25, -x_rb + 0.25, -top_edge + 1)
    d.stack(-x_rb, below, 3, 4, size=0.5)
    d.box(MET4, top_edge - 1, 2.5, x_rb + 1.2, 3.3)
    d.box(MET4, x_rb + 0.7, below - 0.25, x_rb + 1.2, 3.3)
    d.box(MET4, x_rb - 0.25, below - 0.25, x_rb + 1.2, below + 0.25)
    d.stack(x_rb, below, 3, 4, size=0.5)

    # Switch columns, P side left, N side mirrored: x, NMOS and PMOS finger widths, strips, NMOS gate, PMOS gate
    columns = [
        (-9.4, 2.0, 2.0, ["vocm", "rap"], "p1d", "p1db"),
        (-6.3, 4.0, 6.0, ["outp", "rap", "outp"], "p2d", "p2db"),
        (-4.4, 2.0, 2.0, ["vbn", "rbp"], "p1", "p1b"),
        (-2.6, 2.0, 2.0, ["rbp", "vcmfb"], "p2", "p2b"),
        (-0.9, 2.0, 2.0, ["vbn", "vcmfb"], "init", "initb"),
        (0.9, 1.0, 1.0, ["vcmfb", "vcmfb"], "initb", "init"),
        (2.6, 2.0, 2.0, ["vcmfb", "rbn"], "p2", "p2b"),
        (4.4, 2.0, 2.0, ["rbn", "vbn"], "p1", "p1b"),
        (6.3, 4.0, 6.0, ["outn", "ran", "outn"], "p2d", "p2db"),
        (9.4, 2.0, 2.0, ["ran", "vocm"], "p1d", "p1db"),
    ]
    bus = 0.8

    # Gate buses of each side, from the row outwards
    # The near buses serve the middle columns and stay clear of S3, so they run beside its longer
    # fingers. The far buses cross the S3 and S1 columns, so they run beyond S3's gate bar.
    pnear, pfar = ["init", "initb", "p2b", "p1b"], ["p2db", "p1db"]
    nnear, nfar = ["p1", "p2", "init", "initb"], ["p2d", "p1d"]
    pshort = max(pw for x, nw, pw, strips, ngate, pgate in columns if pgate in pnear)
    nshort = max(nw for x, nw, pw, strips, ngate, pgate in columns if ngate in nnear)
    plong = max(pw for x, nw, pw, strips, ngate, pgate in columns)
    nlong = max(nw for x, nw, pw, strips, ngate, pgate in columns)

    # Draw PMOS switches on one baseline, under the far buses
    y_tap = below - 0.6
    buses = {}
    for i, net in enumerate(reversed(pfar)):
        buses[("top", net)] = y_tap - TAP_WIDTH - 0.6 - bus * i
    y_p0 = min(buses[("top", net)] for net in pfar) - 0.2 - 0.5 - BAR[1] - plong
    for i, net in enumerate(pnear):
        buses[("top", net)] = y_p0 + pshort + BAR[1] + 0.5 + 0.2 + bus * i
    assert max(buses[("top", net)] for net in pnear) + bus < min(buses[("top", net)] for net in pfar)
    nmos, pmos = {}, {}
    for x, nw, pw, strips, ngate, pgate in columns:
        row = Row("p", pw, 0.35, [(strips, [pgate] * (len(strips) - 1))], top=[pgate], lvt=True)
        pmos[x] = row.draw(d, x - row.width / 2, y_p0)
    y_p1 = max(row.y1 for row in pmos.values())

    # Draw NMOS switches from one top line, over the near and far buses
    tracks = [y_p0 - ENDCAP - 0.5 - bus * i for i in range(6)]
    y_n1 = tracks[-1] - 0.2 - 0.5
    for x, nw, pw, strips, ngate, pgate in columns:
        row = Row("n", nw, 0.15, [(strips, [ngate] * (len(strips) - 1))], top=[], lvt=True)
        nmos[x] = row.draw(d, x - row.width / 2, y_n1 - nw)

        # Join the gate pads of a two-finger NMOS, which sit closer than the poly spacing
        pads = row.pads[(ngate, "bottom")]
        if len(pads) > 1:
            d.box(POLY, pads[0] + row.l / 2 - 0.165, row.y0 - PAD, pads[-1] + row.l / 2 + 0.165, row.y0 - 0.2)
    y_n0 = min(row.y0 for row in nmos.values())
    for i, net in enumerate(nnear):
        buses[("bottom", net)] = y_n1 - nshort - BAR[1] - 0.5 - 0.2 - bus * i
    far = min(y_n1 - nlong - BAR[1] - 0.5 - 0.2, min(buses[("bottom", net)] for net in nnear) - bus)
    for i, net in enumerate(nfar):
        buses[("bottom", net)] = far - bus * i
    y_ptap = min(buses.values()) - 0.2 - 0.6

    # Cover both rows with the low-threshold implant
    left, right = min(pmos[x].x0 for x in pmos), max(pmos[x].x1 for x in pmos)
    d.box(LVTN, left - 0.3, y_p0 - 0.3, right + 0.3, y_p1 + 0.3)
    left, right = min(nmos[x].x0 for x in nmos), max(nmos[x].x1 for x in nmos)
    d.box(LVTN, left - 0.3, y_n0 - 0.3, right + 0.3, y_n1 + 0.3)

    # Draw wells and taps, vdd in the middle and vocm under the outer PMOS
    well_x = 7.3
    d.box(NWELL, -well_x, y_p0 - 0.5, well_x, y_tap + 0.3)
    d.tap("n", -well_x + 0.3, y_tap - TAP_WIDTH, well_x - 0.3, y_tap)
    vocm_taps = []
    for sign in (-1, 1):
        inner, outer = 8.6, 10.6
        d.box(NWELL, sign * inner, y_p0 - 0.5, sign * outer, y_tap + 0.3)
        d.tap("n", sign * (inner + 0.2), y_tap - TAP_WIDTH, sign * (outer - 0.2), y_tap)
        vocm_taps.append(sign * (outer - 0.35))
    d.tap("p", -13.0, y_ptap - TAP_WIDTH, 13.0, y_ptap)

    # Draw gate buses, a stub from each bar
    spans = {}
    for x, nw, pw, strips, ngate, pgate in columns:
        for row, net, side in ((pmos[x], pgate, "top"), (nmos[x], ngate, "bottom")):
            x0, y0, x1, y1 = row.bars[(net, side)]
            y = buses[(side, net)]
            centre = (x0 + x1) / 2
            d.box(MET1, centre - 0.13, min(y0, y - 0.2), centre + 0.13, max(y1, y + 0.2))
            d.cuts(VIA1, 0.15, 0.17, centre - 0.075, y - 0.075, centre + 0.075, y + 0.075)
            spans.setdefault((side, net), []).append(centre)

    # Join the two init and the two initb buses with metal3
    for net, x in (("init", 1.6), ("initb", -1.6)):
        spans[("top", net)].append(x)
        spans[("bottom", net)].append(x)
        yt, yb = buses[("top", net)], buses[("bottom", net)]
        d.box(MET3, x - 0.25, yb - 0.25, x + 0.25, yt + 0.25)
        d.stack(x, yt, 2, 3)
        d.stack(x, yb, 2, 3)
    for (side, net), xs in spans.items():
        y = buses[(side, net)]
        d.box(MET2, min(xs) - 0.3, y - 0.2, max(xs) + 0.3, y + 0.2)

    # Draw source and drain tracks between the rows
    track_of = {"vocm": 0, "rap": 1, "ran": 1, "outp": 2, "outn": 2, "rbp": 3, "rbn": 3, "vbn": 4, "vcmfb": 5}
    reach = {"outp": [-x_out], "outn": [x_out], "rap": [-x_r], "ran": [x_r], "rbp": [-x_rb], "rbn": [x_rb],
             "vcmfb": [0.0], "vocm": list(vocm_taps)}
    for x, nw, pw, strips, ngate, pgate in columns:
        for k, net in enumerate(strips):
            xn, xp = nmos[x].strips[k][1], pmos[x].strips[k][1]
            x0, x1 = min(xn, xp) - 0.13, max(xn, xp) + 0.13
            d.box(MET1, x0, nmos[x].y1 - 0.3, x1, pmos[x].y0 + 0.3)
            y = tracks[track_of[net]]
            centre = (x0 + x1) / 2
            d.cuts(VIA1, 0.15, 0.17, centre - 0.075, y - 0.075, centre + 0.075, y + 0.075)
            reach.setdefault(net, []).append(centre)
    for net, xs in reach.items():
        y = tracks[track_of[net]]
        d.box(MET2, min(xs) - 0.3, y - 0.2, max(xs) + 0.3, y + 0.2)

    # Drop metal3 from the landings to the tracks
    for net, x in (("outp", -x_out), ("rap", -x_r), ("rbp", -x_rb), ("vcmfb", 0.0), ("rbn", x_rb), ("ran", x_r), ("outn", x_out)):
        y = tracks[track_of[net]]
        d.box(MET3, x - 0.25, y - 0.25, x + 0.25, below + 0.25)
        d.stack(x, y, 2, 3)

    # Join vocm well taps to their track
    for x in vocm_taps:
        y = tracks[track_of["vocm"]]
        d.box(MET1, x - 0.15, y - 0.2, x + 0.15, y_tap)
        d.cuts(VIA1, 0.15, 0.17, x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    # Label ports
    d.label(MET1, "vdd", 0, y_tap - TAP_WIDTH / 2)
    d.label(MET1, "vss", 0, y_ptap - TAP_WIDTH / 2)
    for net, y in (("vocm", tracks[0]), ("vbn", tracks[4]), ("vcmfb", tracks[5])):
        d.label(MET2, net, 0, y)
    d.label(MET2, "outp", -x_out, tracks[2])
    d.label(MET2, "outn", x_out, tracks[2])
    for side, nets in (("bottom", nnear + nfar), ("top", ["p1b", "p2b"] + pfar)):
        for net in nets:
            d.label(MET2, net, min(spans[(side, net)]), buses[(side, net)])
    return d.cell


def main():
    write_cells(draw_ota(), draw_cmfb())


if __name__ == "__main__":
    main()
