"""ESTRAB input stage layout"""

import os
import sys

import klayout.db as db

GDS = "build/gds/estrab_input.gds"

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "nwell": (64, 20), "poly": (66, 20),
    "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "label": (68, 5), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "npc": (95, 20),
}

# rule values, in um
CONTACT = 0.17
CONTACT_PITCH = 0.34
STRIPE = 0.29
ENDCAP = 0.13
BAR_GAP = 0.2
BAR = 0.4
RING = 0.29
RING_GAP = 0.4
IMPLANT = 0.125
WELL = 0.18
LVTN = 0.18
TRACK = 0.3
TRACK_PITCH = 0.6
LI = 0.17

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("estrab_input")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                            snap(max(x1, x2)), snap(max(y1, y2))))


def contacts_along(x, y1, y2):
    """Column of licons centred on x between y1 and y2."""
    count = max(1, int((y2 - y1 - CONTACT) / CONTACT_PITCH) + 1)
    start = (y1 + y2) / 2 - ((count - 1) * CONTACT_PITCH + CONTACT) / 2
    for k in range(count):
        y = start + k * CONTACT_PITCH
        box("licon", x - CONTACT / 2, y, x + CONTACT / 2, y + CONTACT)


class Island:
    """A finger array: stripes[i] and stripes[i+1] are the terminals of gates[i]."""

    def __init__(self, name, kind, width, length, stripes, gates, well=None, lvt=False):
        self.name, self.kind, self.width, self.length = name, kind, width, length
        self.stripes, self.gates, self.well, self.lvt = stripes, gates, well, lvt
        self.ring_net = well if kind == "p" else "VSS"
        self.span = len(gates) * (length + STRIPE) + STRIPE


def pairs(sequence, source, gate_of, drain_of, dummy=None):
    """Stripes and gates for units of two fingers around a drain, sources shared."""
    stripes, gates = [source], []
    units = ([dummy] if dummy else []) + list(sequence) + ([dummy] if dummy else [])
    for unit in units:
        gates += [gate_of[unit]] * 2
        stripes += [drain_of[unit], source]
    return stripes, gates


def alternate(count, source, drain, gate):
    stripes = [source if k % 2 == 0 else drain for k in range(count + 1)]
    return stripes, [gate] * count


# PMOS pair with the Zener PMOS inside, mirror symmetric, 13.5 um fingers
half = []
for k in range(21):
    half.append("Z" if k % 2 == 0 else ("A" if k % 4 == 1 else "B"))
pmos_order = half + half[::-1]
pmos = pairs(pmos_order, "SP", {"A": "INP", "B": "INN", "Z": "ZG", "D": "SP"},
             {"A": "FNR", "B": "FNL", "Z": "ZD", "D": "SP"}, dummy="D")

# NMOS pair with the Zener NMOS inside, 7.5 um fingers
nmos = pairs("ABZZBA", "SN", {"A": "INP", "B": "INN", "Z": "ZG", "D": "SN"},
             {"A": "FPR", "B": "FPL", "Z": "ZG", "D": "SN"}, dummy="D")

# tails and bias copies, at least 7 um a finger to stay in the model bin of the bias references
ptail = alternate(8, "VDD", "SP", "PB")
zener_source = alternate(1, "VDD", "ZG", "PB")
hold_tail = alternate(1, "VDD", "ZS", "PB")
ntail = alternate(4, "VSS", "SN", "NB")

# mirrors, each unit two fingers
standing = pairs("FGGFFGGF", "VDD", {"F": "PB", "G": "PB", "D": "VDD"},
                 {"F": "ZD", "G": "ZX", "D": "VDD"}, dummy="D")
# Nine units against five cannot both be symmetric, so the five sit 0.16 unit off the nine's centroid.
ret_order = ["U" if k not in (1, 4, 6, 9, 12) else "V" for k in range(14)]
returned = pairs(ret_order, "VDD", {"U": "ZX", "V": "ZX", "D": "VDD"},
                 {"U": "ZX", "V": "SN", "D": "VDD"}, dummy="D")
hold_input = pairs("RQPRRPQR", "ZS", {"R": "ZD", "Q": "FNL", "P": "FNR", "D": "ZS"},
                   {"R": "ZQ", "Q": "ZM", "P": "ZM", "D": "ZS"}, dummy="D")
sink = pairs("ABBAABBA", "VSS", {"A": "ZM", "B": "ZM", "D": "VSS"},
             {"A": "ZD", "B": "ZX", "D": "VSS"}, dummy="D")
load = pairs("ABBA", "VSS", {"A": "ZQ", "B": "ZQ", "D": "VSS"},
             {"A": "ZQ", "B": "ZM", "D": "VSS"}, dummy="D")

ROWS = [
    [Island("input_p", "p", 13.5, 0.15, *pmos, well="SP"),
     Island("miller", "p", 8, 8, ["ZD", "ZD"], ["ZM"], well="ZD")],
    [Island("tail_p", "p", 13, 2, *ptail, well="VDD"),
     Island("zener_source", "p", 13.6, 2, *zener_source, well="VDD"),
     Island("hold_tail", "p", 8, 2, *hold_tail, well="VDD"),
     Island("standing", "p", 3, 2, *standing, well="VDD"),
     Island("return", "p", 2, 2, *returned, well="VDD"),
     Island("hold_input", "p", 1, 0.5, *hold_input, well="VDD")],
    [Island("input_n", "n", 7.5, 0.5, *nmos, lvt=True),
     Island("tail_n", "n", 9, 2, *ntail),
     Island("sink", "n", 2.5, 2, *sink, lvt=True),
     Island("load", "n", 1, 2, *load, lvt=True)],
]

PORTS = ["VDD", "VSS", "INP", "INN", "NB", "PB", "FPL", "FPR", "FNL", "FNR"]


def draw_island(island, x0, y0):
    """Draw one finger array with its ring; return stripe and gate contact positions."""
    w, length = island.width, island.length
    ytop, ybot = y0 + w, y0
    x1 = x0 + island.span
    box("diff", x0, ybot, x1, ytop)
    implant = "nsdm" if island.kind == "n" else "psdm"
    box(implant, x0 - IMPLANT, ybot - IMPLANT, x1 + IMPLANT, ytop + IMPLANT)
    if island.lvt:
        box("lvtn", x0 - LVTN, ybot - LVTN, x1 + LVTN, ytop + LVTN)

    # source and drain stripes
    stripe_x = []
    for k in range(len(island.stripes)):
        x = x0 + k * (length + STRIPE) + STRIPE / 2
        stripe_x.append(x)
        contacts_along(x, ybot + 0.06, ytop - 0.06)

    # gates and their bars
    gate_x = []
    for k in range(len(island.gates)):
        gx = x0 + STRIPE + k * (length + STRIPE)
        gate_x.append(gx)
        box("poly", gx, ytop + ENDCAP, gx + length, ybot - BAR_GAP)
    contacts = []
    bar_top, bar_bottom = ybot - BAR_GAP, ybot - BAR_GAP - BAR
    k = 0
    while k < len(island.gates):
        end = k
        while end + 1 < len(island.gates) and island.gates[end + 1] == island.gates[k]:
            end += 1
        left, right = gate_x[k], gate_x[end] + length
        if right - left < CONTACT + 0.1:
            left, right = (left + right) / 2 - 0.135, (left + right) / 2 + 0.135
        box("poly", left, bar_top, right, bar_bottom)
        cx = stripe_x[(k + end) // 2 + 1] if end > k else (left + right) / 2
        cy = bar_bottom + 0.09
        box("licon", cx - CONTACT / 2, cy, cx + CONTACT / 2, cy + CONTACT)
        box("npc", cx - CONTACT / 2 - 0.1, cy - 0.1, cx + CONTACT / 2 + 0.1, cy + CONTACT + 0.1)
        contacts.append((island.gates[k], cx, cy + CONTACT + 0.08))
        k = end + 1

    # guard ring, contacted on its sides
    inner = (x0 - RING_GAP, bar_bottom - RING_GAP, x1 + RING_GAP, ytop + ENDCAP + RING_GAP)
    outer = (inner[0] - RING, inner[1] - RING, inner[2] + RING, inner[3] + RING)
    box("tap", outer[0], outer[1], inner[0], outer[3])
    box("tap", inner[2], outer[1], outer[2], outer[3])
    box("tap", outer[0], outer[1], outer[2], inner[1])
    box("tap", outer[0], inner[3], outer[2], outer[3])
    ring_implant = "psdm" if island.kind == "n" else "nsdm"
    box(ring_implant, outer[0] - IMPLANT, outer[1] - IMPLANT, inner[0] + IMPLANT, outer[3] + IMPLANT)
    box(ring_implant, inner[2] - IMPLANT, outer[1] - IMPLANT, outer[2] + IMPLANT, outer[3] + IMPLANT)
    box(ring_implant, outer[0] - IMPLANT, outer[1] - IMPLANT, outer[2] + IMPLANT, inner[1] + IMPLANT)
    box(ring_implant, outer[0] - IMPLANT, inner[3] - IMPLANT, outer[2] + IMPLANT, outer[3] + IMPLANT)
    ring_x = [outer[0] + RING / 2, inner[2] + RING / 2]
    for x in ring_x:
        contacts_along(x, outer[1] + 0.12, outer[3] - 0.12)
        box("li1", x - LI / 2, outer[1] + 0.04, x + LI / 2, outer[3] - 0.04)

    # ring contacts under the risers of the ring's own net, for latch-up distance
    for net, x in zip(island.stripes, stripe_x):
        if net == island.ring_net:
            box("licon", x - CONTACT / 2, inner[3] + 0.06, x + CONTACT / 2, inner[3] + 0.06 + CONTACT)
    if island.kind == "p":
        box("nwell", outer[0] - WELL, outer[1] - WELL, outer[2] + WELL, outer[3] + WELL)

    risers = [(net, x, ybot - 0.05) for net, x in zip(island.stripes, stripe_x)]
    risers += [(island.ring_net, x, outer[3] - 0.04) for x in ring_x]
    return outer, risers, contacts


def main():
    print("drawing estrab_input")
    track_gap = 0.4
    right_edge = 0.0

    # place rows from the top down, source and drain tracks above each, gate tracks below
    y = 0.0
    rows_drawn = []
    for number, row in enumerate(ROWS):
        sd = sorted({n for isl in row for n in isl.stripes + [isl.ring_net]})
        gates = sorted({n for isl in row for n in isl.gates})
        tallest = max(isl.width for isl in row)
        y -= track_gap + len(sd) * TRACK_PITCH
        sd_y = {net: y + track_gap + (len(sd) - 1 - k) * TRACK_PITCH + TRACK_PITCH / 2
                for k, net in enumerate(sd)}
        ring_top = y - 0.2
        diff_bottom = ring_top - RING - RING_GAP - ENDCAP - tallest
        x = 0.0
        risers, drops, outers = [], [], []
        for isl in row:
            x += RING + RING_GAP
            outer, island_risers, island_drops = draw_island(isl, x, diff_bottom)
            outers.append(outer)
            risers += island_risers
            drops += island_drops
            gap = 2.2 if isl.kind == "p" else 1.0
            x = outer[2] + gap
        right_edge = max(right_edge, x)
        ring_bottom = min(o[1] for o in outers)
        y = ring_bottom - 0.2
        gate_y = {net: y - track_gap - k * TRACK_PITCH - TRACK_PITCH / 2 for k, net in enumerate(gates)}
        y -= track_gap + len(gates) * TRACK_PITCH
        rows_drawn.append((sd_y, gate_y, risers, drops, outers))
        print(f"  row {number + 1}: {len(row)} arrays, {sum(len(i.gates) for i in row)} fingers")

    # tracks, with a riser or a drop to each terminal
    tracks = []
    for sd_y, gate_y, risers, drops, outers in rows_drawn:
        reach = {}
        for net, x, ytop in risers:
            ty = sd_y[net]
            box("li1", x - LI / 2, ytop, x + LI / 2, ty + 0.085)
            box("mcon", x - CONTACT / 2, ty - CONTACT / 2, x + CONTACT / 2, ty + CONTACT / 2)
            reach.setdefault(("sd", net), []).append(x)
        for net, x, ytop in drops:
            ty = gate_y[net]
            box("li1", x - LI / 2, ytop, x + LI / 2, ty - 0.085)
            box("mcon", x - CONTACT / 2, ty - CONTACT / 2, x + CONTACT / 2, ty + CONTACT / 2)
            reach.setdefault(("gate", net), []).append(x)
        for (side, net), xs in reach.items():
            ty = (sd_y if side == "sd" else gate_y)[net]
            tracks.append([net, ty, min(xs), max(xs)])

    # join the tracks of a net by an li1 column right of the arrays
    nets = {}
    for track in tracks:
        nets.setdefault(track[0], []).append(track)
    column_x = right_edge + 0.5
    for net in sorted(nets):
        group = nets[net]
        if len(group) > 1 or net in PORTS:
            for track in group:
                track[3] = column_x
            if len(group) > 1:
                ys = [t[1] for t in group]
                box("li1", column_x - LI / 2, min(ys) - 0.085, column_x + LI / 2, max(ys) + 0.085)
                for ty in ys:
                    box("mcon", column_x - CONTACT / 2, ty - CONTACT / 2,
                        column_x + CONTACT / 2, ty + CONTACT / 2)
            column_x += 0.6
    for net, ty, xa, xb in tracks:
        box("met1", xa - 0.3, ty - TRACK / 2, max(xb + 0.3, xa + 0.6), ty + TRACK / 2)

    # port labels at the right end of one track each
    for net in PORTS:
        net_tracks = sorted(nets[net], key=lambda t: -t[1])
        _, ty, _, xb = net_tracks[0]
        top.shapes(index["label"]).insert(db.DText(net, snap(xb + 0.1), snap(ty)))

    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)
    bbox = top.dbbox()
    print(f"wrote {GDS}, {bbox.width():.1f} um by {bbox.height():.1f} um")


if __name__ == "__main__":
    sys.exit(main())
