#!/usr/bin/env python3
# OTA and CMFB layout

import pathlib
import sys

import gdstk

GRID = 0.005

# Kit layers (GDS layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
TEXT = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# Vias: cut, size, spacing, metal below, metal above, and the larger enclosure of each metal
VIAS = {
    1: (VIA1, 0.15, 0.17, MET1, MET2, 0.085, 0.085),
    2: (VIA2, 0.20, 0.20, MET2, MET3, 0.085, 0.065),
    3: (VIA3, 0.20, 0.20, MET3, MET4, 0.09, 0.065),
}

# Transistor rows
STRIP = 0.29        # source or drain strip: 0.06 to the gate, 0.17 contact, 0.06 to the gate
ISLAND_GAP = 0.30   # diffusion spacing between islands of one row
PAD = 0.55          # poly beyond the diffusion at a contacted gate end
ENDCAP = 0.13
BAR = (0.22, 0.62)  # metal1 gate bar, measured from the diffusion edge
CONTACT = (0.30, 0.47)
IMPLANT = 0.125
TAP_WIDTH = 0.41

# MIM capacitors
MIM_ENCLOSURE = 0.14
MIM_VIA_ENCLOSURE = 0.2


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.placed = {}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 > x0 and y1 > y0:
            self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
        return x0, y0, x1, y1

    def label(self, metal, text, x, y):
        layer, texttype = TEXT[metal]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=texttype))

    def cuts(self, layer, size, space, x0, y0, x1, y1):
        """Fill a box with a centred array of square cuts, at least one, leaving out any too near a cut already drawn."""
        pitch = size + space
        columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        left = snap((x0 + x1 - (columns - 1) * pitch - size) / 2)
        bottom = snap((y0 + y1 - (rows - 1) * pitch - size) / 2)
        placed = self.placed.setdefault(layer, {})
        for i in range(columns):
            for j in range(rows):
                x, y = snap(left + i * pitch), snap(bottom + j * pitch)
                key = (int(x // 2), int(y // 2))
                near = [(u, v) for a in (-1, 0, 1) for b in (-1, 0, 1) for u, v in placed.get((key[0] + a, key[1] + b), [])]
                if any(abs(u - x) < pitch - 1e-6 and abs(v - y) < pitch - 1e-6 for u, v in near):
                    continue
                placed.setdefault(key, []).append((x, y))
                self.box(layer, x, y, x + size, y + size)

    def via(self, level, x0, y0, x1, y1):
        """Join two metals over a box, with cuts inset by the larger enclosure."""
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        cut, size, space, below, above, inset_below, inset_above = VIAS[level]
        inset = max(inset_below, inset_above)
        self.box(below, x0, y0, x1, y1)
        self.box(above, x0, y0, x1, y1)
        self.cuts(cut, size, space, x0 + inset, y0 + inset, x1 - inset, y1 - inset)

    def stack(self, x, y, low, high, size=0.4):
        """Stack vias from metal low to metal high on one square centred at (x, y)."""
        for level in range(low, high):
            self.via(level, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def tap(self, kind, x0, y0, x1, y1):
        """Draw a tap strip with its implant, contacts, li and metal1."""
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.box(TAP, x0, y0, x1, y1)
        self.box(NSDM if kind == "n" else PSDM, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
        self.cuts(LICON, 0.17, 0.17, x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
        self.box(LI, x0 + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)
        self.cuts(MCON, 0.17, 0.19, x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
        self.box(MET1, x0, y0, x1, y1)

    def ring(self, kind, x0, y0, x1, y1, width=TAP_WIDTH):
        """Draw a tap ring whose outer edge is the box."""
        self.tap(kind, x0, y1 - width, x1, y1)
        self.tap(kind, x0, y0, x1, y0 + width)
        self.tap(kind, x0, y0, x0 + width, y1)
        self.tap(kind, x1 - width, y0, x1, y1)


class Row:
    """One row of fingers on shared diffusion, split into islands.

    islands is a list of (strips, gates): strips names the net of each source or drain strip,
    gates the net of each gate between them, with None for a dummy whose gate is tied to the
    outer strip beside it. Gates whose nets are in top are contacted above the row, the
    others below it, and dummies above it.
    """

    def __init__(self, kind, w, l, islands, top, lvt=False, bars=True, drains=(), gap=ISLAND_GAP):
        self.kind, self.w, self.l, self.islands, self.top, self.lvt, self.joined = kind, w, l, islands, set(top), lvt, bars
        self.drains, self.gap = set(drains), gap
        self.width = sum(len(s) * STRIP + len(g) * l for s, g in islands) + gap * (len(islands) - 1)
        every = [gate for _, gates in islands for gate in gates]
        self.above = BAR[1] if any(gate is None or gate in self.top for gate in every) else ENDCAP
        self.below = BAR[1] if any(gate is not None and gate not in self.top for gate in every) else ENDCAP

    def draw(self, d, x0, y0):
        self.d, self.x0, self.y0 = d, x0, y0
        self.x1, self.y1 = x0 + self.width, y0 + self.w
        w, l = self.w, self.l
        self.strips = []
        self.pads = {}
        self.sides = set()
        ties = []
        x = x0
        for strips, gates in self.islands:
            d.box(DIFF, x, y0, x + len(strips) * STRIP + len(gates) * l, y0 + w)
            for i, net in enumerate(strips):
                self.strips.append((net, x + STRIP / 2))
                x += STRIP
                if i == len(gates):
                    break
                gate = gates[i]
                if gate is None:
                    outer = x - STRIP / 2 if i == 0 else x + l + STRIP / 2
                    ties.append((x, outer))
                    self._gate(x, "top")
                elif gate in self.top:
                    self.pads.setdefault((gate, "top"), []).append(x)
                    self._gate(x, "top")
                else:
                    self.pads.setdefault((gate, "bottom"), []).append(x)
                    self._gate(x, "bottom")
                x += l
            x += self.gap
        for net, centre in self.strips:
            self._strip(centre, full=net not in self.drains)
        for gate_x, outer in ties:
            self._tie(gate_x, outer)
        self.bars = {}
        for (net, side), xs in self.pads.items():
            if self.joined:
                self._bar(net, side, xs)
            else:
                for x in xs:
                    self._bar(net, side, [x])
        if "top" in self.sides:
            d.box(NPC, x0 - 0.1, self.y1 + 0.2, self.x1 + 0.1, self.y1 + 0.57)
        if "bottom" in self.sides:
            d.box(NPC, x0 - 0.1, y0 - 0.57, self.x1 + 0.1, y0 - 0.2)
        implant = PSDM if self.kind == "p" else NSDM
        d.box(implant, x0 - IMPLANT, y0 - IMPLANT, self.x1 + IMPLANT, self.y1 + IMPLANT)
        if self.lvt:
            d.box(LVTN, x0 - 0.3, y0 - 0.3, self.x1 + 0.3, self.y1 + 0.3)
        return self

    def _gate(self, x, side):
        """Draw one gate with its end pad and contact on the given side."""
        d, w, l, y0 = self.d, self.w, self.l, self.y0
        d.box(POLY, x, y0 - ENDCAP, x + l, y0 + w + ENDCAP)
        self.sides.add(side)
        centre = x + l / 2
        half = max(l / 2, 0.165)
        if side == "top":
            d.box(POLY, x, y0 + w, x + l, y0 + w + PAD)
            d.box(POLY, centre - half, y0 + w + 0.2, centre + half, y0 + w + PAD)
            d.box(LICON, centre - 0.085, y0 + w + CONTACT[0], centre + 0.085, y0 + w + CONTACT[1])
        else:
            d.box(POLY, x, y0 - PAD, x + l, y0)
            d.box(POLY, centre - half, y0 - PAD, centre + half, y0 - 0.2)
            d.box(LICON, centre - 0.085, y0 - CONTACT[1], centre + 0.085, y0 - CONTACT[0])

    def _strip(self, centre, full):
        """Contact a strip to an li column, and a source strip on up to a metal1 column.

        Drain strips get metal1 only under their straps, which keeps the drain nets'
        sidewall capacitance to the source columns small.
        """
        d, y0, w = self.d, self.y0, self.w
        d.cuts(LICON, 0.17, 0.17, centre - 0.085, y0 + 0.06, centre + 0.085, y0 + w - 0.06)
        d.box(LI, centre - 0.085, y0 - 0.02, centre + 0.085, y0 + w + 0.02)
        if full:
            d.cuts(MCON, 0.17, 0.19, centre - 0.085, y0 + 0.06, centre + 0.085, y0 + w - 0.06)
            d.box(MET1, centre - 0.13, y0, centre + 0.13, y0 + w)

    def _tie(self, gate_x, outer):
        """Tie a dummy gate to its outer strip in li above the row."""
        d, y = self.d, self.y0 + self.w
        centre = gate_x + self.l / 2
        d.box(LI, outer - 0.085, y, outer + 0.085, y + PAD)
        d.box(LI, min(outer - 0.085, centre - 0.165), y + 0.22, max(outer + 0.085, centre + 0.165), y + PAD)

    def _bar(self, net, side, xs):
        """Join the contacted gates of one net with li and a metal1 bar."""
        d, l = self.d, self.l
        y = self.y0 + self.w if side == "top" else self.y0
        sign = 1 if side == "top" else -1
        left, right = xs[0] + l / 2 - 0.165, xs[-1] + l / 2 + 0.165
        lo, hi = sorted((y + sign * 0.22, y + sign * PAD))
        d.box(LI, left, lo, right, hi)
        for x in xs:
            centre = x + l / 2
            c0, c1 = sorted((y + sign * CONTACT[0], y + sign * CONTACT[1]))
            d.box(MCON, centre - 0.085, c0, centre + 0.085, c1)
        lo, hi = sorted((y + sign * BAR[0], y + sign * BAR[1]))
        self.bars[(net, side)] = d.box(MET1, left - 0.05, lo, right + 0.05, hi)
        if not self.joined:
            self.bars[(net, side, xs[0])] = self.bars.pop((net, side))

    def bar_to(self, net, side, x, low=1, high=3):
        """Run a gate bar on to x and stack vias there up to a trunk."""
        x0, y0, x1, y1 = self.bars[(net, side)]
        self.d.box(MET1, min(x0, x - 0.2), y0, max(x1, x + 0.2), y1)
        y = (y0 + y1) / 2
        self.d.stack(x, y, low, high)
        return y

    def strap(self, net, y0, y1, left=None, right=None):
        """Draw a metal2 strap over the strips of one net at row heights y0 to y1, with vias to them."""
        d = self.d
        centres = [centre for name, centre in self.strips if name == net]
        left = min(centres[0] - 0.2, centres[0] if left is None else left)
        right = max(centres[-1] + 0.2, centres[-1] if right is None else right)
        y0, y1 = self.y0 + y0, self.y0 + y1
        d.box(MET2, left, y0, right, y1)
        for centre in centres:
            if net in self.drains:
                d.box(MET1, centre - 0.13, y0 - 0.1, centre + 0.13, y1 + 0.1)
                d.cuts(MCON, 0.17, 0.19, centre - 0.085, y0 - 0.04, centre + 0.085, y1 + 0.04)
            d.cuts(VIA1, 0.15, 0.17, centre - 0.075, y0 + 0.085, centre + 0.075, y1 - 0.085)
        return left, y0, right, y1

    def straps(self, nets, height=0.5, pitch=None, align="top", ends=None):
        """Draw one strap per net, first net at the top: spread over the row, or packed at one side at pitch."""
        margin = 0.25
        if pitch is None:
            pitch = (self.w - 2 * margin - height) / max(1, len(nets) - 1)
        first = self.w - margin if align == "top" else margin + height + pitch * (len(nets) - 1)
        found = {}
        for i, net in enumerate(nets):
            top = first - i * pitch
            found[net] = self.strap(net, top - height, top, *(ends or {}).get(net, (None, None)))
        return found


def trunk(d, x, y0, y1, width=0.5):
    """Draw a vertical metal3 trunk."""
    return d.box(MET3, x - width / 2, y0, x + width / 2, y1)


def drop(d, x, strap, width=0.5):
    """Join a trunk at x to a metal2 strap with via2, running the strap on to x if it stops short."""
    x0, y0, x1, y1 = strap
    d.box(MET2, min(x0, x - width / 2), y0, max(x1, x + width / 2), y1)
    d.via(2, x - width / 2, y0, x + width / 2, y1)


def island(source, units, left_dummy=False, right_dummy=False, left_single=None, right_single=None):
    """Strips and gates of one island: source, drain, source, ... with each drain shared by two fingers.

    units lists (drain, left gate, right gate). A single is (drain, gate): one more finger whose
    drain strip ends the island on that side.
    """
    strips, gates = [], []
    if left_dummy:
        strips.append(source)
        gates.append(None)
    if left_single:
        strips.append(left_single[0])
        gates.append(left_single[1])
    strips.append(source)
    for drain, left, right in units:
        gates += [left, right]
        strips += [drain, source]
    if right_single:
        gates.append(right_single[1])
        strips.append(right_single[0])
    if right_dummy:
        gates.append(None)
        strips.append(source)
    return strips, gates


def units(pattern, a, b):
    """Units (drain, gate, gate) for a string such as 'ABBA', one letter for each drain strip."""
    return [a if letter == "A" else b for letter in pattern]


def draw_ota():
    d = Drawing("ota")
    half = 19.6          # outer edge of the vdd ring
    nhalf = 16.2         # outer edge of the vss ring
    space = 0.5          # between rows, bars and taps

    # Trunk columns, P side left, N side mirrored
    x_fold, x_in, x_tail, x_out, x_top, x_vbp, x_sink = 1.6, 3.2, 5.0, 6.0, 8.5, 16.6, 14.9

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

    # Draw PMOS cascodes XMP5 (A) and XMP6 (B)
    # Their sources differ, so each island holds two fingers round one drain.
    cascode_p = {"A": island("topp", [("outp", "vbpc", "vbpc")]), "B": island("topn", [("outn", "vbpc", "vbpc")])}
    dummy_p = (["vdd", "vdd"], [None])
    row_b = Row("p", 14.25, 0.5, [dummy_p] + [cascode_p[c] for c in "ABBABAAB"] + [dummy_p], top=["vbpc"],
                drains=["outp", "outn"])
    y = below(row_b, y)
    y_bc = y - space
    d.tap("n", -half, y_bc - TAP_WIDTH, half, y_bc)
    y_bc -= TAP_WIDTH

    # Draw input pair XMP1 (A) and XMP2 (B), ABBA over BAAB
    pair_a, pair_b = ("foldp", "inp", "inp"), ("foldn", "inn", "inn")
    hole_top = y_bc - 0.18
    well_top = hole_top - 1.27
    ring_top = well_top - 0.18
    row_i1 = Row("p", 12.0, 0.5, [island("tail", units("ABBA", pair_a, pair_b), True, True)], top=["inp"], lvt=True,
                 drains=["foldp", "foldn"])
    row_i2 = Row("p", 12.0, 0.5, [island("tail", units("BAAB", pair_a, pair_b), True, True)], top=["inp"], lvt=True,
                 drains=["foldp", "foldn"])
    y = below(row_i1, ring_top - TAP_WIDTH)
    y = below(row_i2, y)
    ring_bottom = y - space - TAP_WIDTH
    ring_x = row_i1.width / 2 + 0.8 + TAP_WIDTH
    d.ring("n", -ring_x, ring_bottom, ring_x, ring_top)
    well_x = ring_x + 0.18
    well_bottom = ring_bottom - 0.18
    d.box(NWELL, -well_x, well_bottom, well_x, well_top)
    d.box(LVTN, row_i1.x0 - 0.3, row_i2.y0 - 0.3, row_i1.x1 + 0.3, row_i1.y1 + 0.3)
    hole_x = well_x + 1.27

    # Draw tail halves beside the pair
    tail_rows = []
    for sign in (-1, 1):
        y = y_bc
        for k in range(4):
            row = Row("p", 5.12, 1.0, [island("vdd", [("tail", "vbp", "vbp")] * 3)], top=["vbp"], drains=["tail"])
            x0 = hole_x + 0.4 if sign > 0 else -hole_x - 0.4 - row.width
            row.draw(d, x0, y - space - row.above - row.w)
            y = row.y0 - ENDCAP
            tail_rows.append((sign, row))
    arm_tap = well_bottom + 0.18
    assert min(row.y0 for _, row in tail_rows) - ENDCAP - space > arm_tap + TAP_WIDTH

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
            ("b", row_b, ["topp", "topn", "outn", "vdd", "outp"], 1.0, "bottom", supply),
            ("i1", row_i1, ["tail", "foldn", "foldp"], 1.0, "bottom", {"tail": (-ring_x, ring_x)}),
            ("i2", row_i2, ["tail", "foldp", "foldn"], 1.0, "bottom", {"tail": (-ring_x, ring_x)}),
            ("d", row_d, ["foldn", "outp", "vss", "outn", "foldp"], 1.0, "top",
             {"outp": (-x_out - 0.25, None), "outn": (None, x_out + 0.25), **ground}),
            ("e1", row_e1, ["foldp", "foldn", "vss"], 1.0, "top", ground),
            ("e2", row_e2, ["foldn", "foldp", "vss"], 1.0, "top", ground)]:
        straps[name] = row.straps(nets, pitch=pitch, align=align, ends=ends)
    for sign, row in tail_rows:
        inner = sign * (x_tail - 0.25)
        ends = {"vdd": (-half, None) if sign < 0 else (None, half), "tail": (None, inner) if sign < 0 else (inner, None)}
        straps.setdefault("tail", []).append((sign, row.straps(["vdd", "tail"], ends=ends)))

    # Join straps to the rings
    for name in ("a1", "a2", "b"):
        for sign in (-1, 1):
            _, y0, _, y1 = straps[name]["vdd"]
            d.via(1, sign * half, y0, sign * (half - TAP_WIDTH), y1)
    for sign, found in straps["tail"]:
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
        pieces = [straps["i1"]["tail"], straps["i2"]["tail"]] + [found["tail"] for s, found in straps["tail"] if s == sign]
        run(sign * x_tail, pieces)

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


def mim(d, x, y, size=11.0):
    """Draw one MIM capacitor centred at (x, y): metal3 bottom plate, capm, via3 and a metal4 top plate."""
    half = size / 2
    d.box(CAPM, x - half, y - half, x + half, y + half)
    d.box(MET3, x - half - MIM_ENCLOSURE, y - half - MIM_ENCLOSURE, x + half + MIM_ENCLOSURE, y + half + MIM_ENCLOSURE)
    inset = half - MIM_VIA_ENCLOSURE
    d.cuts(VIA3, 0.2, 0.2, x - inset, y - inset, x + inset, y + inset)
    d.box(MET4, x - half, y - half, x + half, y + half)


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

    # Switch columns, P side left, N side mirrored: x, width, strips, NMOS gate, PMOS gate
    columns = [
        (-9.4, 2.0, ["vocm", "rap"], "p1", "p1b"),
        (-6.2, 2.0, ["rap", "outp"], "p2", "p2b"),
        (-4.4, 2.0, ["vbn", "rbp"], "p1", "p1b"),
        (-2.6, 2.0, ["rbp", "vcmfb"], "p2", "p2b"),
        (-0.9, 2.0, ["vbn", "vcmfb"], "init", "initb"),
        (0.9, 1.0, ["vcmfb", "vcmfb"], "initb", "init"),
        (2.6, 2.0, ["vcmfb", "rbn"], "p2", "p2b"),
        (4.4, 2.0, ["rbn", "vbn"], "p1", "p1b"),
        (6.2, 2.0, ["outn", "ran"], "p2", "p2b"),
        (9.4, 2.0, ["ran", "vocm"], "p1", "p1b"),
    ]
    bus = 0.8

    # Draw PMOS and NMOS switches, top down
    y_tap = below - 0.6
    pbus = [y_tap - TAP_WIDTH - 0.6 - bus * i for i in range(4)]
    y_p1 = pbus[-1] - 0.2 - 0.3 - BAR[1]
    nmos, pmos = {}, {}
    for x, w, strips, ngate, pgate in columns:
        row = Row("p", w, 0.35, [(strips, [pgate])], top=[pgate], lvt=True, bars=False)
        pmos[x] = row.draw(d, x - row.width / 2, y_p1 - w)
    y_p0 = min(row.y0 for row in pmos.values())
    tracks = [y_p0 - ENDCAP - 0.5 - bus * i for i in range(6)]
    y_n1 = tracks[-1] - 0.2 - 0.5
    for x, w, strips, ngate, pgate in columns:
        row = Row("n", w, 0.15, [(strips, [ngate])], top=[], lvt=True, bars=False)
        nmos[x] = row.draw(d, x - row.width / 2, y_n1 - w)
    y_n0 = min(row.y0 for row in nmos.values())
    nbus = [y_n0 - BAR[1] - 0.5 - bus * i for i in range(4)]
    y_ptap = nbus[-1] - 0.2 - 0.6

    # Cover both rows with the low-threshold implant
    left, right = min(pmos[x].x0 for x in pmos), max(pmos[x].x1 for x in pmos)
    d.box(LVTN, left - 0.3, y_p0 - 0.3, right + 0.3, y_p1 + 0.3)
    left, right = min(nmos[x].x0 for x in nmos), max(nmos[x].x1 for x in nmos)
    d.box(LVTN, left - 0.3, y_n0 - 0.3, right + 0.3, y_n1 + 0.3)

    # Draw wells and taps, vdd in the middle and vocm under the outer PMOS
    well_x = 7.1
    d.box(NWELL, -well_x, y_p0 - 0.5, well_x, y_tap + 0.3)
    d.tap("n", -well_x + 0.3, y_tap - TAP_WIDTH, well_x - 0.3, y_tap)
    vocm_taps = []
    for sign in (-1, 1):
        inner, outer = 8.6, 10.6
        d.box(NWELL, sign * inner, y_p0 - 0.5, sign * outer, y_tap + 0.3)
        d.tap("n", sign * (inner + 0.2), y_tap - TAP_WIDTH, sign * (outer - 0.2), y_tap)
        vocm_taps.append(sign * (outer - 0.35))
    d.tap("p", -13.0, y_ptap - TAP_WIDTH, 13.0, y_ptap)

    # Draw gate buses, a stub from each pad
    pnets = ["p1b", "p2b", "initb", "init"]
    nnets = ["p1", "p2", "init", "initb"]
    spans = {}
    for x, w, strips, ngate, pgate in columns:
        for row, net, buses, names, side in ((pmos[x], pgate, pbus, pnets, "top"), (nmos[x], ngate, nbus, nnets, "bottom")):
            x0, y0, x1, y1 = row.bars[(net, side, row.pads[(net, side)][0])]
            y = buses[names.index(net)]
            centre = (x0 + x1) / 2
            d.box(MET1, centre - 0.13, min(y0, y - 0.2), centre + 0.13, max(y1, y + 0.2))
            d.cuts(VIA1, 0.15, 0.17, centre - 0.075, y - 0.075, centre + 0.075, y + 0.075)
            spans.setdefault((side, net), []).append(centre)

    # Join the two init and the two initb buses with metal3
    for net, x in (("init", 1.6), ("initb", -1.6)):
        spans[("top", net)].append(x)
        spans[("bottom", net)].append(x)
        yt, yb = pbus[pnets.index(net)], nbus[nnets.index(net)]
        d.box(MET3, x - 0.25, yb - 0.25, x + 0.25, yt + 0.25)
        d.stack(x, yt, 2, 3)
        d.stack(x, yb, 2, 3)
    for (side, net), xs in spans.items():
        y = pbus[pnets.index(net)] if side == "top" else nbus[nnets.index(net)]
        d.box(MET2, min(xs) - 0.3, y - 0.2, max(xs) + 0.3, y + 0.2)

    # Draw source and drain tracks between the rows
    track_of = {"vocm": 0, "rap": 1, "ran": 1, "outp": 2, "outn": 2, "rbp": 3, "rbn": 3, "vbn": 4, "vcmfb": 5}
    reach = {"outp": [-x_out], "outn": [x_out], "rap": [-x_r], "ran": [x_r], "rbp": [-x_rb], "rbn": [x_rb],
             "vcmfb": [0.0], "vocm": list(vocm_taps)}
    for x, w, strips, ngate, pgate in columns:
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
    for net, y in zip(nnets, nbus):
        d.label(MET2, net, min(spans[("bottom", net)]), y)
    for net, y in zip(pnets[:2], pbus[:2]):
        d.label(MET2, net, min(spans[("top", net)]), y)
    return d.cell


def main():
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    folder.mkdir(parents=True, exist_ok=True)
    for draw in (draw_ota, draw_cmfb):
        cell = draw()
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell)
        path = folder / f"{cell.name}.gds"
        library.write_gds(path)
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
