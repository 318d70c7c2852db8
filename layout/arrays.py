"""ESTRAB finger arrays"""

import os

import klayout.db as db

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "nwell": (64, 20), "poly": (66, 20),
    "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "label": (68, 5), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "npc": (95, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "rpm": (86, 20), "poly_resistor": (66, 13),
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
VIA3 = 0.2
VIA3_PITCH = 0.4
CAPM_VIA3 = 0.3
MET4_VIA3 = 0.105
PLATE = 0.2
STRIP = 1.4
SLOT = 0.19
SLOT_LENGTH = 2.0
SLOT_GAP = 0.52
HEAD = 2.08
RPM = 0.2
RPM_WIDTH = 1.27
VIA = 0.15
PAD = 0.32


def snap(value):
    return round(value / 0.005) * 0.005


class Island:
    """A finger array: stripes[i] and stripes[i+1] are the terminals of gates[i] (None: a break)."""

    def __init__(self, name, kind, width, length, stripes, gates, well=None, lvt=False,
                 widths=None, lengths=None):
        self.name, self.kind, self.width, self.length = name, kind, width, length
        self.stripes, self.gates, self.well, self.lvt = stripes, gates, well, lvt
        self.ring_net = well if kind == "p" else "VSS"

        # per-finger sizes, where lengths[k] of a break is the gap between its diffusions
        self.widths = [width if w is None else w for w in widths] if widths else [width] * len(gates)
        self.lengths = [length if l is None else l for l in lengths] if lengths else [length] * len(gates)
        if widths:
            self.width = max(w for w, gate in zip(self.widths, gates) if gate is not None)
        if lengths:
            self.offsets = [0.0]
            for gate_length in self.lengths:
                self.offsets.append(self.offsets[-1] + gate_length + STRIPE)
        else:
            self.offsets = [k * (length + STRIPE) for k in range(len(gates) + 1)]
        self.span = self.offsets[-1] + STRIPE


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


def piece(stripes, gates, width, length):
    """Stripes and gates with per-finger widths and lengths."""
    return stripes, gates, [width] * len(gates), [length] * len(gates)


def device(size, source, drain, gate):
    """A device of (total width, length, fingers) as one piece."""
    width, length, fingers = size
    return piece(*alternate(fingers, source, drain, gate), width / fingers, length)


def join(*pieces, gap=1.0):
    """Place pieces on separate diffusions, gap apart."""
    stripes, gates, widths, lengths = [], [], [], []
    for k, (more_stripes, more_gates, more_widths, more_lengths) in enumerate(pieces):
        if k:
            gates.append(None)
            widths.append(None)
            lengths.append(gap)
        stripes += more_stripes
        gates += more_gates
        widths += more_widths
        lengths += more_lengths
    return stripes, gates, widths, lengths


def sized(name, kind, arrays, well=None, lvt=False):
    """An Island from joined pieces, as tall as its widest finger."""
    stripes, gates, widths, lengths = arrays
    return Island(name, kind, max(w for w in widths if w), lengths[0], stripes, gates, well=well, lvt=lvt,
                  widths=widths, lengths=lengths)


def broken(*pieces):
    """Join (stripes, gates) pieces on separate diffusions; a None gate marks each break."""
    stripes, gates = list(pieces[0][0]), list(pieces[0][1])
    for more_stripes, more_gates in pieces[1:]:
        gates.append(None)
        stripes += more_stripes
        gates += more_gates
    return stripes, gates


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

    def via(self, x, y):
        """Via from met1 to met2 centred on x, y, with a pad on each metal."""
        self.box("via", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        for layer in ("met1", "met2"):
            self.box(layer, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)

    def finger(self, gate, left, right, x, y, width):
        self.fingers.append((gate, left, right, snap(x), snap(y), width))

    def cuts(self, layer, x1, y1, x2, y2, size, pitch):
        """Fill a box with an array of cuts of one layer, centred."""
        columns = max(1, int((x2 - x1 - size) / pitch) + 1)
        rows = max(1, int((y2 - y1 - size) / pitch) + 1)
        left = (x1 + x2) / 2 - ((columns - 1) * pitch + size) / 2
        bottom = (y1 + y2) / 2 - ((rows - 1) * pitch + size) / 2
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.box(layer, x, y, x + size, y + size)

    def stack(self, x, y, low, high):
        """Cuts and pads from layer low up to layer high, centred on x, y."""
        order = ["li1", "met1", "met2", "met3", "met4"]
        steps = {"li1": ("mcon", CONTACT, 0.17, 0.32), "met1": ("via", VIA, 0.32, 0.32),
                 "met2": ("via2", 0.2, 0.37, 0.5), "met3": ("via3", VIA3, 0.5, 0.5)}
        for lower in order[order.index(low):order.index(high)]:
            cut, size, below, above = steps[lower]
            upper = order[order.index(lower) + 1]
            self.box(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
            self.box(lower, x - below / 2, y - below / 2, x + below / 2, y + below / 2)
            self.box(upper, x - above / 2, y - above / 2, x + above / 2, y + above / 2)

    def label(self, net, x, y):
        self.top.shapes(self.index["label"]).insert(db.DText(net, snap(x), snap(y)))

    def contacts_along(self, x, y1, y2, layer="licon", pitch=CONTACT_PITCH):
        """Column of contacts centred on x between y1 and y2."""
        count = max(1, int((y2 - y1 - CONTACT) / pitch) + 1)
        start = (y1 + y2) / 2 - ((count - 1) * pitch + CONTACT) / 2
        for k in range(count):
            y = start + k * pitch
            self.box(layer, x - CONTACT / 2, y, x + CONTACT / 2, y + CONTACT)

    def hop(self, x, y, track_y):
        """Li1 from a terminal at y to a met1 track at track_y, with its mcon."""
        self.box("li1", x - LI / 2, min(y, track_y - 0.085), x + LI / 2, max(y, track_y + 0.085))
        self.box("mcon", x - CONTACT / 2, track_y - CONTACT / 2, x + CONTACT / 2, track_y + CONTACT / 2)

    def riser(self, x, bottom, top, row_top, track_y):
        """Join a stripe to its track above, strapped on met1 where it is short of the row's tallest."""
        if row_top - top <= 2.0:
            self.hop(x, bottom, track_y)
            return
        low, high = top + 0.1, row_top + 0.2
        self.hop(x, bottom, low)
        self.hop(x, track_y, high)
        self.hop(x, high, track_y)
        self.box("met1", x - 0.115, low - 0.145, x + 0.115, high + 0.145)

    def ring_contact(self, x, y):
        """Licon onto a guard ring with its li1 pad, y being the licon's lower edge."""
        self.box("licon", x - CONTACT / 2, y, x + CONTACT / 2, y + CONTACT)
        self.box("li1", x - 0.145, y - 0.08, x + 0.145, y + CONTACT + 0.08)

    def ring_tie(self, x, top, outer):
        """Join a gate contact whose li1 ends at top to the ring side below it."""
        licon_y = outer[1] + (RING - CONTACT) / 2
        self.box("li1", x - LI / 2, licon_y - 0.08, x + LI / 2, top)
        self.box("licon", x - CONTACT / 2, licon_y, x + CONTACT / 2, licon_y + CONTACT)

    def island(self, island, x0, y0):
        """Draw one finger array with its ring; return its ring box, stripe risers and gate contacts."""
        box = self.box
        w = island.width
        ytop, ybot = y0 + w, y0
        x1 = x0 + island.span
        offsets, lengths = island.offsets, island.lengths

        # diffusion, split where a gate is None, each piece as wide as its fingers
        start = 0
        tops = []
        for k, gate in enumerate(island.gates + [None]):
            if gate is None:
                piece = [island.widths[j] for j in range(start, k)] or [w]
                if len(set(piece)) > 1:
                    raise ValueError(f"{island.name}: fingers of one diffusion differ in width")
                box("diff", x0 + offsets[start], ybot, x0 + offsets[k] + STRIPE, ybot + piece[0])
                tops += [ybot + piece[0]] * (k + 1 - start)
                start = k + 1
        implant = "nsdm" if island.kind == "n" else "psdm"
        box(implant, x0 - IMPLANT, ybot - IMPLANT, x1 + IMPLANT, ytop + IMPLANT)
        if island.lvt:
            box("lvtn", x0 - LVTN, ybot - LVTN, x1 + LVTN, ytop + LVTN)

        # source and drain stripes
        stripe_x = []
        for k in range(len(island.stripes)):
            x = x0 + offsets[k] + STRIPE / 2
            stripe_x.append(x)
            self.contacts_along(x, ybot + 0.06, tops[k] - 0.06)

        # gates and their bars
        gate_x = []
        for k in range(len(island.gates)):
            gx = x0 + STRIPE + offsets[k]
            gate_x.append(gx)
            if island.gates[k] is not None:
                box("poly", gx, tops[k] + ENDCAP, gx + lengths[k], ybot - BAR_GAP)
                width = tops[k] - ybot
                self.finger(island.gates[k], island.stripes[k], island.stripes[k + 1],
                            gx + lengths[k] / 2, ybot + width / 2, width)
        contacts = []
        bar_top, bar_bottom = ybot - BAR_GAP, ybot - BAR_GAP - BAR
        k = 0
        while k < len(island.gates):
            if island.gates[k] is None:
                k += 1
                continue
            end = k
            while end + 1 < len(island.gates) and island.gates[end + 1] == island.gates[k]:
                end += 1
            left, right = gate_x[k], gate_x[end] + lengths[end]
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

    def mim(self, x0, y0, w, l):
        """A cap_mim_m3_1, w along x and l along y from (x0, y0); return its plates' centres on met4."""
        box = self.box
        x1, y1 = x0 + w, y0 + l
        box("capm", x0, y0, x1, y1)

        # place the top plate's vias inside the capm
        columns = int((w - 2 * CAPM_VIA3 - VIA3) / VIA3_PITCH) + 1
        rows = int((l - 2 * CAPM_VIA3 - VIA3) / VIA3_PITCH) + 1
        left = x0 + w / 2 - ((columns - 1) * VIA3_PITCH + VIA3) / 2
        bottom = y0 + l / 2 - ((rows - 1) * VIA3_PITCH + VIA3) / 2
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * VIA3_PITCH, bottom + row * VIA3_PITCH
                box("via3", x, y, x + VIA3, y + VIA3)
        right = left + (columns - 1) * VIA3_PITCH + VIA3
        top = bottom + (rows - 1) * VIA3_PITCH + VIA3
        # Magic extracts this plate's overlap of the met3 below as wiring in parallel with the device,
        # which adds about 4% to the capacitance of a 26 um square.
        box("met4", left - MET4_VIA3, bottom - MET4_VIA3, right + MET4_VIA3, top + MET4_VIA3)

        # contact the bottom plate by a via3 column right of the capm
        strip = x1 + STRIP
        box("met3", x0 - PLATE, y0 - PLATE, strip + VIA3 / 2 + 0.16, y1 + PLATE)
        count = int((l - VIA3) / VIA3_PITCH) + 1
        start = y0 + l / 2 - ((count - 1) * VIA3_PITCH + VIA3) / 2
        for k in range(count):
            y = start + k * VIA3_PITCH
            box("via3", strip - VIA3 / 2, y, strip + VIA3 / 2, y + VIA3)
        end = start + (count - 1) * VIA3_PITCH + VIA3
        box("met4", strip - VIA3 / 2 - 0.14, start - 0.24, strip + VIA3 / 2 + 0.14, end + 0.24)
        return {"top": ((left + right) / 2, (bottom + top) / 2), "bottom": (strip, y0 + l / 2)}

    def poly_resistor(self, x0, y0, w, l):
        """A straight res_high_po, body from (x0, y0) up; return its heads' centres on li1."""
        box = self.box
        x1, y1 = x0 + w, y0 + l
        # Magic takes the poly past the marker as the contact head, and wants it 2.16 um long
        # (2.08 um here plus the 0.08 um that it takes back from the marker).
        box("poly", x0, y0 - HEAD, x1, y1 + HEAD)
        box("poly_resistor", x0, y0, x1, y1)
        box("npc", x0 - 0.095, y0 - HEAD - 0.095, x1 + 0.095, y1 + HEAD + 0.095)
        box("psdm", x0 - 0.11, y0 - HEAD - 0.11, x1 + 0.11, y1 + HEAD + 0.11)

        # widen rpm to its 1.27 um minimum on narrow bodies
        grow = max(RPM, (RPM_WIDTH - w) / 2)
        box("rpm", x0 - grow, y0 - HEAD - RPM, x1 + grow, y1 + HEAD + RPM)

        # cut the head slots, 0.08 um in from the poly edge
        slots = int((w - 0.16 + SLOT_GAP) / (SLOT + SLOT_GAP))
        left = x0 + w / 2 - (slots * SLOT + (slots - 1) * SLOT_GAP) / 2
        heads = {}
        for name, bottom in (("r0", y0 - SLOT_LENGTH), ("r1", y1)):
            for k in range(slots):
                x = left + k * (SLOT + SLOT_GAP)
                box("licon", x, bottom, x + SLOT, bottom + SLOT_LENGTH)
            box("li1", x0, bottom - 0.08, x1, bottom + SLOT_LENGTH + 0.08)
            heads[name] = (x0 + w / 2, bottom + SLOT_LENGTH / 2)
        return heads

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
