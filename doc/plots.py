"""ESTRAB datasheet plots and table"""

import argparse
import csv
import datetime
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PLOTS = ROOT / "doc" / "plots"
TABLE = ROOT / "doc" / "datasheet_table.rst"
LAYOUT_PNG = ROOT / "doc" / "estrab_input_layout.png"

# The gm bench sweeps the common mode as a 200 us ramp from 0 V to VDD
GM_RAMP_S = 200e-6

# Figures of a command bench come from the model or the logic, not from a netlist of its own
COMMAND_SOURCES = {
    "trim": "transistor samples with the model's search",
    "model": "model against transistors",
    "logic": "RTL in Icarus",
    "flow": "RTL through the OpenROAD flow",
}

# Readable names of drawn cells
DRAWN_NAMES = {"estrab_input": "input stage"}

RUN_FOLDER = re.compile(r"^(?P<corner>[a-z0-9_]+?)(?:_vdd_(?P<vdd>[0-9.]+)|_sample_(?P<sample>[0-9]+))?$")


class PlotError(Exception):
    pass


def say(text):
    print(text, flush=True)


# Configurations

def load_config(path):
    """Corners, rows, benches and drawn cells of a configuration and its includes."""
    path = Path(path)
    config = {"name": path.stem, "kind": None, "corners": {}, "specs": [], "benches": {},
              "cells": [], "drawn": set()}
    files = []
    while path is not None:
        if not path.is_file():
            raise PlotError(f"missing configuration {path}")
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise PlotError(f"{path}: {error}")
        files.append(data)
        include = data.get("include")
        path = ROOT / include if include else None

    # Read the locked file first, so that its rows lead the table
    for data in reversed(files):
        config["name"] = data.get("name", config["name"])
        config["kind"] = data.get("kind", config["kind"])
        for corner in data.get("corner", []):
            config["corners"][corner["name"]] = corner
        config["specs"] += data.get("spec", [])
        for bench in data.get("bench", []):
            config["benches"][bench["name"]] = bench
        library = data.get("library", {})
        config["cells"] += library.get("cells", [])
        if "layout" in library:
            config["drawn"] |= set(library.get("cells", []))
        for cell in data.get("cell", []):
            if "layout" in cell:
                config["drawn"].add(cell["name"])
    return config


def read_pending(path):
    if not Path(path).is_file():
        return set()
    return {line.split()[0] for line in Path(path).read_text().splitlines() if line.strip()}


# Run folders

def describe_run(build):
    """The command and date of the run that filled a build folder."""
    build = Path(build)
    if not build.is_dir():
        raise PlotError(f"missing build folder {build}")
    report = build / "report.json"
    if report.is_file():
        try:
            name = json.loads(report.read_text())["name"]
        except (ValueError, KeyError) as error:
            raise PlotError(f"{report}: cannot read the configuration's name ({error})")
        return f"signoff run signoff/{name}.toml of {file_date(report)}"
    match = re.match(r"^(.+)\.sim\.(\w+)$", build.name)
    values = build / "spec" / "values.csv"
    if match is None or not values.is_file():
        raise PlotError(f"{build} holds neither report.json nor a signoff sim run")
    return f"signoff sim signoff/{match[1]}.toml {match[2]} of {file_date(values)}"


def file_date(path):
    stamp = Path(path).stat().st_mtime
    return datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).date().isoformat()


def run_folders(build, bench, config):
    """Each run folder of a bench as (corner, vdd, sample, path), in name order."""
    folder = Path(build) / "spec" / bench
    if not folder.is_dir():
        raise PlotError(f"missing run folder {folder}")
    runs = []
    for path in sorted(folder.iterdir()):
        if not path.is_dir():
            continue
        match = RUN_FOLDER.match(path.name)
        if match is None or match["corner"] not in config["corners"]:
            raise PlotError(f"{path}: not a corner of {config['name']}")
        corner = match["corner"]
        vdd = float(match["vdd"]) if match["vdd"] else float(config["corners"][corner]["vdd"])
        sample = int(match["sample"]) if match["sample"] else None
        runs.append((corner, vdd, sample, path))
    if not runs:
        raise PlotError(f"{folder} holds no run")
    return runs


def corner_order(config, corner):
    return list(config["corners"]).index(corner)


# Files written by the decks and by signoff

def read_columns(path, names):
    """Columns of a wrdata file by name, from its header or, lacking one, by position."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"missing file {path}")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise PlotError(f"{path}: empty")
    header = list(names)
    if not is_number(lines[0][1][0]):
        header = lines[0][1]
        lines = lines[1:]
        for name in names:
            if name not in header:
                raise PlotError(f"{path}: no column {name} (has {', '.join(header)})")
    if not lines:
        raise PlotError(f"{path}: no data")
    columns = {name: [] for name in header}
    for number, fields in lines:
        if len(fields) != len(header) or not all(is_number(field) for field in fields):
            raise PlotError(f"{path}:{number}: cannot read line {' '.join(fields)!r}")
        for name, field in zip(header, fields):
            columns[name].append(float(field))
    return {name: columns[name] for name in names}


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_values(path):
    """Rows of a values.csv as dicts with a float value."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"missing file {path}")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        wanted = ["row", "where", "value", "unit", "netlist"]
        missing = [name for name in wanted if name not in (reader.fieldnames or [])]
        if missing:
            raise PlotError(f"{path}: no column {', '.join(missing)}")
        records = []
        for record in reader:
            if None in record or not is_number(record["value"] or ""):
                raise PlotError(f"{path}:{reader.line_num}: cannot read line")
            record["value"] = float(record["value"])
            records.append(record)
    return records


def read_table(path):
    """Each row of a table.md by the row's description, with its figures as signoff printed them."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"missing file {path}")
    lines = path.read_text().splitlines()
    heading = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
    if len(lines) < 2 or split_cells(lines[0]) != heading:
        raise PlotError(f"{path}: not a signoff table (heading {lines[:1]})")
    rows = {}
    for number, line in enumerate(lines[2:], 3):
        cells = split_cells(line)
        figures = [cells[index] for index in (2, 5, 6)] if len(cells) == len(heading) else []
        if not figures or any(figure and not is_number(figure) for figure in figures):
            raise PlotError(f"{path}:{number}: cannot read line {line!r}")
        worst, least, greatest = (float(figure) if figure else None for figure in figures)
        rows[cells[0]] = {"worst": worst, "unit": cells[3], "where": cells[4], "least": least,
                          "greatest": greatest, "status": cells[7]}
    return rows


def split_cells(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        return []
    return [cell.strip() for cell in line[1:-1].split("|")]


# Table

def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{number(low)} to {number(high)}{unit}"
    elif high is not None:
        text = f"at most {number(high)}{unit}"
    elif low is not None:
        text = f"at least {number(low)}{unit}"
    else:
        text = "reported"
    if spec.get("stretch") and (low is not None or high is not None):
        text += " (stretch)"
    return text


def number(value):
    return f"{value:.4g}"


def where_text(where):
    where = re.sub(r" vdd=([0-9.]+)", r", \1 V", where)
    return re.sub(r" sample ", ", sample ", where)


def status_text(status, key, pending):
    status = re.sub(r" on the (schematic|layout)", "", status)
    status = status.replace("measured (stretch)", "reported")
    if not status.startswith("met") and key in pending:
        status += ", pending"
    return status


def netlist_text(bench, config, build):
    """Which netlist a bench's figures come from."""
    settings = config["benches"].get(bench, {})
    if bench in COMMAND_SOURCES:
        drawn = [DRAWN_NAMES.get(cell, cell) for cell in settings.get("cell", []) if cell in config["drawn"]]
        suffix = f" (extracted {', '.join(drawn)})" if drawn else ""
        return COMMAND_SOURCES[bench] + suffix
    if "command" in settings:
        raise PlotError(f"no netlist description for command bench {bench}")
    if not settings:
        raise PlotError(f"{config['name']} lists no bench {bench}")
    folder = Path(build) / "spec" / bench
    if not folder.is_dir():
        return "not run"
    cells = set()
    for path in folder.glob("*/cells.spice"):
        cells |= set(re.findall(r"^\.subckt\s+(\S+)", path.read_text(), re.MULTILINE | re.IGNORECASE))
    used = cells & set(config["cells"])
    if not used:
        raise PlotError(f"{folder}: no cells.spice names a cell of {config['name']}")
    drawn = sorted(used & config["drawn"])
    if not drawn:
        return "schematic"
    names = ", ".join(DRAWN_NAMES.get(cell, cell) for cell in drawn)
    if len(drawn) == len(used):
        return f"extracted {names}"
    return f"extracted {names}, schematic elsewhere"


def table_rows(config, build, pending):
    """One table row a spec row of the configuration, with the figures that signoff printed."""
    say(f"reading the table of {build}")
    table = read_table(Path(build) / "spec" / "table.md")
    run = f"{config['name']}, {describe_run(build).rsplit(' of ', 1)[1]}"
    rows = []
    for spec in config["specs"]:
        name = spec["name"]
        about = spec.get("about", name)
        if about not in table:
            raise PlotError(f"{build}/spec/table.md has no row {name} ({about})")
        printed = table[about]
        status = printed["status"]
        if printed["worst"] is None:
            if not status.startswith("not measured"):
                raise PlotError(f"row {name} is {status!r} in table.md but has no figure")
            figure, spread = "not measured", ""
        else:
            unit = printed["unit"]
            figure = f"{number(printed['worst'])} {unit}".strip() + f" ({where_text(printed['where'])})"
            if "min" not in spec and "max" not in spec:
                figure = "reported"
            least, greatest = number(printed["least"]), number(printed["greatest"])
            spread = least if least == greatest else f"{least} to {greatest}"
        rows.append([f"``{name}``", about, limit_text(spec), figure, spread,
                     netlist_text(spec["figure"].split(".")[0], config, build),
                     status_text(status, f"{config['name']}:spec:{name}", pending), run])
    say(f"  {len(rows)} rows of {config['name']}")
    return rows


def write_table(path, rows, sources):
    heading = ["Row", "Parameter", "Limit", "Worst (where)", "Range", "Netlist", "Status", "Run"]
    lines = [f".. Generated by doc/plots.py from {' and '.join(sources)}; edit the script, not this file.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "   :widths: 12 30 10 14 10 14 8 10",
             ""]
    for cells in [heading] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    Path(path).write_text("\n".join(lines) + "\n")
    say(f"wrote {Path(path).relative_to(ROOT)}")


# Curves

def gm_curves(build, config):
    """gm in uS against common mode in V, for each corner and supply."""
    curves = []
    for corner, vdd, sample, path in run_folders(build, "gm", config):
        columns = read_columns(path / "gmcurve.txt", ["time", "gm"])
        time, gm = columns["time"], columns["gm"]
        if len(time) < 3 or abs(time[-1] - GM_RAMP_S) > 0.01 * GM_RAMP_S:
            raise PlotError(f"{path}/gmcurve.txt does not span the {GM_RAMP_S * 1e6:.0f} us ramp")
        common_mode = [t / GM_RAMP_S * vdd for t in time]
        curves.append((corner, vdd, common_mode, [value * 1e6 for value in gm]))
    return curves


def crossing(frequency, magnitude, phase):
    """Unity-gain frequency and phase margin of a loop gain, as the loop bench takes them."""
    for index in range(len(magnitude) - 1):
        if magnitude[index] >= 1 > magnitude[index + 1]:
            low, high = math.log10(magnitude[index]), math.log10(magnitude[index + 1])
            share = low / (low - high)
            log_f = math.log10(frequency[index]) + share * (math.log10(frequency[index + 1]) - math.log10(frequency[index]))
            phase_ugb = phase[index] + share * (phase[index + 1] - phase[index])
            return 10 ** log_f, 180 + phase_ugb - phase[0]
    raise PlotError("the loop gain never falls through unity")


def loop_curves(build, config):
    curves = []
    for corner, vdd, sample, path in lowest_supply(run_folders(build, "loop", config)):
        columns = read_columns(path / "loopgain.txt", ["frequency", "mag", "phase"])
        if min(columns["mag"]) <= 0 or min(columns["frequency"]) <= 0:
            raise PlotError(f"{path}/loopgain.txt holds a magnitude or frequency that is not positive")
        try:
            ugb, margin = crossing(columns["frequency"], columns["mag"], columns["phase"])
        except PlotError as error:
            raise PlotError(f"{path}/loopgain.txt: {error}")
        curves.append((corner, vdd, columns, ugb, margin))
    return curves


def lowest_supply(runs):
    """The run at the lowest supply of each corner, without samples."""
    chosen = {}
    for run in runs:
        corner, vdd, sample, path = run
        if sample is None and (corner not in chosen or vdd < chosen[corner][1]):
            chosen[corner] = run
    return list(chosen.values())


def step_curves(build, config):
    curves = []
    for corner, vdd, sample, path in lowest_supply(run_folders(build, "step", config)):
        columns = read_columns(path / "stepwave.txt", ["time", "v(out)"])
        time, out = columns["time"], columns["v(out)"]
        before = [value for t, value in zip(time, out) if t < 0.4e-6]
        if not before:
            raise PlotError(f"{path}/stepwave.txt has no point before the step")
        start = sum(before) / len(before)
        out = [(value - start) * 1e3 for value in out]
        try:
            edges = half_crossings(time, out, max(out) / 2)
        except PlotError as error:
            raise PlotError(f"{path}/stepwave.txt: {error}")
        curves.append((corner, vdd, [t * 1e6 for t in time], out, [t * 1e6 for t in edges]))
    return curves


def half_crossings(time, values, level):
    """Times of the first rise through a level and of the next fall through it."""
    rise = next((index for index in range(1, len(values)) if values[index - 1] < level <= values[index]), None)
    if rise is None:
        raise PlotError(f"no rise through {level:.3g}")
    fall = next((index for index in range(rise, len(values)) if values[index - 1] >= level > values[index]), None)
    if fall is None:
        raise PlotError(f"no fall through {level:.3g} after the rise")
    return time[rise], time[fall]


def cal_wave(build, config, corner):
    runs = [run for run in run_folders(build, "cal", config) if run[0] == corner and run[2] is None]
    if not runs:
        raise PlotError(f"{build}/spec/cal has no run at {corner}")
    _, vdd, _, path = runs[0]
    bits = [f"v(trim{bit})" for bit in range(6)]
    columns = read_columns(path / "calwave.txt", ["time", "v(en)", "v(out)", "v(inp)", "v(done)"] + bits)
    codes = [sum(2 ** bit for bit in range(6) if columns[bits[bit]][index] > vdd / 2)
             for index in range(len(columns["time"]))]
    return vdd, columns, codes


def offsets(build, row, corner):
    """Offset in mV of each sample of a trim row at one corner."""
    result = {}
    for record in read_values(Path(build) / "spec" / "values.csv"):
        if record["row"] != row:
            continue
        match = re.fullmatch(rf"{corner} sample ([0-9]+)", record["where"])
        if match is None:
            raise PlotError(f"row {row} at {record['where']!r} is not a sample at {corner}")
        if record["unit"] != "mV":
            raise PlotError(f"row {row} is in {record['unit']!r}, not mV")
        result[int(match[1])] = record["value"]
    if not result:
        raise PlotError(f"values.csv has no row {row} at {corner}")
    return result


# Pictures

def figure(rows=1, columns=1, height=3.6, **options):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return pyplot.subplots(rows, columns, figsize=(6.4, height), **options)


def save(fig, name, title, run):
    fig.suptitle(title, fontsize=9)
    fig.text(0.01, 0.005, run, fontsize=6.5, color="0.35", va="bottom")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    path = PLOTS / name
    fig.savefig(path, dpi=100)
    import matplotlib.pyplot as pyplot
    pyplot.close(fig)
    say(f"wrote {path.relative_to(ROOT)} ({path.stat().st_size // 1024} kB)")


def corner_list(config, corners):
    return ", ".join(sorted(set(corners), key=lambda corner: corner_order(config, corner)))


def plot_gm(curves, config, run):
    supplies = sorted({vdd for _, vdd, _, _ in curves})
    fig, axes = figure(1, len(supplies), sharey=True, squeeze=False)
    for axis, vdd in zip(axes[0], supplies):
        for corner, supply, common_mode, gm in sorted(curves, key=lambda curve: corner_order(config, curve[0])):
            if supply == vdd:
                axis.plot(common_mode, gm, label=corner, linewidth=1)
        axis.set_title(f"VDD = {vdd:g} V", fontsize=8)
        axis.set_xlabel("common mode (V)")
    axes[0][0].set_ylabel("gm (uS)")
    axes[0][-1].legend(fontsize=7, loc="lower center")
    corners = corner_list(config, [curve[0] for curve in curves])
    save(fig, "gm.png", "Input-stage gm against common mode", f"{run}; gm bench at {corners}")


def plot_loop(curves, config, run):
    fig, (top, bottom) = figure(2, 1, height=4.4, sharex=True)
    for corner, vdd, columns, ugb, margin in sorted(curves, key=lambda curve: corner_order(config, curve[0])):
        label = f"{corner}, {vdd:g} V: {ugb / 1e6:.2f} MHz, {margin:.1f} deg"
        top.semilogx(columns["frequency"], [20 * math.log10(value) for value in columns["mag"]], label=label, linewidth=1)
        bottom.semilogx(columns["frequency"], [value - columns["phase"][0] for value in columns["phase"]], linewidth=1)
    top.set_ylabel("loop gain (dB)")
    top.set_ylim(bottom=-40)
    top.legend(fontsize=7)
    bottom.set_ylabel("phase (deg)")
    bottom.set_ylim(-270, 10)
    bottom.set_yticks(range(-270, 1, 45))
    bottom.set_xlabel("frequency (Hz)")
    corners = corner_list(config, [curve[0] for curve in curves])
    save(fig, "loop_gain.png", "Loop gain as a follower at VDD/2 common mode, full load",
         f"{run}; loop bench at {corners}, lowest supply")


def plot_step(curves, config, run):
    fig, axes = figure(1, 2, sharey=True)
    for corner, vdd, time, out, edges in sorted(curves, key=lambda curve: corner_order(config, curve[0])):
        for axis, edge in zip(axes, edges):
            axis.plot(time, out, label=f"{corner}, {vdd:g} V", linewidth=1)
            axis.set_xlim(edge - 0.1, edge + 0.5)
    axes[0].set_title("rising", fontsize=8)
    axes[1].set_title("falling", fontsize=8)
    for axis in axes:
        axis.set_xlabel("time (us)")
    axes[0].set_ylabel("OUT from its start (mV)")
    axes[1].legend(fontsize=7)
    corners = corner_list(config, [curve[0] for curve in curves])
    save(fig, "step.png", "Follower step of 50 mV at VDD/2 through 1 kohm, full load",
         f"{run}; step bench at {corners}, lowest supply")


def plot_cal(vdd, columns, codes, corner, run):
    fig, (top, middle, bottom) = figure(3, 1, height=5.0, sharex=True)
    time = [t * 1e6 for t in columns["time"]]
    top.plot(time, columns["v(out)"], linewidth=0.8, label="OUT")
    top.plot(time, columns["v(inp)"], linewidth=0.8, linestyle="--", label="INP (VDD/2)")
    top.set_ylabel("V")
    top.legend(fontsize=7, loc="upper right")
    middle.step(time, codes, where="post", linewidth=1)
    middle.set_ylabel("TRIM code")
    middle.set_ylim(-2, 66)
    middle.text(0.99, 0.08, f"final code {codes[-1]}", transform=middle.transAxes, ha="right", fontsize=7)
    bottom.plot(time, columns["v(en)"], linewidth=0.8, label="EN")
    bottom.plot(time, columns["v(done)"], linewidth=1, label="DONE")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=7, loc="center right")
    save(fig, "calibration.png", f"Calibration transient at {corner}, {vdd:g} V, 1 MHz clock",
         f"{run}; cal bench at {corner}")


def plot_offsets(before, after, corner, run):
    if set(before) != set(after):
        raise PlotError("the samples before and after trim differ")
    samples = sorted(before)
    fig, axis = figure()
    axis.plot(samples, [before[sample] for sample in samples], "o", markersize=3.5, fillstyle="none", label="before trim")
    axis.plot(samples, [after[sample] for sample in samples], "o", markersize=3.5, label="after trim")
    for level in (-0.6, 0.6):
        axis.axhline(level, color="0.4", linewidth=0.8, linestyle="--")
    axis.set_xlabel("mismatch sample")
    axis.set_ylabel("offset at VDD/2 (mV)")
    axis.legend(fontsize=7)
    save(fig, "offset.png", f"Offset before and after trim at {corner}, {len(samples)} samples",
         f"{run}; trim bench at {corner}, rows offset_before_mid and offset_after_mid; dashed: 0.6 mV")


# Main

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's plots and table from sign-off runs.")
    parser.add_argument("build", nargs="?", default="build/signoff/estrab")
    parser.add_argument("--input-build", default="build/signoff/estrab_input")
    parser.add_argument("--config", default="signoff/estrab.toml")
    parser.add_argument("--input-config", default="signoff/estrab_input.toml")
    parser.add_argument("--runs", action="append", default=[], metavar="BENCH=DIR",
                        help="take one bench's run folders from another build folder, such as a signoff sim run")
    parser.add_argument("--corner", default="tt", help="corner of the calibration and offset plots")
    options = parser.parse_args(argv)

    try:
        config = load_config(ROOT / options.config)
        input_config = load_config(ROOT / options.input_config)
        build = ROOT / options.build
        input_build = ROOT / options.input_build
        sources = {bench: build for bench in ("gm", "loop", "step", "cal")}
        for item in options.runs:
            bench, _, folder = item.partition("=")
            if bench not in sources or not folder:
                raise PlotError(f"--runs {item}: expected one of {', '.join(sources)} and a folder")
            sources[bench] = ROOT / folder
        pending = read_pending(ROOT / "signoff" / "pending")

        # Read everything before writing anything
        say(f"reading {build}")
        run = describe_run(build)
        input_run = describe_run(input_build)
        rows = table_rows(config, build, pending) + table_rows(input_config, input_build, pending)
        runs = {bench: describe_run(folder) for bench, folder in sources.items()}
        say("reading gm curves")
        gm = gm_curves(sources["gm"], config)
        say("reading loop gain")
        loop = loop_curves(sources["loop"], config)
        say("reading follower steps")
        step = step_curves(sources["step"], config)
        say(f"reading the calibration transient at {options.corner}")
        vdd, cal_columns, codes = cal_wave(sources["cal"], config, options.corner)
        say(f"reading offsets at {options.corner}")
        before = offsets(build, "offset_before_mid", options.corner)
        after = offsets(build, "offset_after_mid", options.corner)
        if not LAYOUT_PNG.is_file():
            raise PlotError(f"missing {LAYOUT_PNG.relative_to(ROOT)} (make layout-png)")

        # Write the pictures and the table
        PLOTS.mkdir(parents=True, exist_ok=True)
        plot_gm(gm, config, runs["gm"])
        plot_loop(loop, config, runs["loop"])
        plot_step(step, config, runs["step"])
        plot_cal(vdd, cal_columns, codes, options.corner, runs["cal"])
        plot_offsets(before, after, options.corner, run)
        say(f"layout picture stays {LAYOUT_PNG.relative_to(ROOT)}")
        write_table(TABLE, rows, [run, input_run])
    except PlotError as error:
        print(f"plots: FAILED: {error}", file=sys.stderr)
        return 1
    except ImportError as error:
        print(f"plots: FAILED: {error} (pip install matplotlib)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
