"""Device drawing for the whilog block scripts: SKY130 layers, wires, MOS rows, poly resistors and MIMs.

Coordinates are integers in nm. A script calls begin() for its top cell, draws, then write().
"""
import math
import pathlib

import gdstk

# GDS layers, from the calma lines of sky130A.tech
NWELL, DIFF, TAP, NSDM, PSDM, LVTN = (64, 20), (65, 20), (65, 44), (93, 44), (94, 20), (125, 44)
POLY, LICON, NPC, POLYRES, RPM, URPM = (66, 20), (66, 44), (95, 20), (66, 13), (86, 20), (79, 20)
LI, MCON, MET1, VIA1, MET2, VIA2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44)
MET3, VIA3, MET4, CAPM, VIA4, MET5, CAPM2 = (70, 20), (70, 44), (71, 20), (89, 44), (71, 44), (72, 20), (97, 44)
TEXT = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5), MET5: (72, 5)}
# lower metal, upper metal, cut size, cut space, metal margin
CUT = {VIA1: (MET1, MET2, 150, 170, 85), VIA2: (MET2, MET3, 200, 200, 85), VIA3: (MET3, MET4, 200, 200, 90),
       VIA4: (MET4, MET5, 800, 800, 310)}

SD = 500                       # source or drain stripe between two gates
STRIP = 320                    # met1 on a source, drain or gate
RING, RING_GAP, PAD_GAP = 410, 600, 400
PAD = 570                      # gate pads hang this far below the diffusion
HEAD = 2160                    # poly resistor head, licon.1c + li.5
WELL = 180                     # nwell past a p+ diffusion or an n+ tap

cell = None


def begin(name):
    global cell
    cell = gdstk.Cell(name)
    return cell


def write(path):
    library = gdstk.Library("whilog")
    library.add(cell)
    out = pathlib.Path(path)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)


def nm(value):
    return 5 * round(value * 200)


def box(layer, x0, y0, x1, y1):
    x0, x1, y0, y1 = min(x0, x1), max(x0, x1), min(y0, y1), max(y0, y1)
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer[0], datatype=layer[1]))


def label(layer, text, x, y):
    cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def cuts(layer, x0, y0, x1, y1, size, space):
    """Square cuts centred in the box, as many as fit."""
    pitch = size + space
    nx, ny = max(1, (x1 - x0 + space) // pitch), max(1, (y1 - y0 + space) // pitch)
    sx = x0 + 5 * ((x1 - x0 - nx * pitch + space) // 10)
    sy = y0 + 5 * ((y1 - y0 - ny * pitch + space) // 10)
    for i in range(nx):
        for j in range(ny):
            box(layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)


def via(cut, x, y, count=1):
    lower, upper, size, space, margin = CUT[cut]
    width = count * size + (count - 1) * space
    x0, y0 = x - 5 * (width // 10), y - size // 2
    for i in range(count):
        box(cut, x0 + i * (size + space), y0, x0 + i * (size + space) + size, y0 + size)
    for metal in (lower, upper):
        box(metal, x0 - margin, y0 - margin, x0 + width + margin, y0 + size + margin)


def vwire(layer, x, y0, y1, width):
    box(layer, x - width // 2, min(y0, y1), x + width // 2, max(y0, y1))


def hwire(layer, x0, x1, y, width=600):
    box(layer, min(x0, x1), y - width // 2, max(x0, x1), y + width // 2)


# --- devices ---

def ring(x0, y0, x1, y1, well=False):
    """Tap ring around the box, with mcons down its left side for a met1 line: p+ on the substrate, or n+ in
    an nwell that covers the box (well=True, for pfets)."""
    ox0, oy0, ox1, oy1 = x0 - RING, y0 - RING, x1 + RING, y1 + RING
    for side in ((ox0, oy0, x0, oy1), (x1, oy0, ox1, oy1), (x0, oy0, x1, y0), (x0, y1, x1, oy1)):
        box(TAP, *side)
        box(LI, *side)
    for side in ((ox0 - 125, oy0 - 125, x0 + 125, oy1 + 125), (x1 - 125, oy0 - 125, ox1 + 125, oy1 + 125),
                 (x0, oy0 - 125, x1, y0 + 125), (x0, y1 - 125, x1, oy1 + 125)):
        box(NSDM if well else PSDM, *side)
    if well:
        box(NWELL, ox0 - WELL, oy0 - WELL, ox1 + WELL, oy1 + WELL)
    cuts(LICON, ox0, y0, x0, y1, 170, 170)
    cuts(LICON, x1, y0, ox1, y1, 170, 170)
    cuts(LICON, x0 + 200, oy0, x1 - 200, y0, 170, 170)
    cuts(LICON, x0 + 200, y1, x1 - 200, oy1, 170, 170)
    cuts(MCON, ox0 + 120, y0, x0 - 120, y1, 170, 190)
    return ox0, oy0, ox1, oy1


def mos_row(x0, y0, width, length, gates, nodes, connect, ring_left=None, kind="nfet", tapped=True):
    """MOS fingers on one diffusion, gate pads below it, in a tap ring unless tapped is False (for rows that
    share a ring drawn by their script). kind is nfet, nfet_lvt, pfet or pfet_lvt.

    gates[i] lies between nodes[i] and nodes[i + 1]. connect(x, y, net) wires a gate pad or a stripe from
    (x, y) to its net. An end finger whose gate is on its outer node is a dummy, tied to that node at the
    pad: all three of its terminals on one net, so LVS drops it. Returns the ring's outer box, or None.
    """
    w, l = nm(width), nm(length)
    pitch = l + SD
    x1 = x0 + len(gates) * pitch + SD
    pfet = kind.startswith("pfet")
    box(DIFF, x0, y0, x1, y0 + w)
    box(PSDM if pfet else NSDM, x0 - 125, y0 - 125, x1 + 125, y0 + w + 125)
    if kind.endswith("_lvt"):
        box(LVTN, x0 - 180, y0 - PAD, x1 + 180, y0 + w + 180)

    # gates and pads
    count = max(1, (l - 100 + 170) // 340)
    half = 170 * count - 85
    for i, net in enumerate(gates):
        gx = x0 + SD + i * pitch
        cx = gx + l // 2
        box(POLY, gx, y0 - PAD, gx + l, y0 + w + 150)
        if l < 270:
            # a pad as wide as a short gate leaves poly 0.05 um past its licon (licon.8a)
            box(POLY, cx - 135, y0 - PAD, cx + 135, y0 - 220)
        for k in range(count):
            box(LICON, cx - half + 340 * k, y0 - 470, cx - half + 340 * k + 170, y0 - 300)
        box(LI, cx - half - 85, y0 - 520, cx + half + 85, y0 - 250)
        box(MCON, cx - 85, y0 - 470, cx + 85, y0 - 300)
        box(MET1, cx - STRIP // 2, y0 - 530, cx + STRIP // 2, y0 - 240)
        outer = 0 if i == 0 else len(nodes) - 1 if i == len(gates) - 1 else None
        if outer is not None and nodes[outer] == net:
            sx = x0 + outer * pitch + SD // 2
            box(MET1, min(cx, sx) - STRIP // 2, y0 - 530, max(cx, sx) + STRIP // 2, y0 - 240)
        else:
            connect(cx, y0 - 240, net)
    # npc 0.1 um past the pad licons (licon.15), which overhang a gate under 0.27 um
    margin = 100 + max(0, half - l // 2)
    box(NPC, x0 + SD - margin, y0 - 570, x1 - SD + margin, y0 - 200)

    # sources and drains
    count = (w - 240 + 170) // 340
    top = y0 + 120 + count * 340 - 170
    for j, net in enumerate(nodes):
        cx = x0 + j * pitch + SD // 2
        cuts(LICON, cx - 85, y0 + 120, cx + 85, top, 170, 170)
        box(LI, cx - 85, y0 + 40, cx + 85, top + 80)
        cuts(MCON, cx - 85, y0 + 40, cx + 85, top + 80, 170, 190)
        dummy_end = (j == 0 and gates[0] == net) or (j == len(nodes) - 1 and gates[-1] == net)
        box(MET1, cx - STRIP // 2, y0 - 530 if dummy_end else y0, cx + STRIP // 2, y0 + w)
        connect(cx, y0 + w // 2, net)
    if tapped:
        return ring(ring_left or x0 - RING_GAP, y0 - PAD - PAD_GAP, x1 + RING_GAP, y0 + w + RING_GAP, well=pfet)
    return None


def stripes(x0, length, nodes):
    return [x0 + j * (nm(length) + SD) + SD // 2 for j in range(len(nodes))]


def resistor(x, y, width, lengths, implant):
    """Precision poly resistor in straight vertical segments, joined in met1 at alternate ends.

    Magic extracts a segment's length from its POLYRES, which reaches 0.08 um into each head, so the body
    between the heads is 0.16 um shorter than the segment.
    """
    w = nm(width)
    gap = max(600, w // 2)
    slots = max(1, (w - 160 + 520) // 710)
    heads = []
    for i, length in enumerate(lengths):
        sx, body = x + i * (w + gap), nm(length) - 160
        box(POLY, sx, y, sx + w, y + 2 * HEAD + body)
        box(POLYRES, sx, y + HEAD - 80, sx + w, y + HEAD + body + 80)
        first = sx + 5 * ((w - slots * 190 - (slots - 1) * 520) // 10)
        last = first + (slots - 1) * 710 + 190
        for hy in (y, y + HEAD + body):
            for k in range(slots):
                box(LICON, first + k * 710, hy + 80, first + k * 710 + 190, hy + 2080)
            box(LI, first - 80, hy + 80, last + 80, hy + 2080)
            cuts(MCON, first - 80, hy + 80, last + 80, hy + 2080, 170, 190)
            box(MET1, min(first - 80, sx + w // 2 - 175), hy + 20, max(last + 80, sx + w // 2 + 175), hy + 2140)
        heads.append((sx + w // 2, y, y + HEAD + body))
    for i in range(len(lengths) - 1):
        hy = heads[i][2] if i % 2 == 0 else heads[i][1]
        box(MET1, heads[i][0], hy + 20, heads[i + 1][0], hy + 2140)
    x1 = x + len(lengths) * (w + gap) - gap
    y1 = y + 2 * HEAD + max(nm(length) for length in lengths) - 160
    grow = max(200, 5 * -(-(1270 - (x1 - x)) // 10))   # rpm.1a
    box(implant, x - grow, y - 200, x1 + grow, y1 + 200)
    box(PSDM, x - 110, y - 110, x1 + 110, y1 + 110)
    box(NPC, x - 95, y - 95, x1 + 95, y1 + 95)
    end = heads[-1][:2] if len(lengths) % 2 == 0 else (heads[-1][0], heads[-1][2])
    return heads[0][:2], end, x1


def segments(length, longest):
    """An even number of segments, so that both ends of the resistor lie at its foot."""
    count = math.ceil(length / longest)
    count += count % 2
    total = nm(length)
    base = 5 * (total // (5 * count))
    extra = (total - base * count) // 5
    return [(base + (5 if i < extra else 0)) / 1000 for i in range(count)]


def mim(x, y, side):
    """cap_mim_m3_1 whose top plate is reached only under the met4 bar that leaves it.

    Magic counts met4 over met3 as wiring even where capm screens the two, so a met4 sheet over the whole
    capacitor would add about 4 % to it in the extracted netlist.
    """
    s = nm(side)
    box(CAPM, x, y, x + s, y + s)
    box(MET3, x - 300, y - 300, x + s + 300, y + s + 300)
    cuts(VIA3, x + 500, y + 3300, x + s - 500, y + 4700, 200, 600)
    return s


# --- met2 bus bands and met3 trunks ---

SUPPLIES = ("VDD", "VSS")
BANDS = []


class Band:
    """met2 buses across a block, one a net, that stripes, gate pads and plates reach by met1 verticals (or
    met3 ones, from a plate). Every band joins the block's register for pack_trunks()."""
    gap, track, width = 1200, 800, 400

    def __init__(self, nets):
        self.nets = list(dict.fromkeys(nets))
        self.hits = []
        BANDS.append(self)

    def place(self, y):
        self.y = {net: y + self.gap + self.width // 2 + i * self.track for i, net in enumerate(self.nets)}
        return y + self.gap + len(self.nets) * self.track

    def add(self, net, x, y, layer=MET1):
        self.hits.append((net, x, y, layer))

    def draw(self, trunks):
        spans = {}
        for net, x, y, layer in self.hits:
            bus = self.y[net]
            sign = 1 if bus > y else -1
            if layer == MET1:
                vwire(MET1, x, y, bus + sign * 160, STRIP)
                via(VIA1, x, bus)
            else:
                vwire(MET3, x, y, bus + sign * 300, 600)
                via(VIA2, x, bus)
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net, (low, high) in spans.items():
            if net in trunks:
                low = min(low, trunks[net])
                via(VIA2, trunks[net], self.y[net], 2 if net in SUPPLIES else 1)
            hwire(MET2, low - 400, high + 400, self.y[net], self.width)


def pack_trunks(ports):
    """One met3 trunk a net left of the block, joining its buses in every band; trunks whose spans do not
    meet share a track. The ports are labelled on their trunks."""
    reach = {}
    for band in BANDS:
        for net, _, _, _ in band.hits:
            reach.setdefault(net, set()).add(band.y[net])
    trunks, ends = {"VDD": -1500, "VSS": -3500}, []
    for net in sorted(reach, key=lambda n: min(reach[n])):
        if net in SUPPLIES or (len(reach[net]) < 2 and net not in ports):
            continue
        low, high = min(reach[net]) - 400, max(reach[net]) + 400
        track = next((t for t, end in enumerate(ends) if end + 1000 < low), len(ends))
        if track == len(ends):
            ends.append(0)
        ends[track] = high
        trunks[net] = -5500 - 1000 * track
        vwire(MET3, trunks[net], low, high, 400)
    for net in SUPPLIES:
        vwire(MET3, trunks[net], min(reach[net]) - 600, max(reach[net]) + 600, 1200)
    for net in ports:
        label(MET3, net, trunks[net], min(reach[net]))
    return trunks


# --- finger orders ---

def interleave(terminals, counts, start):
    """The finger order on one diffusion, starting and ending on the net start, whose devices' centroids lie
    nearest the middle. Neighbouring fingers must share a net, so the order is searched for."""
    total = sum(counts.values())
    middle = (total - 1) / 2
    best = [None, math.inf]

    def walk(order, node, left, sums):
        if len(order) == total:
            cost = sum(abs(sums[d] / counts[d] - middle) * counts[d] for d in counts)
            if node == start and cost < best[1] - 1e-9:
                best[:] = [list(order), cost]
            return
        for device in counts:
            a, b = terminals[device]
            if left[device] and node in (a, b):
                left[device] -= 1
                sums[device] += len(order)
                order.append(device)
                walk(order, b if node == a else a, left, sums)
                order.pop()
                sums[device] -= len(order)
                left[device] += 1

    walk([], start, dict(counts), {d: 0 for d in counts})
    node, nodes = start, [start]
    for device in best[0]:
        a, b = terminals[device]
        node = b if node == a else a
        nodes.append(node)
    return best[0], nodes


def with_dummies(gates, nodes):
    return [nodes[0]] + gates + [nodes[-1]], [nodes[0]] + nodes + [nodes[-1]]
