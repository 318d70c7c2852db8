"""ESTRAB layout notes"""

import argparse
import itertools
import math
import re
import sys

RAILS = ("VDD", "VSS")

# twin nets and matched sets of each drawn block
BLOCKS = {
    "estrab_input": {
        "twins": [("INP", "INN"), ("FPL", "FPR"), ("FNL", "FNR")],
        "sets": [
            ("NMOS pair", ["XMN1", "XMN2"]),
            ("NMOS pair and Zener NMOS", ["XMN1", "XMN2", "XMZN"]),
            ("PMOS pair", ["XMP1", "XMP2"]),
            ("PMOS pair and Zener PMOS", ["XMP1", "XMP2", "XMZP"]),
            ("PMOS tail and Zener source", ["XMTP", "XMZC"]),
            ("drain-hold input pair", ["XMQ1", "XMQ2"]),
            ("drain-hold load", ["XML1", "XML2"]),
            ("standing current", ["XMF1", "XMF2"]),
            ("Zener current sink", ["XMZ1", "XMZ2"]),
            ("Zener current return", ["XMZ3", "XMZ4"]),
        ],
    },
    "estrab_fold": {
        "twins": [("FPL", "FPR"), ("FNL", "FNR"), ("AL", "GP"), ("BL", "GN")],
        "sets": [
            ("folding sources", ["XM1", "XM2"]),
            ("PMOS cascodes", ["XM3", "XM4"]),
            ("NMOS cascodes", ["XM5", "XM6"]),
            ("folding sinks", ["XM7", "XM8"]),
        ],
    },
    "estrab_bias": {
        "twins": [("PB", "PF"), ("CASP", "CASN")],
        "sets": [
            ("reference diode and NMOS tail line", ["XM0", "XM4"]),
            ("NB mirror", ["XM0", "XM4", "XM6", "XM8", "XM11", "XM13"]),
            ("PB pair", ["XM3", "XM12"]),
            ("PF pair", ["XM5", "XM9"]),
        ],
    },
    "estrab_output": {
        "twins": [("GP", "GN"), ("AL", "BL"), ("cp", "cn")],
        "sets": [
            ("floating PMOS and its copy", ["XMFP", "XMFPL"]),
            ("floating NMOS and its copy", ["XMFN", "XMFNL"]),
            ("PMOS reference and output PMOS", ["XMR1", "XMOP"]),
            ("NMOS reference and output NMOS", ["XMR3", "XMON"]),
        ],
    },
}

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


class NotesError(Exception):
    pass


def number(text):
    """SPICE number, with an optional scale letter."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not match:
        raise NotesError(f"not a number: {text}")
    scale = match.group(2).lower()
    if scale and scale[0] not in UNITS:
        raise NotesError(f"unknown scale in {text}")
    return float(match.group(1)) * (UNITS[scale[0]] if scale else 1.0)


def subckt_lines(path, cell):
    """Lines of one subcircuit, continuations joined, comments dropped."""
    lines, inside, found = [], False, False
    for raw in open(path):
        line = raw.split("$")[0].rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = found = True
            continue
        if words[0].lower() == ".ends" and inside:
            inside = False
            continue
        if inside:
            lines.append(line.strip())
    if not found:
        raise NotesError(f"{path} has no subcircuit {cell}")
    return lines


def capacitances(path, cell):
    """Capacitance between each pair of nets, in fF, from an extracted netlist."""
    couplings = {}
    for line in subckt_lines(path, cell):
        if line[0] not in "Cc":
            continue
        words = line.split()
        if len(words) < 4:
            raise NotesError(f"capacitor without a value: {line}")
        a, b = words[1], words[2]
        value = number(words[3]) * 1e15
        if value < 0:
            raise NotesError(f"negative capacitance: {line}")
        key = tuple(sorted((a, b)))
        couplings[key] = couplings.get(key, 0.0) + value
    if not couplings:
        raise NotesError(f"{path} holds no capacitance in {cell}")
    return couplings


def twin_figures(couplings, first, second, rails=RAILS):
    """Total capacitance of each twin, and its largest coupling to a signal net other than its twin."""
    nets = {net for pair in couplings for net in pair}
    figures = []
    for net, twin in ((first, second), (second, first)):
        if net not in nets:
            raise NotesError(f"net {net} is not in the extracted netlist")
        total, worst = 0.0, ("none", 0.0)
        for (a, b), value in couplings.items():
            if net not in (a, b) or a == b:
                continue
            total += value
            other = b if a == net else a
            if other not in (twin,) + tuple(rails) and value > worst[1]:
                worst = (other, value)
        figures.append((net, total, worst))
    return figures


def devices(path, cell):
    """Transistors of a schematic subcircuit: name, drain, gate, source."""
    found = []
    for line in subckt_lines(path, cell):
        words = line.split()
        if words[0][0] in "XxMm" and len(words) >= 6:
            found.append((words[0], words[1].upper(), words[2].upper(), words[3].upper()))
    if not found:
        raise NotesError(f"{path} holds no transistors in {cell}")
    return found


def read_centroids(path):
    """Finger rows of a gate-centre table: gate, left stripe, right stripe, x, y, width."""
    rows = []
    for raw in open(path):
        line = raw.split("#")[0].strip()
        if not line:
            continue
        words = line.split()
        if len(words) != 6:
            raise NotesError(f"{path}: a row needs six fields: {line}")
        try:
            x, y, width = (float(word) for word in words[3:])
        except ValueError:
            raise NotesError(f"{path}: bad number in: {line}") from None
        if width <= 0:
            raise NotesError(f"{path}: finger width must be positive: {line}")
        rows.append((words[0].upper(), words[1].upper(), words[2].upper(), x, y, width))
    if not rows:
        raise NotesError(f"{path} holds no fingers")
    return rows


def centroids(rows, transistors):
    """Width-weighted gate centre of each device; dummies (all terminals on one net) are skipped."""
    sums = {}
    for gate, left, right, x, y, width in rows:
        if gate == left == right:
            continue
        owners = [name for name, drain, g, source in transistors
                  if g == gate and {drain, source} == {left, right}]
        if len(owners) != 1:
            raise NotesError(f"finger at ({x}, {y}) with gate {gate} between {left} and {right} "
                             f"matches {len(owners)} devices")
        total = sums.setdefault(owners[0], [0.0, 0.0, 0.0])
        total[0] += width * x
        total[1] += width * y
        total[2] += width
    return {name: (sx / sw, sy / sw) for name, (sx, sy, sw) in sums.items()}


def set_offset(centres, members):
    """Largest distance between the centroids of two members of a matched set, in um."""
    missing = [name for name in members if name not in centres]
    if missing:
        raise NotesError(f"no fingers drawn for {', '.join(missing)}")
    return max(math.dist(centres[a], centres[b]) for a, b in itertools.combinations(members, 2))


def layout_figures(path):
    """Cell area in um2 and the longest li1 run in um, from a GDS."""
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise NotesError(f"{path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise NotesError(f"{path} has {len(tops)} top cells")
    top = tops[0]

    def region(layer, datatype):
        index = layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    # A strap is met1 over li1 that holds two or more mcons; li1 under it carries little current.
    li1, mcon, met1 = region(67, 20), region(67, 44), region(68, 20)
    straps = (li1 & met1).interacting(mcon, 2)
    runs = (li1 - straps).merged()
    longest = max((max(piece.bbox().width(), piece.bbox().height()) for piece in runs.each()), default=0)
    box = top.dbbox()
    return box.width() * box.height(), longest * layout.dbu, box.width(), box.height()


def table(header, rows):
    """reStructuredText simple table."""
    cells = [header] + rows
    widths = [max(len(row[k]) for row in cells) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of a drawn block for its layout notes")
    parser.add_argument("cell")
    parser.add_argument("--extracted", help="default build/extracted/CELL.spice")
    parser.add_argument("--gds", help="default build/gds/CELL.gds")
    parser.add_argument("--centroids", help="default build/gds/CELL.centroids")
    parser.add_argument("--schematic", help="default circuits/CELL.spice")
    parser.add_argument("--twins", help="twin pairs, for example INP/INN,FPL/FPR")
    parser.add_argument("--sets", action="append", default=[],
                        help="a matched set, for example 'pair=XMN1,XMN2' (repeatable)")
    args = parser.parse_args(argv)

    cell = args.cell
    block = BLOCKS.get(cell, {"twins": [], "sets": []})
    twins = block["twins"]
    if args.twins:
        twins = [tuple(pair.split("/")) for pair in args.twins.split(",")]
    sets = block["sets"]
    if args.sets:
        sets = [(text.split("=")[0], text.split("=")[1].split(",")) for text in args.sets]
    extracted = args.extracted or f"build/extracted/{cell}.spice"
    gds = args.gds or f"build/gds/{cell}.gds"
    table_path = args.centroids or f"build/gds/{cell}.centroids"
    schematic = args.schematic or f"circuits/{cell}.spice"

    try:
        # twin capacitances
        print(f"reading {extracted}", file=sys.stderr)
        couplings = capacitances(extracted, cell)
        rows = []
        for first, second in twins:
            for net, total, (other, value) in twin_figures(couplings, first, second):
                rows.append([net, f"{total:.1f}", other, f"{value:.2f}"])

        # matched sets
        print(f"reading {table_path} and {schematic}", file=sys.stderr)
        centres = centroids(read_centroids(table_path), devices(schematic, cell))
        set_rows = [[name, " ".join(members), f"{set_offset(centres, members):.3f}"] for name, members in sets]

        # area and li1
        print(f"reading {gds}", file=sys.stderr)
        area, longest, width, height = layout_figures(gds)
    except (NotesError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(table(["Net", "Total (fF)", "Largest other signal net", "Coupling (fF)"], rows))
    print()
    print(table(["Matched set", "Devices", "Centroid offset (um)"], set_rows))
    print()
    print(table(["Figure", "Value"], [
        ["Cell", f"{width:.1f} um by {height:.1f} um"],
        ["Area", f"{area:,.0f} um2"],
        ["Longest li1 run", f"{longest:.2f} um"],
    ]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
