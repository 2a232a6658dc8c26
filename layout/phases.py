#!/usr/bin/env python3
# Phase driver layout

from drawing import IMPLANT, MET1, MET2, MET3, NPC, NSDM, NWELL, POLY, PSDM, TAP_WIDTH, Drawing, Row, drop, trunk, write_cells

INVERTER = (1.68, 1, 0.84, 1)     # PMOS W and nf, NMOS W and nf
NOR = (3.36, 0.84)                # each PMOS of the series pair, each NMOS

# Gates in signal-flow order: output, inputs (the vdd side of the PMOS pair first), sizes of spice/phases.spice
GATES = [
    ("rstn", ["rst"], INVERTER),
    ("p1nor", ["rstn", "p2d"], NOR),
    ("p1b", ["p1nor"], INVERTER),
    ("p1", ["p1b"], INVERTER),
    ("p1db", ["p1"], INVERTER),
    ("p1d", ["p1db"], INVERTER),
    ("p2nor", ["rst", "p1d"], NOR),
    ("p2b", ["p2nor"], INVERTER),
    ("p2", ["p2b"], INVERTER),
    ("p2db", ["p2"], (2, 1, 1, 1)),
    ("p2d", ["p2db"], (2, 1, 1, 1)),
    ("rsti", ["rstn"], INVERTER),
    ("rstib", ["rsti"], INVERTER),
    ("rsonor", ["rst", "rsti"], NOR),
    ("rsto1", ["rsonor"], INVERTER),
    ("rstob", ["rsto1"], (6, 2, 3, 2)),
    ("rsto", ["rstob"], (6, 2, 3, 2)),
    ("integb", ["integ"], INVERTER),
    ("wlnor", ["integb", "rsti"], NOR),
    ("wlb", ["wlnor"], INVERTER),
    ("integw", ["wlb"], (4, 1, 2, 1)),
    ("decide", ["integ", "rsti"], NOR),
    ("zero", ["decide"], INVERTER),
    ("zerob", ["zero"], INVERTER),
    ("loadnor", ["decide", "sense"], NOR),
    ("loadd", ["loadnor"], INVERTER),
    ("load", ["loadd"], INVERTER),
    ("loadb", ["load"], INVERTER),
    ("sensenor", ["zero", "load"], NOR),
    ("senseb", ["sensenor"], (3.36, 1, 1.68, 1)),
    ("sense", ["senseb"], (3.36, 1, 1.68, 1)),
    ("strobeb", ["strobe"], (6, 2, 3, 1)),
    ("clkc", ["strobeb"], (16, 4, 8, 2)),
    ("initsb", ["init"], INVERTER),
    ("inits", ["initsb"], INVERTER),
]
INPUTS = ["rst", "integ", "strobe", "init"]
OUTPUTS = ["rsti", "rstib", "rsto", "rstob", "p1", "p1b", "p1d", "p1db", "p2", "p2b", "p2d", "p2db", "clkc",
           "inits", "initsb", "integw", "zero", "zerob", "load", "loadb", "sense", "senseb"]

L = 0.15
GAP = 0.4         # between gate columns
SLOT = 0.6        # room for an input trunk between two columns
SPACE = 0.5       # between the tallest rows and the taps
TRACKS = 5        # metal2 tracks between the rows
PITCH = 0.7       # of the tracks
MARGIN = 0.45     # from a row edge to the centre of the nearest track


def rows(out, inputs, size):
    """PMOS and NMOS rows of one gate, every gate contacted between the two rows."""
    if len(inputs) == 1:
        wp, nfp, wn, nfn = size
        p_strips = [("vdd", out)[i % 2] for i in range(nfp + 1)]
        n_strips = [("vss", out)[i % 2] for i in range(nfn + 1)]
        pmos = Row("p", wp / nfp, L, [(p_strips, inputs * nfp)], top=[], drains=[out])
        nmos = Row("n", wn / nfn, L, [(n_strips, inputs * nfn)], top=inputs, drains=[out])
        return pmos, nmos

    # Split both halves into two islands, so that the two gates' pads are far enough apart on one side
    wp, wn = size
    a, b = inputs
    middle = out + "_series"
    pmos = Row("p", wp, L, [(["vdd", middle], [a]), ([middle, out], [b])], top=[], drains=[out])
    nmos = Row("n", wn, L, [(["vss", out], [a]), (["vss", out], [b])], top=inputs, drains=[out])
    return pmos, nmos


def draw_gate(d, x0, y_p, y_n, out, inputs, size):
    """Draw one gate as a column: PMOS bottom at y_p, NMOS top at y_n, output on a metal3 trunk between their straps."""
    pmos, nmos = rows(out, inputs, size)
    pmos.draw(d, x0, y_p)
    nmos.draw(d, x0, y_n - nmos.w)

    # Merge the pads of a multi-finger gate into one poly bar
    # At L = 0.15 two pads round a shared strip are 0.11 apart, under the poly spacing.
    for row, side in ((pmos, "bottom"), (nmos, "top")):
        for (net, _), xs in row.pads.items():
            if len(xs) > 1:
                edge = row.y0 if side == "bottom" else row.y1
                sign = -1 if side == "bottom" else 1
                d.box(POLY, xs[0] + L / 2 - 0.165, edge + sign * 0.2, xs[-1] + L / 2 + 0.165, edge + sign * 0.55)

    # Join each input's bars across the channel
    joins = {}
    for net in inputs:
        x = pmos.pads[(net, "bottom")][0] + L / 2
        d.box(MET1, x - 0.215, nmos.bars[(net, "top")][1], x + 0.215, pmos.bars[(net, "bottom")][3])
        joins[net] = x

    # Tie the series node of a NOR
    middle = [centre for name, centre in pmos.strips if name == out + "_series"]
    if middle:
        d.box(MET1, middle[0] - 0.13, pmos.y0 + 0.5, middle[-1] + 0.13, pmos.y0 + 1.0)

    # Strap the output and drop it to its trunk
    x_out = [centre for name, centre in pmos.strips if name == out][0]
    p_strap = pmos.strap(out, 0.25, 0.75)
    n_strap = nmos.strap(out, nmos.w - 0.75, nmos.w - 0.25)
    drop(d, x_out, p_strap)
    drop(d, x_out, n_strap)
    return {"pmos": pmos, "nmos": nmos, "joins": joins, "x_out": x_out, "top": p_strap[3], "bottom": n_strap[1]}


def columns(d, row, net, y):
    """Run the metal1 columns of a net's strips on from the row to a tap edge at y."""
    for name, centre in row.strips:
        if name == net:
            d.box(MET1, centre - 0.13, y, centre + 0.13, row.y0 if y < row.y0 else row.y1)


def assign(spans):
    """Give each net's span a track, lowest first, keeping 0.3 um between spans on one track."""
    ends, found = [], {}
    for net, (x0, x1) in sorted(spans.items(), key=lambda item: item[1]):
        k = next((k for k, end in enumerate(ends) if end + 0.3 <= x0), len(ends))
        if k == len(ends):
            ends.append(x1)
        ends[k] = x1
        found[net] = k
    return found


def draw_phases():
    d = Drawing("phases")
    y_n = 0.0
    y_p = 2 * MARGIN + (TRACKS - 1) * PITCH
    tracks = [MARGIN + k * PITCH for k in range(TRACKS)]

    # Draw the gates left to right, with a slot for each input's trunk before its first gate
    gates, slots = {}, {}
    x = GAP
    for out, inputs, size in GATES:
        for net in inputs:
            if net in INPUTS and net not in slots:
                slots[net] = x + SLOT / 2
                x += SLOT + GAP
        gate = draw_gate(d, x, y_p, y_n, out, inputs, size)
        gates[out] = gate
        x = max(gate["pmos"].x1, gate["nmos"].x1) + GAP
    width = x

    # Draw taps and the well
    p_top = max(gate["pmos"].y1 for gate in gates.values())
    n_bottom = min(gate["nmos"].y0 for gate in gates.values())
    ntap = p_top + SPACE
    ptap = n_bottom - SPACE
    d.tap("n", 0, ntap, width, ntap + TAP_WIDTH)
    d.tap("p", 0, ptap - TAP_WIDTH, width, ptap)
    top, bottom = ntap + TAP_WIDTH + 0.18, ptap - TAP_WIDTH - IMPLANT
    d.box(NWELL, -0.18, y_p - 1.0, width + 0.18, top)

    # Merge implants and npc over each row, which the columns' own boxes leave too close together
    d.box(PSDM, 0, y_p - IMPLANT, width, p_top + IMPLANT)
    d.box(NSDM, 0, n_bottom - IMPLANT, width, y_n + IMPLANT)
    d.box(NPC, 0, y_p - 0.57, width, y_p - 0.2)
    d.box(NPC, 0, y_n + 0.2, width, y_n + 0.57)
    for gate in gates.values():
        columns(d, gate["pmos"], "vdd", ntap + 0.1)
        columns(d, gate["nmos"], "vss", ptap - 0.1)

    # Run output trunks to the bottom edge, and the inner nets' from strap to strap
    # PMOS rows stand on one line, so every output trunk has the same length from its strap to the edge.
    for out, gate in gates.items():
        trunk(d, gate["x_out"], bottom if out in OUTPUTS else gate["bottom"], gate["top"])
        if out in OUTPUTS:
            d.label(MET3, out, gate["x_out"], bottom + 0.25)

    # Run input trunks down from the top edge
    for net, x in slots.items():
        trunk(d, x, tracks[0] - 0.25, top)
        d.label(MET3, net, x, top - 0.25)

    # Route every gate input on a metal2 track from its driver's trunk
    sources = {net: gate["x_out"] for net, gate in gates.items()}
    sources.update(slots)
    sinks = {}
    for gate in gates.values():
        for net, x in gate["joins"].items():
            sinks.setdefault(net, []).append(x)
    spans = {net: (min([sources[net]] + xs) - 0.2, max([sources[net]] + xs) + 0.2) for net, xs in sinks.items()}
    found = assign(spans)
    assert max(found.values()) < TRACKS, f"{max(found.values()) + 1} tracks needed"
    for net, k in found.items():
        y = tracks[k]
        d.box(MET2, spans[net][0], y - 0.2, spans[net][1], y + 0.2)
        d.stack(sources[net], y, 2, 3)
        for x in sinks[net]:
            d.stack(x, y, 1, 2)
    print(f"routed {len(GATES)} gates on {max(found.values()) + 1} tracks")

    # Label supplies
    d.label(MET1, "vdd", width / 2, ntap + TAP_WIDTH / 2)
    d.label(MET1, "vss", width / 2, ptap - TAP_WIDTH / 2)
    return d.cell


def main():
    cell = draw_phases()
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"cell {cell.name} is {x1 - x0:.2f} by {y1 - y0:.2f} um")
    write_cells(cell)


if __name__ == "__main__":
    main()
