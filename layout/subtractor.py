#!/usr/bin/env python3
"""whilog subtractor in SKY130, drawn with gdstk into build/gds/subtractor.gds."""
import devices
from devices import (CAPM, CAPM2, LVTN, MET1, MET2, MET3, MET4, MET5, PAD, RING, RING_GAP, RPM, SD, VIA1, VIA2,
                     VIA3, VIA4, begin, box, cuts, hwire, label, mim, nm, resistor, ring, segments,
                     via, vwire, with_dummies, write)

# device sizes, as in netlist/subtractor.spice (um)
MAIN_W, MAIN_L, MAIN_NF, MAIN_COUNT = 316, 19, 4, 3
CAS_W, CAS_L, CAS_NF = 750, 3, 10
CAS_ORDER = ["IN", "OUT", "OUT", "IN", "IN", "OUT", "OUT", "IN"]
BIAS_W, BIAS_L, BIAS_NF = 267, 3, 4
SINK_W, SINK_L = 18, 6
RESISTORS = [("VDD", "BIASTOP", 1.41, 193.5), ("IB", "VMID", 2.85, 124.71),
             ("IB", "FILTER", 1.41, 258.92), ("FILTER", "VMAG", 1.41, 258.92)]
TIERS = 3                      # fingers split in three for the latch-up rules
RES_LONGEST = 65
CX_SIDE, CX_COLUMNS, CX_ROWS = 30, 7, 4
CF_SIDE = 99.85

# geometry in nm
BUS, SUPPLY, GAP = 600, 2000, 500
WIDTH = {"VDD": SUPPLY, "VSS": 1000}
XL = 8000                      # left end of the mains' diffusion
LINK_INNERA, LINK_INNERX = XL - 3500, XL - 2500
LINK_VSS, LINK_IA = XL - 5000, XL - 7000
CX_OFFSET = 1500               # m3_2 plate above its m3_1 plate, clear of the via3 row
TIER = RING_GAP + RING + devices.PAD_GAP + PAD   # diffusion to diffusion between stacked tiers
CX_PITCH_X, CX_PITCH_Y = nm(CX_SIDE) + 1200, nm(CX_SIDE) + 2200

begin("subtractor")
Y = {}
edge = 2000
risers = []                    # met3 verticals (x, low, high, net), checked for clashes at the end


def place_buses(*names):
    global edge
    for name in names:
        Y[name] = edge + GAP + WIDTH.get(name, BUS) // 2
        edge = Y[name] + WIDTH.get(name, BUS) // 2


def place_row(name, width, tiers):
    global edge
    Y[name] = edge + GAP + RING + devices.PAD_GAP + PAD
    edge = Y[name] + tiers * (nm(width / tiers) + TIER) - TIER + RING_GAP + RING


class Buses:
    """One met2 bus a net, as long as the wires that land on it."""

    def __init__(self):
        self.spans = {}

    def land(self, net, x):
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))

    def draw(self):
        for net, (low, high) in self.spans.items():
            hwire(MET2, low - 500, high + 500, Y[net], WIDTH.get(net, BUS))


buses = Buses()


def run(x, y, net):
    """met1 from (x, y) to the net's bus, with a via."""
    yb = Y[net]
    vwire(MET1, x, y, yb - 160 if yb < y else yb + 160, devices.STRIP)
    via(VIA1, x, yb)
    buses.land(net, x)


def rise(x, y, net):
    """met3 from (x, y) to the net's bus, crossing the buses between."""
    yb = Y[net]
    vwire(MET3, x, y, yb, 600)
    via(VIA2, x, yb)
    buses.land(net, x)
    risers.append((x, min(y, yb), max(y, yb), net))


def row(x0, y0, width, length, gates, nodes, bus, kind="pfet", ring_left=None, tiers=1):
    """A MOS row whose stripes and pads run to the buses that bus names; lvt for pfets.

    Tall fingers are split into tiers stacked in one column of rings, each tier's ring sharing its top side
    with the next one's bottom, so that no diffusion lies 15 um or more from a tap (LU.2, LU.3). A tier's
    wires run over the tiers below it, on the same nets at the same places.
    """
    finger = nm(width / tiers)
    rings = []
    for tier in range(tiers):
        y = y0 + tier * (finger + TIER)
        rings.append(devices.mos_row(x0, y, finger / 1000, length, gates, nodes,
                                     lambda x, y, net: run(x, y, bus.get(net, net)), ring_left, kind=kind))
        if kind == "pfet":
            x1 = x0 + len(gates) * (nm(length) + SD) + SD
            box(LVTN, x0 - 180, y - PAD, x1 + 180, y + finger + 180)
    return rings[0][0], rings[0][1], rings[-1][2], rings[-1][3]


def tie(outer, net):
    """met1 down the ring's left side, on to the net's bus."""
    x = outer[0] + RING // 2
    yb = Y[net]
    box(MET1, outer[0], min(outer[1], yb - 400), outer[0] + RING, max(outer[3], yb + 400))
    via(VIA1, x, yb)
    buses.land(net, x)


# --- floorplan, bottom up ---

place_buses("VDD", "IA_LOW")
place_row("mains", MAIN_W / MAIN_NF, TIERS)
place_buses("INNERA_M", "INNERX_M", "INNERA_C", "INNERX_C", "VSS", "NBR", "CASGATE")
place_row("cascodes", CAS_W / CAS_NF, TIERS)
place_buses("IA", "IB", "BIASTOP", "VDD_TOP", "VMID", "FILTER", "VMAG")
Y["caps"] = edge + 7000


def mirror():
    """Mains in one row, IN and OUT as drain-sharing pairs in ABBA order; cascodes as islands ABBAABBA."""
    nodes = ["VDD"]
    for device in ["IN", "OUT", "OUT", "IN"] * (MAIN_NF * MAIN_COUNT // 4):
        nodes += ["INNERA" if device == "IN" else "INNERX", "VDD"]
    gates, nodes = with_dummies(["IA"] * (len(nodes) - 1), nodes)
    bus = {"INNERA": "INNERA_M", "INNERX": "INNERX_M", "IA": "IA_LOW"}
    mains = row(XL, Y["mains"], MAIN_W / MAIN_NF, MAIN_L, gates, nodes, bus, tiers=TIERS)

    bus = {"INNERA": "INNERA_C", "INNERX": "INNERX_C"}
    outers, x, ring_left = [], XL, None
    for index, device in enumerate(CAS_ORDER):
        source, drain = ("INNERA", "IA") if device == "IN" else ("INNERX", "IB")
        nodes = [source if j % 2 == 0 else drain for j in range(CAS_NF + 1)]
        gates = ["CASGATE"] * CAS_NF
        if index == 0:
            gates, nodes = [source] + gates, [source] + nodes
        if index == len(CAS_ORDER) - 1:
            gates, nodes = gates + [source], nodes + [source]
        outers.append(row(x, Y["cascodes"], CAS_W / CAS_NF, CAS_L, gates, nodes, bus, ring_left=ring_left,
                          tiers=TIERS))
        # the next island's ring shares this one's right side, whose mcons need met1
        ring_left = outers[-1][2]
        x = ring_left + RING_GAP
        if index < len(CAS_ORDER) - 1:
            box(MET1, ring_left - RING, outers[-1][1], ring_left, outers[-1][3])

    # one met1 line down the left sides of both rings to VDD
    box(MET1, mains[0], Y["VDD"] - SUPPLY // 2, mains[0] + RING, outers[0][3])
    via(VIA1, mains[0] + RING // 2, Y["VDD"])
    buses.land("VDD", mains[0] + RING // 2)

    # INNERA and INNERX buses of the two rows joined at the left
    for net, link in (("INNERA", LINK_INNERA), ("INNERX", LINK_INNERX)):
        vwire(MET1, link, Y[net + "_M"] - 300, Y[net + "_C"] + 300, 400)
        for bus_name in (net + "_M", net + "_C"):
            via(VIA1, link, Y[bus_name])
            buses.land(bus_name, link)
    return mains, outers[-1]


def cascode_bias(x):
    """The replica pfet and its NBR sink, right of the cascodes."""
    nodes = ["BIASTOP" if j % 2 == 0 else "CASGATE" for j in range(BIAS_NF + 1)]
    bias = row(x + RING + RING_GAP, Y["cascodes"], BIAS_W / BIAS_NF, BIAS_L, ["CASGATE"] * BIAS_NF, nodes, {},
               tiers=TIERS)
    tie(bias, "VDD_TOP")
    sink = row(bias[2] + 3000 + RING + RING_GAP, Y["cascodes"], SINK_W, SINK_L, ["NBR"], ["CASGATE", "VSS"], {},
               kind="nfet")
    tie(sink, "VSS")
    return sink[2]


def resistor_row(x, bottom):
    """R_bias, R_out and the filter resistors side by side in one p-tap ring; every end rises in met3."""
    x0, y0 = x + RING, bottom + RING
    rx, ry, top = x0 + 1500, y0 + 1500, y0
    for low, high, width, length in RESISTORS:
        start, end, right = resistor(rx, ry, width, segments(length, RES_LONGEST), RPM)
        for (hx, hy), net in ((start, low), (end, high)):
            via(VIA1, hx, hy + 600)
            via(VIA2, hx, hy + 1500)
            vwire(MET2, hx, hy + 400, hy + 1700, 400)
            rise(hx, hy + 1500, net)
        top = max(top, ry + 2 * devices.HEAD + nm(max(segments(length, RES_LONGEST))) - 160)
        rx = right + 2000
    outer = ring(x0, y0, rx - 500, top + 1500)
    tie(outer, "VSS")
    return outer


def stacked_array(x0, y0):
    """C_X: each unit a cap_mim_m3_1 under a cap_mim_m3_2, met4 (X) between them, met3 and met5 at VSS.

    A unit's via3 row lies just below its m3_2 plate, never under it: Magic keeps the via3 on capm and capm2 on
    one metal4 plane, and cap2m.8 fails where they meet.
    """
    s = nm(CX_SIDE)
    width = CX_COLUMNS * CX_PITCH_X - 1200
    height = (CX_ROWS - 1) * CX_PITCH_Y + CX_OFFSET + s
    for column in range(CX_COLUMNS):
        for level in range(CX_ROWS):
            x, y = x0 + column * CX_PITCH_X, y0 + level * CX_PITCH_Y
            box(CAPM, x, y, x + s, y + s)
            cuts(VIA3, x + 500, y + 300, x + s - 500, y + 900, 200, 600)
            box(CAPM2, x, y + CX_OFFSET, x + s, y + CX_OFFSET + s)
            cuts(VIA4, x + 1000, y + CX_OFFSET + s - 1800, x + s - 1000, y + CX_OFFSET + s - 400, 800, 800)

    # plates: met3 and met5 VSS around met4 X
    island = (x0 - 5500, y0, x0 - 2500, y0 + height)
    box(MET3, island[0] - 500, y0 - 1000, x0 + width + 1000, y0 + height + 1000)
    box(MET4, x0 - 700, y0 - 700, x0 + width + 700, y0 + height + 700)
    box(MET5, island[0] - 500, y0 - 1000, x0 + width + 1000, y0 + height + 1000)

    # met5 reaches met3 through a met4 island left of X
    box(MET4, *island)
    cuts(VIA3, island[0] + 200, island[1] + 200, island[2] - 200, island[3] - 200, 200, 200)
    cuts(VIA4, island[0] + 400, island[1] + 400, island[2] - 400, island[3] - 400, 800, 800)

    # X leaves by a met4 tab below the array onto met3
    tab = x0 + width - 3000
    box(MET4, tab - 1000, y0 - 5500, tab + 1000, y0 - 700)
    via(VIA3, tab, y0 - 4500, 2)
    rise(tab, y0 - 4500, "IB")

    # VSS down the left margin
    vwire(MET3, LINK_VSS, Y["VSS"], y0, 1000)
    via(VIA2, LINK_VSS, Y["VSS"])
    buses.land("VSS", LINK_VSS)
    risers.append((LINK_VSS, Y["VSS"], y0, "VSS"))
    return x0 + width + 1000, y0 + height + 1000


def filter_cap(x, y, top_net):
    """A filter MIM on VMID: its met3 plate and the met4 bar off its top plate each drop to their bus."""
    s = mim(x, y, CF_SIDE)
    box(MET4, x, y + 3000, x + s, y + 5000)
    tab = x + s - 3000
    box(MET4, tab - 1000, y - 3500, tab + 1000, y + 5000)
    via(VIA3, tab, y - 2800, 2)
    rise(tab, y - 2800, top_net)
    rise(x + 3000, y - 300, "VMID")
    return x + s


def main():
    mains, last = mirror()
    right = cascode_bias(last[2] + 3000)
    resistors = resistor_row(right + 3000, last[1])

    x, top = stacked_array(XL, Y["caps"])
    x = filter_cap(x + 6000, Y["caps"], "FILTER")
    x = filter_cap(x + 3000, Y["caps"], "VMAG")

    # substrate ring under the capacitors, tied to the VSS plate of C_X
    outer = ring(XL - 6500, Y["caps"] - 6000, x + 1000, top + 1000)
    box(MET1, outer[0], outer[1], outer[0] + RING, outer[3])
    strap = Y["caps"] + 10000
    box(MET3, outer[0], strap - 600, XL - 5500, strap + 600)
    box(MET2, outer[0], strap - 400, outer[0] + RING, strap + 400)
    via(VIA1, outer[0] + RING // 2, strap)
    via(VIA2, outer[0] + RING // 2, strap)

    # IA from the mains' gates to the cascodes' drains, and VDD up the right side
    rise(LINK_IA, Y["IA_LOW"], "IA")
    via(VIA2, LINK_IA, Y["IA_LOW"])
    buses.land("IA_LOW", LINK_IA)
    edge_x = max(mains[2], resistors[2], x) + 2000
    rise(edge_x, Y["VDD"], "VDD_TOP")
    via(VIA2, edge_x, Y["VDD"])
    buses.land("VDD", edge_x)
    buses.draw()

    # no two met3 verticals of different nets may meet
    for i, (xa, la, ha, na) in enumerate(risers):
        for xb, lb, hb, nb in risers[i + 1:]:
            assert na == nb or abs(xa - xb) >= 2000 or ha < lb - 1000 or hb < la - 1000, (na, nb, xa, xb)

    for net, text in (("VDD", "VDD"), ("VSS", "VSS"), ("IA", "IA"), ("IB", "IB"), ("NBR", "NBR"),
                      ("VMID", "VMID"), ("VMAG", "VMAG")):
        label(MET2, text, buses.spans[net][0], Y[net])

    write("build/gds/subtractor.gds")


if __name__ == "__main__":
    main()
