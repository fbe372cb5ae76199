#!/usr/bin/env python3
"""MOLT SAR logic bench"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCES = [ROOT / "rtl" / "molt_sar.sv", ROOT / "tests" / "logic" / "molt_sar_tb.sv"]
CASES = ROOT / "tests" / "cases" / "sar_offsets.txt"
SUMMARY = re.compile(
    r"^summary runs=(\d+) ready_runs=(\d+) checks=(\d+) failures=(\d+) "
    r"reset_unknowns=(\d+)\s*$")


def default_work():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "logic"
    return ROOT / "build" / "logic"


def stop(message):
    print(f"logic: {message}", flush=True)
    sys.exit(2)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=default_work(),
                        help="folder for the compiled bench")
    args = parser.parse_args()
    args.work = args.work.resolve()
    args.work.mkdir(parents=True, exist_ok=True)
    image = args.work / "molt_sar_tb.vvp"

    # Compile
    try:
        version = subprocess.run(["iverilog", "-V"], capture_output=True, text=True)
    except OSError as error:
        stop(f"cannot run iverilog: {error}")
    name = version.stdout.splitlines()[0] if version.stdout else "iverilog"
    print(f"logic: compiling with {name}", flush=True)
    if image.exists():
        image.unlink()
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "molt_sar_tb",
               "-o", str(image)]
    command += [str(source) for source in SOURCES]
    try:
        compiled = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        stop(f"cannot run iverilog: {error}")
    sys.stdout.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.exists():
        stop(f"compilation failed (exit {compiled.returncode})")

    # Run and pass the bench's progress through as it comes
    print(f"logic: running the bench on {CASES.relative_to(ROOT)}", flush=True)
    try:
        process = subprocess.Popen(["vvp", "-n", str(image), f"+cases={CASES}"],
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, cwd=args.work)
    except OSError as error:
        stop(f"cannot run vvp: {error}")
    summary = None
    for line in process.stdout:
        sys.stdout.write(line)
        sys.stdout.flush()
        match = SUMMARY.match(line)
        if match:
            summary = [int(value) for value in match.groups()]
    status = process.wait()

    # Refuse a run that crashed or said nothing
    if status != 0:
        stop(f"vvp exited with {status}")
    if summary is None:
        stop("the bench ended without its summary line")
    runs, ready_runs, checks, failures, reset_unknowns = summary
    if runs == 0 or checks == 0:
        stop(f"the bench ran {runs} calibrations and {checks} checks")
    if ready_runs == 0:
        stop("no calibration started from ready")

    # Report the figures, which carry the verdict of a run that completed
    verdict = "passed" if failures == 0 and reset_unknowns == 0 else "FAILED"
    print(f"logic: {runs} calibrations, {ready_runs} of them started from ready, "
          f"{checks} checks, {verdict}", flush=True)
    print(f"failures = {failures}")
    print(f"reset_unknowns = {reset_unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
