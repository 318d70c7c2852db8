#!/usr/bin/env python3
"""ESTRAB search logic through the OpenROAD flow."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SLACK_SCRIPT = ROOT / "flow" / "slack.tcl"
DESIGN = "estrab_cal"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
DELAYS = ("max", "min")

DRC_LINE = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
NET_LINE = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$")
PIN_LINE = re.compile(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$")
SECTION_LINE = re.compile(r"^slack section (\w+)(?: (\w+))?$")
SLACK_LINE = re.compile(r"^(\S+)\s+(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")



class FlowError(RuntimeError):
    pass


def read_violations(text):
    """Routing DRC violations from the last DRT-0199 line, and antenna violations from the last ANT lines."""
    found = {"drc": [], "antenna_nets": [], "antenna_pins": []}
    for line in text.splitlines():
        for key, tag, pattern in (("drc", "DRT-0199", DRC_LINE), ("antenna_nets", "ANT-0002", NET_LINE),
                                  ("antenna_pins", "ANT-0001", PIN_LINE)):
            if tag in line:
                match = pattern.match(line.strip())
                if not match:
                    raise FlowError(f"unreadable {tag} line: {line.strip()!r}")
                found[key].append(int(match.group(1)))
    missing = [key for key, counts in found.items() if not counts]
    if missing:
        raise FlowError("route log has no " + ", ".join(missing) + " line")
    counts = {key: values[-1] for key, values in found.items()}
    counts["violations"] = sum(counts.values())
    return counts


def read_slack(text):
    """Worst slack at each corner, setup and hold, from slack.tcl's output."""
    sections = {}
    current = None
    ended = False
    for line in text.splitlines():
        line = line.strip()
        section = SECTION_LINE.match(line)
        if section:
            if section.group(1) == "end":
                ended = True
                current = None
                continue
            current = (section.group(1), section.group(2))
            if current[0] not in CORNERS or current[1] not in DELAYS or current in sections:
                raise FlowError(f"unexpected slack section: {line!r}")
            sections[current] = []
            continue
        if line.startswith("[ERROR"):
            raise FlowError(f"OpenSTA: {line}")
        if current is None or not line or line.startswith("[WARNING") or set(line) == {"-"}:
            continue
        if line.split() == ["Group", "Slack"]:
            continue
        value = SLACK_LINE.match(line)
        if not value:
            raise FlowError(f"unreadable slack line under {' '.join(current)}: {line!r}")
        sections[current].append(float(value.group(2)))
    if not ended:
        raise FlowError("slack report ends early")
    worst = {}
    for corner in CORNERS:
        for delay in DELAYS:
            values = sections.get((corner, delay))
            if not values:
                raise FlowError(f"no {delay} slack at the {corner} corner")
            worst[corner, delay] = min(values)
    return worst


def progress(text, started=time.monotonic()):
    print(f"flow: {time.monotonic() - started:6.1f} s: {text}", file=sys.stderr, flush=True)


def make_command(work, cores, *targets):
    return [
        "make", "--no-print-directory", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={work}", f"NUM_CORES={cores}", *targets,
    ]


def flow_variable(work, cores, name):
    output = subprocess.run(make_command(work, cores, f"print-{name}"), capture_output=True, text=True)
    for line in output.stdout.splitlines():
        if line.startswith(f"{name}: "):
            return line.split(": ", 1)[1].strip()
    raise FlowError(f"the flow does not define {name}")


def run_flow(work, cores):
    # Start from an empty work folder, or make would keep an older run's stages
    for folder in ("logs", "reports", "results", "objects"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"
    progress(f"running the flow on {cores} cores into {work}")
    with open(log, "w") as output:
        done = subprocess.run(make_command(work, cores), stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        print("\n".join(log.read_text().splitlines()[-30:]), file=sys.stderr)
        raise FlowError(f"the flow stopped with exit code {done.returncode}, see {log}")
    progress("flow finished")


def measure_slack(work, cores):
    results = work / "results" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"{results / name} is missing")
    environment = dict(os.environ, RESULTS_DIR=str(results))
    for name in ("SLOW_LIB_FILES", "FAST_LIB_FILES"):
        environment[name] = flow_variable(work, cores, name)
    progress("timing the routed block at both corners")
    done = subprocess.run(
        ["openroad", "-no_init", "-no_splash", "-exit", str(SLACK_SCRIPT)],
        capture_output=True, text=True, env=environment,
    )
    (work / "slack.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FlowError(f"OpenSTA stopped with exit code {done.returncode}, see {work / 'slack.log'}")
    return read_slack(done.stdout)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, help="work folder (default $SIGNOFF_DIR/flow, or build/flow)")
    parser.add_argument("--cores", type=int, default=int(os.environ.get("NUM_CORES", "2")))
    parser.add_argument("--reports-only", action="store_true", help="read the last run again")
    arguments = parser.parse_args()

    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"${name} is not set")
    if arguments.work:
        work = arguments.work.resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        work = ROOT / "build" / "flow"
    os.environ["TMPDIR"] = "/tmp"

    if not arguments.reports_only:
        run_flow(work, arguments.cores)

    route_log = work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.log"
    if not route_log.is_file():
        raise FlowError(f"{route_log} is missing")
    counts = read_violations(route_log.read_text())
    worst = measure_slack(work, arguments.cores)

    print(f"drc_violations = {counts['drc']}")
    print(f"antenna_violations = {counts['antenna_nets'] + counts['antenna_pins']}")
    print(f"violations = {counts['violations']}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {worst[corner, 'max']:.3f}")
        print(f"hold_slack_{corner}_ns = {worst[corner, 'min']:.3f}")
        print(f"slack_{corner}_ns = {min(worst[corner, 'max'], worst[corner, 'min']):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        print(f"flow: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
