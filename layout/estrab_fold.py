"""ESTRAB summing stage layout"""

import sys

from arrays import CONTACT, ENDCAP, PAD, RING, RING_GAP, STRIPE, Canvas, Island, alternate, broken, pairs

GDS = "build/gds/estrab_fold.gds"
canvas = Canvas("estrab_fold")
box = canvas.box

# Every finger is at least 10 um wide, so that it stays in the kit's W >= 7 um bin like its
# schematic device.

# folding sources, two units each of 24 um fingers in common centroid
sources = pairs("ABBA", "VDD", {"A": "PF", "B": "PF", "D": "VDD"},
                {"A": "FPL", "B": "FPR", "D": "VDD"}, dummy="D")

# PMOS cascodes, four units each of 20 um fingers in common centroid (ABBABAAB)
# The two cascodes share no source or drain, so each group sits on its own diffusion. This order
# gives both the same groups, hence the same stripes on FPL and FPR, and the mirror swaps them.
pmos_dummy = alternate(2, "VDD", "VDD", "VDD")
left_cascode = {size: alternate(size, "FPL", "AL", "CASP") for size in (2, 4)}
right_cascode = {size: alternate(size, "FPR", "GP", "CASP") for size in (2, 4)}
pmos_cascodes = broken(pmos_dummy, left_cascode[2], right_cascode[4], left_cascode[2],
                       right_cascode[2], left_cascode[4], right_cascode[2], pmos_dummy)

# NMOS cascodes, two units each of 10 um fingers in common centroid, every unit on its own
# diffusion so that FNL and FNR get the same stripes
nmos_dummy = alternate(2, "VSS", "VSS", "VSS")
left_nmos = alternate(2, "FNL", "BL", "CASN")
right_nmos = alternate(2, "FNR", "GN", "CASN")
nmos_cascodes = broken(nmos_dummy, left_nmos, right_nmos, right_nmos, left_nmos, nmos_dummy)

# folding sinks, one unit each of 10 um fingers, mirrored about their common source
# A common-centroid pair of 20 um devices would need 5 um fingers, which fall into another bin.
sinks = pairs("AB", "VSS", {"A": "BL", "B": "BL", "D": "VSS"},
              {"A": "FNL", "B": "FNR", "D": "VSS"}, dummy="D")

# rows from the top, with the source and drain tracks above each (twins about their common net)
# and the gate tracks below
ROWS = [
    (Island("sources", "p", 24, 2.2, *sources, well="VDD"), ["FPL", "VDD", "FPR"], ["PF"]),
    (Island("pmos_cascodes", "p", 20, 1, *pmos_cascodes, well="VDD"),
     ["AL", "FPL", "VDD", "FPR", "GP"], ["CASP"]),
    (Island("nmos_cascodes", "n", 10, 2, *nmos_cascodes), ["BL", "FNL", "VSS", "FNR", "GN"], ["CASN"]),
    (Island("sinks", "n", 10, 3, *sinks, lvt=True), ["FNL", "VSS", "FNR"], ["BL"]),
]

PITCH = 0.6
COLUMN = 0.7
GAP = 0.4
RAIL = 1.0
RAIL_GAP = 1.2


def hbar(net_tracks, net, x1, x2):
    """Lengthen one met1 track to reach x1 and x2."""
    track = net_tracks[net]
    track[1], track[2] = min(track[1], x1), max(track[2], x2)


def column(x, y1, y2):
    box("met2", x - PAD / 2, min(y1, y2) - PAD / 2, x + PAD / 2, max(y1, y2) + PAD / 2)
    canvas.via(x, y1)
    canvas.via(x, y2)


def main():
    print("drawing estrab_fold")

    # set the columns, each supply column between the two twins of a folding pair
    left_twin, supply_left, right_twin = 0.6, 0.6 + COLUMN, 0.6 + 2 * COLUMN
    ring_left = right_twin + 0.8
    core = max(isl.span for isl, _, _ in ROWS) + 2 * (RING + RING_GAP)
    axis = ring_left + core / 2
    bl_column = ring_left + core + 0.8
    supply_right = bl_column + COLUMN
    width = supply_right + 0.6

    # draw the bias stubs on the top edge, above the VDD rail
    stubs = {"PF": axis - COLUMN, "CASP": axis, "CASN": axis + COLUMN}
    for net, x in stubs.items():
        box("met1", x - PAD / 2, -0.6, x + PAD / 2, 0)
        canvas.label(net, x, -0.15)
    vdd_y = -0.95 - RAIL / 2
    box("met1", 0, vdd_y - RAIL / 2, width, vdd_y + RAIL / 2)
    canvas.label("VDD", 0.3, vdd_y)

    # place rows from the top down
    # keep the rails away from the first and last tracks, which are twins
    y = vdd_y - RAIL / 2 - RAIL_GAP
    rows = []
    for island, order, gates in ROWS:
        y -= GAP
        sd_y = {net: y - PITCH / 2 - k * PITCH for k, net in enumerate(order)}
        y -= len(order) * PITCH
        diff_top = y - 0.2 - RING - RING_GAP - ENDCAP
        x0 = axis - island.span / 2
        outer, risers, contacts = canvas.island(island, x0, diff_top - island.width)
        y = outer[1] - 0.2
        gate_y = {net: y - GAP - PITCH / 2 - k * PITCH for k, net in enumerate(gates)}
        y -= GAP + len(gates) * PITCH
        rows.append((island, sd_y, gate_y, risers, contacts, outer))
        print(f"  {island.name}: {len(island.gates) - island.gates.count(None)} fingers of "
              f"{island.width} um by {island.length} um")
    vss_y = y - RAIL_GAP - RAIL / 2
    box("met1", 0, vss_y - RAIL / 2, width, vss_y + RAIL / 2)
    canvas.label("VSS", 0.3, vss_y)

    # draw one n-well over both PMOS rows
    top_ring, cascode_ring = rows[0][5], rows[1][5]
    box("nwell", min(top_ring[0], cascode_ring[0]) - 0.18, cascode_ring[1] - 0.18,
        max(top_ring[2], cascode_ring[2]) + 0.18, top_ring[3] + 0.18)

    # join stripes to the tracks above, gates to the tracks below and dummy gates to the ring
    tracks = []
    for island, sd_y, gate_y, risers, contacts, outer in rows:
        sd_tracks = {net: [ty, outer[0], outer[2]] for net, ty in sd_y.items()}
        gate_tracks = {}
        for net, x, bottom in risers:
            canvas.hop(x, bottom, sd_y[net])
        for net, x, top in contacts:
            if net == island.ring_net:
                canvas.ring_tie(x, top, outer)
                continue
            ty = gate_y[net]
            canvas.hop(x, top, ty)
            track = gate_tracks.setdefault(net, [ty, x, x])
            track[1], track[2] = min(track[1], x), max(track[2], x)
        tracks.append((sd_tracks, gate_tracks))

        # contact the ring across each break too, because Magic measures the latch-up distance
        # to contacted taps only
        pitch = island.length + STRIPE
        for k, gate in enumerate(island.gates):
            if gate is None:
                x = outer[0] + RING + RING_GAP + k * pitch + STRIPE + island.length / 2
                canvas.ring_contact(x, outer[1] + (RING - CONTACT) / 2)
                canvas.ring_contact(x, outer[3] - RING + (RING - CONTACT) / 2)
    (sources_sd, sources_gate), (pcas_sd, pcas_gate) = tracks[:2]
    (ncas_sd, ncas_gate), (sinks_sd, sinks_gate) = tracks[2:]

    # join each rail to the supply tracks of its rows at both sides
    for x in (supply_left, supply_right):
        for sd in (sources_sd, pcas_sd):
            hbar(sd, "VDD", x, x)
        column(x, vdd_y, sources_sd["VDD"][0])
        column(x, sources_sd["VDD"][0], pcas_sd["VDD"][0])
        for sd in (ncas_sd, sinks_sd):
            hbar(sd, "VSS", x, x)
        column(x, ncas_sd["VSS"][0], sinks_sd["VSS"][0])
        column(x, sinks_sd["VSS"][0], vss_y)

    # bring the folding nodes to the left edge and join their two rows
    folding = ((sources_sd, pcas_sd, "FPL", left_twin), (sources_sd, pcas_sd, "FPR", right_twin),
               (ncas_sd, sinks_sd, "FNL", left_twin), (ncas_sd, sinks_sd, "FNR", right_twin))
    for upper, lower, net, x in folding:
        hbar(upper, net, 0, x)
        hbar(lower, net, x, x)
        column(x, upper[net][0], lower[net][0])

    # bring the outputs to the right edge and join the sink gates to BL
    for sd, net in ((pcas_sd, "AL"), (pcas_sd, "GP"), (ncas_sd, "BL"), (ncas_sd, "GN")):
        hbar(sd, net, sd[net][1], width)
    hbar(sinks_gate, "BL", bl_column, bl_column)
    column(bl_column, ncas_sd["BL"][0], sinks_gate["BL"][0])

    # run the bias lines from the top edge down the axis to their gate tracks
    for gate, net in ((sources_gate, "PF"), (pcas_gate, "CASP"), (ncas_gate, "CASN")):
        x = stubs[net]
        hbar(gate, net, x, x)
        column(x, -0.3, gate[net][0])

    # draw the met1 tracks
    for sd, gate in tracks:
        for ty, x1, x2 in list(sd.values()) + list(gate.values()):
            box("met1", x1 - PAD / 2 if x1 > 0 else 0, ty - PAD / 2,
                x2 + PAD / 2 if x2 < width else width, ty + PAD / 2)

    # label the ports on the edges
    for sd, net in ((sources_sd, "FPL"), (sources_sd, "FPR"), (ncas_sd, "FNL"), (ncas_sd, "FNR")):
        canvas.label(net, 0.2, sd[net][0])
    for sd, net in ((pcas_sd, "AL"), (pcas_sd, "GP"), (ncas_sd, "BL"), (ncas_sd, "GN")):
        canvas.label(net, width - 0.2, sd[net][0])

    canvas.write(GDS)


if __name__ == "__main__":
    sys.exit(main())
