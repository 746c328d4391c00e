#!/usr/bin/env python3
"""whilog phase sign in SKY130, drawn with gdstk into build/gds/phase_sign.gds."""
import gdstk

import devices
from devices import (MET1, MET2, MET3, MET4, URPM, VIA1, VIA2, VIA3, HEAD, RING, RING_GAP, PAD, PAD_GAP,
                     SD, STRIP, begin, box, hwire, label, mim, nm, resistor, segments, via, vwire, with_dummies,
                     write)

GAP = devices.Band.gap         # band to ring
SEG_GAP = 1200                 # between diffusions of one ring
ROW_GAP = 3000                 # between rings of one level
AXIS = 0                       # the two comparators mirror about x = AXIS
RISER = 2000                   # clock and data leave their comparators this far from the axis
SUPPLIES = ("VDD", "VSS")
AVERAGE_RES_W, AVERAGE_RES_L, AVERAGE_CAP = 0.35, 542, 50

begin("phase_sign")


# --- bands of met2 buses ---

class Band(devices.Band):
    """devices.Band, drawn with no bus for a lone stripe and with several trunks a net."""

    def used(self):
        return {net for net, _, _, _ in self.hits}

    def draw(self, trunks, reach=None):
        spans = {}

        def widen(net, x):
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))

        # a lone stripe with nothing to meet needs no bus
        counts = {}
        for net, _, _, _ in self.hits:
            counts[net] = counts.get(net, 0) + 1
        for net, x, y, layer in self.hits:
            if counts[net] == 1 and net not in trunks and net not in (reach or {}):
                continue
            bus = self.y[net]
            sign = 1 if bus > y else -1
            if layer == MET1:
                vwire(MET1, x, y, bus + sign * 160, STRIP)
                via(VIA1, x, bus)
            else:
                vwire(MET3, x, y, bus + sign * 300, 600)
                via(VIA2, x, bus)
            widen(net, x)
        for net in self.used():
            for x in trunks.get(net, []):
                via(VIA2, x, self.y[net], 2 if net in SUPPLIES else 1)
                widen(net, x)
        for net, x in (reach or {}).items():
            widen(net, x)
        for net, (low, high) in spans.items():
            hwire(MET2, low - 400, high + 400, self.y[net], self.width)


def trunk(x, ys, net):
    vwire(MET3, x, min(ys) - 600, max(ys) + 600, 1200 if net in SUPPLIES else 400)


# --- MOS rings ---

def seg(width, length, gates, nodes):
    return dict(width=width, length=length, gates=gates, nodes=nodes)


def span(segment):
    return len(segment["gates"]) * (nm(segment["length"]) + SD) + SD


def is_dummy(segment, i):
    gates, nodes = segment["gates"], segment["nodes"]
    return (i == 0 and gates[0] == nodes[0]) or (i == len(gates) - 1 and gates[-1] == nodes[-1])


def draw_ring(row, x, y0, below, above):
    """The row's diffusions left to right in one tap ring whose outer left edge is at x."""
    def connect(cx, cy, net):
        (below if cy < y0 else above).add(net, cx, cy)

    cursor = x + RING + RING_GAP
    for segment in row["segments"]:
        devices.mos_row(cursor, y0, segment["width"], segment["length"], segment["gates"], segment["nodes"],
                        connect, kind=row["kind"], tapped=False)
        cursor += span(segment) + SEG_GAP
    height = max(nm(s["width"]) for s in row["segments"])
    ox0, oy0, ox1, oy1 = devices.ring(x + RING, y0 - PAD - PAD_GAP, cursor - SEG_GAP + RING_GAP,
                                      y0 + height + RING_GAP, well=row["kind"] == "pfet")
    box(MET1, ox0, oy0, ox0 + RING, oy1)
    below.add(row["ring"], ox0 + RING // 2, oy0)
    return ox1, oy1


def level(y, x, rings, below_first=(), above_first=(), gap=ROW_GAP):
    """Rings side by side between a band of gate nets below and a band of stripe nets above."""
    gates = [row["ring"] for row in rings]
    stripes = []
    for row in rings:
        for s in row["segments"]:
            gates += [net for i, net in enumerate(s["gates"]) if not is_dummy(s, i)]
            stripes += s["nodes"]
    below, above = Band(list(below_first) + gates), Band(list(above_first) + stripes)
    y0 = below.place(y) + GAP + RING + PAD_GAP + PAD
    top, rights = y0, []
    for row in rings:
        x, ring_top = draw_ring(row, x, y0, below, above)
        rights.append(x)
        x += gap
        top = max(top, ring_top)
    return below, above, above.place(top), rights


# --- comparator, drawn once and placed mirrored on either side of the axis ---

def comparator():
    """One comparator with x as the distance from the axis. Its input pair, nearest the axis, is interleaved
    ABBA between dummies; NBS runs in to the axis, the supplies out to trunks at the outer edge, and the
    load's nodes cross between the bands on trunks in the gap between the two rings."""
    nfets = dict(kind="nfet", ring="VSS", segments=[
        seg(2, 0.35, *with_dummies(["INP", "INN", "INN", "INP"], ["left", "tail", "right", "tail", "left"])),
        seg(6, 2, ["NBS"], ["tail", "VSS"]),
        seg(1, 0.5, ["sink", "sink"], ["sink", "VSS", "out"]),
        seg(0.5, 0.15, ["out"], ["OUT", "VSS"]),
    ])
    pfets = dict(kind="pfet", ring="VDD", segments=[
        seg(2, 0.5, ["left", "left"], ["left", "VDD", "sink"]),
        seg(2, 0.5, ["right", "right"], ["right", "VDD", "out"]),
        seg(1, 0.15, ["out"], ["OUT", "VDD"]),
    ])
    below, above, top, (middle, right) = level(0, 2500, [nfets, pfets], ("INP", "INN", "NBS"), gap=5600)
    inner = {net: [middle + 1100 * (i + 1)] for i, net in enumerate(("left", "right", "sink", "out"))}
    edge = {"VDD": right + 2000, "VSS": right + 4000}
    for net, (x,) in inner.items():
        trunk(x, [below.y[net], above.y[net]], net)
    below.draw({**inner, **{net: [x] for net, x in edge.items()}}, reach={"NBS": 0})
    above.draw({**inner, **{net: [x] for net, x in edge.items()}, "OUT": [RISER]})
    return dict(below=below.y, above=above.y, top=top, edge=edge,
                inputs={net: min(x for n, x, _, _ in below.hits if n == net) for net in ("INP", "INN")})


def place_mirrored(draw):
    """Draw into a scratch cell, then copy it right of the axis as drawn and left of it mirrored."""
    top = devices.cell
    devices.cell = gdstk.Cell("scratch")
    result = draw()
    scratch, devices.cell = devices.cell, top
    for polygon in scratch.polygons:
        for side in (1, -1):
            points = [(AXIS / 1000 + side * px, py) for px, py in polygon.points]
            top.add(gdstk.Polygon(points, layer=polygon.layer, datatype=polygon.datatype))
    return result


# --- flip-flop, Q-bar, Schmitt trigger and buffer ---

def logic_rings():
    nfets = dict(kind="nfet", ring="VSS", segments=[
        seg(0.42, 0.5, ["first", "clock", "second", "clock"], ["second", "second_n", "VSS", "sampled_n", "sampled"]),
        seg(0.42, 0.5, ["data", "data"], ["first", "VSS", "VSS"]),
        seg(0.42, 0.15, ["sampled", "bit_n"], ["bit_n", "VSS", "bit"]),
        seg(0.42, 0.15, ["trigger"], ["out1", "VSS"]),
        seg(1.25, 0.15, ["out1"], ["out2", "VSS"]),
        seg(3.75, 0.15, ["out2"], ["PSIGN", "VSS"]),
        seg(0.42, 12, ["average", "average"], ["trigger", "trigger_n", "VSS"]),
        seg(0.42, 16, ["trigger"], ["trigger_n", "VDD"]),
    ])
    pfets = dict(kind="pfet", ring="VDD", segments=[
        seg(0.84, 0.5, ["clock", "data", "clock"], ["first", "first_p", "VDD", "second"]),
        seg(0.84, 0.5, ["second", "data"], ["sampled", "VDD", "VDD"]),
        seg(0.84, 0.15, ["sampled", "bit_n"], ["bit_n", "VDD", "bit"]),
        seg(0.84, 0.15, ["trigger"], ["out1", "VDD"]),
        seg(2.5, 0.15, ["out1"], ["out2", "VDD"]),
        seg(7.5, 0.15, ["out2"], ["PSIGN", "VDD"]),
        seg(3, 4, ["average", "average"], ["VDD", "trigger_p", "trigger"]),
        seg(0.42, 20, ["trigger"], ["trigger_p", "VSS"]),
    ])
    return nfets, pfets


# --- averaging resistor and capacitor ---

def averaging(x, y, band):
    """XRAV in a guard ring, and XCAV to its right with its plates leaving on met3 lanes between the two."""
    lengths = segments(AVERAGE_RES_L, 46)
    start, end, right = resistor(x + 1500, y + 1500, AVERAGE_RES_W, lengths, URPM)
    band.add("bit", start[0], start[1] + 1000)
    band.add("average", end[0], end[1] + 1000)
    height = 2 * HEAD + nm(max(lengths)) - 160 + 3000
    ox0, oy0, ox1, oy1 = devices.ring(x, y, right + 1500, y + height)
    box(MET1, ox0, oy0, ox0 + RING, oy1)
    band.add("VSS", ox0 + RING // 2, oy0)

    cx, cy = ox1 + 6000, y + 1500
    s = mim(cx, cy, AVERAGE_CAP)
    inner, outer = cx - 2800, cx - 4300
    box(MET3, inner - 300, cy + 500, cx, cy + 2500)
    box(MET4, outer - 500, cy + 3000, cx + s, cy + 5000)
    via(VIA3, outer, cy + 4000, 2)
    vwire(MET3, inner, cy + 500, cy + 2500, 600)
    vwire(MET3, outer, cy + 3500, cy + 4500, 600)
    band.add("VSS", inner, cy + 500, MET3)
    band.add("average", outer, cy + 3500, MET3)


# --- top ---

def main():
    half = place_mirrored(comparator)
    edge = {net: [AXIS - x, AXIS + x] for net, x in half["edge"].items()}
    left = AXIS - half["edge"]["VSS"] + 2000

    # logic levels above the comparators, then the averaging network
    nfets, pfets = logic_rings()
    n_below, n_above, y, _ = level(half["top"], left, [nfets], ("clock", "VSS", "data"))
    p_below, p_above, y, _ = level(y, left, [pfets], ("clock", "VDD", "data"))
    passive = Band(["bit", "average", "VSS"])
    averaging(left, passive.place(y) + GAP, passive)
    bands = [n_below, n_above, p_below, p_above, passive]

    # trunks: supplies at both outer edges, clock and data straight up from their comparators, the rest packed
    # left of the supplies
    reach = {}
    for band in bands:
        for net in band.used():
            reach.setdefault(net, set()).add(band.y[net])
    for net in SUPPLIES:
        reach[net] |= {half["below"][net], half["above"][net]}
    reach["clock"].add(half["above"]["OUT"])
    reach["data"].add(half["above"]["OUT"])
    trunks = {**edge, "clock": [AXIS - RISER], "data": [AXIS + RISER]}
    ends = []
    for net in sorted(reach, key=lambda n: min(reach[n])):
        if net in trunks or len(reach[net]) < 2:
            continue
        low, high = min(reach[net]), max(reach[net])
        track = next((t for t, end in enumerate(ends) if end + 2000 < low), len(ends))
        if track == len(ends):
            ends.append(0)
        ends[track] = high
        trunks[net] = [AXIS - half["edge"]["VSS"] - 2000 - 1000 * track]
    for net, xs in trunks.items():
        for x in xs:
            trunk(x, reach[net], net)
    for band in bands:
        band.draw(trunks)

    # ports
    for net, port in (("INP", "BP"), ("INN", "BN")):
        label(MET2, port, AXIS + half["inputs"][net], half["below"][net])
    for net, port in (("INP", "AP"), ("INN", "AN")):
        label(MET2, port, AXIS - half["inputs"][net], half["below"][net])
    label(MET2, "NBS", AXIS, half["below"]["NBS"])
    label(MET2, "PSIGN", trunks["PSIGN"][0], n_above.y["PSIGN"])
    for net in SUPPLIES:
        label(MET3, net, edge[net][0], half["below"][net])
    write("build/gds/phase_sign.gds")


if __name__ == "__main__":
    main()
