"""ESTRAB extracted fingers merged"""

import argparse
import sys

FET = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8")


class FingersError(Exception):
    pass


def logical_lines(text):
    """Netlist lines with continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise FingersError("continuation line before any line")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def fet_key(words):
    """Model, gate, body, sizes and the two diffusions of one transistor line.

    A finger drawn with drain and source swapped is the same device, so each diffusion is
    kept as its net with its own junction area and perimeter, in either order.
    """
    drain, gate, source, body, model = words[1:6]
    params = {}
    for param in words[6:]:
        name, equals, value = param.partition("=")
        if not equals or not value or name.lower() in params:
            raise FingersError(f"unreadable transistor line: {' '.join(words)}")
        params[name.lower()] = value
    if "m" in params or "mult" in params:
        raise FingersError(f"transistor already multiplied: {' '.join(words)}")
    if not {"w", "l"} <= set(params):
        raise FingersError(f"transistor without w or l: {' '.join(words)}")
    diffusions = sorted([(drain, params.pop("ad", ""), params.pop("pd", "")),
                         (source, params.pop("as", ""), params.pop("ps", ""))])
    return model, gate, body, tuple(diffusions), tuple(sorted(params.items()))


def merge(text, cell):
    """The netlist with every set of identical parallel fingers of cell as one instance.

    m multiplies the instance, and mult, which the kit's models take for the device's
    multiplicity, scales its mismatch by 1/sqrt(mult), so that the one draw of the joined
    fingers has the spread of the separate draws of the fingers it replaces.
    """
    out, groups, inside, found = [], None, False, False
    for line in logical_lines(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise FingersError(".subckt line without a name")
            inside = words[1] == cell
            found = found or inside
            groups = {}
            out.append(line)
            continue
        if inside and words and words[0].lower().startswith(".ends"):
            for first, count in groups.values():
                out.append(first + (f" m={count} mult={count}" if count > 1 else ""))
            inside = False
            out.append(line)
            continue
        if inside and words and words[0][0] in "Xx" and len(words) > 5 and words[5] in FET:
            key = fet_key(words)
            first, count = groups.get(key, (line, 0))
            groups[key] = (first, count + 1)
            continue
        out.append(line)
    if not found:
        raise FingersError(f"no subcircuit {cell}")
    if inside:
        raise FingersError(f"subcircuit {cell} has no .ends")
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Merge the parallel fingers of an extracted block")
    parser.add_argument("cell")
    parser.add_argument("--extracted", help="default build/extracted/CELL.spice")
    parser.add_argument("--output", help="default build/extracted/CELL_merged.spice")
    args = parser.parse_args()
    source = args.extracted or f"build/extracted/{args.cell}.spice"
    target = args.output or f"build/extracted/{args.cell}_merged.spice"
    try:
        text = open(source).read()
        merged = merge(text, args.cell)
    except (OSError, FingersError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    before = sum(1 for line in logical_lines(text) if line[:1] in "Xx")
    after = sum(1 for line in logical_lines(merged) if line[:1] in "Xx")
    open(target, "w").write(merged)
    print(f"wrote {target}, {before} instances as {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
