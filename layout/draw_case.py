"""Rectangle case to GDS"""

import argparse
import sys

try:
    import klayout.db as db
except ImportError:
    print("error: klayout.db is missing, run this script with $PYTHON_EXE", file=sys.stderr)
    sys.exit(2)

DBU = 0.001


def read_case(path):
    with open(path, encoding="utf-8") as handle:
        lines = handle.read().splitlines()

    rectangles = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 6:
            raise ValueError(f"{path}:{number}: expected 'layer datatype x1 y1 x2 y2', got '{text}'")
        try:
            layer, datatype = int(fields[0]), int(fields[1])
            x1, y1, x2, y2 = (round(float(field) / DBU) for field in fields[2:])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in '{text}'")
        if x1 == x2 or y1 == y2:
            raise ValueError(f"{path}:{number}: empty rectangle '{text}'")
        rectangles.append((layer, datatype, db.Box(x1, y1, x2, y2)))

    if not rectangles:
        raise ValueError(f"{path}: no rectangles")
    return rectangles


def main():
    parser = argparse.ArgumentParser(description="Draw a rectangle case (layer datatype x1 y1 x2 y2 in um) as GDS.")
    parser.add_argument("case")
    parser.add_argument("gds")
    parser.add_argument("--top", default="case")
    options = parser.parse_args()

    try:
        rectangles = read_case(options.case)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(options.top)
    for layer, datatype, box in rectangles:
        top.shapes(layout.layer(layer, datatype)).insert(box)
    layout.write(options.gds)
    print(f"drew {len(rectangles)} rectangles from {options.case} into {options.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
