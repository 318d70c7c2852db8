#!/usr/bin/env python3
"""ESTRAB search logic bench in Icarus."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "estrab_cal.sv"
BENCH = ROOT / "benches" / "logic_tb.sv"
CASES = ROOT / "tests" / "cases" / "logic_cases.txt"
FIGURES = ("cases", "checks", "failures", "unknown_outputs")

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")

START = time.monotonic()


class BenchError(RuntimeError):
    pass


def progress(text):
    print(f"logic: {time.monotonic() - START:5.1f} s: {text}", file=sys.stderr, flush=True)


def count_cases(path):
    lines = Path(path).read_text().splitlines()
    return sum(1 for line in lines if line.strip() and not line.startswith("#"))


def read_summary(text):
    """Figures from the testbench's summary lines; each must appear exactly once, as a whole number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} is printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} is {value!r}, not a count")
        found[name] = int(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError("the testbench printed no " + ", ".join(missing))
    return found


def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not on the PATH")
    return path


def run_bench(work, cases, rtl):
    if not Path(cases).is_file():
        raise BenchError(f"case file {cases} is missing")
    expected = count_cases(cases)

    # Compile the logic and its testbench
    image = work / "logic.vvp"
    progress(f"compiling {Path(rtl).name} and {BENCH.name}")
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-o", str(image), str(rtl), str(BENCH)],
        capture_output=True, text=True,
    )
    (work / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        print(compiled.stdout + compiled.stderr, file=sys.stderr)
        raise BenchError(f"iverilog stopped with exit code {compiled.returncode}")

    # Run every case
    progress(f"running {expected} cases")
    done = subprocess.run(
        [tool("vvp"), "-n", str(image), f"+cases={cases}"],
        capture_output=True, text=True,
    )
    log = done.stdout + done.stderr
    (work / "logic.log").write_text(log)
    failed = [line for line in log.splitlines() if line.startswith(("FAIL", "UNKNOWN"))]
    for line in failed[:20]:
        print(line, file=sys.stderr)
    if done.returncode != 0:
        print("\n".join(log.splitlines()[-10:]), file=sys.stderr)
        raise BenchError(f"vvp stopped with exit code {done.returncode}")

    # Refuse a run in which vvp reported an error but went on
    errors = [line for line in log.splitlines() if line.startswith(("ERROR", "FATAL", "Error"))]
    if errors:
        raise BenchError("vvp reported: " + " | ".join(errors[:5]))
    figures = read_summary(log)
    if figures["cases"] != expected:
        raise BenchError(f"the testbench read {figures['cases']} cases of {expected}")
    return figures


def measure(arguments):
    cases = arguments.cases.resolve()
    rtl = arguments.rtl.resolve()
    if os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"])
        work.mkdir(parents=True, exist_ok=True)
        return run_bench(work, cases, rtl)
    with tempfile.TemporaryDirectory(prefix="logic_") as folder:
        return run_bench(Path(folder), cases, rtl)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cases", type=Path, default=CASES)
    parser.add_argument("--rtl", type=Path, default=RTL)
    arguments = parser.parse_args()

    try:
        figures = measure(arguments)
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"logic: FAILED: {error}", file=sys.stderr)
        return 1
    progress(f"{figures['checks']} checks on {figures['cases']} cases")
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
