# Drawing steps for the analog cells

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


def mim(d, x, y, size=11.0):
    """Draw one MIM capacitor centred at (x, y): metal3 bottom plate, capm, via3 and a metal4 top plate."""
    half = size / 2
    d.box(CAPM, x - half, y - half, x + half, y + half)
    d.box(MET3, x - half - MIM_ENCLOSURE, y - half - MIM_ENCLOSURE, x + half + MIM_ENCLOSURE, y + half + MIM_ENCLOSURE)
    inset = half - MIM_VIA_ENCLOSURE
    d.cuts(VIA3, 0.2, 0.2, x - inset, y - inset, x + inset, y + inset)
    d.box(MET4, x - half, y - half, x + half, y + half)


def write_cells(*cells):
    """Write each cell to its own GDS file in the folder given on the command line."""
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    folder.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell)
        path = folder / f"{cell.name}.gds"
        library.write_gds(path)
        print(f"wrote {path}")
