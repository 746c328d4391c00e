#!/usr/bin/env python3
"""whilog phase XOR in SKY130, drawn with gdstk into build/gds/phase_xor.gds."""
import gdstk

import devices
from devices import (LICON, LI, MCON, MET1, MET2, MET3, MET4, NPC, POLY, POLYRES, PSDM, RPM, URPM, VIA1,
                     VIA2, VIA3, HEAD, RING, RING_GAP, STRIP, begin, box, hwire, label, mim, nm, resistor,
                     ring, segments, via, vwire, with_dummies, write)

# device sizes, as in netlist/phase_xor.spice (um)
TAIL_W, TAIL_L, TAIL_NF = 18, 6, 10
PAIR_W, PAIR_L = 20, 0.5
LOAD_W, LOAD_L = 1.41, 49.52
BIAS_RES_W, BIAS_RES_L = 1.41, 322.3
COUPLE_RES_W, COUPLE_RES_L = 0.35, 271
FILTER1_W, FILTER1_L = 0.69, 83.69
FILTER2_W, FILTER2_L = 0.35, 350.27
COUPLE_CAP, BIAS_CAP, LOAD_CAP, FILTER1_CAP, FILTER2_CAP = 50, 30, 86.5, 117, 41.8

# geometry in nm
BUS, SUPPLY, GAP, LANE = 600, 2000, 500, 600
LONGEST = 60                 # longest resistor segment (um)
EDGE = 1500                  # resistor to its guard ring
AXIS = 42500                 # the coupling networks mirror about this line
# buses of the main band, between the quad and the capacitors, bottom up
MAIN = ["OUTP", "OUTN", "FP", "FN", "VPHS", "VPHSN", "VDD", "BIAS_M", "GAP_M", "GAN_M", "AP", "AN"]

begin("phase_xor")


class Buses:
    """met2 buses, each as long as what lands on it."""

    def __init__(self):
        self.spans = {}

    def land(self, y, x):
        low, high = self.spans.get(y, (x, x))
        self.spans[y] = (min(low, x), max(high, x))

    def draw(self):
        for y, (low, high) in self.spans.items():
            hwire(MET2, low - 400, high + 400, y, SUPPLY if y == Y["VSS"] else BUS)


buses = Buses()
Y = {}
edge = 0


def place_buses(*names):
    global edge
    for name in names:
        width = SUPPLY if name == "VSS" else BUS
        Y[name] = edge + GAP + width // 2
        edge = Y[name] + width // 2


def place_row(name, finger):
    global edge
    Y[name] = edge + GAP + RING + devices.PAD_GAP + devices.PAD
    edge = Y[name] + nm(finger) + RING_GAP + RING


def run_to(x, y, bus):
    """met1 from (x, y) to a bus, with a via onto it."""
    yb = Y[bus]
    vwire(MET1, x, y, yb - 160 if yb < y else yb + 160, STRIP)
    via(VIA1, x, yb)
    buses.land(yb, x)


def transformed(mapping, draw):
    """Draw into a scratch cell, then copy every polygon into the top cell through mapping((x, y)) in nm."""
    top = devices.cell
    devices.cell = gdstk.Cell("scratch")
    result = draw()
    scratch, devices.cell = devices.cell, top
    for polygon in scratch.polygons:
        points = [mapping((round(px * 1000), round(py * 1000))) for px, py in polygon.points]
        top.add(gdstk.Polygon([(px / 1000, py / 1000) for px, py in points],
                              layer=polygon.layer, datatype=polygon.datatype))
    return result


# --- MOS rows, bottom up ---

place_buses("VSS", "NBR")
place_row("tail", TAIL_W)
place_buses("TAIL", "BIAS", "BN", "BP")
place_row("lower", PAIR_W)
place_buses("D1", "D2", "GAP", "GAN")
place_row("quad", PAIR_W)
place_buses(*MAIN)
BAND_TOP = edge

ROW_X = 0                   # tail row's diffusion; the other rows' rings share its left side
# The quad sits right of the lower pair. The pair's drains rise to D1 and D2 while the quad's sources come
# down to them, and a column shared by the two would short drain_l1 to drain_l2.
LOWER_X, QUAD_X = 2000, 10000
RING_LEFT = ROW_X - RING_GAP
GATE_LINK_X = {"GAP": 20000, "GAN": 21500}


def mos_row(x0, row, width, length, gates, nodes):
    """nfet_01v8 fingers, each stripe and gate pad run to the bus of its net's name."""
    return devices.mos_row(x0, Y[row], width, length, gates, nodes, run_to, RING_LEFT)


def draw_rows():
    # tail, ten NBR units, with the quad's bias unit at its right end
    nodes = ["VSS" if i % 2 == 0 else "TAIL" for i in range(TAIL_NF + 1)] + ["BIAS"]
    gates, nodes = with_dummies(["NBR"] * (TAIL_NF + 1), nodes)
    tail = mos_row(ROW_X, "tail", TAIL_W, TAIL_L, gates, nodes)
    bias_x = devices.stripes(ROW_X, TAIL_L, nodes)[-1]

    # lower pair on channel B, side by side on their common source, a dummy at each end
    gates, nodes = with_dummies(["BP", "BN"], ["D1", "TAIL", "D2"])
    mos_row(LOWER_X, "lower", PAIR_W, PAIR_L, gates, nodes)

    # upper quad, XMU1 to XMU4 in order: the pair on each output has its centroid in the middle
    gates, nodes = with_dummies(["GAP", "GAN", "GAP", "GAN"], ["OUTP", "D1", "OUTN", "D2", "OUTP"])
    quad = mos_row(QUAD_X, "quad", PAIR_W, PAIR_L, gates, nodes)

    # gate and bias links up to the main band
    for net, x in GATE_LINK_X.items():
        vwire(MET1, x, Y[net] - 160, Y[net + "_M"] + 160, STRIP)
        for bus in (net, net + "_M"):
            via(VIA1, x, Y[bus])
            buses.land(Y[bus], x)
    vwire(MET1, bias_x, Y["BIAS"], Y["BIAS_M"] + 160, STRIP)
    via(VIA1, bias_x, Y["BIAS_M"])
    buses.land(Y["BIAS_M"], bias_x)

    # one met1 line down the rings' common left side onto VSS
    left = tail[0]
    box(MET1, left, Y["VSS"] - SUPPLY // 2, left + RING, quad[3])
    via(VIA1, left + RING // 2, Y["VSS"], 2)
    buses.land(Y["VSS"], left + RING // 2)


# --- resistors, below the main band beside the rows, heads up ---

def head_segment(sx, y, w, length):
    """One straight segment with its two heads, as devices.resistor draws them."""
    body = nm(length) - 160
    box(POLY, sx, y, sx + w, y + 2 * HEAD + body)
    box(POLYRES, sx, y + HEAD - 80, sx + w, y + HEAD + body + 80)
    slots = max(1, (w - 160 + 520) // 710)
    first = sx + 5 * ((w - slots * 190 - (slots - 1) * 520) // 10)
    last = first + (slots - 1) * 710 + 190
    for hy in (y, y + HEAD + body):
        for k in range(slots):
            box(LICON, first + k * 710, hy + 80, first + k * 710 + 190, hy + 2080)
        box(LI, first - 80, hy + 80, last + 80, hy + 2080)
        devices.cuts(MCON, first - 80, hy + 80, last + 80, hy + 2080, 170, 190)
        box(MET1, min(first - 80, sx + w // 2 - 175), hy + 20, max(last + 80, sx + w // 2 + 175), hy + 2140)
    return sx + w // 2, y + HEAD + body


def loads(x, y):
    """XRLP and XRLN in two segments each, ordered P N N P. The P segments join in met2 over the N joint."""
    w = nm(LOAD_W)
    half = LOAD_L / 2
    centres, top = [], 0
    for i in range(4):
        cx, top = head_segment(x + i * (w + w // 2), y, w, half)
        centres.append(cx)
    box(MET1, centres[1], top + 20, centres[2], top + 2140)
    for cx in (centres[0], centres[3]):
        via(VIA1, cx, top + 1080)
    hwire(MET2, centres[0] - 160, centres[3] + 160, top + 1080, 320)
    right = x + 4 * w + 3 * (w // 2)
    box(RPM, x - 200, y - 200, right + 200, top + HEAD + 200)
    box(PSDM, x - 110, y - 110, right + 110, top + HEAD + 110)
    box(NPC, x - 95, y - 95, right + 95, top + HEAD + 95)
    feet = [(centres[0], "VDD"), (centres[3], "OUTP"), (centres[1], "VDD"), (centres[2], "OUTN")]
    return feet, right, top + HEAD


def resistor_group(side, outer):
    """The coupling resistor and the two filter resistors of one side, from the rows outwards, then the
    group's own outer resistor (the loads or the bias resistor), in a guard ring. Local x grows away from
    the rows and local y away from the band."""
    output = "VPHS" if side == "P" else "VPHSN"
    plan = [(COUPLE_RES_W, COUPLE_RES_L, URPM, ("GA" + side + "_M", "BIAS_M"), 2500),
            (FILTER1_W, FILTER1_L, RPM, ("OUT" + side, "F" + side), 1500),
            (FILTER2_W, FILTER2_L, RPM, ("F" + side, output), 1500)]
    feet, x = [], EDGE
    for width, length, implant, (start_net, end_net), gap in plan:
        start, end, right = resistor(x, 0, width, segments(length, LONGEST), implant)
        feet += [(start[0], start_net), (end[0], end_net)]
        x = right + gap
    if outer == "loads":
        more, right, height = loads(x, 0)
        feet += more
    else:
        start, end, right = resistor(x, 0, BIAS_RES_W, segments(BIAS_RES_L, LONGEST), RPM)
        feet += [(start[0], "VDD"), (end[0], "BIAS_M")]
        height = 2 * HEAD + nm(max(segments(BIAS_RES_L, LONGEST))) - 160
    top = max(2 * HEAD + nm(max(segments(FILTER2_L, LONGEST))) - 160, height)
    return feet, ring(0, -EDGE, right + EDGE, top + EDGE)


def draw_resistors():
    """Both groups drawn heads down, then turned heads up under the band; the N side is the mirror image of
    the P side about AXIS, so the two coupling resistors mirror each other."""
    foot_y = Y["OUTP"] - BUS // 2 - GAP - RING - EDGE
    inner_left = ROW_X - 3500
    inner_right = 2 * AXIS - inner_left
    sides = [("P", "loads", lambda p: (inner_left - p[0], foot_y - p[1])),
             ("N", "bias", lambda p: (inner_right + p[0], foot_y - p[1]))]
    for side, outer, mapping in sides:
        feet, (ox0, oy0, ox1, oy1) = transformed(mapping, lambda: resistor_group(side, outer))
        for x, net in feet:
            gx, gy = mapping((x, 1000))
            run_to(gx, gy, net)

        # guard ring down to VSS along its mcon side, which faces the rows
        outer_x, inner_x = mapping((ox0, 0))[0], mapping((0, 0))[0]
        box(MET1, outer_x, Y["VSS"] - SUPPLY // 2, inner_x, mapping((0, oy0))[1])
        via(VIA1, (outer_x + inner_x) // 2, Y["VSS"], 2)
        buses.land(Y["VSS"], (outer_x + inner_x) // 2)
        assert mapping((0, oy1))[1] > Y["VSS"] + SUPPLY


# --- capacitors above the band; each plate leaves on a met3 lane to its bus ---

def capacitor(x, y, side, top_net, bottom_net, lanes_left=False):
    s = mim(x, y, side)
    if lanes_left:
        inner, outer = x - 2800, x - 4300
        box(MET3, inner - LANE // 2, y + 500, x, y + 2500)
        box(MET4, outer - 500, y + 3000, x + s, y + 5000)
    else:
        inner, outer = x + s + 2800, x + s + 4300
        box(MET3, x + s, y + 500, inner + LANE // 2, y + 2500)
        box(MET4, x, y + 3000, outer + 500, y + 5000)
    via(VIA3, outer, y + 4000, 2)
    for lane, net, top in ((inner, bottom_net, y + 2500), (outer, top_net, y + 4400)):
        vwire(MET3, lane, Y[net] - 300, top, LANE)
        via(VIA2, lane, Y[net])
        buses.land(Y[net], lane)


def draw_capacitors():
    """The coupling capacitors mirror each other about AXIS, with XCB and XCF2 between them. The two large
    capacitors above keep their lanes outside that row, 1.34 um clear of its capm (capm.11)."""
    low = BAND_TOP + 3000
    reach = 47500
    capacitor(AXIS - reach - nm(COUPLE_CAP), low, COUPLE_CAP, "AP", "GAP_M")
    capacitor(AXIS + reach, low, COUPLE_CAP, "AN", "GAN_M", lanes_left=True)
    capacitor(AXIS - reach + 6500, low, BIAS_CAP, "BIAS_M", "VDD")
    capacitor(AXIS - reach + 43200, low, FILTER2_CAP, "VPHS", "VPHSN")
    high = low + nm(COUPLE_CAP) + 3500
    capacitor(AXIS - 96500, high, FILTER1_CAP, "FP", "FN", lanes_left=True)
    capacitor(AXIS + 23500, high, LOAD_CAP, "OUTP", "OUTN")


def main():
    draw_rows()
    draw_resistors()
    draw_capacitors()
    buses.draw()
    for net in ("VSS", "NBR", "BP", "BN"):
        label(MET2, net, buses.spans[Y[net]][0], Y[net])
    for net in ("VDD", "VPHS", "VPHSN", "AP", "AN"):
        label(MET2, net, buses.spans[Y[net]][0], Y[net])
    write("build/gds/phase_xor.gds")


if __name__ == "__main__":
    main()
