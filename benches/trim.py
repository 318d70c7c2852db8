#!/usr/bin/env python3
"""ESTRAB trim search on one mismatch sample."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import BITS, CODES, MID_CODE, decision_resolution, ideal_decision, residual, search  # noqa: E402

DECK = ROOT / "benches" / "trim.sp"
LATCH_DECK = ROOT / "benches" / "trim_latch.sp"
LIMIT_MV = 0.6
LATCH_RANGE = 0.064
LATCH_RESOLUTION = 2e-3
# The latch regenerates in tens of ps at ff_cold. Steps of 0.1 ns to 1 ns there gave
# decisions against the sign of the input within +-10 mV, so every step is held to 20 ps.
LATCH_STEP = "20p"
STROBE_READ = 50e-9
STROBE_STOP = 55e-9
WINDOW_OPEN = 1e-6
WINDOW_END = 15e-6
WINDOW_STEP = "100n"
GAIN_PROBE = 0.3e-3
# Offsets are read at the end of each level of one transient instead of a DC sweep, because
# every DC point of the buffer goes through gmin stepping. After 2.5 us at a common mode and
# 1.5 us at a code they agree with the DC sweep within 0.1 uV.
CM_SPAN = 2.5e-6
CODE_SPAN = 1.5e-6
SETTLE_STEP = "100n"
EDGE = 10e-9

# ngspice lines that void a sample
TROUBLE = re.compile(r"error|fail|singular|too small|abort|transient op|not converge", re.IGNORECASE)

START = time.monotonic()


class BenchError(RuntimeError):
    pass


def progress(text):
    print(f"trim: {time.monotonic() - START:5.1f} s: {text}", file=sys.stderr, flush=True)


class Session:
    """One ngspice process in pipe mode, so that every analysis sees the same mismatch draw."""

    def __init__(self, deck, folder, vdd, log, saved="out inp vmid"):
        self.folder = Path(folder)
        self.vdd = vdd
        self.log = log
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(deck)],
            cwd=folder,
            stdin=subprocess.PIPE,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            bufsize=1,
        )
        self.run(f"set num_threads=1\noption method=gear\nsave {saved}\nset wr_singlescale")

    def run(self, commands):
        self.process.stdin.write(commands + "\necho @@done\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == "@@done":
                break
            lines.append(line.rstrip())
        else:
            raise BenchError("ngspice stopped: " + " | ".join(lines[-5:]))

        # Refuse any failed analysis, including an operating point that fell back to a transient
        trouble = [line for line in lines if TROUBLE.search(line) and "->" not in line]
        if trouble:
            raise BenchError("ngspice reported: " + " | ".join(trouble[:5]))
        return lines

    def value(self, commands, name):
        lines = self.run(commands + f"\nprint {name}")
        pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S+)$")
        for line in lines:
            match = pattern.match(line.strip())
            if match:
                return float(match.group(1))
        raise BenchError(f"no value of {name} in: " + " | ".join(lines[-5:]))

    def columns(self, name, count):
        path = self.folder / name
        rows = []
        for line in path.read_text().splitlines():
            words = line.split()
            if not words:
                continue
            if len(words) != count:
                raise BenchError(f"{path}: expected {count} columns, got {line!r}")
            rows.append([float(word) for word in words])
        path.unlink()
        if not rows:
            raise BenchError(f"{path}: no data")
        return rows

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        self.process.wait()


def simulate(deck, folder, vdd, log_name, action, saved="out inp vmid"):
    """Run action on one ngspice session of deck, with its log in the run folder."""
    with open(folder / log_name, "w") as log:
        session = Session(deck, folder, vdd, log, saved)
        try:
            return action(session)
        finally:
            session.close()


def write_deck(source, folder):
    """Copy a deck into the run folder with this run's models, cells and project path."""
    text = source.read_text()
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        text = text.replace(f"${key}", os.environ[key])
    deck = folder / source.name
    deck.write_text(text.replace("$ROOT", str(ROOT)))
    return deck


def run_bench(main, name):
    """Exit with main's status, or with 1 and the reason when a simulation or its reading fails."""
    try:
        sys.exit(main())
    except (BenchError, ValueError, TypeError, KeyError, OSError, subprocess.SubprocessError) as problem:
        print(f"{name}: FAILED: {problem}", file=sys.stderr)
        sys.exit(1)


def sample_at(rows, column, moment):
    for before, after in zip(rows, rows[1:]):
        if before[0] <= moment <= after[0]:
            span = after[0] - before[0]
            share = (moment - before[0]) / span if span > 0 else 0.0
            return before[column] + share * (after[column] - before[column])
    raise BenchError(f"time {moment} outside the transient")


def hold(source, level):
    """ngspice lines that hold a source at one level, DC and transient alike."""
    return f"alter {source} dc={level:.6f}\nalter @{source}[pwl] = [ 0 {level:.6f} 1 {level:.6f} ]"


def levels(source, values, span):
    """ngspice lines that step a source through values, span seconds each, with 10 ns edges."""
    corners = []
    for index, value in enumerate(values):
        start = index * span + (EDGE if index else 0.0)
        corners += [f"{start:.4e} {value:.6f}", f"{(index + 1) * span:.4e} {value:.6f}"]
    return f"alter {source} dc={values[0]:.6f}\nalter @{source}[pwl] = [ {' '.join(corners)} ]"


def read_levels(session, name, expression, count, span):
    """Expression at the end of each of count levels of a transient."""
    session.run(
        f"tran {SETTLE_STEP} {count * span:.4e} 0 {SETTLE_STEP}\nlet {name} = {expression}\n"
        f"wrdata {name}.txt {name}"
    )
    rows = session.columns(f"{name}.txt", 2)
    return [sample_at(rows, 1, (index + 1) * span - EDGE) for index in range(count)]


def follower_offsets(session, code):
    """Follower offset V(OUT) - V(INP) with CAL low at 0.2 V, VDD - 0.2 V and VDD/2."""
    vdd = session.vdd
    modes = [0.2, vdd - 0.2, vdd / 2]
    session.run(
        f"{hold('vcal', 0)}\n{hold('vcode', code)}\n{hold('vindex', 0)}\n{hold('vfol', vdd)}\n"
        f"{levels('vcm', modes, CM_SPAN)}"
    )
    low, high, middle = read_levels(session, "follower_offset", "v(out) - v(inp)", 3, CM_SPAN)
    return {"mid": middle, "low": low, "high": high}


def measured_steps(session):
    """Trim step of each bit, bit 0 first, from V(OUT) - V(VMID) with CAL high at code 0 and each bit alone."""
    vdd = session.vdd
    session.run(
        f"{hold('vcal', vdd)}\n{hold('vcm', vdd / 2)}\n{hold('vcode', 0)}\n{hold('vfol', vdd)}\n"
        f"{levels('vindex', list(range(BITS + 1)), CODE_SPAN)}"
    )
    offsets = read_levels(session, "calibration_offset", "v(out) - v(vmid)", BITS + 1, CODE_SPAN)
    return [offset - offsets[0] for offset in offsets[1:]]


def window_gain(session, code):
    """OUT - VMID at the end of the 14 us open-loop window over its value at the start."""
    vdd = session.vdd
    session.run(
        f"{hold('vcal', vdd)}\n{hold('vcm', vdd / 2)}\n{hold('vcode', code)}\n{hold('vindex', 0)}\n"
        f"alter vfol dc={vdd:.6f}\nalter @vfol[pwl] = [ 0 {vdd:.6f} {WINDOW_OPEN:.4e} {vdd:.6f} "
        f"{WINDOW_OPEN + 2e-9:.4e} 0 ]\n"
        f"tran {WINDOW_STEP} {WINDOW_END}\nwrdata window.txt v(out) v(vmid)"
    )
    rows = session.columns("window.txt", 3)
    start = sample_at(rows, 1, WINDOW_OPEN) - sample_at(rows, 2, WINDOW_OPEN)
    end = sample_at(rows, 1, WINDOW_END) - sample_at(rows, 2, WINDOW_END)
    if abs(start) < 1e-6:
        raise BenchError(f"window start {start} V too small to read a gain")
    gain = end / start
    if gain < 1:
        raise BenchError(f"open-loop window gain {gain} below 1")
    return gain


def latch_decision(session, difference):
    """True when one strobe with the OUT side this far above VMID sets CMP."""
    vdd = session.vdd
    level = session.value(
        f"alter vlp dc={vdd / 2 + difference:.7f}\ntran {LATCH_STEP} {STROBE_STOP} 0 {LATCH_STEP}\n"
        f"meas tran cmp_level find v(cmp) at={STROBE_READ}",
        "cmp_level",
    )
    return level > vdd / 2


def latch_offset(session):
    """Input difference at which the latch turns from low to high, by bisection."""
    low, high = -LATCH_RANGE, LATCH_RANGE
    while high - low > LATCH_RESOLUTION:
        middle = (low + high) / 2
        if latch_decision(session, middle):
            high = middle
        else:
            low = middle
    if low <= -LATCH_RANGE or high >= LATCH_RANGE:
        raise BenchError(f"latch threshold outside +-{LATCH_RANGE * 1e3:g} mV")
    return (low + high) / 2


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    progress(f"{os.environ['SIGNOFF_CORNER']} seed {os.environ['SIGNOFF_SEED']} in {folder}")

    # Write the sample's decks
    decks = {source: write_deck(source, folder) for source in (DECK, LATCH_DECK)}

    # Latch offset
    progress("latch offset")
    latch = simulate(decks[LATCH_DECK], folder, vdd, "trim_latch.log", latch_offset, saved="cmp")

    with open(folder / "trim.log", "w") as log:
        session = Session(decks[DECK], folder, vdd, log)
        try:
            # Follower offset before trim
            progress("follower offset at code 32")
            before = follower_offsets(session, MID_CODE)

            # Trim steps
            progress("trim steps with CAL high")
            steps = measured_steps(session)

            # Window gain at a code whose residual the model puts near the probe level
            def distance(code):
                return abs(abs(residual(before["mid"], code, steps, calibrating=True)) - GAIN_PROBE)

            probe = min(range(CODES), key=distance)
            progress(f"open-loop window at code {probe}")
            gain = window_gain(session, probe)
            resolution = decision_resolution(latch, gain)

            # Model's search on this sample's offset, steps and resolution
            code, tried = search(ideal_decision(before["mid"], steps, resolution))
            remaining = residual(before["mid"], code, steps)
            progress(f"codes tried {tried}, final code {code}, model residual {remaining * 1e3:.4f} mV")

            # Follower offset after trim
            progress(f"follower offset at code {code}")
            after = follower_offsets(session, code)
        finally:
            session.close()

    figures = {
        "within": int(abs(remaining) * 1e3 <= LIMIT_MV),
        "model_residual_mv": remaining * 1e3,
        "model_error_mv": abs(remaining - after["mid"]) * 1e3,
        "code": code,
        "step_mv": sum(steps) / (CODES - 1) * 1e3,
        "latch_offset_mv": latch * 1e3,
        "window_gain": gain,
        "resolution_uv": resolution * 1e6,
    }
    for mode in ("mid", "low", "high"):
        figures[f"before_{mode}_mv"] = before[mode] * 1e3
    for mode in ("mid", "low", "high"):
        figures[f"after_{mode}_mv"] = after[mode] * 1e3
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    run_bench(main, "trim")
