"""ESTRAB input stage layout"""

import sys

from arrays import CONTACT, ENDCAP, LI, RING, RING_GAP, TRACK, TRACK_PITCH, Canvas, Island, alternate, pairs

GDS = "build/gds/estrab_input.gds"
canvas = Canvas("estrab_input")
box = canvas.box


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
            outer, island_risers, island_drops = canvas.island(isl, x, diff_bottom)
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
        canvas.label(net, xb + 0.1, ty)

    canvas.write(GDS)


if __name__ == "__main__":
    sys.exit(main())
