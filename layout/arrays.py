"""ESTRAB finger arrays"""

import os

import klayout.db as db

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "nwell": (64, 20), "poly": (66, 20),
    "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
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


def snap(value):
    return round(value / 0.005) * 0.005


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


class Canvas:
    """One top cell with the kit's drawing layers."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}
        self.fingers = []

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(
            db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def finger(self, gate, left, right, x, y, width):
        self.fingers.append((gate, left, right, snap(x), snap(y), width))

    def label(self, net, x, y):
        self.top.shapes(self.index["label"]).insert(db.DText(net, snap(x), snap(y)))

    def contacts_along(self, x, y1, y2, layer="licon", pitch=CONTACT_PITCH):
        """Column of contacts centred on x between y1 and y2."""
        count = max(1, int((y2 - y1 - CONTACT) / pitch) + 1)
        start = (y1 + y2) / 2 - ((count - 1) * pitch + CONTACT) / 2
        for k in range(count):
            y = start + k * pitch
            self.box(layer, x - CONTACT / 2, y, x + CONTACT / 2, y + CONTACT)

    def island(self, island, x0, y0):
        """Draw one finger array with its ring; return its ring box, stripe risers and gate contacts."""
        box = self.box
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
            self.contacts_along(x, ybot + 0.06, ytop - 0.06)

        # gates and their bars
        gate_x = []
        for k in range(len(island.gates)):
            gx = x0 + STRIPE + k * (length + STRIPE)
            gate_x.append(gx)
            box("poly", gx, ytop + ENDCAP, gx + length, ybot - BAR_GAP)
            self.finger(island.gates[k], island.stripes[k], island.stripes[k + 1], gx + length / 2, y0 + w / 2, w)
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
            self.contacts_along(x, outer[1] + 0.12, outer[3] - 0.12)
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

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)
        bbox = self.top.dbbox()
        print(f"wrote {path}, {bbox.width():.1f} um by {bbox.height():.1f} um")

        # gate centres for the layout notes
        table = os.path.splitext(path)[0] + ".centroids"
        with open(table, "w") as out:
            out.write("# gate left_stripe right_stripe x_um y_um width_um\n")
            for gate, left, right, x, y, width in self.fingers:
                out.write(f"{gate} {left} {right} {x:.3f} {y:.3f} {width:g}\n")
        print(f"wrote {table}, {len(self.fingers)} fingers")
