#!/usr/bin/env python3
"""whilog bias cell in SKY130, drawn with gdstk into build/gds/bias.gds."""
import os

import gdstk
import klayout.db

import devices
from devices import (BANDS, LI, LVTN, MET1, MET2, MET3, MET4, PAD, PAD_GAP, RING, RING_GAP, RPM, SD, URPM,
                     VIA1, VIA3, Band, begin, box, hwire, mim, nm, pack_trunks, resistor, segments, via,
                     vwire, with_dummies, write)

GAP = Band.gap                 # band to ring
SEG_GAP = 1200                 # between diffusions of one row
ROW_GAP = 3000                 # between rings of one level
PORTS = ("IBIAS", "NBS", "NBR", "VCM", "VCAS", "VMID", "VDD", "VSS")

begin("bias")


# --- finger orders ---

def run(source, drain, count):
    return [source if i % 2 == 0 else drain for i in range(count + 1)]


def seg(width, length, gate, nodes, x=None, dummies=True):
    gates = gate if isinstance(gate, list) else [gate] * (len(nodes) - 1)
    if dummies:
        gates, nodes = with_dummies(gates, nodes)
    return dict(width=width, length=length, gates=gates, nodes=nodes, x=x)


def units(order, drains, gate, source):
    """Two-finger units around their drains, all sharing one source."""
    gates, nodes = [], [source]
    for device in order:
        gates += [gate[device]] * 2
        nodes += [drains[device], source]
    return gates, nodes


def span(segment):
    return len(segment["gates"]) * (nm(segment["length"]) + SD) + SD


def positions(segments, x):
    """Diffusion starts of a row's segments when its ring starts at x."""
    cursor, starts = x + RING + RING_GAP, []
    for segment in segments:
        start = max(cursor, segment["x"] or 0)
        starts.append(start)
        cursor = start + span(segment) + SEG_GAP
    return starts


def above(main, first, last, cascode):
    """x for a cascode segment centred over the main fingers first..last of a segment at main."""
    pitch = nm(main["length"]) + SD
    centre = main["x0"] + SD // 2 + pitch * (first + last + 1) // 2
    cascode["x"] = centre - span(cascode) // 2
    return cascode


# --- MOS rows ---

def mos_segment(x0, y0, segment, kind, connect):
    devices.mos_row(x0, y0, segment["width"], segment["length"], segment["gates"], segment["nodes"],
                    connect, kind=kind, tapped=False)


def row_nets(row):
    gates = [net for s in row["segments"] for net in s["gates"]] + [row["ring"]]
    return gates, [net for s in row["segments"] for net in s["nodes"]]


def draw_row(row, x, y0, below, top_band):
    kind = "pfet" if row["kind"].startswith("pfet") else row["kind"]

    def connect(cx, cy, net):
        (below if cy < y0 else top_band).add(net, cx, cy)

    starts = positions(row["segments"], x)
    for start, segment in zip(starts, row["segments"]):
        segment["x0"] = start
        mos_segment(start, y0, segment, kind, connect)
    height = max(nm(s["width"]) for s in row["segments"])
    right = starts[-1] + span(row["segments"][-1])
    if row["kind"] == "pfet_lvt":
        box(LVTN, starts[0] - 180, y0 - PAD, right + 180, y0 + height + 180)
    ox0, oy0, ox1, oy1 = devices.ring(starts[0] - RING_GAP, y0 - PAD - PAD_GAP, right + RING_GAP,
                                      y0 + height + RING_GAP, well=kind == "pfet")
    box(MET1, ox0, oy0, ox0 + RING, oy1)
    below.add(row["ring"], ox0 + RING // 2, oy0)
    return ox1, oy1


def mos_level(y, rows):
    below = Band(net for row in rows for net in row_nets(row)[0])
    top_band = Band(net for row in rows for net in row_nets(row)[1])
    y0 = below.place(y) + GAP + RING + PAD_GAP + PAD
    x, top = 0, y0
    for row in rows:
        x, ring_top = draw_row(row, x, y0, below, top_band)
        x += ROW_GAP
        top = max(top, ring_top)
    return top_band.place(top)


# --- PNP array, resistors and capacitors ---

PNP_CELL, PNP_PITCH = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40", 6440


def pnp_shapes():
    """The kit's W3p40L3p40 PNP as drawn in its cell library, without labels, pins or boundary."""
    kit = klayout.db.Layout()
    kit.read(os.path.expandvars("$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds"))
    source = kit.cell(PNP_CELL)
    shapes = []
    for index in kit.layer_indexes():
        info = kit.get_info(index)
        if (info.layer, info.datatype) in ((67, 16), (67, 5), (236, 0)):
            continue
        for shape in source.shapes(index).each():
            if not shape.is_text():
                points = [(p.x, p.y) for p in shape.polygon.each_point_hull()]
                shapes.append((info.layer, info.datatype, points))
    return shapes


def pnp_array(x, y, band):
    """Eight PNPs in a 3 x 3 array around a dummy. Collector rings abut, bases are strapped to them in li."""
    shapes = pnp_shapes()
    for i in range(3):
        for j in range(3):
            px, py = x + i * PNP_PITCH, y + j * PNP_PITCH
            for layer, datatype, points in shapes:
                devices.cell.add(gdstk.Polygon([((px + a) / 1000, (py + b) / 1000) for a, b in points],
                                               layer=layer, datatype=datatype))
            box(LI, px + 625, py + 3000, px + 945, py + 3700)
            if (i, j) == (1, 1):
                box(LI, px + 1305, py + 3000, px + 1615, py + 3700)
    # one PNPID over the array, or the 10 nm slits between cells remain
    size = 2 * PNP_PITCH + 6700
    box((82, 44), x + 135, y + 135, x + size - 135, y + size - 135)
    join = x + size + 800
    for j in range(3):
        row_y = y + j * PNP_PITCH + 3350
        for i in range(3):
            if (i, j) != (1, 1):
                via(VIA1, x + i * PNP_PITCH + 3350, row_y)
        hwire(MET2, x + 3000, join + 300, row_y, 400)
        via(VIA1, join, row_y)
    vwire(MET1, join, y + 2 * PNP_PITCH + 3600, y + 3000, 400)
    band.add("veb_e", join, y + 3000)
    ox0, oy0, ox1, oy1 = devices.ring(x - 800, y - 800, join + 1000, y + size + 800)
    box(MET1, ox0, oy0, ox0 + RING, oy1)
    band.add("VSS", ox0 + RING // 2, oy0)
    return ox1, oy1


RESISTORS = [  # name, ends, width, length, implant
    ("XR1", ("source_r", "VSS"), 1.41, 21, RPM),
    ("XRCB", ("cascode_r", "VSS"), 1.41, 105.9, RPM),
    ("XRO", ("replica_drain", "replica_source"), 1.41, 84.3, RPM),
    ("XRQB", ("VDD", "casp_r"), 1.41, 107.3, RPM),
    ("XRCL", ("VDD", "clamp_gate"), 0.35, 114, URPM),
    ("XRCM", ("VDD", "VCM"), 1.41, 310, RPM),
    ("XRCMR", ("VDD", "vcm_ref"), 1.41, 310, RPM),
    ("XRV", ("veb_r", "VSS"), 1.41, 620, RPM),
    ("XRDA", ("VDD", "mid_top"), 1.41, 724, RPM),
]
LONGEST = 80
# Each extracted segment carries a contact resistance (254.77 Ohm on the 1.41 um width, about 1.1 um of body),
# so segments are long, and the core's XR1 is a single segment whose far end comes back down beside it.


def resistor_array(x, y, band):
    rx = x + 1500
    for name, (start_net, end_net), width, length, implant in RESISTORS:
        single = name == "XR1"
        start, end, right = resistor(rx, y + 1500, width, [length] if single else segments(length, LONGEST),
                                     implant)
        band.add(start_net, start[0], start[1] + 1000)
        if single:
            down = right + 800
            box(MET1, end[0], end[1] + 900, down + 200, end[1] + 1300)
            vwire(MET1, down, end[1] + 1300, start[1] + 1000, 400)
            end, right = (down, start[1]), right + 800
        band.add(end_net, end[0], end[1] + 1000)
        rx = right + 1500
    height = 2 * devices.HEAD + nm(LONGEST) + 3000
    ox0, oy0, ox1, oy1 = devices.ring(x, y, rx, y + height)
    box(MET1, ox0, oy0, ox0 + RING, oy1)
    band.add("VSS", ox0 + RING // 2, oy0)
    return ox1, oy1


CAPACITORS = [("XCNS", "NBS", "VSS", 30), ("XCNR", "NBR", "VSS", 50), ("XCM", "VMID", "VSS", 50),
              ("XCCM", "VCM", "VDD", 30)]


def capacitor_row(y, band):
    """Each MIM's bottom plate leaves on a met3 tab to an inner lane, its top plate on a met4 bar to an outer one."""
    x = 0
    for _, top_net, bottom_net, side in CAPACITORS:
        s = mim(x, y, side)
        inner, outer = x + s + 2800, x + s + 4300
        box(MET3, x + s, y + 500, inner + 300, y + 2500)
        box(MET4, x, y + 3000, outer + 500, y + 5000)
        via(VIA3, outer, y + 4000, 2)
        vwire(MET3, inner, y + 500, y + 2500, 600)
        vwire(MET3, outer, y + 3500, y + 4500, 600)
        band.add(bottom_net, inner, y + 500, MET3)
        band.add(top_net, outer, y + 3500, MET3)
        x = outer + 2500


# --- rows ---

GATE_P = {"P1": "gate_p", "P2": "gate_p", "PCB": "gate_p", "PC": "gate_p", "DETP": "gate_p", "PB": "gate_p"}
GATE_P_DRAINS = {"P1": "core_p1", "P2": "core_p2", "PCB": "cascode_n", "PC": "VCAS", "DETP": "sense",
                 "PB": "mid_p"}
# Two rows of 20 um units, the second the mirror of the first, so that every device has its centroid in the
# middle of the pair of rows. The core pair sits on either side of the detector copy.
GATE_P_ORDER = ["PB"] * 7 + ["PCB", "PB", "P1", "DETP", "P2", "PB", "PC", "PB"]
GATE_P_CASCODES = {"PB": ("mid_p", "VMID"), "P1": ("core_p1", "gate_n"), "P2": ("core_p2", "gate_p"),
                   "DETP": ("casp_r", "casp")}


def gate_p_rows(order):
    """A row of the gate_p mirror and, for the row above, each cascode over the units it serves."""
    gates, nodes = units(order, GATE_P_DRAINS, GATE_P, "VDD")
    main = seg(20, 4, gates, nodes)
    main["x"] = main["x0"] = positions([main], 0)[0]
    cascodes, index = [], 0
    while index < len(order):
        device, end = order[index], index
        while end + 1 < len(order) and order[end + 1] == device == "PB":
            end += 1
        if device in GATE_P_CASCODES:
            cascode = seg(20, 1, "casp", run(*GATE_P_CASCODES[device], 2 * (end - index + 1)))
            cascodes.append(above(main, 1 + 2 * index, 2 + 2 * end, cascode))
        index = end + 1
    return (dict(kind="pfet_lvt", ring="VDD", segments=[main]),
            dict(kind="pfet_lvt", ring="VDD", segments=cascodes))


def rows():
    core = dict(kind="nfet", ring="VSS", segments=[
        seg(10, 1, "gate_n", run("source_r", "drain_n2", 8)),
        seg(10, 1, "gate_n", run("VSS", "drain_n1", 4)),
        seg(10, 1, "gate_n", run("source_r", "drain_n2", 8)),
        seg(10, 1, "gate_n", run("VSS", "vcm_ref_sink", 4)),
        seg(8, 1, "gate_n", run("VSS", "casp", 4)),
        seg(20, 1, "vcm_ref", run("nbs_tail", "NBS", 4)),
        seg(2, 1, "low_supply", ["VSS", "hold_gate"]),
    ])
    cascodes_n = dict(kind="nfet", ring="VSS", segments=[
        seg(25, 0.5, "cascode_n", ["drain_n1", "gate_n"]),
        seg(25, 0.5, "cascode_n", ["drain_n2", "gate_p"]),
        seg(25, 0.5, "cascode_n", ["cascode_r", "cascode_n"]),
        seg(25, 0.5, "cascode_n", ["vcm_sink", "VCM"]),
        seg(25, 0.5, "cascode_n", ["vcm_ref_sink", "vcm_ref"]),
        seg(10, 0.5, "clamp_gate", ["VSS", "gate_n"]),
        seg(5, 0.5, "clamp_gate", ["VSS", "veb_g"]),
        seg(5, 0.5, "VCAS", ["replica_drain", "VCAS"]),
    ])
    nbr = dict(kind="nfet", ring="VSS", segments=[
        seg(18, 6, "NBR", ["mid_gate", "VSS", "nbr_tail", "VSS", "replica_source", "VSS"]),
        seg(2, 4, "vcm_ref", ["VSS", "low_supply"]),
    ])
    nbs_gates, nbs_nodes = units(["NS", "CM", "RS2", "NS"],
                                 {"NS": "nbs_tail", "CM": "vcm_sink", "RS2": "replica_source"},
                                 {"NS": "NBS", "CM": "NBS", "RS2": "NBS"}, "VSS")
    long_n = dict(kind="nfet", ring="VSS", segments=[
        seg(10, 2, "IBIAS", ["IBIAS", "VSS", "clamp_gate"]),
        seg(5, 2, "IBIAS", ["inject", "VSS", "inject_leg"]),
        seg(2, 2, "IBIAS", ["casp", "VSS", "sense"]),
        seg(2, 2, "IBIAS", ["VSS", "sense_leg"]),
        seg(6, 2, nbs_gates, nbs_nodes),
        seg(27, 2, "vcm_ref", run("nbr_tail", "NBR", 8)),
        seg(25, 2, "VCM", ["replica_source", "VDD"]),
    ])
    # XMV3 and XMV4 in common centroid, four fingers a diffusion
    leg = dict(kind="nfet_lvt", ring="VSS", segments=[
        seg(20, 4, "veb_g", run(*pair, 4)) for pair in
        (("veb_e", "veb_g"), ("veb_r", "veb_p"), ("veb_r", "veb_p"), ("veb_e", "veb_g"))])

    gate_p_a, cascodes_a = gate_p_rows(GATE_P_ORDER)
    gate_p_b, cascodes_b = gate_p_rows(GATE_P_ORDER[::-1])

    # pfet fingers of 20 um at most, so that no p-diffusion lies 15 um from an n-tap (LU.3)
    copies = [
        seg(144.9 / 8, 4, "gate_p", run("VDD", "nbs_p", 8)),
        seg(17.6, 4, "gate_p", run("VDD", "nbr_pp", 2)),
        seg(8, 4, "gate_p", ["low_supply", "VDD", "hold_gate"]),
        seg(20, 4, *units(["PV3", "DETPV", "PV4"], {"PV3": "veb_p3", "DETPV": "sense_leg", "PV4": "veb_p4"},
                          {"PV3": "veb_p", "DETPV": "veb_p", "PV4": "veb_p"}, "VDD")),
        seg(16.1, 4, "veb_p", ["VDD", "nbs_v"]),
        seg(16.4, 4, "veb_p", run("VDD", "nbr_pv", 2)),
    ]
    mains = dict(kind="pfet_lvt", ring="VDD", segments=copies)
    for start, segment in zip(positions(copies, 0), copies):
        segment["x0"] = start
    cascodes = [
        above(copies[0], 1, 8, seg(144.9 / 8, 1, "casp", run("nbs_p", "NBS", 8))),
        above(copies[1], 1, 2, seg(17.6, 1, "casp", run("nbr_pp", "NBR", 2))),
        above(copies[2], 1, 2, seg(2, 0.35, ["sense", "clamp_gate"], ["inject", "enable", "gate_p"])),
        above(copies[3], 1, 2, seg(20, 1, "casp", run("veb_p3", "veb_g", 2))),
        above(copies[3], 3, 4, seg(2, 0.35, "sense_leg", ["inject_leg", "veb_p"])),
        above(copies[3], 5, 6, seg(20, 1, "casp", run("veb_p4", "veb_p", 2))),
        above(copies[4], 1, 1, seg(16.1, 1, "casp", ["nbs_v", "NBS"])),
        above(copies[5], 1, 2, seg(16.4, 1, "casp", run("nbr_pv", "NBR", 2))),
        seg(10, 0.35, "hold_gate", ["nbs_tail", "NBS"]),
        seg(5, 0.35, "hold_gate", ["nbr_tail", "NBR"]),
    ]
    cascodes_copies = dict(kind="pfet_lvt", ring="VDD", segments=cascodes)

    shift = dict(kind="pfet_lvt", ring="mid_top", segments=[seg(16, 1, "mid_gate", run("mid_top", "mid_gate", 2))])
    follower = dict(kind="pfet_lvt", ring="VMID", segments=[seg(20, 1, "mid_gate", run("VMID", "VSS", 40))])
    return [[core, cascodes_n, nbr], [long_n, leg], [gate_p_a, shift], [cascodes_a], [gate_p_b],
            [cascodes_b, follower], [mains], [cascodes_copies]]


def main():
    passive = Band([])
    y = passive.place(0)
    right, top = pnp_array(1800, y + GAP + RING + 800, passive)
    _, top2 = resistor_array(right + ROW_GAP, y + GAP, passive)
    y = max(top, top2)
    for level in rows():
        y = mos_level(y, level)
    capacitors = Band([])
    capacitors.nets = ["VSS", "VDD", "NBS", "NBR", "VMID", "VCM"]
    y = capacitors.place(y)
    capacitor_row(y + 2000, capacitors)
    passive.nets = list(dict.fromkeys(net for net, _, _, _ in passive.hits))
    passive.place(-GAP - len(passive.nets) * Band.track)
    trunks = pack_trunks(PORTS)
    for band in BANDS:
        band.draw(trunks)
    write("build/gds/bias.gds")


if __name__ == "__main__":
    main()
