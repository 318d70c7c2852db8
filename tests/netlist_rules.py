"""Design rules for the hand-written circuit netlists."""

import re
import sys
from pathlib import Path

DEVICES = {
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8",
}
PASSIVES = {
    "sky130_fd_pr__cap_mim_m3_1",
    "sky130_fd_pr__cap_mim_m3_2",
    "sky130_fd_pr__res_high_po",
    "sky130_fd_pr__res_xhigh_po",
    "sky130_fd_pr__res_generic_po",
}
JUNCTION_KEYS = ("ad", "as", "pd", "ps")
WIRE_CAP_LIMIT = 100e-15
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"cannot read value {text!r}")
    number = float(match.group(1))
    unit = match.group(2).lower()
    return number * SUFFIX.get(unit[:1], 1.0) if unit else number


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def check(path):
    """Return a list of rule violations in one netlist file."""
    problems = []
    depth = 0
    subckts = set()
    instances = []
    for line in logical_lines(Path(path).read_text()):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            depth += 1
            subckts.add(words[1].lower())
            continue
        if head == ".ends":
            depth -= 1
            continue
        if head.startswith("."):
            problems.append(f"{path}: control line outside a bench: {line}")
            continue
        if depth != 1:
            problems.append(f"{path}: element outside a subcircuit: {line}")
            continue
        kind = head[0]
        if kind == "c":
            if len(words) < 4 or value(words[3]) > WIRE_CAP_LIMIT:
                problems.append(f"{path}: plain capacitor above a wire estimate: {line}")
            continue
        if kind != "x":
            problems.append(f"{path}: ideal element in a circuit: {line}")
            continue
        params = dict(w.split("=", 1) for w in words if "=" in w)
        nodes = [w for w in words[1:] if "=" not in w]
        model = nodes[-1].lower()
        instances.append(model)
        if any(key in params for key in ("m", "mult")) and value(params.get("m", params.get("mult"))) != 1:
            problems.append(f"{path}: {words[0]} uses a multiplier, which shares one mismatch draw")
        if model in DEVICES:
            missing = [key for key in JUNCTION_KEYS if key not in params]
            if missing:
                problems.append(f"{path}: {words[0]} lacks {', '.join(missing)}")
        elif model.startswith("sky130_") and model not in PASSIVES and not model.startswith("sky130_fd_sc_hd__"):
            problems.append(f"{path}: device outside the allowed set: {model}")
    if depth != 0:
        problems.append(f"{path}: unbalanced .subckt and .ends")
    if not subckts:
        problems.append(f"{path}: no subcircuit")
    return problems


def main(paths):
    failed = 0
    for path in paths:
        problems = check(path)
        print(f"{path}: {'ok' if not problems else 'FAIL'}")
        for problem in problems:
            print("  " + problem)
        failed += bool(problems)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
