import os

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0),
    "TopVia1": (125, 0), "ThickGateOx": (44, 0), "NWell": (31, 0), "Metal3.label": (30, 25),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
TRACK_PITCH = 0.6


class Sheet:
    """One layout cell with the drawing helpers, in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.variants = {}

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def rect(self, name, x0, y0, x1, y1, cell=None):
        (cell or self.cell).shapes(self.layer(name)).insert(pya.DBox(x0, y0, x1, y1))

    def label(self, text, x, y):
        self.cell.shapes(self.layer("Metal3.label")).insert(pya.DText(text, x, y))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", params)
            if self.variants[key] is None:
                raise RuntimeError(f"the kit has no PCell {name}")
        return self.variants[key]

    def place(self, child, x, y, mirror=False, cell=None):
        trans = pya.DTrans(pya.DTrans.M90 if mirror else pya.DTrans.R0, pya.DVector(x, y))
        (cell or self.cell).insert(pya.DCellInstArray(child.cell_index(), trans))

    def via(self, x, y, bottom, top, cell=None):
        """A one-cut via stack, with its inner pads grown to the minimum metal area."""
        if bottom == "GatPoly":
            stack = self.pcell("via_stack", b_layer="GatPoly", t_layer=top, vn_columns=1, vn_rows=1)
        else:
            stack = self.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=1, vn_rows=1,
                               vt1_columns=1, vt1_rows=1, vt2_columns=1, vt2_rows=1)
        self.place(stack, x, y, cell=cell)
        if bottom in METALS:
            inner = METALS[METALS.index(bottom) + 1:METALS.index(top) if top in METALS else len(METALS)]
            for metal in inner:
                self.rect(metal, x - 0.25, y - 0.15, x + 0.25, y + 0.15, cell=cell)


class Mos:
    """A MOS PCell placed by the edge of its fingers on the gate side, with its gates joined by a bar there.

    The gate contact sits over the first finger with a pad no wider than the contact, so that the
    neighbouring source and drain stripes of a 0.5 um gate can pass it on Metal1.
    """

    def __init__(self, sheet, kind, w, l, ng, x, edge, gate_side="top"):
        finger = w / ng
        pitch = l + 0.38
        self.x, self.l, self.ng = x, l, ng
        self.bottom = edge - finger if gate_side == "top" else edge
        self.top = self.bottom + finger
        self.right = x + ng * pitch + 0.3
        sheet.place(sheet.pcell(kind, w=f"{w}u", l=f"{l}u", ng=str(ng)), x, self.bottom)
        self.stripes = [x + 0.15 + i * pitch for i in range(ng + 1)]
        self.source, self.drain = self.stripes[0::2], self.stripes[1::2]
        self.gate = x + 0.34 + l / 2
        if gate_side == "top":
            bar = (self.top + 0.18, self.top + 0.5)
        else:
            bar = (self.bottom - 0.5, self.bottom - 0.18)
        self.gate_y = (bar[0] + bar[1]) / 2
        sheet.rect("GatPoly", x + 0.34, bar[0], x + ng * pitch - 0.04, bar[1])
        sheet.via(self.gate, self.gate_y, "GatPoly", "Metal1")


class Channel:
    """Metal2 tracks between two rows, one net a track, listed from the bottom."""

    def __init__(self, nets, bottom):
        self.nets = nets
        self.bottom = bottom
        self.top = bottom + 0.4 + TRACK_PITCH * (len(nets) - 1) + 0.4

    def y(self, net):
        return self.bottom + 0.4 + TRACK_PITCH * self.nets.index(net)


class Wiring:
    """Metal1 drops onto channel tracks and Metal3 spines between channels.

    Each track is drawn once at the end, from its leftmost to its rightmost connection. The drops and
    spines are kept, so that two nets that would touch on one layer stop the script.
    """

    def __init__(self, sheet):
        self.sheet = sheet
        self.vias = {}
        self.ends = {}
        self.drops = []
        self.spines = []

    def mark(self, channel, net, x):
        key = (id(channel), net)
        self.ends.setdefault(key, (channel, net, []))[2].append(x)

    def drop(self, channel, net, x, y):
        """Metal1 from y to the net's track, with its via."""
        target = channel.y(net)
        low, high = min(y, target), max(y, target)
        self.sheet.rect("Metal1", x - 0.08, low, x + 0.08, high)

        # a second via of the same net closer than the via rules allow is replaced by a Metal1 bridge
        vias = self.vias.setdefault((id(channel), net), [])
        near = [other for other in vias if abs(other - x) < 0.6]
        if near:
            self.sheet.rect("Metal1", min(x, near[0]) - 0.08, target - 0.105, max(x, near[0]) + 0.08, target + 0.105)
        else:
            self.sheet.via(x, target, "Metal1", "Metal2")
            vias.append(x)
        self.drops.append((net, x, low, high))
        self.mark(channel, net, x)

    def spine(self, net, x, channels, low=None, high=None):
        """Metal3 at x over the net's tracks in every channel, reaching low and high too."""
        ys = [channel.y(net) for channel in channels]
        for channel in channels:
            self.sheet.via(x, channel.y(net), "Metal2", "Metal3")
            self.mark(channel, net, x)
        y0 = min(ys + [low if low is not None else ys[0]])
        y1 = max(ys + [high if high is not None else ys[0]])
        self.sheet.rect("Metal3", x - 0.1, y0 - 0.1, x + 0.1, y1 + 0.1)
        self.spines.append((net, x, y0, y1))

    def finish(self):
        for channel, net, xs in self.ends.values():
            y = channel.y(net)
            x0, x1 = min(xs) - 0.145, max(xs) + 0.145
            if x1 - x0 < 1.0:
                x0, x1 = x0 - 0.3, x1 + 0.3
            self.sheet.rect("Metal2", x0, y - 0.13, x1, y + 0.13)
        clash(self.drops, 0.08 + 0.145 + 0.18, 0.3, "Metal1")
        clash(self.spines, 0.1 + 0.145 + 0.21, 0.3, "Metal3")


def clash(lines, space, reach, layer):
    for index, (net, x, low, high) in enumerate(lines):
        for other, ox, olow, ohigh in lines[index + 1:]:
            if net != other and abs(x - ox) < space and low < ohigh + reach and olow < high + reach:
                raise RuntimeError(f"{layer} of {net} and {other} meet near x {x:.2f}")


def write_cell(folder, name, draw):
    """Draw one top cell into its own GDS, with its leaf cells renamed after it."""
    os.makedirs(folder, exist_ok=True)
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = draw(layout)

    # leaf cells of different top cells must not share a name where their layouts meet
    for cell in list(layout.each_cell()):
        if cell.cell_index() != top.cell_index():
            cell.name = f"{name}_{cell.name}"
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(os.path.join(folder, f"{name}.gds"), options)
    print(f"{name}: {folder}/{name}.gds")
