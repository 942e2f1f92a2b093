import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from sheet import Channel, Mos, Sheet, Wiring, write_cell  # noqa: E402

N, P = "nmosHV", "pmosHV"
GAP = 0.6
P_GAP = 0.8
X0 = 6.2

# rows and channels from the bottom; every channel lists the nets of the row below it first
AVSS_Y = 0.3
R1_TOP = 9.6
CH1 = Channel(["ib", "bias_p", "cascode_p", "cascode_n_mid", "cascode_n", "buffer_p_mirror", "drive",
               "buffer_n_tail", "tail", "fold_a", "fold_b"], R1_TOP + 0.6)
R2_TOP = CH1.top + 0.4 + 10
CH2 = Channel(["in", "vref", "avss", "degeneration_a", "degeneration_b"], R2_TOP + 0.6)
R3_TOP = CH2.top + 0.4 + 3
CH3 = Channel(["mirror", "sink_a", "sink_b", "buffer_n_tail", "avss"], R3_TOP + 0.6)
R4_TOP = CH3.top + 0.4 + 10
CH4 = Channel(["cascode_n", "mirror", "out_fast", "buffer_n_mirror", "drive", "cascode_p", "in", "rst_hb",
               "buffer_p_mirror"], R4_TOP + 0.6)
R5_BOTTOM = CH4.top + 0.6
CH5 = Channel(["avdd", "cascode_p_mid", "fold_a", "fold_b", "buffer_p_tail", "cascode_n"], R5_BOTTOM + 10.4)
R6_TOP = CH5.top + 0.4 + 6.5
CH6 = Channel(["bias_p"], R6_TOP + 0.6)
AVDD_Y = CH6.top + 0.9
WELL_TOP = AVDD_Y + 0.5 + 1.3


def stack_x(right):
    """x of the first mirror cascode; the mirror, cascode and fold columns end 3.5 um inside the block."""
    return right - 13.5


def width(l, ng):
    return ng * (l + 0.38) + 0.3


def pack(x, units, gap=GAP):
    """Units left to right from x, gap apart; returns them with their x and the right end."""
    placed = []
    for unit in units:
        placed.append((x,) + unit)
        x += width(unit[2], unit[3]) + gap
    return placed, x - gap


def draw_row(sheet, wiring, units, edge, gate_side):
    """Each unit is (x, kind, w, l, ng, stripe nets, gate); a net goes to a channel or to a rail y."""
    devices = []
    for x, kind, w, l, ng, nets, gate in units:
        mos = Mos(sheet, kind, w, l, ng, x, edge, gate_side)
        for stripe, (net, target) in zip(mos.stripes, nets):
            reach(sheet, wiring, mos, net, target, stripe)
        net, target = gate
        if net == "jump":
            # dummy: gate tied to one of its own stripes beside the gate bar
            stripe = mos.stripes[target]
            edge_y = mos.top if gate_side == "top" else mos.bottom
            sheet.rect("Metal1", stripe - 0.08, min(edge_y, mos.gate_y), stripe + 0.08, max(edge_y, mos.gate_y) + 0.1)
            sheet.rect("Metal1", min(stripe, mos.gate) - 0.08, mos.gate_y - 0.1, max(stripe, mos.gate) + 0.08,
                       mos.gate_y + 0.1)
        else:
            wiring.drop(target, net, mos.gate, mos.gate_y)
        devices.append(mos)
    return devices


def reach(sheet, wiring, mos, net, target, x):
    if isinstance(target, Channel):
        y = mos.top if target.bottom > mos.top else mos.bottom
        wiring.drop(target, net, x, y)
    else:
        y = mos.top if target > mos.top else mos.bottom
        sheet.rect("Metal1", x - 0.08, min(y, target), x + 0.08, max(y, target))
        wiring.drops.append((net, x, min(y, target), max(y, target)))


def tap(sheet, wiring, kind, x, y, channel, net):
    if kind == "ptap1":
        sheet.place(sheet.pcell("ptap1", w="0.78u", l="0.78u"), x - 0.39, y - 0.39)
    else:
        sheet.place(sheet.pcell("ntap1", w="1u", l="1u"), x - 0.5, y - 0.5)
    if channel is not None:
        wiring.drop(channel, net, x, y)


def ib_row():
    """Sinks off ib, the buffer's pmos-half loads and the nmos cascode bias, sources on the avss rail."""
    rail = ("avss", AVSS_Y)
    return pack(X0, [
        (N, 2, 4, 1, [rail, ("buffer_p_mirror", CH1)], ("buffer_p_mirror", CH1)),
        (N, 2, 4, 1, [rail, ("drive", CH1)], ("buffer_p_mirror", CH1)),
        (N, 1, 4, 1, [rail, ("cascode_n_mid", CH1)], ("cascode_n", CH1)),
        (N, 2, 1, 1, [("cascode_n_mid", CH1), ("cascode_n", CH1)], ("cascode_n", CH1)),
        (N, 4, 2, 1, [rail, ("ib", CH1)], ("ib", CH1)),
        (N, 4, 2, 1, [rail, ("bias_p", CH1)], ("ib", CH1)),
        (N, 2, 2, 1, [rail, ("cascode_p", CH1)], ("ib", CH1)),
        (N, 40, 2, 10, [rail, ("tail", CH1)] * 5 + [rail], ("ib", CH1)),
        (N, 8, 2, 1, [rail, ("buffer_n_tail", CH1)], ("ib", CH1)),
    ])


def input_row():
    """Input pair as twelve two-finger units, ABBA along the row, between two dummies."""
    dummy = (N, 10, 1.5, 1, [("tail", CH1), ("tail", CH1)], ("jump", 0))
    side = {"a": ("fold_a", "vref"), "b": ("fold_b", "in")}
    units = [dummy]
    for letter in "abbaabbaabba":
        drain, gate = side[letter]
        units.append((N, 20, 1.5, 2, [("tail", CH1), (drain, CH1), ("tail", CH1)], (gate, CH2)))
    return pack(X0, units + [dummy])


def main_cell(layout):
    sheet = Sheet(layout, "integrator")
    wiring = Wiring(sheet)

    # bottom rows: ib sinks and the input pair set the block's width
    r1, r1_right = ib_row()
    r2, r2_right = input_row()
    right = max(r1_right, r2_right)
    draw_row(sheet, wiring, r1, R1_TOP, "top")
    draw_row(sheet, wiring, r2, R2_TOP, "top")

    # mirror, mirror cascode and fold cascode stacked in columns at the right, ABBA in each row,
    # so that a net shares its x from one row to the next
    xm = stack_x(right)
    pattern = "abba"
    r3 = [(xm - 1.88 + 2.78 * k, N, 3, 1.5, 1,
           [(f"degeneration_{s}", CH2), (f"sink_{s}", CH3)], ("mirror", CH3)) for k, s in enumerate(pattern)]
    r4 = [(xm + 2.78 * k, N, 5, 1, 1,
           [(f"sink_{s}", CH3), ({"a": "mirror", "b": "out_fast"}[s], CH4)], ("cascode_n", CH4))
          for k, s in enumerate(pattern)]
    r5 = [(xm + 0.5 + 2.78 * k, P, 8, 0.5, 1,
           [(f"fold_{s}", CH5), ({"a": "mirror", "b": "out_fast"}[s], CH4)], ("cascode_p", CH4))
          for k, s in enumerate(pattern)]

    # readout buffer pairs, ABBA with one finger a unit
    for k, s in enumerate("pmmp"):
        plus = s == "p"
        r4.append((xm - 16.0 + 3.28 * k, N, 10, 2, 1,
                   [("buffer_n_tail", CH3), ("buffer_n_mirror" if plus else "drive", CH4)],
                   ("out_fast" if plus else "drive", CH4)))
        r5.append((xm - 39.04 + 3.48 * k, P, 10, 2, 1,
                   [("buffer_p_tail", CH5), ("buffer_p_mirror" if plus else "drive", CH4)],
                   ("out_fast" if plus else "drive", CH4)))

    # pmos cascode bias, reset switch and the buffer's nmos-half loads
    r5 += [
        (xm - 3.6, P, 0.5, 2, 1, [("in", CH4), ("out_fast", CH4)], ("rst_hb", CH4)),
        (xm - 5.6, P, 2, 0.5, 1, [("cascode_p_mid", CH5), ("cascode_p", CH4)], ("cascode_p", CH4)),
        (xm - 11.1, P, 2.5, 4, 1, [("avdd", CH5), ("cascode_p_mid", CH5)], ("cascode_p", CH4)),
        (xm - 14.6, P, 4, 2, 1, [("avdd", CH5), ("drive", CH4)], ("buffer_n_mirror", CH4)),
        (xm - 18.1, P, 4, 2, 1, [("avdd", CH5), ("buffer_n_mirror", CH4)], ("buffer_n_mirror", CH4)),
    ]
    draw_row(sheet, wiring, r3, R3_TOP, "top")
    draw_row(sheet, wiring, r4, R4_TOP, "top")
    draw_row(sheet, wiring, r5, R5_BOTTOM, "bottom")

    # pmos sources off bias_p: the fold sources ABBA three times between dummies
    rail = ("avdd", AVDD_Y)
    dummy = (P, 6.5, 2, 1, [rail, rail], ("jump", 0))
    units = [dummy]
    for s in "abbaabbaabba":
        units.append((P, 6.5, 2, 1, [rail, (f"fold_{s}", CH5)], ("bias_p", CH6)))
    units += [
        dummy,
        (P, 6, 2, 1, [rail, ("bias_p", CH6)], ("bias_p", CH6)),
        (P, 3, 2, 1, [rail, ("cascode_n", CH5)], ("bias_p", CH6)),
        (P, 12, 2, 2, [rail, ("buffer_p_tail", CH5), rail], ("bias_p", CH6)),
    ]
    r6, _ = pack(X0, units, P_GAP)
    draw_row(sheet, wiring, r6, R6_TOP, "top")

    draw_resistors(sheet, wiring)
    draw_substrate(sheet, wiring, xm, right)
    draw_wells(sheet, wiring, xm, right)
    edge = draw_caps(sheet, wiring, right)

    # rails and thick oxide over the whole transistor block
    sheet.rect("Metal1", 0, 0, edge, 0.6)
    sheet.rect("Metal1", X0 - 1.0, AVDD_Y - 0.5, right + 15.0, AVDD_Y + 0.5)
    sheet.rect("ThickGateOx", X0 - 0.8, 0, right + 0.8, WELL_TOP)
    wiring.finish()
    return sheet.cell


def draw_resistors(sheet, wiring):
    """Degeneration pair left of the block, from the avss rail up to their channel."""
    cell = sheet.pcell("rppd", w="1u", l="26u", b=0)
    body = CH2.bottom - 0.6 - 26
    for x, net in [(0.6, "degeneration_a"), (2.6, "degeneration_b")]:
        sheet.place(cell, x, body)
        head = x + 0.5
        sheet.rect("Metal1", head - 0.15, 0, head + 0.15, body - 0.13)
        wiring.drop(CH2, net, head, body + 26.28)

    # avss column up to the substrate taps of rows 3 and 4
    for channel in (CH2, CH3):
        wiring.drop(channel, "avss", 4.6, AVSS_Y)


def draw_substrate(sheet, wiring, xm, right):
    for x in range(int(X0) + 1, int(right), 8):
        tap(sheet, wiring, "ptap1", x + 0.5, AVSS_Y, None, "avss")
    r3_taps = [X0 + 1.0 + 8 * k for k in range(6) if X0 + 1.0 + 8 * k < xm - 3.0] + [right - 1.0]
    for x in r3_taps:
        tap(sheet, wiring, "ptap1", x, R3_TOP - 1.5, CH2, "avss")
    r4_taps = [X0 + 1.0 + 8 * k for k in range(5) if X0 + 1.0 + 8 * k < xm - 17.0] + [xm - 1.74]
    for x in r4_taps:
        tap(sheet, wiring, "ptap1", x, CH3.top + 1.6, CH3, "avss")


def draw_wells(sheet, wiring, xm, right):
    """avdd well over rows 5 and 6, and the buffer's pmos pair in a well of its own."""
    bottom = R5_BOTTOM - 1.0
    island = (xm - 40.04, xm - 23.0)
    island_top = R5_BOTTOM + 10 + 0.62
    sheet.rect("NWell", island[0], bottom, island[1], island_top)
    tap(sheet, wiring, "ntap1", xm - 24.8, R5_BOTTOM + 1.4, CH5, "buffer_p_tail")

    sheet.rect("NWell", xm - 21.2, bottom, right + 0.6, WELL_TOP)
    sheet.rect("NWell", X0 - 1.5, island_top + 1.85, right + 0.6, WELL_TOP)
    tap(sheet, wiring, "ntap1", xm - 19.4, R5_BOTTOM + 1.4, CH5, "avdd")
    tap(sheet, wiring, "ntap1", right - 2.0, R5_BOTTOM + 1.4, CH5, "avdd")
    for x in range(int(X0) + 2, int(right) - 1, 10):
        tap(sheet, wiring, "ntap1", x, AVDD_Y, None, "avdd")


def draw_caps(sheet, wiring, right):
    """Spine corridor right of the block, then the feedback, compensation and readout parts."""
    corridor = right + 1.5
    names = ["cascode_n", "buffer_n_tail", "buffer_p_mirror", "cascode_p", "bias_p", "ib", "vref", "rst_hb",
             "rst_h", "avss", "avdd", "drive", "in", "out_fast"]
    x = {name: corridor + 0.9 * k for k, name in enumerate(names)}
    left = corridor + 0.9 * len(names) + 0.6

    # compensation at the bottom, feedback above it
    comp_y, feedback_y, tab = 2.0, 15.0, {}
    sheet.place(sheet.pcell("cmim", w="10u", l="10u"), left + 0.6, comp_y)
    sheet.place(sheet.pcell("cmim", w="18.2u", l="18.2u"), left + 0.6, feedback_y)
    for net, y, cap_left in [("out_fast", comp_y + 5.0, left + 0.88), ("in", feedback_y + 9.0, left + 0.88)]:
        sheet.via(x[net], y, "Metal3", "TopMetal1")
        sheet.rect("TopMetal1", x[net] - 0.82, y - 0.82, cap_left + 0.5, y + 0.82)
        tab[net] = y
    bottom_plate = feedback_y + 1.0
    sheet.via(x["out_fast"], bottom_plate, "Metal3", "Metal5")
    sheet.rect("Metal5", x["out_fast"] - 0.31, bottom_plate - 0.31, left + 0.3, bottom_plate + 0.31)

    # readout resistor: eight stripes in series with both ends at the bottom
    stripe_bottom = feedback_y + 18.2 + 3.6
    cell = sheet.pcell("rppd", w="0.5u", l="24u", b=0, NumberOfSegments=8, SegmentSpacing="1.4u")
    sheet.place(cell, left + 1.0, stripe_bottom)
    head_y = stripe_bottom - 0.28
    drive_head, out_head = left + 1.25, left + 1.25 + 7 * 1.4
    sheet.via(drive_head, head_y, "Metal1", "Metal2")
    sheet.rect("Metal2", x["drive"] - 0.145, head_y - 0.13, drive_head + 0.145, head_y + 0.13)
    sheet.via(x["drive"], head_y, "Metal2", "Metal3")
    out_x = left + 15.0
    sheet.via(out_head, head_y, "Metal1", "Metal2")
    sheet.rect("Metal2", out_head - 0.145, head_y - 0.13, out_x + 0.145, head_y + 0.13)
    sheet.via(out_x, head_y, "Metal2", "TopMetal1")

    # readout capacitor
    readout = left + 20.0
    sheet.place(sheet.pcell("cmim", w="72.8u", l="72.8u"), readout + 0.6, comp_y)
    sheet.rect("TopMetal1", out_x - 0.82, head_y - 0.82, readout + 1.4, head_y + 0.82)

    # bottom plates of both avss capacitors down to the rail
    for x0, x1 in [(left, left + 11.2), (readout, readout + 74.0)]:
        sheet.rect("Metal5", x0, 0, x1, comp_y - 0.6)
        for step in range(int((x1 - x0 - 1.0) / 3.0)):
            sheet.via(x0 + 1.0 + 3.0 * step, AVSS_Y, "Metal1", "Metal5")

    # spines
    wiring.spine("cascode_n", x["cascode_n"], [CH1, CH4, CH5])
    wiring.spine("buffer_n_tail", x["buffer_n_tail"], [CH1, CH3])
    wiring.spine("buffer_p_mirror", x["buffer_p_mirror"], [CH1, CH4])
    wiring.spine("cascode_p", x["cascode_p"], [CH1, CH4])
    wiring.spine("bias_p", x["bias_p"], [CH1, CH6])
    wiring.spine("ib", x["ib"], [CH1], low=0)
    wiring.spine("vref", x["vref"], [CH2], low=0)
    wiring.spine("rst_hb", x["rst_hb"], [CH4], low=0)
    wiring.spine("drive", x["drive"], [CH1, CH4])
    wiring.spine("in", x["in"], [CH2, CH4], low=tab["in"])
    wiring.spine("out_fast", x["out_fast"], [CH4], low=tab["out_fast"])
    wiring.spine("avdd", x["avdd"], [CH5], low=0, high=AVDD_Y)
    sheet.via(x["avdd"], AVDD_Y, "Metal1", "Metal3")
    sheet.via(x["avss"], AVSS_Y, "Metal1", "Metal3")
    sheet.rect("Metal3", x["avss"] - 0.1, 0, x["avss"] + 0.1, 1.0)
    sheet.rect("Metal3", x["rst_h"] - 0.1, 0, x["rst_h"] + 0.1, 1.0)

    # local spines: the mirror gate, and the fold nodes from the input pair to the fold sources
    xm = stack_x(right)
    wiring.spine("mirror", xm - 1.0, [CH3, CH4])
    middle = (X0 + right) / 2
    wiring.spine("fold_a", middle - 0.45, [CH1, CH5])
    wiring.spine("fold_b", middle + 0.45, [CH1, CH5])

    # ports on Metal3
    for name in ["ib", "vref", "rst_hb", "rst_h", "avss", "avdd"]:
        sheet.label(name, x[name], 0.3)
    sheet.label("in", x["in"], tab["in"])
    sheet.label("out_fast", x["out_fast"], tab["out_fast"])
    sheet.label("out", out_x, head_y)
    return readout + 74.0


def main():
    write_cell(globals().get("out", "build/layout"), "integrator", main_cell)


main()
