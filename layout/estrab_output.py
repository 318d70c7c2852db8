"""ESTRAB output stage layout"""

import sys

from arrays import CONTACT, ENDCAP, HEAD, LI, PAD, RING, RING_GAP, STRIPE, Canvas, device, join, sized

GDS = "build/gds/estrab_output.gds"
canvas = Canvas("estrab_output")
box = canvas.box

# sizes that the schematic may still change: total width, length, fingers
XMR1 = (4.9, 0.18, 1)
XMR3 = (10, 0.25, 1)
XMON = (250, 0.25, 12)
MILLER = (27, 27)
NULLING = (1, 24)

XMOP = (360, 0.18, 12)
XMFP = (300, 0.2, 10)
XMR2 = (225, 0.2, 8)
XMFN = (80, 0.3, 4)
XMFNL = (160, 0.3, 8)
XMR4 = (15.4, 0.3, 2)
CLAMP = (1, 0.15, 1)

# ports on the edges, facing the summing stage (left) and the bias block (top)
HEIGHT = 94.6
LEFT = {"AL": 61.0, "GP": 58.6, "BL": 34.1, "GN": 31.7}
TOP = {"VBP": 1.3, "VBN": 3.4, "EN": 5.5, "ENB": 6.2}

# met2 columns beside the left edge, each twin pair about the VSS column
COLUMN_X = {"AL": 7.5, "GP": 8.2, "VSS": 8.9, "GN": 9.6, "BL": 10.3, "VDD": 11.0}

PITCH = 0.6
GAP = 0.4
RAIL = 2.0
RAIL_GAP = 1.0
STUB = 0.6
ROW_GAP = {"p": 2.0, "n": 1.5, "clamp": 2.5}


def with_dummies(piece, net):
    """Close a piece with a dummy finger at each end, on the same diffusion."""
    stripes, gates, widths, lengths = piece
    return [net] + stripes + [net], [net] + gates + [net], widths[:1] + widths + widths[:1], \
        lengths[:1] + lengths + lengths[:1]


# floating PMOS pair, mirrored about the line between their wells, with dummies on the wells' nets
floating_mirror = sized("xmfpl", "p", with_dummies(device(XMFP, "AL", "BL", "VBP"), "AL"), well="AL")
floating_gate = sized("xmfp", "p", with_dummies(device(XMFP, "GP", "GN", "VBP"), "GP"), well="GP")

# XMR2 in its own well on XP, beside XMFP
reference_p = sized("xmr2", "p", device(XMR2, "XP", "VBP", "VBP"), well="XP")

# XMR1 beside the output PMOS, its dummies on VDD
output_p = sized("xmop", "p", join(device(XMR1, "VDD", "XP", "XP"),
                                    with_dummies(device(XMOP, "VDD", "OUT", "GP"), "VDD")), well="VDD")

# floating NMOS pair in units of two fingers, D BBA R ABB D, mirrored about XMR4 at the centre
unit_dummy = device((2 * XMFN[0] / XMFN[2], XMFN[1], 2), "VSS", "VSS", "VSS")
unit_gate = device((2 * XMFN[0] / XMFN[2], XMFN[1], 2), "GN", "GP", "VBN")
unit_mirror = device((2 * XMFNL[0] / XMFNL[2], XMFNL[1], 2), "BL", "AL", "VBN")
floating_n = sized("xmfn", "n", join(unit_dummy, unit_mirror, unit_mirror, unit_gate,
                                      device(XMR4, "XN", "VBN", "VBN"),
                                      unit_gate, unit_mirror, unit_mirror, unit_dummy), lvt=True)

# XMR3 beside the output NMOS, its dummies on VSS
output_n = sized("xmon", "n", join(device(XMR3, "VSS", "XN", "XN"),
                                    with_dummies(device(XMON, "VSS", "OUT", "GN"), "VSS")), lvt=True)

# enable clamps, standard threshold
clamp_p = sized("clamp_p", "p", join(device(CLAMP, "VDD", "GP", "EN"), device(CLAMP, "VDD", "VBP", "EN")),
                 well="VDD")
clamp_n = sized("clamp_n", "n", join(device(CLAMP, "VSS", "GN", "ENB"), device(CLAMP, "VSS", "VBN", "ENB")))

# rows from the bottom, with the gate levels below each row and the source and drain levels above,
# both listed from the islands outwards; twins sit about the supply level
# The NMOS row is raised until its GN and BL levels meet their ports at the left edge.
ROWS = [
    ("n", [floating_n, output_n], [["XN"], ["VBN"], ["GN"]],
     [["AL"], ["XN"], ["GN"], ["VSS"], ["GP"], ["VBN"], ["BL"]]),
    ("clamp", [clamp_n, clamp_p], [["ENB"], ["EN"]],
     [["VSS"], ["VDD"], ["GN"], ["GP"], ["VBN"], ["VBP"]]),
    ("p", [floating_mirror, floating_gate, reference_p, output_p], [["XP"], ["VBP"], ["GP"]],
     [["XP"], ["VBP"], ["BL"], ["GN"], ["VDD"], ["GP"], ["AL"]]),
]

# output devices' stripes carried on met1 straps and met2 buses instead of tracks
BUSES = {"xmop": ("OUT", "VDD"), "xmon": ("VSS", "OUT")}


def ring_height(isl):
    return isl.width + ENDCAP + 2 * (RING_GAP + RING) + 0.6


def levels(count, start, step):
    return [start + step * (GAP + PITCH / 2 + k * PITCH) for k in range(count)]


def main():
    print("drawing estrab_output")
    tracks = {}
    spans = []

    def reach(channel, net, x):
        track = tracks[(channel, net)]
        track[1] = x if track[1] is None else min(track[1], x)
        track[2] = x if track[2] is None else max(track[2], x)

    # stack the rows, spreading the free height between the clamp row and its neighbours
    needed = STUB + 0.35 + 2 * (RAIL + RAIL_GAP)
    for _, islands, below, above in ROWS:
        needed += (len(below) + len(above)) * PITCH + GAP + 0.4 + max(ring_height(i) for i in islands)
    _, islands, below, above = ROWS[0]
    level = RING_GAP + RING + ENDCAP + max(isl.width for isl in islands) + 0.2 + PITCH / 2
    raise_n = LEFT["GN"] - (RAIL + RAIL_GAP + GAP + PITCH * len(below) + 0.2 + 1.29 + level +
                            PITCH * above.index(["GN"]))
    spare = max(0.0, HEIGHT - needed - raise_n) / 2
    y = RAIL + RAIL_GAP + raise_n
    vss_y = RAIL / 2

    # place islands left to right from the columns, the floating pairs about one axis
    left = COLUMN_X["VDD"] + 1.2
    axis = left + max(floating_n.span / 2, floating_mirror.span + RING + RING_GAP + ROW_GAP["p"] / 2) + \
        RING + RING_GAP
    starts = {"xmfn": axis - floating_n.span / 2, "xmfpl": axis - ROW_GAP["p"] / 2 - RING - RING_GAP - floating_mirror.span,
              "xmfp": axis + ROW_GAP["p"] / 2 + RING + RING_GAP, "clamp_n": left + RING + RING_GAP}

    drawn = []
    for row, (name, islands, below, above) in enumerate(ROWS):
        if row:
            y += spare
        gate_y = levels(len(below), y + GAP + PITCH * len(below) + 0.2, -1)
        for k, nets in enumerate(below):
            for net in nets:
                tracks[(name + ".below", net)] = [gate_y[k], None, None]
        y += GAP + PITCH * len(below) + 0.2
        diff_bottom = y + 1.29
        tallest = max(isl.width for isl in islands)
        x = None
        for isl in islands:
            x0 = starts.get(isl.name, x)
            outer, risers, contacts = canvas.island(isl, x0, diff_bottom)
            x = outer[2] + ROW_GAP[name] + RING + RING_GAP
            drawn.append((name, isl, outer, risers, contacts, diff_bottom, diff_bottom + tallest))
            fingers = len(isl.gates) - isl.gates.count(None)
            print(f"  {isl.name}: {fingers} fingers, {outer[2] - outer[0]:.1f} um by {outer[3] - outer[1]:.1f} um")
        y = diff_bottom + tallest + ENDCAP + RING_GAP + RING + 0.2
        sd_y = levels(len(above), y - GAP, 1)
        for k, nets in enumerate(above):
            for net in nets:
                tracks[(name + ".above", net)] = [sd_y[k], None, None]
        y = sd_y[-1] + PITCH / 2
    vdd_y = y + RAIL_GAP + RAIL / 2
    height = vdd_y + RAIL / 2 + 0.35 + STUB

    # join stripes to the tracks above and gates to the tracks below
    bus_x = {}
    for name, isl, outer, risers, contacts, diff_bottom, row_top in drawn:
        bus = BUSES.get(isl.name)
        first = isl.gates.index(None) + 1 if bus else len(isl.stripes)
        for number, (net, x, bottom) in enumerate(risers):
            if number < len(isl.stripes):
                gate = number if number < len(isl.gates) and isl.gates[number] is not None else number - 1
                top = diff_bottom + isl.widths[gate]
            else:
                top = row_top
            if first <= number < len(isl.stripes):
                strap(isl, net, x, diff_bottom, top, outer, bus)
                bus_x.setdefault(isl.name, []).append(x)
                continue
            reach(name + ".above", net, x)
            canvas.riser(x, bottom, top, row_top, tracks[(name + ".above", net)][0])
        for net, x, top in contacts:
            if net == isl.ring_net:
                canvas.ring_tie(x, top, outer)
                continue
            canvas.hop(x, top, tracks[(name + ".below", net)][0])
            reach(name + ".below", net, x)

        # contact the ring across each break, for Magic's latch-up distance
        for k, gate in enumerate(isl.gates):
            if gate is None:
                x = outer[0] + RING + RING_GAP + isl.offsets[k] + STRIPE + isl.lengths[k] / 2
                canvas.ring_contact(x, outer[1] + (RING - CONTACT) / 2)
                canvas.ring_contact(x, outer[3] - RING + (RING - CONTACT) / 2)
        spans.append((isl.name, outer))

    outers = dict(spans)
    xmop, xmon = outers["xmop"], outers["xmon"]
    out_x = max(xmop[2], xmon[2]) + 2.0
    resistor_x = out_x + 4.0
    cap_x = resistor_x + NULLING[0] + 2.5
    width = cap_x + MILLER[0] + 3.5

    # output buses
    buses = {}
    for isl_name, outer in (("xmop", xmop), ("xmon", xmon)):
        low_net, high_net = BUSES[isl_name]
        diff_bottom = outer[1] + 1.29
        diff_top = outer[3] - ENDCAP - RING_GAP - RING
        third = (diff_top - diff_bottom) / 3
        x1, x2 = min(bus_x[isl_name]) - 0.3, max(bus_x[isl_name]) + 0.3
        buses[(isl_name, low_net)] = (x1, diff_bottom + 0.2, x2, diff_bottom + third)
        buses[(isl_name, high_net)] = (x1, diff_top - third, x2, diff_top - 0.2)
    for (isl_name, net), (x1, y1, x2, y2) in buses.items():
        if net == "OUT":
            x2 = out_x
        elif net == "VDD":
            y2 = vdd_y
        else:
            y1 = vss_y
        box("met2", x1, y1, x2, y2)
    y_mid = (sum(buses[(n, "OUT")][1] + buses[(n, "OUT")][3] for n in ("xmop", "xmon"))) / 4
    out_low = buses[("xmon", "OUT")][1]
    out_high = buses[("xmop", "OUT")][3]
    box("met2", out_x - 1.5, out_low, out_x + 1.5, out_high)
    box("met3", out_x - 1.5, out_low, out_x + 1.5, out_high)
    canvas.cuts("via2", out_x - 1.4, out_low + 0.1, out_x + 1.4, out_high - 0.1, 0.2, 0.4)

    # Miller capacitors and nulling resistors, mirrored about the OUT band
    canvas.mim(cap_x, y_mid + 0.6, *MILLER)
    canvas.mim(cap_x, y_mid - 0.6 - MILLER[1], *MILLER)
    heads = {"CP": canvas.poly_resistor(resistor_x, y_mid + 1.5 + HEAD, *NULLING),
             "CN": canvas.poly_resistor(resistor_x, y_mid - 1.5 - HEAD - NULLING[1], *NULLING)}
    band = (out_x - 1.5, y_mid - 0.6, width - 0.6, y_mid + 0.6)
    box("met3", *band)

    # bring OUT down to met1 at the right edge
    canvas.stack(width - 0.9, y_mid, "met1", "met3")
    box("met1", width - 1.2, y_mid - 0.3, width, y_mid + 0.3)
    canvas.label("OUT", width - 0.3, y_mid)

    # take each top plate out on met4 to the far head of its resistor
    plate_edge = cap_x + MILLER[0] / 2
    for net, far in (("CP", "r1"), ("CN", "r0")):
        hx, hy = heads[net][far]
        canvas.stack(hx, hy, "li1", "met4")
        if net == "CP":
            box("met4", hx - 0.25, y_mid + 0.6 + MILLER[1] - 2.0, plate_edge, hy + 0.25)
        else:
            box("met4", hx - 0.25, hy - 0.25, plate_edge, y_mid - 0.6 - MILLER[1] + 2.0)

    # nulling resistors to GP below the PMOS row and GN above the NMOS row
    for net, head, channel in (("GP", heads["CP"]["r0"], "p.below"), ("GN", heads["CN"]["r1"], "n.above")):
        hx, hy = head
        reach(channel, net, hx)
        ty = tracks[(channel, net)][0]
        canvas.stack(hx, hy, "li1", "met2")
        box("met2", hx - PAD / 2, min(hy, ty) - PAD / 2, hx + PAD / 2, max(hy, ty) + PAD / 2)
        canvas.via(hx, ty)

    # rails on met1 and met2 with via arrays
    for net, ry in (("VDD", vdd_y), ("VSS", vss_y)):
        box("met1", 0, ry - RAIL / 2, width, ry + RAIL / 2)
        box("met2", COLUMN_X["VDD"] - PAD / 2, ry - RAIL / 2, width, ry + RAIL / 2)
        canvas.cuts("via", COLUMN_X["VDD"] + 0.5, ry - RAIL / 2 + 0.1, width - 0.1, ry + RAIL / 2 - 0.1,
                    0.15, 0.4)
        canvas.label(net, 0.3, ry)

    # columns: net, x and the levels that they join
    columns = [
        ("VBP", TOP["VBP"], ["top", "p.above", "p.below", "clamp.above"]),
        ("VBN", TOP["VBN"], ["top", "clamp.above", "n.above", "n.below"]),
        ("EN", TOP["EN"], ["top", "clamp.below"]),
        ("ENB", TOP["ENB"], ["top", "clamp.below"]),
        ("AL", COLUMN_X["AL"], ["left", "p.above", "n.above"]),
        ("GP", COLUMN_X["GP"], ["left", "p.above", "p.below", "clamp.above", "n.above"]),
        ("VSS", COLUMN_X["VSS"], ["rail", "n.above", "clamp.above"]),
        ("GN", COLUMN_X["GN"], ["left", "p.above", "clamp.above", "n.above", "n.below"]),
        ("BL", COLUMN_X["BL"], ["left", "p.above", "n.above"]),
        ("VDD", COLUMN_X["VDD"], ["rail", "clamp.above", "p.above"]),
        ("XP", outers["xmop"][0] - 1.0, ["p.above", "p.below"]),
        ("XN", outers["xmon"][0] - 0.75, ["n.above", "n.below"]),
    ]
    stubs = []
    for net, x, joins in columns:
        ys = []
        for join_name in joins:
            if join_name == "top":
                box("met1", x - PAD / 2, height - STUB, x + PAD / 2, height)
                canvas.label(net, x, height - 0.15)
                ys.append(height - STUB / 2)
            elif join_name == "left":
                port = LEFT[net]
                box("met1", 0, port - PAD / 2, x + PAD / 2, port + PAD / 2)
                stubs.append((net, port, 0, x))
                canvas.label(net, 0.2, port)
                ys.append(port)
            elif join_name == "rail":
                ys.append(vdd_y if net == "VDD" else vss_y)
            else:
                reach(join_name, net, x)
                ys.append(tracks[(join_name, net)][0])
        box("met2", x - PAD / 2, min(ys) - PAD / 2, x + PAD / 2, max(ys) + PAD / 2)
        for ty in ys:
            canvas.via(x, ty)

    # supply tracks run to the supply columns
    for (channel, net), track in tracks.items():
        if net in ("VDD", "VSS") and track[1] is not None:
            reach(channel, net, COLUMN_X[net])

    # draw the tracks, refusing two nets that meet on met1
    placed = [(net, port - PAD / 2, port + PAD / 2, x1, x2) for net, port, x1, x2 in stubs]
    for (channel, net), (ty, x1, x2) in tracks.items():
        if x1 is None:
            raise ValueError(f"{net} on {channel} joins nothing")
        shape = (net, ty - PAD / 2, ty + PAD / 2, x1 - PAD / 2, x2 + PAD / 2)
        for other in placed:
            if other[0] != net and shape[1] < other[2] + 0.14 and other[1] < shape[2] + 0.14 \
                    and shape[3] < other[4] + 0.14 and other[3] < shape[4] + 0.14:
                raise ValueError(f"{net} on {channel} meets {other[0]}")
        placed.append(shape)
        box("met1", *[shape[3], shape[1], shape[4], shape[2]])
        if net not in ("VDD", "VSS"):
            print(f"  {net} on {channel}: {x1:.1f} to {x2:.1f} um at {ty:.1f} um")

    canvas.write(GDS)
    print(f"  mirror line of the passives at {y_mid:.1f} um, cell {width:.1f} um by {height:.1f} um")


def strap(isl, net, x, diff_bottom, top, outer, bus):
    """Carry an output stripe on a met1 strap, with mcons along it and vias into its bus."""
    box("li1", x - LI / 2, diff_bottom - 0.05, x + LI / 2, outer[3] + 0.05 if net == isl.ring_net else top + 0.05)
    box("met1", x - 0.13, diff_bottom + 0.02, x + 0.13, top - 0.02)
    canvas.cuts("mcon", x - CONTACT / 2, diff_bottom + 0.1, x + CONTACT / 2, top - 0.1, CONTACT, 0.4)
    third = (top - diff_bottom) / 3
    y1, y2 = (diff_bottom + 0.2, diff_bottom + third) if net == bus[0] else (top - third, top - 0.2)
    canvas.cuts("via", x - 0.075, y1 + 0.1, x + 0.075, y2 - 0.1, 0.15, 0.4)


if __name__ == "__main__":
    sys.exit(main())
