"""ESTRAB bias block layout"""

import sys

from arrays import CONTACT, ENDCAP, LI, PAD, RING, RING_GAP, STRIPE, Canvas, alternate, device, join, piece, sized

GDS = "build/gds/estrab_bias.gds"
canvas = Canvas("estrab_bias")
box = canvas.box

# sizes that the schematic may still change: total width, length, fingers
XM11 = (3, 2, 1)
XM12 = (14, 2, 1)
XMI1 = (1, 0.15, 1)
XMI2 = (2, 0.15, 1)
XM1 = (2, 0.15, 1)
XM2 = (1, 0.15, 1)
XM14 = (1, 0.15, 1)
XM15 = (1, 0.15, 1)
XM16 = (1, 0.15, 1)
XM17 = (1, 0.15, 1)

# Fingers of the mirror and the bias diodes stay at 7 um or wider, in the model bin of the
# schematic's single devices. XM11, XM12 and XM13 are single fingers at their own width.
MIRROR = 10
PB_DIODE = 10
PF_DIODE = 12
XM13 = (2.56, 2, 1)


def dummy(net, width, length):
    return piece([net, net], [net], width, length)


# NB mirror, D G AB CE BA F D: XM0 (A) and XM4 (B) in common centroid, XM6 (C) and XM8 (E)
# on either side of the centre, and the narrow XM13 (G) and XM11 (F) at the ends
mirror = join(
    dummy("VSS", MIRROR, 2),
    piece(*alternate(XM13[2], "ITRIM", "VSS", "NB"), XM13[0] / XM13[2], XM13[1]),
    piece(["IBIAS", "VSS", "PB"], ["IBIAS", "NB"], MIRROR, 2),
    piece(["PF", "VSS", "CASP"], ["NB", "NB"], MIRROR, 2),
    piece(["PB", "VSS", "IBIAS"], ["NB", "IBIAS"], MIRROR, 2),
    device(XM11, "VSS", "IREFP", "NB"),
    dummy("VSS", MIRROR, 2))

# gate line switch and clamp
enable_n = join(device(XM2, "VSS", "NB", "ENB"), device(XM1, "IBIAS", "NB", "EN"))

# NMOS cascode bias stack, its clamp and the enable inverter's NMOS
stack_n = join(
    dummy("VSS", 11.8, 2),
    piece(["CASN", "XCN"], ["CASN"], 11.8, 2),
    piece(["XCN", "VSS", "VSS"], ["CASN", "VSS"], 1.5, 4.5),
    device(XM17, "VSS", "CASN", "ENB"),
    device(XMI1, "VSS", "ENB", "EN"))

# PB pair, XM3 in two units about XM12, and the PB clamp
pb_pair = join(
    piece(["VDD", "VDD", "PB", "VDD"], ["VDD", "PB", "PB"], PB_DIODE, 2),
    device(XM12, "VDD", "IREFN", "PB"),
    piece(["VDD", "PB", "VDD", "VDD"], ["PB", "PB", "VDD"], PB_DIODE, 2),
    device(XM14, "VDD", "PB", "EN"))

# PF pair, XM5 and XM9 in common centroid (ABBA), and the PF clamp
pf_pair = join(
    dummy("VDD", PF_DIODE, 2.2),
    piece(["PF", "VDD", "CASN"], ["PF", "PF"], PF_DIODE, 2.2),
    piece(["CASN", "VDD", "PF"], ["PF", "PF"], PF_DIODE, 2.2),
    dummy("VDD", PF_DIODE, 2.2),
    device(XM15, "VDD", "PF", "EN"))

# PMOS cascode bias stack, its clamp and the enable inverter's PMOS
stack_p = join(
    piece(["VDD", "VDD", "XCP"], ["VDD", "CASP"], 8, 2.2),
    piece(["XCP", "CASP", "XCP"], ["CASP", "CASP"], 10, 1),
    dummy("VDD", 10, 1),
    device(XM16, "VDD", "CASP", "EN"),
    device(XMI2, "VDD", "ENB", "EN"))


# rows from the top, each island at the left edge of its ring
# Every channel lists its track levels from the island outwards. A supply level sits between
# any two bias lines that overlap, and nets on one level share it end to end.
ROWS = [
    {"islands": [(sized("pb_pair", "p", pb_pair, "VDD"), 2.6),
                 (sized("pf_pair", "p", pf_pair, "VDD"), 25.8),
                 (sized("stack_p", "p", stack_p, "VDD"), 51.6)],
     "above": [("CASN", "XCP"), ("VDD",), ("PB", "PF", "CASP", "ENB"), ("VDD",), ("IREFN",)],
     "below": [("PB", "PF", "CASP"), ("VDD",), ("EN",)]},
    {"islands": [(sized("enable_n", "n", enable_n), 2.6),
                 (sized("mirror", "n", mirror), 10.2),
                 (sized("stack_n", "n", stack_n), 49.2)],
     "above": [("VSS",), ("NB", "ITRIM", "PF", "XCN", "ENB"), ("VSS",), ("IBIAS", "CASP", "CASN"),
               ("VSS",), ("PB", "IREFP")],
     "below": [("NB", "CASN"), ("IBIAS",), ("VSS",), ("EN",), ("ENB",)]},
]

# stripes tied to their own gate below the island instead of rising to a track
TIES = {"mirror": "IBIAS"}

# ports on the edges, facing the blocks of the amplifier's floor plan
# The summing stage's left edge sits at FOLD in this cell, the input stage to its left and the
# output stage beyond FOLD + 45.5.
FOLD = 25.6
TOP = {"IBIAS": 4.6, "EN": 76.6, "ITRIM": 12.6}
BOTTOM = {"NB": 6.6, "PB": 24.9, "PF": FOLD + 22.4, "CASP": FOLD + 23.1, "CASN": FOLD + 23.8,
          "IREFP": 72.4, "IREFN": 74.5, "EN": 76.6, "ENB": 77.3}

# met2 columns: net, x, and the channels, rails or edges whose tracks of that net it joins
# The summing stage's three lines come down 2.1 um apart with a supply column between each two,
# and meet their ports by short met1 jogs under the VSS rail.
COLUMNS = [
    ("NB", BOTTOM["NB"], ["n.above", "n.below", "bottom"]),
    ("IBIAS", TOP["IBIAS"], ["top", "n.above", "n.below"]),
    ("ITRIM", TOP["ITRIM"], ["top", "n.above"]),
    ("PB", BOTTOM["PB"], ["p.above", "p.below", "n.above", "bottom"]),
    ("PF", FOLD + 21.0, ["p.above", "p.below", "n.above", "bottom"]),
    ("CASP", BOTTOM["CASP"], ["p.above", "p.below", "n.above", "bottom"]),
    ("CASN", FOLD + 25.2, ["p.above", "n.above", "bottom"]),
    ("CASN", 52.6, ["n.above", "n.below"]),
    ("IREFP", BOTTOM["IREFP"], ["n.above", "bottom"]),
    ("IREFN", BOTTOM["IREFN"], ["p.above", "bottom"]),
    ("EN", BOTTOM["EN"], ["top", "p.below", "n.below", "bottom"]),
    ("ENB", BOTTOM["ENB"], ["p.above", "n.above", "n.below", "bottom"]),
]
for x in (FOLD + 22.05, FOLD + 24.15, (BOTTOM["IREFP"] + BOTTOM["IREFN"]) / 2):
    COLUMNS += [("VDD", x, ["vdd", "p.above", "p.below"]), ("VSS", x, ["n.above", "n.below", "vss"])]

PITCH = 0.6
GAP = 0.4
RAIL = 1.0
RAIL_GAP = 1.0
STUB = 0.6
EDGE = 0.6


def stripe_width(isl, number):
    if number < len(isl.gates) and isl.gates[number] is not None:
        return isl.widths[number]
    return isl.widths[number - 1]


def levels(channel, start, step):
    """Track y of every level, from start outwards by step."""
    return [start + step * (GAP + PITCH / 2 + k * PITCH) for k in range(len(channel))]


def nearest(channel, ys, net):
    for k, nets in enumerate(channel):
        if net in nets:
            return k, ys[k]
    raise ValueError(f"no track for {net}")


def main():
    print("drawing estrab_bias")
    width = max(x for _, x, _ in COLUMNS) + 2.3

    # place the rails, the rows and their channels from the top down
    vdd_y = -STUB - 0.35 - RAIL / 2
    y = vdd_y - RAIL / 2 - RAIL_GAP
    tracks = {}
    drawn = []
    for row, name in zip(ROWS, ("p", "n")):
        above = levels(row["above"], y, -1)
        y = above[-1] - PITCH / 2
        tallest = max(isl.width for isl, _ in row["islands"])
        diff_bottom = y - 0.2 - RING - RING_GAP - ENDCAP - tallest
        outers = []
        for isl, x in row["islands"]:
            outer, risers, contacts = canvas.island(isl, x + RING + RING_GAP, diff_bottom)
            outers.append(outer)
            drawn.append((name, row, isl, outer, risers, contacts, above, diff_bottom, diff_bottom + tallest))
            fingers = len(isl.gates) - isl.gates.count(None)
            print(f"  {isl.name}: {fingers} fingers, {outer[2] - outer[0]:.1f} um wide")
        y = min(o[1] for o in outers) - 0.2
        below = levels(row["below"], y, -1)
        for side, channel, ys in (("above", row["above"], above), ("below", row["below"], below)):
            for k, nets in enumerate(channel):
                for net in nets:
                    tracks[(f"{name}.{side}", k, net)] = [ys[k], None, None]
        y = below[-1] - PITCH / 2
        if name == "p":
            box("nwell", min(o[0] for o in outers) - 0.18, min(o[1] for o in outers) - 0.18,
                max(o[2] for o in outers) + 0.18, max(o[3] for o in outers) + 0.18)
    vss_y = y - RAIL_GAP - RAIL / 2
    bottom_y = vss_y - RAIL / 2 - 0.35 - STUB
    box("met1", 0, vdd_y - RAIL / 2, width, vdd_y + RAIL / 2)
    box("met1", 0, vss_y - RAIL / 2, width, vss_y + RAIL / 2)
    canvas.label("VDD", 0.3, vdd_y)
    canvas.label("VSS", 0.3, vss_y)

    def reach(key, x):
        track = tracks[key]
        track[1] = x if track[1] is None else min(track[1], x)
        track[2] = x if track[2] is None else max(track[2], x)

    # join stripes to the tracks above and gates to the tracks below
    for name, row, isl, outer, risers, contacts, above, diff_bottom, row_top in drawn:
        tied = TIES.get(isl.name)
        for number, (net, x, bottom) in enumerate(risers):
            if net == tied:
                continue
            k, ty = nearest(row["above"], above, net)
            reach((f"{name}.above", k, net), x)

            # strap a short stripe or ring on met1 up to the row's tallest fingers
            top = diff_bottom + stripe_width(isl, number) if number < len(isl.stripes) else outer[3]
            canvas.riser(x, bottom, top, row_top, ty)
        below = levels(row["below"], outer[1] - 0.2, -1)
        for net, x, top in contacts:
            if net == isl.ring_net:
                canvas.ring_tie(x, top, outer)
                continue
            k, ty = nearest(row["below"], below, net)
            canvas.hop(x, top, ty)
            reach((f"{name}.below", k, net), x)

        # tie a diode's drain stripes to the gate contact beside them, under the diffusion
        if tied:
            jog = diff_bottom - 0.75
            stripe_x = [x for net, x, _ in risers if net == tied]
            for net, x, top in contacts:
                if net != tied:
                    continue
                drain = min(stripe_x, key=lambda sx: abs(sx - x))
                box("li1", drain - LI / 2, jog - 0.085, drain + LI / 2, diff_bottom + isl.width - 0.05)
                box("li1", min(drain, x) - LI / 2, jog - 0.085, max(drain, x) + LI / 2, jog + 0.085)

        # contact the ring across each break, because Magic measures the latch-up distance to
        # contacted taps only
        for k, gate in enumerate(isl.gates):
            if gate is None:
                x = outer[0] + RING + RING_GAP + isl.offsets[k] + STRIPE + isl.lengths[k] / 2
                canvas.ring_contact(x, outer[1] + (RING - CONTACT) / 2)
                canvas.ring_contact(x, outer[3] - RING + (RING - CONTACT) / 2)

    # run the supply tracks across the cell and join them to the rails at both ends
    for key in tracks:
        if key[2] in ("VDD", "VSS"):
            reach(key, EDGE)
            reach(key, width - EDGE)
    supply = {"VDD": vdd_y, "VSS": vss_y}
    for net, rail_y in supply.items():
        ys = [track[0] for key, track in tracks.items() if key[2] == net] + [rail_y]
        for x in (EDGE if net == "VDD" else EDGE + 0.7, width - EDGE - (0 if net == "VDD" else 0.7)):
            for key in tracks:
                if key[2] == net:
                    reach(key, x)
            box("met2", x - PAD / 2, min(ys) - PAD / 2, x + PAD / 2, max(ys) + PAD / 2)
            for ty in ys:
                canvas.via(x, ty)

    # draw the columns and the port stubs at the edges
    for net, x, joins in COLUMNS:
        ys = []
        for join_name in joins:
            if join_name == "top":
                box("met1", x - PAD / 2, -STUB, x + PAD / 2, 0)
                canvas.label(net, x, -0.15)
                ys.append(-STUB / 2)
            elif join_name == "bottom":
                port = BOTTOM[net]
                box("met1", port - PAD / 2, bottom_y, port + PAD / 2, bottom_y + STUB)
                box("met1", min(x, port) - PAD / 2, bottom_y + STUB / 2 - PAD / 2,
                    max(x, port) + PAD / 2, bottom_y + STUB / 2 + PAD / 2)
                canvas.label(net, port, bottom_y + 0.15)
                ys.append(bottom_y + STUB / 2)
            elif join_name in ("vdd", "vss"):
                ys.append(vdd_y if join_name == "vdd" else vss_y)
            else:
                keys = [key for key in tracks if key[0] == join_name and key[2] == net]
                if not keys:
                    raise ValueError(f"{net} has no track in {join_name}")
                for key in keys:
                    reach(key, x)
                    ys.append(tracks[key][0])
        box("met2", x - PAD / 2, min(ys) - PAD / 2, x + PAD / 2, max(ys) + PAD / 2)
        for ty in ys:
            canvas.via(x, ty)

    # draw the tracks, refusing two nets that meet on one level
    placed = {}
    for (channel, k, net), (ty, x1, x2) in tracks.items():
        if x1 is None:
            raise ValueError(f"{net} on {channel} level {k} joins nothing")
        for other, a, b in placed.get((channel, k), []):
            if x1 - PAD < b + 0.14 and a - PAD < x2 + 0.14:
                raise ValueError(f"{net} meets {other} on {channel} level {k}")
        placed.setdefault((channel, k), []).append((net, x1, x2))
        box("met1", max(0, x1 - PAD / 2), ty - PAD / 2, min(width, x2 + PAD / 2), ty + PAD / 2)
        if net not in ("VDD", "VSS"):
            print(f"  {net} on {channel} level {k}: {x1:.1f} to {x2:.1f} um")

    canvas.write(GDS)


if __name__ == "__main__":
    sys.exit(main())
