#!/usr/bin/env python3
"""whilog offset trim DAC in SKY130, drawn with gdstk into build/gds/trim_dac.gds."""
import gdstk

import devices
from devices import (BANDS, DIFF, LI, LICON, MCON, MET1, MET3, NPC, NSDM, PAD, PAD_GAP, POLY, PSDM, RING,
                     RING_GAP, RPM, SD, STRIP, TAP, Band, begin, box, cuts, label, mos_row, nm, pack_trunks,
                     resistor, ring, segments, vwire, with_dummies, write)

GAP = Band.gap                 # band to ring
SEG_GAP = 1200                 # between diffusions of one row
ROW_GAP = 3000                 # between rings of one level
PORTS = ("X", "TRIM5", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "NBR", "VDD", "VSS")

# unit cell: a stack of four 2.19/20 nfets on one vertical diffusion, bottom to top VSS .. B(bit)
CELL_W, CELL_L, STACK = 2190, 20000, 4
NODE = 500                     # diffusion between gates, and at each end
COLUMN = STACK * CELL_L + (STACK + 1) * NODE
PITCH = CELL_W + 500
# Four groups of eight cells, a dummy column at each end of a group. A p-tap column stands between
# groups, because no n-diffusion may lie 15 um or more from a p-tap (LU.2) and the inner stack nodes
# sit 20 to 60 um from the ring's top and bottom.
GROUPS, SLOTS = 4, 8
SPAN = (SLOTS + 2) * PITCH - 500
GROUP_PITCH = SPAN + RING_GAP + RING + PAD_GAP + PAD
# Slots pair up about the array's centre, pair 0 nearest. Bit 4 takes the odd pairs, so that it alternates
# with the rest across the array, and bit 0 sits next to the centre with a dummy as its mirror image.
PAIRS = [0, 4, 3, 4, 2, 4, 3, 4, 1, 4, 3, 4, 2, 4, 3, 4]

MIRROR_R_W, MIRROR_R_L, RES_LONGEST = 0.35, 128, 64
EDGE = 1500                    # resistor to its guard ring

begin("trim_dac")


# --- unit cell array ---

def bit_slots():
    """Bit of each of the 32 slots, left to right; None for the dummy that mirrors bit 0."""
    slots = [None] * (GROUPS * SLOTS)
    middle = GROUPS * SLOTS // 2
    for pair, bit in enumerate(PAIRS):
        slots[middle - 1 - pair] = bit
        slots[middle + pair] = bit if pair else None
    return slots


def node_contact(x, y):
    """Contacts across a column on the node stripe that starts at y."""
    cuts(LICON, x + 120, y + 165, x + CELL_W - 120, y + 335, 170, 170)
    box(LI, x + 40, y + 85, x + CELL_W - 40, y + 415)
    cuts(MCON, x + 40, y + 165, x + CELL_W - 40, y + 335, 170, 190)
    box(MET1, x + 40, y + 85, x + CELL_W - 40, y + 415)


def gate_pad(gx, y0):
    """Contacts down the left ends of the four poly bars, joined in met1."""
    for i in range(STACK):
        bar = y0 + NODE + i * (CELL_L + NODE)
        cuts(LICON, gx - 470, bar, gx - 300, bar + CELL_L, 170, 170)
    low, high = y0 + NODE, y0 + COLUMN - NODE
    box(LI, gx - 520, low - 85, gx - 250, high + 85)
    cuts(MCON, gx - 470, low, gx - 300, high, 170, 190)
    box(MET1, gx - 560, low, gx - 240, high)
    box(NPC, gx - 570, low - 100, gx - 200, high + 100)


def tap_column(x, y0, y1):
    box(TAP, x, y0, x + RING, y1)
    box(LI, x, y0, x + RING, y1)
    box(PSDM, x - 125, y0, x + RING + 125, y1)
    cuts(LICON, x, y0, x + RING, y1, 170, 170)


def unit_array(x, y, band):
    """The 31 cells and a spare in four groups of columns under shared poly bars, in one ring with p-tap
    columns between the groups. Dummy columns have every node contacted and tied to NBR with their gates."""
    y0 = y + RING + RING_GAP
    slots = bit_slots()
    gx = x + RING + PAD_GAP + PAD
    left = gx - PAD - PAD_GAP
    for group in range(GROUPS):
        for i in range(STACK):
            bar = y0 + NODE + i * (CELL_L + NODE)
            box(POLY, gx - PAD, bar, gx + SPAN + 150, bar + CELL_L)
        gate_pad(gx, y0)
        band.add("NBR", gx - 400, y0 + COLUMN - NODE)
        box(NSDM, gx - 125, y0 - 125, gx + SPAN + 125, y0 + COLUMN + 125)

        for column in range(SLOTS + 2):
            cx = gx + column * PITCH
            box(DIFF, cx, y0, cx + CELL_W, y0 + COLUMN)
            bit = slots[group * SLOTS + column - 1] if 0 < column <= SLOTS else None
            if bit is None:
                for node in range(STACK + 1):
                    node_contact(cx, y0 + node * (CELL_L + NODE))
                vwire(MET1, cx + CELL_W // 2, y0 + 85, y0 + COLUMN - 85, STRIP)
                band.add("NBR", cx + CELL_W // 2, y0 + COLUMN - NODE // 2)
            else:
                node_contact(cx, y0)
                node_contact(cx, y0 + COLUMN - NODE)
                band.add("B%d" % bit, cx + CELL_W // 2, y0 + COLUMN - NODE // 2)
                # source straight down onto the ring
                box(MET1, cx + 40, y, cx + CELL_W - 40, y0 + 415)
                cuts(MCON, cx + 40, y + 120, cx + CELL_W - 40, y + RING - 120, 170, 190)

        right = gx + SPAN + RING_GAP
        if group < GROUPS - 1:
            tap_column(right, y0 - RING_GAP, y0 + COLUMN + RING_GAP)
        gx += GROUP_PITCH
    ox0, oy0, ox1, oy1 = ring(left, y0 - RING_GAP, right, y0 + COLUMN + RING_GAP)
    box(MET1, ox0, oy0, ox0 + RING, oy1)
    band.add("VSS", ox0 + RING // 2, oy1)
    return ox1, oy1



def flipped(draw):
    """Draw into a scratch cell, then copy every polygon into the top cell mirrored about y = 0."""
    top = devices.cell
    devices.cell = gdstk.Cell("scratch")
    result = draw()
    scratch, devices.cell = devices.cell, top
    for polygon in scratch.polygons:
        top.add(polygon.mirror((0, 0), (1, 0)))
    return result


def mirror_resistor(x, top, band):
    """RMIRROR in two segments, heads up under the band, in its own ring."""
    lengths = segments(MIRROR_R_L, RES_LONGEST)
    height = 2 * devices.HEAD + nm(max(lengths)) - 160
    foot = top - RING - EDGE
    start, end, right = flipped(lambda: resistor(x + RING + EDGE, -foot, MIRROR_R_W, lengths, RPM))
    band.add("PGATE", start[0], foot - 1000)
    band.add("MIRROR_IN", end[0], foot - 1000)
    ox0, oy0, ox1, oy1 = ring(x + RING, foot - height - EDGE, right + EDGE, top - RING)
    box(MET1, ox0, oy0, ox0 + RING, oy1)
    band.add("VSS", ox0 + RING // 2, oy1)
    return ox1


# --- MOS rows ---

def seg(width, length, gates, nodes, dummies=False):
    gates = gates if isinstance(gates, list) else [gates] * (len(nodes) - 1)
    if dummies:
        gates, nodes = with_dummies(gates, nodes)
    return dict(width=width, length=length, gates=gates, nodes=nodes)


def span(segment):
    return len(segment["gates"]) * (nm(segment["length"]) + SD) + SD


def draw_row(row, x, y0, below, above):
    kind = row["kind"]

    def connect(cx, cy, net):
        (below if cy < y0 else above).add(net, cx, cy)

    start = x + RING + RING_GAP
    for segment in row["segments"]:
        mos_row(start, y0, segment["width"], segment["length"], segment["gates"], segment["nodes"], connect,
                kind=kind, tapped=False)
        start += span(segment) + SEG_GAP
    height = max(nm(s["width"]) for s in row["segments"])
    ox0, oy0, ox1, oy1 = ring(x + RING, y0 - PAD - PAD_GAP, start - SEG_GAP + RING_GAP, y0 + height + RING_GAP,
                              well=kind == "pfet")
    box(MET1, ox0, oy0, ox0 + RING, oy1)
    below.add(row["ring"], ox0 + RING // 2, oy0)
    return ox1, oy1


def pad_nets(segment):
    """Gate nets that reach the band below; a dummy's gate stays on its own stripe."""
    gates, nodes = segment["gates"], segment["nodes"]
    return [net for i, net in enumerate(gates)
            if not (i == 0 and net == nodes[0]) and not (i == len(gates) - 1 and net == nodes[-1])]


def mos_level(y, rows):
    below = Band([net for row in rows for s in row["segments"] for net in pad_nets(s)] +
                 [row["ring"] for row in rows])
    above = Band(net for row in rows for s in row["segments"] for net in s["nodes"])
    y0 = below.place(y) + GAP + RING + PAD_GAP + PAD
    x, top = 0, y0
    for row in rows:
        right, ring_top = draw_row(row, x, y0, below, above)
        x = right + ROW_GAP
        top = max(top, ring_top)
    return above.place(top)


def rows():
    # bit switches, then the cascode gate selectors and the sign inverter's nfet on one diffusion
    logic = dict(kind="nfet", ring="VSS", segments=[
        seg(1, 1, ["TRIM4", "TRIM3"], ["B4", "BUS", "B3"]),
        seg(1, 1, ["TRIM2", "TRIM1"], ["B2", "BUS", "B1"]),
        seg(1, 1, ["TRIM0"], ["B0", "BUS"]),
        seg(0.5, 0.5, ["TRIM5", "SIGNB", "TRIM5", "SIGNB", "TRIM5"],
            ["VSS", "GSINK", "NBR", "GSOURCE", "VSS", "SIGNB"]),
    ])
    # bus cascodes, five 20 um fingers each on their common source
    cascodes = dict(kind="nfet_lvt", ring="VSS", segments=[
        seg(20, 1, ["GSINK"] * 5 + ["GSOURCE"] * 5,
            ["X", "BUS", "X", "BUS", "X", "BUS", "MIRROR_IN", "BUS", "MIRROR_IN", "BUS", "MIRROR_IN"]),
    ])
    # Reversing mirror: mains in two 18.75 um fingers each, ABBA about VDD with a dummy at each end, then
    # the cascodes side by side. pfet fingers stay under 20 um for LU.3.
    mirror = dict(kind="pfet", ring="VDD", segments=[
        seg(18.75, 1.25, "PGATE", ["PIN", "VDD", "POUT", "VDD", "PIN"], dummies=True),
        seg(18.75, 0.5, "MIRROR_IN", ["PIN", "PGATE", "PIN"]),
        seg(18.75, 0.5, "MIRROR_IN", ["POUT", "X", "POUT"]),
        seg(0.5, 0.5, "TRIM5", ["PGATE", "VDD"]),
        seg(1, 0.5, "TRIM5", ["VDD", "SIGNB"]),
    ])
    return [logic, cascodes, mirror]


def main():
    array_band = Band(["NBR", "B0", "B1", "B2", "B3", "B4", "VSS", "PGATE", "MIRROR_IN"])
    right, top = unit_array(0, 0, array_band)
    mirror_resistor(right + ROW_GAP, top, array_band)
    y = array_band.place(top)
    mos_level(y, rows())
    trunks = pack_trunks(PORTS)
    for band in BANDS:
        band.draw(trunks)

    # VCAS is not used inside; its pin stands alone
    stub = min(trunks.values()) - 1500
    vwire(MET3, stub, 0, 3000, 400)
    label(MET3, "VCAS", stub, 1500)
    write("build/gds/trim_dac.gds")


if __name__ == "__main__":
    main()
