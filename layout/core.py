import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from sheet import METALS, Sheet, write_cell  # noqa: E402


# trim unit side; the slot pitch and every place in a slot follow it
UNIT = 1.64
SX = UNIT + 2.48
SY = UNIT + 2.23
COLUMNS = 11
ROWS = 8
CHANNEL = 5

# trim unit, local to its slot
CAP = (0.6, 1.1)
CAP_RIGHT = CAP[0] + UNIT
CAP_TOP = CAP[1] + UNIT
CENTRE = CAP[0] + UNIT / 2
SWITCH = (CAP_RIGHT + 0.08, 0.6)
GATE_X = SWITCH[0] + 0.565
DRAIN = (SWITCH[0] + 0.98, 0.85)
TRACK_Y = [1.33 + 0.42 * bit for bit in range(5)]
RAIL = 0.4
STRAP = (CENTRE - UNIT / 2 - 0.34, CENTRE + UNIT / 2 + 0.34)
SQUARE = (CENTRE - UNIT / 2 - 0.21, CENTRE + UNIT / 2 + 0.21)

# main units: MIM origin of the lower left one, so that their centroid is the trim units' centroid
MAIN_SIDE = 5.36
MAIN_GAP = 1.2
MAIN_X = (CHANNEL - 1.5) * SX + CENTRE - MAIN_SIDE / 2
MAIN_Y = (ROWS - 1) / 2 * SY + CAP[1] + UNIT / 2 - MAIN_SIDE - MAIN_GAP / 2

# bit of each trim site; the point image of a site about the array centre holds the same bit
SITES = {
    (1, 1): 4, (2, 1): 3, (3, 1): 4, (4, 1): 1, (6, 1): 0, (7, 1): 2, (8, 1): 4, (9, 1): 3,
    (1, 2): 4, (2, 2): 3, (1, 3): 4, (2, 3): 4, (1, 4): 4, (2, 4): 2, (1, 5): 3, (2, 5): 4,
}


def image(column, row):
    return COLUMNS - 1 - column, ROWS - 1 - row


# bit 0 is a single unit, so its image site holds a spare with both plates on avss
SPARE = image(6, 1)


def slot(column, row):
    return column * SX, row * SY


def trim_unit(sheet):
    """Cap with its bottom-plate switch and substrate tap; the same cell at every trim site."""
    unit = sheet.layout.create_cell("trim_unit")
    sx, sy = SWITCH
    sheet.place(sheet.pcell("cmim", w=f"{UNIT}u", l=f"{UNIT}u"), *CAP, cell=unit)
    sheet.place(sheet.pcell("nmosHV", w="0.5u", l="0.45u", ng="1"), sx, sy, cell=unit)
    sheet.place(sheet.pcell("ptap1", w="0.78u", l="0.78u"), 0.4, RAIL / 2 - 0.39, cell=unit)

    # gate up to the tracks
    sheet.rect("GatPoly", sx + 0.34, sy + 0.68, sx + 0.79, sy + 1.0, cell=unit)
    sheet.via(GATE_X, sy + 0.85, "GatPoly", "Metal1", cell=unit)
    sheet.rect("Metal1", GATE_X - 0.145, sy + 0.745, GATE_X + 0.145, TRACK_Y[-1] + 0.105, cell=unit)

    # source to the rail, drain up to the bottom plate
    sheet.rect("Metal1", sx + 0.07, RAIL / 2, sx + 0.23, sy, cell=unit)
    sheet.via(*DRAIN, "Metal1", "Metal5", cell=unit)
    sheet.rect("Metal5", CAP_RIGHT + 0.48, DRAIN[1] - 0.15, DRAIN[0] + 0.145, DRAIN[1] + 0.15, cell=unit)
    return unit


def dummy_unit(sheet):
    """Cap and substrate tap at the trim unit's places, for the ring."""
    unit = sheet.layout.create_cell("dummy_unit")
    sheet.place(sheet.pcell("cmim", w=f"{UNIT}u", l=f"{UNIT}u"), *CAP, cell=unit)
    sheet.place(sheet.pcell("ptap1", w="0.78u", l="0.78u"), 0.4, RAIL / 2 - 0.39, cell=unit)
    return unit


def sites():
    """{(column, row): bit}, with the spare site as None."""
    placed = {}
    for site, bit in SITES.items():
        placed[site] = bit
        placed[image(*site)] = bit
    placed[SPARE] = None
    return placed


def draw_ring(sheet, dummy):
    width, top = COLUMNS * SX, (ROWS - 1) * SY
    for column in range(COLUMNS):
        for row in (0, ROWS - 1):
            sheet.place(dummy, *slot(column, row))
    for column in (0, COLUMNS - 1):
        for row in range(1, ROWS - 1):
            sheet.place(dummy, *slot(column, row))

    # bottom plates: one avss plate a ring side
    sheet.rect("Metal5", 0, -0.4, width, CAP_TOP + 0.6)
    sheet.rect("Metal5", 0, top + CAP[1] - 1.0, width, top + CAP_TOP + 1.0)
    for column in (0, COLUMNS - 1):
        x, _ = slot(column, 0)
        sheet.rect("Metal5", x, -0.4, x + CAP_RIGHT + 0.6, top + CAP_TOP + 1.0)

    # top plates tied to the bottom plates outside the MIM
    for column in range(1, COLUMNS - 1):
        x, _ = slot(column, 0)
        sheet.rect("TopMetal1", x + SQUARE[0], -0.22, x + SQUARE[1], CAP_TOP + 0.21)
        sheet.rect("TopVia1", x + CENTRE - 0.21, 0.2, x + CENTRE + 0.21, 0.62)
        sheet.rect("TopMetal1", x + SQUARE[0], top + CAP[1] - 0.21, x + SQUARE[1], top + CAP_TOP + 1.32)
        sheet.rect("TopVia1", x + CENTRE - 0.21, top + CAP_TOP + 0.48, x + CENTRE + 0.21, top + CAP_TOP + 0.9)
    for column in (0, COLUMNS - 1):
        x, _ = slot(column, 0)
        sheet.rect("TopMetal1", x + STRAP[0], -0.22, x + STRAP[1], top + CAP_TOP + 1.32)
        for row in range(ROWS - 1):
            y = row * SY + CAP_TOP
            sheet.rect("TopVia1", x + CENTRE - 0.21, y + 0.68, x + CENTRE + 0.21, y + 1.1)

    # ring plates down to the rails
    for column in range(COLUMNS):
        for row in range(ROWS):
            ring = row in (0, ROWS - 1) or column in (0, COLUMNS - 1)
            if ring and column != CHANNEL:
                x, y = slot(column, row)
                sheet.via(x + CAP_RIGHT + 0.18, y + RAIL / 2, "Metal1", "Metal5")


def draw_main(sheet):
    main = sheet.pcell("cmim", w=f"{MAIN_SIDE}u", l=f"{MAIN_SIDE}u")
    for x in (MAIN_X, MAIN_X + 3 * SX):
        for y in (MAIN_Y, MAIN_Y + MAIN_SIDE + MAIN_GAP):
            sheet.place(main, x, y)
        sheet.rect("Metal5", x - 0.6, MAIN_Y + MAIN_SIDE, x + MAIN_SIDE + 0.6, MAIN_Y + MAIN_SIDE + MAIN_GAP)
        # the straps that cross both units would leave a TopMetal1 notch in the gap, so it is filled
        sheet.rect("TopMetal1", x + 0.6, MAIN_Y + MAIN_SIDE - 0.6, x + MAIN_SIDE - 0.6, MAIN_Y + MAIN_SIDE + MAIN_GAP + 0.6)

    # main bottom plates to the band rails that pass under them, on their outer rims
    bottom, top = MAIN_Y - 0.3, MAIN_Y + 2 * MAIN_SIDE + MAIN_GAP + 0.3
    rows = [row for row in range(2, 6) if bottom < row * SY + RAIL / 2 < top]
    for x in (MAIN_X - 0.3, MAIN_X + 3 * SX + MAIN_SIDE + 0.3):
        for row in rows:
            sheet.via(x, row * SY + RAIL / 2, "Metal1", "Metal5")


def draw_rails(sheet):
    width = COLUMNS * SX
    for row in range(ROWS):
        y = row * SY
        if row in (2, 3, 4, 5):
            sheet.rect("Metal1", 0, y, MAIN_X - 0.1, y + RAIL)
            sheet.rect("Metal1", MAIN_X + 3 * SX + MAIN_SIDE + 0.1, y, width, y + RAIL)
        else:
            sheet.rect("Metal1", 0, y, width, y + RAIL)


def bus_x(side, bit):
    return -2.45 + 0.5 * bit if side == "left" else COLUMNS * SX + 0.45 + 0.5 * bit


def draw_trim(sheet, unit, placed):
    for (column, row), bit in placed.items():
        x, y = slot(column, row)
        sheet.place(unit, x, y)
        if bit is not None:
            sheet.via(x + GATE_X, y + TRACK_Y[bit], "Metal1", "Metal2")

    # spare unit: switch off, both plates on the ring above it
    x, y = slot(*SPARE)
    sx, sy = SWITCH
    sheet.rect("Metal1", sx + x + 0.07, y + sy + 0.5, sx + x + 0.23, y + sy + 0.955)
    sheet.rect("Metal1", sx + x + 0.07, y + sy + 0.745, x + GATE_X + 0.145, y + sy + 0.955)
    sheet.rect("Metal5", x, y + CAP[1] - 0.6, x + CAP_RIGHT + 0.6, y + SY + CAP[1] - 0.9)
    sheet.rect("TopMetal1", x + SQUARE[0], y + CAP[1] - 0.21, x + SQUARE[1], y + SY + CAP[1] - 0.1)

    # gate tracks and the trim buses at both ends
    left_end, right_end = bus_x("left", 0) - 0.25, bus_x("right", 4) + 0.25
    for row in range(1, ROWS - 1):
        y = row * SY
        spans = [(left_end, right_end)] if row in (1, ROWS - 2) else [(left_end, 3 * SX), (8 * SX, right_end)]
        for x0, x1 in spans:
            for bit in range(5):
                sheet.rect("Metal2", x0, y + TRACK_Y[bit] - 0.1, x1, y + TRACK_Y[bit] + 0.1)
        for bit in range(5):
            for side in ("left", "right"):
                sheet.via(bus_x(side, bit), y + TRACK_Y[bit], "Metal2", "Metal3")
    bus_top = (ROWS - 2) * SY + TRACK_Y[-1] + 0.19
    for bit in range(5):
        for side in ("left", "right"):
            sheet.rect("Metal3", bus_x(side, bit) - 0.1, 0, bus_x(side, bit) + 0.1, bus_top)
        sheet.label(f"trim_h{bit}", bus_x("left", bit), 0.3)


def draw_plate(sheet):
    bottom = SY + CAP[1] - 0.34
    top = (ROWS - 2) * SY + CAP_TOP + 0.34
    main_top = MAIN_Y + 2 * MAIN_SIDE + MAIN_GAP - 0.43
    columns = [column for column in range(1, COLUMNS - 1) if column != CHANNEL]
    for column in columns:
        x, _ = slot(column, 0)
        end = main_top if column == SPARE[0] else top
        sheet.rect("TopMetal1", x + STRAP[0], bottom, x + STRAP[1], end)
        sheet.via(x + CENTRE, 4 * SY, "TopMetal1", "TopMetal2")

    # the plate crosses the array at its centre on TopMetal2
    first, _ = slot(columns[0], 0)
    last, _ = slot(columns[-1], 0)
    sheet.rect("TopMetal2", first + STRAP[0], 4 * SY - 1.0, last + STRAP[1], 4 * SY + 1.0)


def draw_switches(sheet):
    """Precharge and dump switches in the centre channel, with their lines to the cell edges."""
    x0 = CHANNEL * SX
    plate_x, centre = x0 + CENTRE, 4 * SY
    top = ROWS * SY

    # plate down from the TopMetal2 crossing to both drains
    sheet.via(plate_x, centre, "Metal5", "TopMetal2")
    sheet.via(plate_x, centre, "Metal1", "Metal5")
    sheet.rect("Metal1", plate_x - 0.145, centre - 1.5, plate_x + 0.145, centre + 1.8)

    # precharge: nmos, drain on the left
    nx, ny = plate_x + 0.98, centre - 1.5
    sheet.place(sheet.pcell("nmosHV", w="1u", l="0.45u", ng="1"), nx, ny, mirror=True)
    gate = nx - 0.565
    sheet.rect("GatPoly", gate - 0.225, ny - 0.5, gate + 0.225, ny - 0.18)
    sheet.via(gate, ny - 0.35, "GatPoly", "Metal1")
    sheet.rect("Metal1", gate - 0.25, ny - 0.5, gate + 0.25, ny - 0.2)
    sheet.via(gate, ny - 0.35, "Metal1", "Metal3")
    sheet.rect("Metal3", gate - 0.1, 0, gate + 0.1, ny - 0.35)
    source, vpre = nx - 0.15, nx + 0.06
    sheet.via(source, ny + 0.5, "Metal1", "Metal2")
    sheet.rect("Metal2", source - 0.145, ny + 0.35, vpre + 0.145, ny + 0.65)
    sheet.via(vpre, ny + 0.5, "Metal2", "Metal3")
    sheet.rect("Metal3", vpre - 0.1, 0, vpre + 0.1, ny + 0.6)

    # substrate tap of the precharge switch
    tap_x, tap_y = nx + 0.6, ny - 1.9
    sheet.place(sheet.pcell("ptap1", w="0.78u", l="0.78u"), tap_x - 0.39, tap_y - 0.39)
    sheet.via(tap_x, tap_y, "Metal1", "Metal3")
    sheet.rect("Metal3", tap_x - 0.1, 0, tap_x + 0.1, tap_y)
    for row in (0, 1):
        sheet.via(tap_x, row * SY + RAIL / 2, "Metal1", "Metal3")

    # dump: pmos, drain on the right, with its tap above it in one well
    px, py = plate_x - 0.93, centre + 0.8
    sheet.place(sheet.pcell("pmosHV", w="1u", l="0.4u", ng="1"), px, py)
    well_x, well_y = px + 0.54, py + 2.4
    sheet.place(sheet.pcell("ntap1", w="1u", l="1u"), well_x - 0.5, well_y - 0.5)
    sheet.rect("NWell", px - 0.62, py - 0.62, px + 1.7, well_y + 1.12)
    sheet.rect("ThickGateOx", px - 0.62, ny - 0.52, nx + 0.27, well_y + 1.12)
    gate = px + 0.54
    sheet.rect("GatPoly", gate - 0.2, py + 1.18, gate + 0.2, py + 1.5)
    sheet.via(gate, py + 1.35, "GatPoly", "Metal1")
    sheet.rect("Metal1", gate - 0.25, py + 1.2, gate + 0.25, py + 1.5)
    sheet.via(gate, py + 1.35, "Metal1", "Metal2")
    dump = gate + 0.73
    sheet.rect("Metal2", gate - 0.145, py + 1.25, dump + 0.145, py + 1.45)
    sheet.via(dump, py + 1.35, "Metal2", "Metal3")
    sheet.rect("Metal3", dump - 0.1, py + 1.35, dump + 0.1, top)
    source = px + 0.15
    sheet.via(source, py + 0.5, "Metal1", "Metal3")
    sheet.rect("Metal3", source - 0.1, py + 0.5, source + 0.1, top)
    avdd = dump + 0.55
    sheet.via(well_x, well_y, "Metal1", "Metal2")
    sheet.rect("Metal2", well_x - 0.145, well_y - 0.1, avdd + 0.145, well_y + 0.1)
    sheet.via(avdd, well_y, "Metal2", "Metal3")
    sheet.rect("Metal3", avdd - 0.1, well_y, avdd + 0.1, top)

    # ports at the cell edges; pre_hb and dump_h have no device inside
    stub = plate_x - 0.21
    sheet.rect("Metal3", stub - 0.1, 0, stub + 0.1, 1.0)
    sheet.rect("Metal3", stub - 0.1, top - 1.0, stub + 0.1, top)
    for text, x, y in [("pre_h", nx - 0.565, 0.3), ("vpre", vpre, 0.3), ("avss", tap_x, 0.3),
                       ("pre_hb", stub, 0.3), ("in", source, top - 0.3), ("dump_hb", dump, top - 0.3),
                       ("avdd", avdd, top - 0.3), ("dump_h", stub, top - 0.3)]:
        sheet.label(text, x, y)


def removal(layout):
    sheet = Sheet(layout, "removal")
    placed = sites()
    draw_rails(sheet)
    draw_ring(sheet, dummy_unit(sheet))
    draw_trim(sheet, trim_unit(sheet), placed)
    draw_main(sheet)
    draw_plate(sheet)
    draw_switches(sheet)
    return sheet.cell


# replica floorplan: resistor stripes on the left with their heads at HEADS, a column of spines right
# of the heads, the transistor rows right of the spines, and both 57 um caps across the top
HEADS = 58.0
HELD_X = HEADS + 1.2
SHIFT_B_X = HEADS + 2.0

# the left cap's top plate ends 0.92 um past the held spine, so its tab drops straight onto it
CAP_X = (HELD_X + 0.92 - 56.85, HELD_X + 0.92 - 56.85 + 59.2)
VPRE_X = CAP_X[1] + 1.0
XT = VPRE_X + 1.3
RES_PITCH = 1.4

# rows from the bottom: avss rail, sinks, channel, followers, avdd rail, pmos, cap rim
RAIL_TOP = 0.6
T1 = RAIL_TOP + 9.0
TRACKS = {net: T1 + 1.1 + 0.6 * k for k, net in enumerate(["vpre", "shift_a", "vth", "middle", "bias_p"])}
T2 = T1 + 14.3
R0 = T2 + 1.8
T3 = R0 + 17.8
SHIFT_B_Y = T3 + 1.2
C0 = T3 + 2.1
AVSS_Y = C0 - 0.3
TAB_Y = C0 - 1.4


class Mos:
    """A MOS PCell placed by the top of its fingers, with its gates joined by a bar above them."""

    def __init__(self, sheet, kind, w, l, ng, x, top):
        pitch = l + 0.38
        self.x, self.top, self.bottom = x, top, top - w / ng
        self.right = x + ng * pitch + 0.3
        sheet.place(sheet.pcell(kind, w=f"{w}u", l=f"{l}u", ng=str(ng)), x, self.bottom)
        stripes = [x + 0.15 + i * pitch for i in range(ng + 1)]
        self.source, self.drain = stripes[0::2], stripes[1::2]
        self.gate, self.gate_y = x + 0.34 + l / 2, top + 0.34
        sheet.rect("GatPoly", x + 0.34, top + 0.18, x + ng * pitch - 0.04, top + 0.5)
        sheet.via(self.gate, self.gate_y, "GatPoly", "Metal1")
        sheet.rect("Metal1", self.gate - 0.25, top + 0.19, self.gate + 0.25, top + 0.49)
        sheet.via(self.gate, self.gate_y, "Metal1", "Metal2")


def stripe(sheet, x, y0, y1):
    sheet.rect("Metal1", x - 0.08, min(y0, y1), x + 0.08, max(y0, y1))


def track(sheet, y, x0, x1):
    sheet.rect("Metal2", min(x0, x1) - 0.145, y - 0.13, max(x0, x1) + 0.145, y + 0.13)


def spine(sheet, x, y0, y1):
    sheet.rect("Metal3", x - 0.1, min(y0, y1), x + 0.1, max(y0, y1))


def tie(sheet, x, y):
    sheet.via(x, y, "Metal1", "Metal2")


def draw_sinks(sheet):
    nmos = {name: Mos(sheet, "nmosHV", w, 2, ng, XT + x, T1) for name, w, ng, x in [
        ("sink_multiply", 12, 2, 1.0), ("reference", 4, 1, 7.46), ("bias_p_sink", 4, 1, 11.54),
        ("sink_in", 8, 1, 15.62), ("reference_gm", 4, 1, 20.5), ("sink_th", 6.4, 1, 24.58)]}
    for device in nmos.values():
        for x in device.source:
            stripe(sheet, x, RAIL_TOP / 2, device.bottom)

    # gates on two buses, each with its diode
    track(sheet, T1 + 0.34, nmos["sink_multiply"].gate, nmos["sink_in"].gate)
    track(sheet, T1 + 0.34, nmos["reference_gm"].gate, nmos["sink_th"].gate)
    for name in ("reference", "reference_gm"):
        drain = nmos[name].drain[0]
        stripe(sheet, drain, T1, T1 + 0.34)
        tie(sheet, drain, T1 + 0.34)

    # drains up to the channel
    for name, net in [("sink_multiply", "middle"), ("bias_p_sink", "bias_p"), ("sink_in", "shift_a"),
                      ("sink_th", "vth")]:
        for x in nmos[name].drain:
            stripe(sheet, x, T1, TRACKS[net])
            tie(sheet, x, TRACKS[net])
    return nmos


def draw_followers(sheet):
    nmos = {name: Mos(sheet, "nmosHV", w, l, ng, XT + x, T2) for name, w, l, ng, x in [
        ("follow_multiply", 8, 4, 1, 0.6), ("follow_out", 40, 2, 4, 6.6), ("follow_in", 16, 4, 2, 19.0),
        ("follow_th", 4, 1, 1, 29.5)]}
    for device in nmos.values():
        for x in device.drain:
            stripe(sheet, x, T2, R0 + 0.3)

    # sources down to the channel
    for name, net in [("follow_multiply", "middle"), ("follow_out", "vpre"), ("follow_in", "shift_a"),
                      ("follow_th", "vth")]:
        for x in nmos[name].source:
            stripe(sheet, x, TRACKS[net], nmos[name].bottom)
            tie(sheet, x, TRACKS[net])

    # held gates reach the spine column, the input gates the in port
    track(sheet, T2 + 0.34, HELD_X, nmos["follow_out"].gate)
    track(sheet, T2 + 0.34, nmos["follow_in"].gate, nmos["follow_th"].gate)

    # avdd rail, shared with the pmos sources above it
    sheet.rect("Metal1", XT + 0.5, R0, XT + 33.3, R0 + 0.6)
    return nmos


def draw_pmos(sheet):
    pmos = {name: Mos(sheet, "pmosHV", w, 2, ng, XT + x, T3) for name, w, ng, x in [
        ("bias_p", 8, 1, 12.0), ("source_p", 16, 1, 15.4), ("follow_p", 16, 2, 22.0)]}
    bias, source, follow = pmos["bias_p"], pmos["source_p"], pmos["follow_p"]

    # avdd well: sources down to the rail, its tap on the rail
    for device in (bias, source):
        stripe(sheet, device.source[0], R0 + 0.3, device.bottom)
    sheet.place(sheet.pcell("ntap1", w="1u", l="1u"), XT + 14.2, R0 - 0.2)
    sheet.rect("NWell", bias.x - 0.62, R0 - 0.82, source.right + 0.62, T3 + 0.62)
    track(sheet, T3 + 0.34, bias.gate, source.gate)
    stripe(sheet, bias.drain[0], T3, T3 + 0.34)
    tie(sheet, bias.drain[0], T3 + 0.34)
    stripe(sheet, source.drain[0], T3, SHIFT_B_Y)
    tie(sheet, source.drain[0], SHIFT_B_Y)

    # follower well on its own source; the tap sits 1.24 um inside the well, where the buried layer
    # that the deck grows under the well covers the tap's own
    tap_x, tap_y = follow.drain[0], follow.bottom - 1.5
    sheet.place(sheet.pcell("ntap1", w="1u", l="1u"), tap_x - 0.5, tap_y - 0.5)
    stripe(sheet, follow.source[0], tap_y, follow.bottom)
    sheet.rect("Metal1", follow.source[0] - 0.08, tap_y - 0.15, tap_x, tap_y + 0.15)
    sheet.rect("NWell", follow.x - 0.62, tap_y - 1.74, follow.right + 0.62, T3 + 0.62)
    for x in follow.source:
        stripe(sheet, x, T3, SHIFT_B_Y)
        tie(sheet, x, SHIFT_B_Y)
    stripe(sheet, follow.drain[0], T3, AVSS_Y)
    tie(sheet, follow.drain[0], AVSS_Y)
    track(sheet, SHIFT_B_Y, SHIFT_B_X, follow.source[-1])
    return pmos


def draw_resistors(sheet):
    """Straight rppd stripes in series, with every head that leaves the block on the right."""
    def serpentine(w, l, count, top):
        cell = sheet.pcell("rppd", w=f"{w}u", l=f"{l}u", b=0, NumberOfSegments=count,
                           SegmentSpacing=f"{RES_PITCH}u")
        trans = pya.DTrans(pya.DTrans.M135, pya.DVector(HEADS, top))
        sheet.cell.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return [top - k * RES_PITCH - w / 2 for k in range(count)]

    head = HEADS + 0.28
    load = serpentine(1, 48, 1, TRACKS["vpre"] + 0.5)
    multiply = serpentine(0.5, 55.25, 8, TRACKS["middle"] + 7 * RES_PITCH + 0.25)
    drop = serpentine(0.5, 67.5, 6, multiply[0] + 6 * RES_PITCH + 0.25)

    # load: vpre on the right, avss down to the rail on the left
    tie(sheet, head, load[0])
    sheet.rect("Metal1", HEADS - 48.43, RAIL_TOP / 2, HEADS - 48.13, load[0])
    tie(sheet, head, multiply[-1])

    # held where the two serpentines meet, shift_b at the top
    held_y = (multiply[0] + drop[-1]) / 2
    sheet.rect("Metal1", HEADS + 0.13, multiply[0] - 0.2, HEADS + 0.43, drop[-1] + 0.2)
    tie(sheet, head, held_y)
    track(sheet, held_y, head, HELD_X)
    sheet.via(HELD_X, held_y, "Metal2", "Metal3")
    tie(sheet, head, drop[0])
    track(sheet, drop[0], head, SHIFT_B_X)
    sheet.via(SHIFT_B_X, drop[0], "Metal2", "Metal3")
    return held_y, drop[0]


def draw_caps(sheet, right):
    """Both caps on one avss rim track, each top plate brought down on a TopMetal1 tab."""
    cap = sheet.pcell("cmim", w="57u", l="57u")
    for x in CAP_X:
        sheet.place(cap, x, C0)
    for x in (HELD_X, VPRE_X):
        sheet.rect("TopMetal1", x - 0.82, TAB_Y - 0.82, x + 0.82, C0 + 1.0)
        sheet.via(x, TAB_Y, "Metal3", "TopMetal1")

    track(sheet, AVSS_Y, 2.0, right - 0.5)
    for x0 in CAP_X:
        for step in range(10):
            x = x0 + 1.0 + 6.0 * step
            if min(abs(x - HELD_X), abs(x - VPRE_X)) > 2.0:
                sheet.via(x, AVSS_Y, "Metal2", "Metal5")


def draw_substrate(sheet, right):
    """avss rail with its taps, and two tap columns beside the followers."""
    sheet.rect("Metal1", 1.4, 0, right, RAIL_TOP)
    for x in [10.0, 25.0, 40.0, 55.0] + [XT + x for x in (-0.4, 6.7, 13.0, 19.5, 27.9, 32.2)]:
        sheet.place(sheet.pcell("ptap1", w="0.78u", l="0.78u"), x - 0.39, RAIL_TOP / 2 - 0.39)
    for x in (XT - 0.4, XT + 32.2):
        sheet.rect("Metal1", x - 0.15, RAIL_TOP / 2, x + 0.15, T2 - 5.0)
        sheet.place(sheet.pcell("ptap1", w="0.78u", l="0.78u"), x - 0.39, T2 - 5.39)
    sheet.rect("ThickGateOx", XT - 1.2, -0.5, XT + 34.2, T3 + 1.0)

    # rail to the cap rim at both ends
    for x in (2.0, right - 0.5):
        sheet.via(x, RAIL_TOP / 2, "Metal1", "Metal3")
        sheet.via(x, AVSS_Y, "Metal2", "Metal3")
        spine(sheet, x, 0, AVSS_Y)


def replica(layout):
    sheet = Sheet(layout, "replica")
    right = CAP_X[1] + 57.6
    sinks = draw_sinks(sheet)
    followers = draw_followers(sheet)
    pmos = draw_pmos(sheet)
    held_y, shift_b_y = draw_resistors(sheet)
    draw_caps(sheet, right)
    draw_substrate(sheet, right)

    # channel tracks
    track(sheet, TRACKS["vpre"], HEADS + 0.28, followers["follow_out"].source[-1])
    track(sheet, TRACKS["middle"], HEADS + 0.28, sinks["sink_multiply"].drain[0])
    track(sheet, TRACKS["shift_a"], sinks["sink_in"].drain[0], followers["follow_in"].source[-1])
    track(sheet, TRACKS["vth"], sinks["sink_th"].drain[0], followers["follow_th"].source[0])
    bias_x, shift_a_x = XT + 15.0, XT + 24.9
    track(sheet, TRACKS["bias_p"], sinks["bias_p_sink"].drain[0], bias_x)
    track(sheet, T3 + 0.34, pmos["follow_p"].gate, shift_a_x)

    # spines between the rows and up to the caps
    for x, y0, y1 in [(bias_x, TRACKS["bias_p"], T3 + 0.34), (shift_a_x, TRACKS["shift_a"], T3 + 0.34)]:
        for y in (y0, y1):
            sheet.via(x, y, "Metal2", "Metal3")
        spine(sheet, x, y0, y1)
    spine(sheet, HELD_X, held_y, TAB_Y)
    sheet.via(HELD_X, T2 + 0.34, "Metal2", "Metal3")
    spine(sheet, SHIFT_B_X, shift_b_y, SHIFT_B_Y)
    sheet.via(SHIFT_B_X, SHIFT_B_Y, "Metal2", "Metal3")
    sheet.via(VPRE_X, TRACKS["vpre"], "Metal2", "Metal3")
    spine(sheet, VPRE_X, 0, TAB_Y)

    # ports down to the bottom edge
    drops = [("ib_flat", XT + 10.85, T1 + 0.34), ("ib_gm", XT + 23.88, T1 + 0.34),
             ("vth", XT + 28.4, TRACKS["vth"]), ("in", XT + 29.0, T2 + 0.34)]
    for text, x, y in drops:
        sheet.via(x, y, "Metal2", "Metal3")
        spine(sheet, x, 0, y)
    sheet.via(XT + 33.0, R0 + 0.3, "Metal1", "Metal3")
    spine(sheet, XT + 33.0, 0, R0 + 0.3)
    ports = drops + [("avdd", XT + 33.0, 0), ("vpre", VPRE_X, 0), ("avss", right - 0.5, 0)]
    for text, x, _ in ports:
        sheet.label(text, x, 0.3)
    return sheet.cell


CELLS = {"removal": removal, "replica": replica}


def main():
    folder = globals().get("out", "build/layout")
    for name, draw in CELLS.items():
        write_cell(folder, name, draw)


main()
