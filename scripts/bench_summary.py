#!/usr/bin/env python3
"""MOLT bench summary"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.ngspice_io import TROUBLE, OutputError, read_printed  # noqa: E402

# (figure, label, unit, format) of each bench
KEY_FIGURES = {
    "sensor": [
        ("temp_error_c", "temperature error", "C", "+.3f"),
        ("code", "trim code", "", ".0f"),
        ("offset_mv", "residual offset", "mV", "+.4f"),
        ("cal_time_us", "calibration time", "us", ".2f"),
        ("idd_ua", "supply current", "uA", ".2f"),
    ],
    "gain": [("gain_db", "amplifier DC gain", "dB", ".2f")],
    "loop": [("phase_margin_deg", "loop phase margin", "deg", ".1f")],
    "startup": [("settle_us", "start-up settling", "us", ".2f")],
}


class GarbledLog(Exception):
    pass


def read_key_figures(text, names, source):
    """{name: number or None} for the named figures; None where a figure was never printed."""
    for line in text.splitlines():
        if TROUBLE.search(line):
            return {name: None for name in names}, f"the run reports '{line.strip()}'"
    try:
        return read_printed(text, names, source), ""
    except OutputError as error:
        raise GarbledLog(str(error)) from None


def bench_log(folder, bench):
    """The one run log of a bench run at one point, or None."""
    logs = sorted((Path(folder) / bench / "spec" / bench).glob("*/run.log"))
    if len(logs) > 1:
        raise GarbledLog(f"{folder}/{bench}: {len(logs)} run logs, not one point")
    return logs[0] if logs else None


def summarize(folder, benches):
    """Printed lines and the count of figures that are missing or unreadable."""
    lines, missing = [], 0
    for bench in benches:
        if bench not in KEY_FIGURES:
            raise GarbledLog(f"no key figures are known for bench {bench}")
        wanted = KEY_FIGURES[bench]
        names = [name for name, _, _, _ in wanted]
        try:
            log = bench_log(folder, bench)
            if log is None:
                figures, reason = {name: None for name in names}, f"no run log under {folder}/{bench}"
            else:
                figures, reason = read_key_figures(log.read_text(errors="replace"), names, str(log))
        except (GarbledLog, OSError) as error:
            lines.append(f"{bench:8s} unreadable: {error}")
            missing += len(wanted)
            continue

        for name, label, unit, style in wanted:
            value = figures[name]
            if value is None:
                missing += 1
                text = "missing" + (f" ({reason})" if reason else f" (no line '{name} = number' in {log})")
            else:
                text = f"{value:{style}} {unit}".rstrip()
            lines.append(f"{bench:8s} {label:20s} {text}")
    return lines, missing


def main(argv=None):
    parser = argparse.ArgumentParser(description="Key figures of the bench runs of make bench")
    parser.add_argument("folder", help="folder with one signoff sim output folder per bench")
    parser.add_argument("benches", nargs="+")
    args = parser.parse_args(argv)

    try:
        lines, missing = summarize(args.folder, args.benches)
    except GarbledLog as error:
        print(f"bench_summary: error: {error}", file=sys.stderr, flush=True)
        return 1
    for line in lines:
        print(line)
    if missing:
        print(f"bench_summary: {missing} figure(s) missing or unreadable, see the run logs under {args.folder}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
