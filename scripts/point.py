#!/usr/bin/env python3
"""Operating point of a make bench or make mc run."""

import sys

CORNERS = {
    "tt": ("typical", 1.2, 27.0),
    "ss": ("slow", 1.08, 0.0),
    "ff": ("fast", 1.32, 105.0),
}
VDD_RANGE = (1.08, 1.32)
TEMP_RANGE = (0.0, 105.0)


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(2)


def number(name, text, default):
    if text == "":
        return default
    try:
        return float(text)
    except ValueError:
        fail(f"{name}={text} is not a number")


def main(argv):
    if len(argv) != 4:
        fail("usage: point.py CORNER VDD T")
    corner, vdd_text, temp_text = argv[1:]
    corner = corner or "tt"
    if corner not in CORNERS:
        fail(f"unknown corner {corner}; use one of {', '.join(CORNERS)}")
    name, vdd_default, temp_default = CORNERS[corner]
    vdd = number("VDD", vdd_text, vdd_default)
    temp = number("T", temp_text, temp_default)

    # check against the specification's ranges
    if not VDD_RANGE[0] <= vdd <= VDD_RANGE[1]:
        fail(f"VDD={vdd:g} V is outside the sensor's supply range of {VDD_RANGE[0]} to {VDD_RANGE[1]} V")
    if not TEMP_RANGE[0] <= temp <= TEMP_RANGE[1]:
        fail(f"T={temp:g} C is outside the sensor's range of {TEMP_RANGE[0]:g} to {TEMP_RANGE[1]:g} C")

    print(f"--corner {name} --at vdd={vdd:g} --at temp={temp:g}")


if __name__ == "__main__":
    main(sys.argv)
