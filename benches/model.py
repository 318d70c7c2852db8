#!/usr/bin/env python3
"""ESTRAB model of offset and trim against the transistors."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import BITS, MID_CODE, read_parameters, write_parameters  # noqa: E402
from trim import TROUBLE, BenchError, latch_offset, run_bench, simulate, write_deck  # noqa: E402

BENCHES = ROOT / "benches"
REFERENCE_DECK = BENCHES / "model_reference.sp"
BLOCKS_DECK = BENCHES / "model_blocks.sp"
LATCH_DECK = BENCHES / "trim_latch.sp"
FOLLOWER_DECK = BENCHES / "trim.sp"
CAL_DECK = BENCHES / "cal.sp"
WINDOW = 14e-6
INPUT_STEP = 1e-3

# Warning after which ngspice goes on to true gmin stepping, whose failure is caught on its own
RECOVERED = "Warning: Dynamic gmin stepping failed"

# Leaf cells that the calibration deck includes from circuits/
LEAF_INCLUDE = re.compile(r"^\.include \$ROOT/circuits/estrab_(bias|input|fold|output|trim|switch|latch)\.spice$")

START = time.monotonic()


def progress(text):
    print(f"model: {time.monotonic() - START:5.1f} s: {text}", file=sys.stderr, flush=True)


def write_cal_deck(folder):
    """The calibration deck of the cal bench, on this run's models and cells."""
    lines = CAL_DECK.read_text().splitlines()
    leaves = [number for number, line in enumerate(lines) if LEAF_INCLUDE.match(line.strip())]
    if len(leaves) != 7:
        raise BenchError(f"{CAL_DECK}: expected 7 leaf-cell includes, found {len(leaves)}")
    kept = [line for number, line in enumerate(lines) if number not in leaves]
    kept[leaves[0]:leaves[0]] = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    text = "\n".join(kept) + "\n"
    text = text.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    deck = folder / "model_cal.sp"
    deck.write_text(text)
    return deck


def reference_levels(session, vdd):
    """Output-stage levels, DC gain and UGB of the amplifier core as a follower."""
    session.run("op")
    levels = {}
    for name, expression in (
        ("gp_drop", "v(vdd) - v(xamp.gp)"),
        ("gn", "v(xamp.gn)"),
        ("al_bl", "v(xamp.al) - v(xamp.bl)"),
        ("vbp", "v(xamp.vbp)"),
        ("vbn", "v(xamp.vbn)"),
        ("out", "v(out)"),
    ):
        levels[name] = session.value(f"let {name} = {expression}", name)
    if abs(levels["out"] - vdd / 2) > 0.05:
        raise BenchError(f"amplifier core settled at {levels['out']} V, not near VDD/2")

    session.run(
        "ac dec 20 1k 1g\nlet loopgain = -v(out)/v(inn)\nlet mag = abs(loopgain)\n"
        "meas ac ugb when mag=1 fall=1\nlet dc_gain = mag[0]"
    )
    levels["ugb"] = session.value("", "ugb")
    levels["dc_gain"] = session.value("", "dc_gain")
    return levels


def block_figures(session, levels):
    """Gm, residual currents and bit currents of the input stage, summing stage and DAC."""
    session.run(
        f"alter vgp dc={levels['gp_drop']:.9f}\nalter vgn dc={levels['gn']:.9f}\n"
        f"alter val dc={levels['al_bl']:.9f}\nalter vvbp dc={levels['vbp']:.9f}\n"
        f"alter vvbn dc={levels['vbn']:.9f}"
    )
    currents = (
        "let output_current = i(vip) - i(vin)\n"
        "let input_current = i(vfnl) - i(vfnr) + i(vfpl) - i(vfpr)\n"
        "let dac_current = i(vtp) - i(vtn)\n"
    )

    # Sweep the input difference at code 32
    session.run(
        f"alter vcode dc={MID_CODE}\nalter vindex dc=0\n"
        f"dc vdiff {-INPUT_STEP} {INPUT_STEP * 1.001} {INPUT_STEP}\n"
        + currents + "wrdata input.txt output_current input_current dac_current"
    )
    sweep = session.columns("input.txt", 4)
    differences = [row[0] for row in sweep]
    if len(sweep) != 3 or abs(differences[1]) > 1e-9:
        raise BenchError(f"input sweep gave differences {differences}")
    low, middle, high = sweep
    span = high[0] - low[0]
    output_gm = (high[1] - low[1]) / span
    gm = (high[2] - low[2]) / span
    if gm <= 0 or output_gm <= 0:
        raise BenchError(f"Gm {gm} S into the folding nodes and {output_gm} S at the output, both must be positive")
    gain = output_gm / gm
    figures = {
        "gm": gm,
        "summing_gain": gain,
        "input_current": middle[2],
        "dac_current": middle[3],
        "summing_current": middle[1] / gain - middle[2] - middle[3],
    }

    # Sweep each bit alone from code 0
    session.run(
        "alter vcode dc=0\ndc vindex 0 6 1\n" + currents + "wrdata bits.txt dac_current"
    )
    sweep = session.columns("bits.txt", 2)
    indices = [row[0] for row in sweep]
    if indices != [float(index) for index in range(BITS + 1)]:
        raise BenchError(f"bit sweep gave indices {indices}")
    for bit in range(BITS):
        figures[f"bit_current_{bit}"] = sweep[bit + 1][1] - sweep[0][1]
    return figures


def follower_offset(session, vdd):
    """Transistor-level follower offset V(OUT) - V(INP) at VDD/2 and code 32."""
    return session.value(
        f"alter vcal dc=0\nalter vcm dc={vdd / 2}\nalter vcode dc={MID_CODE}\nop\n"
        "let follower_offset = v(out) - v(inp)",
        "follower_offset",
    )


def calibration_code(deck, folder):
    """Final code of the calibration transient with the search logic."""
    log = folder / "model_cal.log"
    try:
        subprocess.run(
            ["ngspice", "-b", str(deck), "-o", str(log)],
            cwd=folder,
            stdin=subprocess.DEVNULL,
            stdout=subprocess.DEVNULL,
            stderr=subprocess.STDOUT,
            check=True,
        )
    except subprocess.CalledProcessError as problem:
        raise BenchError(f"calibration transient exited with {problem.returncode}, see {log}") from None
    lines = log.read_text().splitlines()
    trouble = [line for line in lines if TROUBLE.search(line) and line.strip() != RECOVERED]
    if trouble:
        raise BenchError("calibration transient reported: " + " | ".join(trouble[:5]))
    codes = [re.fullmatch(r"code = (\S+)", line.strip()) for line in lines]
    codes = [float(match.group(1)) for match in codes if match]
    if len(codes) != 1 or codes[0] != int(codes[0]) or not 0 <= codes[0] < 1 << BITS:
        raise BenchError(f"calibration transient gave codes {codes}, expected one code")
    return int(codes[0])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    progress(f"{os.environ['SIGNOFF_CORNER']} in {folder}")
    decks = {source: write_deck(source, folder) for source in (REFERENCE_DECK, BLOCKS_DECK, LATCH_DECK, FOLLOWER_DECK)}
    cal_deck = write_cal_deck(folder)

    # Amplifier core levels, DC gain and UGB
    progress("amplifier core at VDD/2")
    levels = simulate(decks[REFERENCE_DECK], folder, vdd, "model_reference.log",
                      lambda session: reference_levels(session, vdd), saved="all")

    # Input stage, summing stage and DAC
    progress("input stage, summing stage and DAC")
    figures = simulate(decks[BLOCKS_DECK], folder, vdd, "model_blocks.log",
                       lambda session: block_figures(session, levels), saved="all")

    # Latch offset
    progress("latch offset")
    figures["latch_offset"] = simulate(decks[LATCH_DECK], folder, vdd, "model_latch.log", latch_offset,
                                       saved="cmp")

    # Model's prediction
    figures.update(dc_gain=levels["dc_gain"], ugb=levels["ugb"], window=WINDOW)
    write_parameters(folder / "model_parameters.txt", figures)
    model = read_parameters(folder / "model_parameters.txt")
    model_code, tried = model.search()
    progress(f"model: offset {model.pretrim_offset * 1e3:.4f} mV, codes tried {tried}, final code {model_code}")

    # Follower offset of the transistors
    progress("follower offset at code 32")
    transistor_offset = simulate(decks[FOLLOWER_DECK], folder, vdd, "model_follower.log",
                                 lambda session: follower_offset(session, vdd))

    # Calibration transient of the transistors with the search logic
    progress("calibration transient")
    transistor_code = calibration_code(cal_deck, folder)
    progress(f"calibration transient ended at code {transistor_code}")

    steps = model.trim_steps
    results = {
        "offset_error_mv": abs(model.pretrim_offset - transistor_offset) * 1e3,
        "code_error": abs(model_code - transistor_code),
        "model_offset_mv": model.pretrim_offset * 1e3,
        "transistor_offset_mv": transistor_offset * 1e3,
        "model_code": model_code,
        "transistor_code": transistor_code,
        "gm_us": model.gm * 1e6,
        "summing_gain": model.summing_gain,
        "input_current_na": model.input_current * 1e9,
        "summing_current_na": model.summing_current * 1e9,
        "dac_current_na": model.dac_current * 1e9,
        "step_mv": sum(steps) / ((1 << BITS) - 1) * 1e3,
        **{f"step_{bit}_mv": steps[bit] * 1e3 for bit in range(BITS)},
        "half_step_mv": model.half_step * 1e3,
        "latch_offset_mv": model.latch_offset * 1e3,
        "ugb_mhz": model.ugb / 1e6,
        "window_gain": model.window_gain,
        "resolution_uv": model.decision_resolution * 1e6,
        "model_residual_mv": model.residual(model_code) * 1e3,
    }
    for name, number in results.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    run_bench(main, "model")
