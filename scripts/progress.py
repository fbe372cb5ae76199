#!/usr/bin/env python3
"""Progress of a signoff sim"""

import argparse
import os
import re
import signal
import sys
import time
from pathlib import Path


def finished(folder, bench, figure, log_name="run.log"):
    """Names of the runs whose log already holds the figure."""
    pattern = re.compile(rf"^{re.escape(figure)} = ", re.M)
    names = []
    for log in sorted((Path(folder) / "spec" / bench).glob(f"*/{log_name}")):
        try:
            if pattern.search(log.read_text(errors="replace")):
                names.append(log.parent.name)
        except OSError:
            continue
    return names


def new_lines(folder, bench, prefix, seen, log_name="run.log"):
    """Lines starting with prefix that appeared in the run logs since the last call."""
    lines = []
    for log in sorted((Path(folder) / "spec" / bench).glob(f"*/{log_name}")):
        try:
            text = log.read_text(errors="replace")
        except OSError:
            continue

        # keep only whole lines, because the log may be half written
        whole = text[:text.rfind("\n") + 1].splitlines()
        start = seen.get(log, 0)
        lines += [line for line in whole[start:] if line.startswith(prefix)]
        seen[log] = len(whole)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print how many runs of a signoff sim are done until it is stopped")
    parser.add_argument("folder", help="the --out folder of the signoff sim")
    parser.add_argument("bench")
    parser.add_argument("figure", help="the figure that a run prints last")
    parser.add_argument("total", type=int, help="runs expected")
    parser.add_argument("--echo", help="also print the run logs' lines that start with this")
    parser.add_argument("--log", default="run.log", help="name of a run's log (command.log for a command bench)")
    parser.add_argument("--every", type=float, default=10.0, help="seconds between looks")
    parser.add_argument("--looks", type=int, default=0, help="stop after this many looks, 0 for never")
    args = parser.parse_args(argv)

    count, seen = 0, {}

    def look():
        nonlocal count
        if args.echo is not None:
            for line in new_lines(args.folder, args.bench, args.echo, seen, args.log):
                print(f"  {line}", flush=True)
        done = len(finished(args.folder, args.bench, args.figure, args.log))
        if done != count:
            count = done
            print(f"  {args.bench}: {done} of {args.total} runs done", flush=True)

    # Look until the make recipe stops this process, then once more for the
    # lines of the last seconds. A shell starts a background job with SIGINT
    # ignored, so the watcher also ends once its shell is gone (Ctrl-C).
    signal.signal(signal.SIGTERM, lambda number, frame: sys.exit(0))
    parent = os.getppid()
    looks = 0
    try:
        while not args.looks or looks < args.looks:
            time.sleep(args.every)
            if os.getppid() != parent:
                return 0
            look()
            looks += 1
    finally:
        if os.getppid() == parent:
            look()
    return 0


if __name__ == "__main__":
    sys.exit(main())
