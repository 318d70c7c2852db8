"""ESTRAB input stage layout"""

import sys

from arrays import BAR, BAR_GAP, CONTACT, ENDCAP, LI, RING, RING_GAP, Canvas, Island, alternate, pairs

GDS = "build/gds/estrab_input.gds"
canvas = Canvas("estrab_input")

STRAP = 0.26
TRUNK = 0.3
LINE = 0.3
PITCH = 0.6
VIA = 0.15
VIA_PAD = 0.16
MCON_PITCH = 0.4
EDGE = 0.45
RAIL = 1.0
COLUMN = 0.7

# ring edges below and above an array's diffusion
BELOW = BAR_GAP + BAR + RING_GAP + RING
ABOVE = ENDCAP + RING_GAP + RING

# PMOS pair with the Zener PMOS inside
# The right half is the left half mirrored with INP and INN exchanged, so the two halves have the
# same neighbours and end distances and one centroid; A and B positions in each half have equal sums.
pmos = pairs("ZAAZBZBZAZBZBZBZAZZAZZBZZBZAZAZAZBZAZAZBBZ", "SP",
             {"A": "INP", "B": "INN", "Z": "ZG", "D": "SP"},
             {"A": "FNR", "B": "FNL", "Z": "ZD", "D": "SP"}, dummy="D")

# NMOS pair with the Zener NMOS inside, by the same rule, 3.75 um fingers
nmos = pairs("ZABBAZZBAABZ", "SN", {"A": "INP", "B": "INN", "Z": "ZG", "D": "SN"},
             {"A": "FPR", "B": "FPL", "Z": "ZG", "D": "SN"}, dummy="D")

# PMOS tail with the Zener source at one end, dummies tied to their own stripes
tail_stripes, _ = alternate(8, "VDD", "SP", "PB")
ptail = (["ZG", "ZG", "ZG"] + tail_stripes + ["VDD", "VDD"], ["ZG", "ZG"] + ["PB"] * 9 + ["VDD", "VDD"])

# bias copies and mirrors, each unit two fingers
hold_tail = alternate(1, "VDD", "ZS", "PB")
ntail = alternate(4, "VSS", "SN", "NB")
standing = pairs("FGGF", "VDD", {"F": "PB", "G": "PB", "D": "VDD"},
                 {"F": "ZD", "G": "ZX", "D": "VDD"}, dummy="D")
# Nine units against five cannot both be symmetric, so the five sit 0.16 unit off the nine's centroid.
ret_order = ["U" if k not in (1, 4, 6, 9, 12) else "V" for k in range(14)]
returned = pairs(ret_order, "VDD", {"U": "ZX", "V": "ZX", "D": "VDD"},
                 {"U": "ZX", "V": "SN", "D": "VDD"}, dummy="D")
hold_input = pairs("RQPRRPQR", "ZS", {"R": "ZD", "Q": "FNL", "P": "FNR", "D": "ZS"},
                   {"R": "ZQ", "Q": "ZM", "P": "ZM", "D": "ZS"}, dummy="D")
sink = pairs("ABBA", "VSS", {"A": "ZM", "B": "ZM", "D": "VSS"},
             {"A": "ZD", "B": "ZX", "D": "VSS"}, dummy="D")
load = pairs("ABBA", "VSS", {"A": "ZQ", "B": "ZQ", "D": "VSS"},
             {"A": "ZQ", "B": "ZM", "D": "VSS"}, dummy="D")

# ZM clamp in a ring of its own, because the load's lvtn would make it an lvt device
clamp = (["VSS", "ZM"], ["ENB"])

# Rows from the top; an array drawn flipped has its gates up. Each stack lists its tracks from the
# top, and nets on one track share it side by side. Arrays reach only the stacks that they face.
ROWS = [
    ("gates", [["PB", "NB", "ENB"]]),
    ("arrays", [(Island("tail_p", "p", 13, 2, *ptail, well="VDD"), True),
                (Island("hold_tail", "p", 8, 2, *hold_tail, well="VDD"), True),
                (Island("standing", "p", 6, 2, *standing, well="VDD"), True),
                (Island("tail_n", "n", 9, 2, *ntail), True)]),
    ("drains", [["VDD"], ["SP", "ZS"], ["ZG", "ZD"], ["ZX"], ["SN"], ["VSS"]]),
    ("drains", [["VSS"], ["ZX"], ["ZD"], ["FNL"], ["SP"], ["FNR"], ["ZD"]]),
    ("arrays", [(Island("input_p", "p", 13.5, 0.15, *pmos, well="SP"), False),
                (Island("sink", "n", 5, 2, *sink, lvt=True), False),
                (Island("hold_input", "p", 1, 0.5, *hold_input, well="VDD"), True)]),
    ("gates", [["INP", "VDD"], ["ZG", "ZS"], ["INN", "ZM"], ["ZQ"]]),
    ("gates", [["INP", "ZQ"], ["ZG", "ZM"], ["INN", "VSS"]]),
    ("arrays", [(Island("input_n", "n", 3.75, 0.5, *nmos, lvt=True), True),
                (Island("load", "n", 1, 2, *load, lvt=True), False),
                (Island("clamp", "n", 1, 0.5, *clamp), False),
                (Island("miller", "p", 4, 8, ["ZD", "ZD", "ZD"], ["ZM", "ZM"], well="ZD"), True)]),
    ("drains", [["VSS"], ["FPL"], ["SN"], ["FPR"], ["VSS"], ["ZG", "ENB"], ["ZD"], ["ZQ"]]),
    ("drains", [["SN"], ["ZX"], ["VDD"]]),
    ("arrays", [(Island("return", "p", 2, 2, *returned, well="VDD"), False)]),
    ("gates", [["ZX"]]),
]

# vertical trunks that join a net's tracks, left and right of the arrays
LEFT = ["INP", "INN", "ZG", "SP"]
RIGHT = ["ZS", "ZD", "ZX", "SN", "ZM", "ZQ", "VSS", "ENB", "VDD"]
TWINS = [("INP", "INN"), ("FNL", "FNR"), ("FPL", "FPR")]
PORTS = {"top": ["PB", "NB", "ENB"], "left": ["INP", "INN"], "right": ["FNL", "FNR", "FPL", "FPR"]}

tracks = []     # [net, y, height, xs]
vias = []       # (net, x, y)
metal = []      # (net, x1, y1, x2, y2) of met1, for the spacing check


class Frame:
    """Array coordinates: upright, or mirrored about a horizontal axis so that the gates face up."""

    island = Canvas.island
    contacts_along = Canvas.contacts_along

    def __init__(self, base, flipped):
        self.base, self.flipped = base, flipped

    def y(self, local):
        return self.base - local if self.flipped else self.base + local

    def local(self, y):
        return self.base - y if self.flipped else y - self.base

    def box(self, layer, x1, y1, x2, y2):
        canvas.box(layer, x1, self.y(y1), x2, self.y(y2))

    def finger(self, gate, left, right, x, y, width):
        canvas.finger(gate, left, right, x, self.y(y), width)


def met1(net, x1, y1, x2, y2):
    canvas.box("met1", x1, y1, x2, y2)
    metal.append((net, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def tap_tracks(net, x, y1, y2, stack):
    """Vias from a vertical met1 piece to every track of its own net that it crosses."""
    low, high = min(y1, y2), max(y1, y2)
    for track in stack:
        if track[0] == net and low <= track[1] <= high:
            vias.append((net, x, track[1]))
            track[3].append(x)


def place(island, x, top, bottom, flipped, above, below):
    """Draw one array between the stacks above and below it, with straps, drops and vias."""
    drains, gates = (below, above) if flipped else (above, below)
    base = top - BELOW if flipped else bottom + BELOW
    frame = Frame(base, flipped)
    x0 = x + RING + RING_GAP
    outer, risers, contacts = frame.island(island, x0, 0.0)

    # strap every stripe and ring side in met1 out to the farthest drain track that the array uses
    nets = set(island.stripes) | {island.ring_net}
    reach = max(frame.local(t[1]) for t in drains if t[0] in nets) + VIA_PAD
    stripe_net = {}
    for net, sx, _ in risers[:-2]:
        stripe_net[round(sx, 3)] = net
        frame.box("li1", sx - LI / 2, -0.05, sx + LI / 2, outer[3] + 0.1)
        frame.contacts_along(sx, 0.06, island.width - 0.06, "mcon", MCON_PITCH)
        met1(net, sx - STRAP / 2, frame.y(0.0), sx + STRAP / 2, frame.y(reach))
        tap_tracks(net, sx, frame.y(0.0), frame.y(reach), drains)
    for net, rx, _ in risers[-2:]:
        frame.contacts_along(rx, outer[1] + 0.1, outer[3] - 0.1, "mcon", MCON_PITCH)
        met1(net, rx - STRAP / 2, frame.y(outer[1] + 0.04), rx + STRAP / 2, frame.y(reach))
        tap_tracks(net, rx, frame.y(outer[1]), frame.y(reach), drains)

    # tie each gate to the stripe above it when they share a net, and drop to its gate track if any
    gate_nets = {t[0] for t in gates}
    dropped = []
    for net, cx, _ in contacts:
        if stripe_net.get(round(cx, 3)) == net:
            frame.box("li1", cx - LI / 2, -0.6, cx + LI / 2, -0.05)
        if stripe_net.get(round(cx, 3)) != net or net in gate_nets:
            dropped.append((net, cx))
    if dropped:
        far = min(frame.local(t[1]) for t in gates if t[0] in {n for n, _ in dropped}) - VIA_PAD
        for net, cx in dropped:
            frame.box("li1", cx - LI / 2, -1.05, cx + LI / 2, -0.26)
            frame.box("mcon", cx - CONTACT / 2, -0.97, cx + CONTACT / 2, -0.80)
            met1(net, cx - STRAP / 2, frame.y(-0.74), cx + STRAP / 2, frame.y(far))
            tap_tracks(net, cx, frame.y(-0.74), frame.y(far), gates)
    print(f"  {island.name}: {len(island.gates)} fingers, {'flipped' if flipped else 'upright'}")
    return frame.y(outer[1]) if flipped else frame.y(outer[3]), outer[2]


def stack(rows, top):
    """Tracks of one stack from the top edge; returns them and the bottom edge."""
    made = []
    y = top - EDGE
    for row in rows:
        for net in row:
            made.append([net, y, LINE, []])
        y -= PITCH
    return made, y + PITCH - EDGE


def main():
    print("drawing estrab_input")

    # stacks and rows from the top rail down
    rail_vdd = ["VDD", -RAIL / 2, RAIL, []]
    tracks.append(rail_vdd)
    y = -RAIL
    stacks, spans = [], []
    for kind, content in ROWS:
        if kind == "arrays":
            height = max(isl.width + BELOW + ABOVE for isl, _ in content)
            spans.append((content, y, y - height, len(stacks)))
            stacks.append(None)
            y -= height
        else:
            made, y = stack(content, y)
            stacks.append(made)
            tracks.extend(made)
    rail_vss = ["VSS", y - RAIL / 2, RAIL, []]
    tracks.append(rail_vss)
    bottom_edge = y - RAIL

    # arrays, each row from the left after the left trunks
    start = len(LEFT) * COLUMN + 0.6
    right = start
    for content, top, bottom, index in spans:
        above, below = stacks[index - 1], stacks[index + 1]
        x = start
        previous = None
        for island, flipped in content:
            if previous is not None:
                x += 2.2 if "p" in (previous, island.kind) else 1.0
            _, outer_right = place(island, x, top, bottom, flipped, above, below)
            x = outer_right
            previous = island.kind
        right = max(right, x + 0.2)

    # trunks
    column = {net: 0.3 + k * COLUMN for k, net in enumerate(LEFT)}
    column.update({net: right + 0.9 + k * COLUMN for k, net in enumerate(RIGHT)})
    right_edge = right + 0.9 + len(RIGHT) * COLUMN + 0.4
    for net, x in column.items():
        ys = [t[1] for t in tracks if t[0] == net]
        met1(net, x - TRUNK / 2, min(ys) - VIA_PAD, x + TRUNK / 2, max(ys) + VIA_PAD)
        tap_tracks(net, x, min(ys), max(ys), tracks)

    # ports on the edges that face their neighbours
    for net in PORTS["right"]:
        track = next(t for t in tracks if t[0] == net)
        x = right_edge - 0.2
        met1(net, x - 0.2, track[1] - VIA_PAD, x + 0.2, track[1] + VIA_PAD)
        vias.append((net, x, track[1]))
        track[3].append(x)
        canvas.label(net, x, track[1])
    for net in PORTS["top"]:
        track = next(t for t in tracks if t[0] == net and t[3])
        x = sorted(track[3])[len(track[3]) // 2]
        met1(net, x - STRAP / 2, track[1], x + STRAP / 2, 0.0)
        canvas.label(net, x, -0.1)
    for net in PORTS["left"]:
        ys = [t[1] for t in tracks if t[0] == net]
        canvas.label(net, column[net], (min(ys) + max(ys)) / 2)
    canvas.label("VDD", column["VDD"], rail_vdd[1])
    canvas.label("VSS", column["VSS"], rail_vss[1])

    # twins share their track spans
    rail_vdd[3] += [0.0, right_edge]
    rail_vss[3] += [0.0, right_edge]
    for first, second in TWINS:
        for a in (t for t in tracks if t[0] == first):
            b = min((t for t in tracks if t[0] == second), key=lambda t: abs(t[1] - a[1]))
            union = a[3] + b[3]
            a[3], b[3] = list(union), list(union)

    # tracks in met2 and their vias
    for net, ty, height, xs in tracks:
        if xs:
            canvas.box("met2", min(xs) - 0.2, ty - height / 2, max(xs) + 0.2, ty + height / 2)
    for net, x, vy in set(vias):
        canvas.box("via", x - VIA / 2, vy - VIA / 2, x + VIA / 2, vy + VIA / 2)

    # check met1 spacing between nets
    clashes = 0
    for k, (net, x1, y1, x2, y2) in enumerate(metal):
        for other, u1, v1, u2, v2 in metal[k + 1:]:
            if net != other and u1 < x2 + 0.14 and x1 < u2 + 0.14 and v1 < y2 + 0.14 and y1 < v2 + 0.14:
                print(f"  met1 clash: {net} at ({x1:.2f}, {y1:.2f}) and {other} at ({u1:.2f}, {v1:.2f})")
                clashes += 1
    print(f"  {len(tracks)} tracks, {len(set(vias))} vias, {clashes} met1 clashes, "
          f"bottom edge at {bottom_edge:.2f} um")
    canvas.write(GDS)
    return 1 if clashes else 0


if __name__ == "__main__":
    sys.exit(main())
