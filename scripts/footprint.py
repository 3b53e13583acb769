"""Footprint reports against the GDS."""

import math
import os
import sys

KEYS = ("x0", "y0", "width", "height", "area")
COMPARED = ("x0", "y0", "width", "height")

# One 5 nm grid step is 0.005 um; half a step already fails
TOLERANCE = 0.0025


class Failure(Exception):
    pass


def read_report(path):
    """Return the report's values by key."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise Failure(f"no report {path}")
    except (OSError, UnicodeDecodeError) as error:
        raise Failure(f"cannot read report {path}: {error}")
    values = {}
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        words = text.split()
        where = f"{path}:{number}"
        if len(words) != 2 or words[0] not in KEYS:
            raise Failure(f"{where}: cannot parse '{text}'")
        key, word = words
        if key in values:
            raise Failure(f"{where}: {key} given twice")
        try:
            value = float(word)
        except ValueError:
            raise Failure(f"{where}: {key} is not a number: '{word}'")
        if not math.isfinite(value):
            raise Failure(f"{where}: {key} is not a finite number: '{word}'")
        values[key] = value
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise Failure(f"{path}: no {', '.join(missing)}")
    return values


def read_layout(path, name):
    """Return x0, y0, width and height of the top cell in um."""
    try:
        import klayout.db
    except ImportError as error:
        raise Failure(f"no klayout module: {error}")
    if not os.path.isfile(path):
        raise Failure(f"no GDS {path}")
    layout = klayout.db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise Failure(f"cannot read GDS {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise Failure(f"{path}: {len(tops)} top cells ({names}), expected one")
    top = tops[0]
    if top.name != name:
        raise Failure(f"{path}: top cell is {top.name}, expected {name}")
    box = top.dbbox()
    if box.empty():
        raise Failure(f"{path}: top cell {name} is empty")
    return {"x0": box.left, "y0": box.bottom, "width": box.width(), "height": box.height()}


def check(report):
    """Return the cell's size, or raise a Failure."""
    name = os.path.splitext(os.path.basename(report))[0]
    values = read_report(report)
    gds = os.path.join(os.path.dirname(report), os.pardir, "gds", name + ".gds")
    measured = read_layout(os.path.normpath(gds), name)
    differences = []
    for key in COMPARED:
        if abs(values[key] - measured[key]) >= TOLERANCE:
            differences.append(f"{key} {values[key]:.3f} in the report, {measured[key]:.3f} in the GDS")
    if differences:
        raise Failure("; ".join(differences))
    return measured["width"], measured["height"]


def main(reports):
    if not reports:
        print("footprint: FAIL no reports given (usage: footprint.py REPORT...)")
        return 1
    failed = 0
    for report in reports:
        name = os.path.splitext(os.path.basename(report))[0]
        try:
            width, height = check(report)
        except Failure as error:
            failed += 1
            print(f"footprint: FAIL {name}: {error}", flush=True)
        else:
            print(f"footprint: PASS {name} {width:.3f} x {height:.3f} um", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
