#!/usr/bin/env python3
"""whilog channel in SKY130, drawn with gdstk into build/gds/channel.gds."""
from devices import (MET1, MET2, MET3, MET4, RPM, URPM, VIA1, VIA2, VIA3, HEAD, RING, RING_GAP, PAD,
                     PAD_GAP, STRIP, begin, box, hwire, interleave, label, mim, nm, resistor, segments,
                     stripes, via, vwire, with_dummies, write)
import devices

# device sizes, as in netlist/*.spice (um)
STAGES = [
    dict(pair_w=400, pair_l=1, pair_nf=20, tails=40, load=(5.73, 25.54), cm=(2.85, 22.87), cap=108.17),
    dict(pair_w=204, pair_l=1, pair_nf=12, tails=18, load=(2.85, 28.29), cm=(1.41, 25.32), cap=52.64),
] + [dict(pair_w=60, pair_l=1, pair_nf=4, tails=6, load=(1.41, 42.75), cm=(0.69, 37.76), cap=cap)
     for cap in (33.29, 33.29, 33.29, 33.29, 33.29, 29.39)]
STAGE_TAIL_W, STAGE_TAIL_L = 6, 2
RECT_BIG_W, RECT_BIG_NF, RECT_SMALL_W, RECT_SMALL_NF, RECT_L = 189, 7, 27, 1, 2
RECT_TAIL_W, RECT_TAIL_L, RECT_TAIL_UNITS = 18, 6, 2
COUPLE_CAP, COUPLE_RES_W, COUPLE_RES_L, INPUT_RES_L, STAGE3_RES_L = 99.85, 0.35, 135.6, 542, 21.52
FEEDFORWARD_CAP = [60] + [15.6] * 6   # across stages 2 to 8
CASCODE_W, CASCODE_L, CASCODE_NF = 36, 0.5, 2

# geometry in nm
BUS, SUPPLY, GAP = 600, 2000, 500
LANE, LANE_PITCH = 600, 1500   # met3 lanes from the capacitors
# The capacitor band starts under the input tracks, so that every output's drop finds a gap between
# the stacks' lanes with the larger stage 1 and feedforward capacitors.
BAND_X = -3000
WIDTH = {"VSS_BOT": SUPPLY, "VDD_R": SUPPLY, "VSS_MID": SUPPLY, "VDD_TOP": SUPPLY, "SUM": 1000}

begin("channel")


class Buses:
    """A column's own met2 buses, each as long as the stripes that land on it."""

    def __init__(self):
        self.spans = {}

    def land(self, column, y, x):
        low, high, _ = self.spans.get((column, y), (x, x, y))
        self.spans[(column, y)] = (min(low, x), max(high, x), y)

    def draw(self):
        for low, high, y in self.spans.values():
            hwire(MET2, low - 400, high + 400, y)


buses = Buses()


def run_to_bus(x, y, net, bus_y, column):
    """met1 from (x, y) to the net's bus, with a via. A bus along the whole channel is given as (y,)."""
    target = bus_y[net]
    yb = target[0] if isinstance(target, tuple) else target
    vwire(MET1, x, y, yb - 160 if yb < y else yb + 160, STRIP)
    via(VIA1, x, yb)
    if not isinstance(target, tuple):
        buses.land(column, yb, x)


def mos_row(x0, y0, width, length, gates, nodes, bus_y, column, ring_left=None):
    """nfet_01v8 fingers on one diffusion, each stripe and gate pad run to its net's bus."""
    return devices.mos_row(x0, y0, width, length, gates, nodes,
                           lambda x, y, net: run_to_bus(x, y, net, bus_y, column), ring_left)


# --- finger orders ---

def pair_order(nf):
    """Input pair fingers two by two around their drains, ABBA in twos, with TAIL at both ends."""
    units = ["A", "B", "B", "A"] * (nf // 4) + (["A", "B"] if nf % 4 else [])
    gates, nodes = [], ["TAIL"]
    for unit in units:
        gate, drain = ("INP", "OUTN") if unit == "A" else ("INN", "OUTP")
        gates += [gate, gate]
        nodes += [drain, "TAIL"]
    return with_dummies(gates, nodes)


# --- floorplan, bottom up ---

Y = {}
edge = 2000


def place_buses(*names):
    global edge
    for name in names:
        Y[name] = edge + GAP + WIDTH.get(name, BUS) // 2
        edge = Y[name] + WIDTH.get(name, BUS) // 2


def place_row(name, finger):
    global edge
    Y[name] = edge + GAP + RING + PAD_GAP + PAD
    edge = Y[name] + finger + RING_GAP + RING


TALLEST_PAIR = max(nm(s["pair_w"] / s["pair_nf"]) for s in STAGES)
place_buses("VSS_BOT", "NBR")
place_row("rect_tail", nm(RECT_TAIL_W))
place_buses("S1R", "S2R", "INN_R", "INP_R")
place_row("rect_pair", nm(RECT_BIG_W / RECT_BIG_NF))
place_buses("VDD_R", "SUM", "VSS_MID", "NBS")
place_row("stage_tail", nm(STAGE_TAIL_W))
place_buses("TAIL", "INN_S", "INP_S")
place_row("stage_pair", max(TALLEST_PAIR, nm(CASCODE_W / CASCODE_NF)))
place_buses("OUTN", "OUTP", "VDD_TOP", "VCM")
RES_LONGEST = max(max(s["load"][1], s["cm"][1]) for s in STAGES)
Y["res"] = edge + 1500
Y["res_top"] = Y["res"] + 2 * HEAD + nm(RES_LONGEST)
GLOBAL = {net: (Y[net],) for net in ("VSS_BOT", "NBR", "VDD_R", "SUM", "VSS_MID", "NBS", "VDD_TOP", "VCM")}

INPUT_P, INPUT_N = 500, 1400   # input verticals at a column's left
ROWS_X = 3000                  # diffusions start here in a column
drops = []                     # (net, (column, bus), lowest x, highest x) where a capacitor's drop may land


# --- columns ---

def column_inputs(x, previous, gate_buses):
    """met1 verticals from the previous column's outputs down to this column's gate buses."""
    for vx, own, side in ((x + INPUT_P, "OUTP", "INP"), (x + INPUT_N, "OUTN", "INN")):
        lows = [bus for bus in gate_buses if bus.startswith(side)]
        vwire(MET1, vx, min(Y[bus] for bus in lows) - 160, Y[own] + 160, 400)
        via(VIA1, vx, Y[own])
        buses.land(previous, Y[own], vx)
        for bus in lows:
            via(VIA1, vx, Y[bus])
            buses.land(x, Y[bus], vx)


def rectifier_rows(x):
    terminals = {"BP": ("VDD", "S1"), "BN": ("VDD", "S2"), "SP": ("SUM", "S2"), "SN": ("SUM", "S1")}
    counts = {"BP": RECT_BIG_NF, "BN": RECT_BIG_NF, "SP": RECT_SMALL_NF, "SN": RECT_SMALL_NF}
    order, nodes = interleave(terminals, counts, "VDD")
    gate = {"BP": "INP", "SP": "INP", "BN": "INN", "SN": "INN"}
    gates, nodes = with_dummies([gate[device] for device in order], nodes)
    finger = RECT_BIG_W / RECT_BIG_NF
    assert nm(finger) == nm(RECT_SMALL_W / RECT_SMALL_NF), "big and small fingers share one diffusion"
    bus_y = {"INP": Y["INP_R"], "INN": Y["INN_R"], "S1": Y["S1R"], "S2": Y["S2R"],
             "VDD": GLOBAL["VDD_R"], "SUM": GLOBAL["SUM"]}
    pair = mos_row(x + ROWS_X, Y["rect_pair"], finger, RECT_L, gates, nodes, bus_y, x)

    # The tail's stripes rise to the S1 and S2 buses that the pair's sources come down to. Shift the tail until
    # no stripe of one lines up with a stripe of the other, or S1 and S2 short.
    falling = [sx for sx, net in zip(stripes(x + ROWS_X, RECT_L, nodes), nodes) if net in ("S1", "S2")]
    units = {"T1": RECT_TAIL_UNITS, "T2": RECT_TAIL_UNITS}
    order, nodes = interleave({"T1": ("S1", "VSS"), "T2": ("S2", "VSS")}, units, "S1")
    gates, nodes = with_dummies(["NBR"] * len(order), nodes)
    shift = next(shift for shift in range(0, 10000, 50) if all(
        abs(sx - other) >= 800 for sx, net in zip(stripes(x + ROWS_X + shift, RECT_TAIL_L, nodes), nodes)
        if net != "VSS" for other in falling))
    bus_y = {"NBR": GLOBAL["NBR"], "VSS": GLOBAL["VSS_BOT"], "S1": Y["S1R"], "S2": Y["S2R"]}
    tail = mos_row(x + ROWS_X + shift, Y["rect_tail"], RECT_TAIL_W, RECT_TAIL_L, gates, nodes, bus_y, x,
                   ring_left=x + ROWS_X - RING_GAP)
    return [tail, pair]


def tie_rings(rings):
    """One met1 line down the left sides of a column's rings, onto both VSS buses."""
    left = rings[0][0]
    box(MET1, left, Y["VSS_BOT"] - SUPPLY // 2, left + RING, max(r[3] for r in rings))
    for net in ("VSS_BOT", "VSS_MID"):
        via(VIA1, left + RING // 2, Y[net])


def stage_column(x, index, previous, outputs):
    stage = STAGES[index]
    column_inputs(x, previous, ["INP_S", "INN_S", "INP_R", "INN_R"])
    rings = rectifier_rows(x)

    fingers = stage["tails"]
    nodes = ["VSS" if i % 2 == 0 else "TAIL" for i in range(fingers + 1)]
    bus_y = {"NBS": GLOBAL["NBS"], "VSS": GLOBAL["VSS_MID"], "TAIL": Y["TAIL"]}
    rings.append(mos_row(x + ROWS_X, Y["stage_tail"], STAGE_TAIL_W, STAGE_TAIL_L,
                         *with_dummies(["NBS"] * fingers, nodes), bus_y, x))
    bus_y = {"INP": Y["INP_S"], "INN": Y["INN_S"], "TAIL": Y["TAIL"], "OUTN": Y["OUTN"], "OUTP": Y["OUTP"]}
    pair = mos_row(x + ROWS_X, Y["stage_pair"], stage["pair_w"] / stage["pair_nf"], stage["pair_l"],
                   *pair_order(stage["pair_nf"]), bus_y, x)
    rings.append(pair)
    tie_rings(rings)

    # loads and common-mode resistor, clear of the pair's stripes, far ends joined as TOP
    rx, tops = pair[2] + 2000, []
    bus_y = {"OUTN": Y["OUTN"], "OUTP": Y["OUTP"], "VDD_TOP": GLOBAL["VDD_TOP"]}
    for net, (width, length) in (("OUTN", stage["load"]), ("OUTP", stage["load"]), ("VDD_TOP", stage["cm"])):
        start, end, right = resistor(rx, Y["res"], width, [length], RPM)
        run_to_bus(start[0], start[1] + 1000, net, bus_y, x)
        tops.append(end)
        rx = right + 1500
    top = max(end[1] for end in tops) + HEAD + 500
    for tx, ty in tops:
        vwire(MET1, tx, ty + 1000, top + 200, 400)
    hwire(MET1, tops[0][0] - 200, tops[-1][0] + 200, top, 400)

    drops.append((outputs[0], (x, "OUTP"), x + ROWS_X, pair[2]))
    drops.append((outputs[1], (x, "OUTN"), x + ROWS_X, pair[2]))
    return max(ring[2] for ring in rings + [(0, 0, rx, 0)]) + 1500


def couple_column(x, outputs, length):
    """A coupling's bias resistors, from its outputs to VCM. Its capacitors are in the band above."""
    rx = x + 1000
    for bus in ("OUTP", "OUTN"):
        start, end, right = resistor(rx, Y["res"], COUPLE_RES_W, segments(length, RES_LONGEST), URPM)
        run_to_bus(start[0], start[1] + 1000, bus, Y, x)
        run_to_bus(end[0], end[1] + 1000, "VCM", GLOBAL, x)
        rx = right + 2500
    drops.append((outputs[0], (x, "OUTP"), x + 500, rx))
    drops.append((outputs[1], (x, "OUTN"), x + 500, rx))
    return rx


def last_column(x, previous):
    """The rectifier on the last stage's outputs, and the sum cascode."""
    column_inputs(x, previous, ["INP_R", "INN_R"])
    rings = rectifier_rows(x)
    nodes = ["SUM" if i % 2 == 0 else "IOUT" for i in range(CASCODE_NF + 1)]
    bus_y = {"VCAS": Y["INP_S"], "SUM": GLOBAL["SUM"], "IOUT": Y["OUTN"]}
    rings.append(mos_row(x + ROWS_X, Y["stage_pair"], CASCODE_W / CASCODE_NF, CASCODE_L, ["VCAS"] * CASCODE_NF,
                         nodes, bus_y, x))
    tie_rings(rings)
    return max(ring[2] for ring in rings) + 1500


# --- capacitors, in a band above the devices, and the channel that joins them ---

STACKS = [
    [(COUPLE_CAP, "INP", "IN0P"), (COUPLE_CAP, "INN", "IN0N")],
    [(STAGES[0]["cap"], "S1P", "S1N"), (STAGES[1]["cap"], "S2P", "S2N")],
    [(COUPLE_CAP, "S2P", "C3P"), (COUPLE_CAP, "S2N", "C3N")],
    [(STAGES[k]["cap"], f"S{k + 1}P", f"S{k + 1}N") for k in range(2, 7)] + [(STAGES[7]["cap"], "OUTP", "OUTN")],
    [(COUPLE_CAP, "S4P", "C5P"), (COUPLE_CAP, "S4N", "C5N")],
    [(COUPLE_CAP, "S6P", "C7P"), (COUPLE_CAP, "S6N", "C7N")],
]
# feedforward capacitors, each stage's input to its output, in two stacks
FEEDFORWARD = [(side, f"{into}{sign}", f"{out}{sign}")
               for side, into, out in zip(FEEDFORWARD_CAP, ["S1", "C3", "S3", "C5", "S5", "C7", "S7"],
                                          ["S2", "S3", "S4", "S5", "S6", "S7", "OUT"])
               for sign in "PN"]
STACKS += [FEEDFORWARD[:7], FEEDFORWARD[7:]]


def capacitor_band():
    """Each plate leaves on a met3 lane to the right of its stack. A higher capacitor's lanes lie further
    out, so that no lane crosses another's tab."""
    caps, lanes, x = [], [], BAND_X
    for stack in STACKS:
        lane_x = x + max(nm(side) for side, _, _ in stack) + 300 + 2500
        y = 0
        for level, (side, top_net, bottom_net) in enumerate(stack):
            inner, outer = lane_x + 2 * level * LANE_PITCH, lane_x + (2 * level + 1) * LANE_PITCH
            caps.append((x, y, side, inner, outer))
            lanes += [(bottom_net, inner, y + 2500), (top_net, outer, y + 4400)]
            y += nm(side) + 2600
        x = lane_x + 2 * len(stack) * LANE_PITCH + 2000
    return caps, lanes


def draw_capacitors(caps, y0):
    for x, y, side, inner, outer in caps:
        s = mim(x, y0 + y, side)
        box(MET3, x + s, y0 + y + 500, inner + LANE // 2, y0 + y + 2500)
        box(MET4, x, y0 + y + 3000, outer + 500, y0 + y + 5000)
        via(VIA3, outer, y0 + y + 4000, 2)


def tracks_for(lanes):
    """One met2 track a net, from its lanes to its drop onto the devices' bus, lowest free track first."""
    taken = [x for _, x, _ in lanes]
    reach = {}
    for net, x, _ in lanes:
        reach.setdefault(net, []).append(x)
    landing = {}
    for net, key, low, high in drops:
        if net in reach:
            free = (x for x in range(low + 1000, high - 1000, 500) if all(abs(x - other) >= 2000 for other in taken))
            x = next(free, None)
            assert x is not None, f"no room for the drop of {net}"
            taken.append(x)
            landing[net] = (x, key[0], Y[key[1]])
            reach[net].append(x)
    for net in ("INP", "INN"):
        reach[net].append(-3000)
    tracks, ends = {}, []
    for net in sorted(reach, key=lambda n: min(reach[n])):
        low, high = min(reach[net]) - 1000, max(reach[net]) + 1000
        free = next((t for t, end in enumerate(ends) if end < low), len(ends))
        if free == len(ends):
            ends.append(0)
        ends[free] = high
        tracks[net] = (free, low, high)
    return tracks, landing, len(ends)


def draw_channel(tracks, landing, lanes, y_low, y0):
    y_of = {net: y_low + track * 1100 for net, (track, _, _) in tracks.items()}
    for net, (_, low, high) in tracks.items():
        hwire(MET2, low, high, y_of[net])
    for net, x, top in lanes:
        vwire(MET3, x, y_of[net] - 300, y0 + top, LANE)
        via(VIA2, x, y_of[net])
    for net, (x, column, y) in landing.items():
        vwire(MET3, x, y - 300, y_of[net] + 300, LANE)
        via(VIA2, x, y)
        via(VIA2, x, y_of[net])
        buses.land(column, y, x)
    return y_of


def main():
    x = couple_column(0, ("IN0P", "IN0N"), INPUT_RES_L)
    previous, chain = 0, ["IN0", "S1", "S2", "C3", "S3", "S4", "C5", "S5", "S6", "C7", "S7", "OUT"]
    stage = 0
    for net in chain[1:]:
        outputs = (net + "P", net + "N")
        if net.startswith("C"):
            right = couple_column(x, outputs, STAGE3_RES_L if net == "C3" else COUPLE_RES_L)
        else:
            right = stage_column(x, stage, previous, outputs)
            stage += 1
        previous, x = x, right
    right = last_column(x, previous)

    # supplies and biases along the channel, joined at both ends
    left = -4000
    for net, (y,) in GLOBAL.items():
        hwire(MET2, left, right + 2500, y, WIDTH.get(net, BUS))
    for end in (left + 800, right + 1500):
        vwire(MET1, end, Y["VSS_BOT"], Y["VSS_MID"], 600)
        vwire(MET1, end + 1100, Y["VDD_R"], Y["VDD_TOP"], 600)
        for net in ("VSS_BOT", "VSS_MID"):
            via(VIA1, end, Y[net], 2)
        for net in ("VDD_R", "VDD_TOP"):
            via(VIA1, end + 1100, Y[net], 2)

    caps, lanes = capacitor_band()
    tracks, landing, count = tracks_for(lanes)
    y_low = Y["res_top"] + 2000
    y0 = y_low + count * 1100 + 2000
    draw_capacitors(caps, y0)
    y_of = draw_channel(tracks, landing, lanes, y_low, y0)
    buses.draw()

    for net, text in (("VSS_BOT", "VSS"), ("VDD_R", "VDD"), ("NBS", "NBS"), ("NBR", "NBR"), ("VCM", "VCM")):
        label(MET2, text, left + 300, Y[net])
    for net in ("INP", "INN"):
        label(MET2, net, -2500, y_of[net])
    for net, bus in (("OUTP", "OUTP"), ("OUTN", "OUTN")):
        low_x, _, y = buses.spans[(previous, Y[bus])]
        label(MET2, net, low_x, y)
    label(MET2, "VCAS", buses.spans[(x, Y["INP_S"])][0], Y["INP_S"])
    label(MET2, "IOUT", buses.spans[(x, Y["OUTN"])][0], Y["OUTN"])

    write("build/gds/channel.gds")


if __name__ == "__main__":
    main()
