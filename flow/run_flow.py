#!/usr/bin/env python3
"""MOLT SAR flow"""

import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
FLOW_DIR = ROOT / "flow"
STEPS = ("synth", "floorplan", "place", "cts", "route", "finish")
STDCELL_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# A slack this large means that no path was timed (OpenSTA gives 1e30).
LARGEST_SLACK_NS = 1e6


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return pathlib.Path(path).read_text(errors="replace")
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def to_slack(word, source):
    try:
        value = float(word)
    except ValueError:
        raise FlowError(f"{source}: slack '{word}' is not a number") from None
    if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
        raise FlowError(f"{source}: slack {word} ns, so no path was timed")
    return value


def parse_slacks(text, source):
    slacks = []
    for check in ("setup", "hold"):
        found = re.findall(rf"^worst {check} slack (\S+) ns\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{source}: expected one {check} slack line, found {len(found)}")
        slacks.append(to_slack(found[0], source))
    return tuple(slacks)


def parse_violations(text, source):
    found = re.findall(r"Number of violations\s*=\s*(\d+)\b", text)
    if not found:
        raise FlowError(f"{source}: no violation count from the detailed router")
    return int(found[-1])


def worst(values):
    values = list(values)
    if not values:
        raise FlowError("no corner was timed")
    return min(values)


def work_dir():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    if signoff_dir:
        return pathlib.Path(signoff_dir) / "flow"
    return ROOT / "build" / "flow"


def run_logged(command, log, env, cwd):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        tail = read_text(log).splitlines()[-20:]
        print("\n".join(tail), flush=True)
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")


def run_flow(work, env):
    make = ["make", "-f", f"{env['FLOW_HOME']}/Makefile",
            f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}", f"WORK_HOME={work}"]
    for step in STEPS:
        start = time.monotonic()
        print(f"flow: {step}", flush=True)
        run_logged(make + [step], work / f"make_{step}.log", env, work)
        print(f"flow: {step} done in {time.monotonic() - start:.0f} s", flush=True)


def time_corner(corner, results, work, env):
    print(f"flow: timing at the {corner} corner", flush=True)
    corner_env = dict(env)
    corner_env.update({
        "FLOW_LIBERTY": f"{env['PDK_ROOT']}/{STDCELL_LIB}/{CORNERS[corner]}",
        "FLOW_NETLIST": str(results / "6_final.v"),
        "FLOW_SPEF": str(results / "6_final.spef"),
        "FLOW_SDC": str(FLOW_DIR / "constraint.sdc"),
    })
    for name in ("FLOW_NETLIST", "FLOW_SPEF", "FLOW_LIBERTY"):
        if not pathlib.Path(corner_env[name]).is_file():
            raise FlowError(f"missing {corner_env[name]}")
    log = work / f"sta_{corner}.log"
    run_logged(["sta", "-no_init", "-no_splash", "-exit", str(FLOW_DIR / "sta.tcl")], log, corner_env, work)
    setup, hold = parse_slacks(read_text(log), log)
    print(f"flow: {corner} corner, setup slack {setup:.4f} ns, hold slack {hold:.4f} ns", flush=True)
    return setup, hold


def main():
    env = dict(os.environ, TMPDIR="/tmp")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not env.get(name):
            raise FlowError(f"{name} is not set")

    # Start from an empty work folder
    work = work_dir()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    print(f"flow: working in {work}", flush=True)

    # Run the stock flow
    start = time.monotonic()
    run_flow(work, env)
    print(f"flow: routed in {time.monotonic() - start:.0f} s", flush=True)

    # Read the detailed router's last count
    logs = work / "logs" / "ihp-sg13g2" / "molt_sar" / "base"
    route_log = logs / "5_2_route.log"
    violations = parse_violations(read_text(route_log), route_log)

    # Time both corners, one at a time
    results = work / "results" / "ihp-sg13g2" / "molt_sar" / "base"
    slacks = [time_corner(corner, results, work, env) for corner in CORNERS]

    print(f"setup_slack_ns = {worst(setup for setup, _ in slacks):.4f}")
    print(f"hold_slack_ns = {worst(hold for _, hold in slacks):.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"flow: error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
