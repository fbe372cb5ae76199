#!/usr/bin/env python3
"""MOLT model records"""

import argparse
import json
import math
import sys
from pathlib import Path

CORNERS = ("typical", "slow", "fast")


class RecordError(Exception):
    pass


def say(message):
    print(f"records: {message}", flush=True)


def read_corner(path, corner):
    """Model and transistor temperature errors of one corner's model bench."""
    if not path.is_file():
        raise RecordError(f"{path}: no model bench output for {corner}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RecordError(f"{path}: {error}") from None
    if data.get("corner") != corner:
        raise RecordError(f"{path}: holds corner {data.get('corner')!r}, not {corner!r}")
    entry = {}
    for key in ("temps_c", "model_temp_error_c", "transistor_temp_error_c"):
        values = data.get(key)
        if not isinstance(values, list) or not values:
            raise RecordError(f"{path}: no list {key}")
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise RecordError(f"{path}: {key} holds a value that is not a finite number")
        entry[key] = values
    if not len(entry["temps_c"]) == len(entry["model_temp_error_c"]) == len(entry["transistor_temp_error_c"]):
        raise RecordError(f"{path}: the temperature and error lists differ in length")
    return {"temps_c": entry["temps_c"], "model_temp_error_c": entry["model_temp_error_c"],
            "transistor_temps_c": entry["temps_c"], "transistor_temp_error_c": entry["transistor_temp_error_c"],
            "agreement_c": data.get("agreement_c"), "noise": data.get("noise"), "terms_c": data.get("terms_c")}


def main():
    parser = argparse.ArgumentParser(description="Collect the model bench's output of every corner")
    parser.add_argument("--sim", required=True,
                        help="folder with one signoff sim folder of the model bench for each corner, named after it")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    records = {"source": f"model bench runs in {args.sim} (signoff sim, one call per corner)", "corners": {}}
    try:
        for corner in CORNERS:
            path = Path(args.sim) / corner / "spec" / "model" / corner / "model.json"
            entry = read_corner(path, corner)
            records["corners"][corner] = entry
            worst = max(entry["model_temp_error_c"], key=abs)
            say(f"{corner}: model error {min(entry['model_temp_error_c']):+.3f} to "
                f"{max(entry['model_temp_error_c']):+.3f} C (worst {worst:+.3f}), "
                f"largest difference from the transistors {entry['agreement_c']:.3f} C")
    except RecordError as error:
        print(f"error: {error}", flush=True)
        return 1

    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(json.dumps(records, indent=1) + "\n")
    say(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
