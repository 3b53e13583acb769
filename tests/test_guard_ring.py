"""Guard-ring rule cases."""

import os
import re
import subprocess
import sys
import tempfile

import klayout.db as db

from harness import ROOT, Suite

RULE = "rules/guard_ring.py"
PHRASE = "lies in no closed contacted tap ring"
RINGED = "build/gds/uwb_delay_cell_ringed.gds"
UNRINGED = "build/gds/uwb_delay_cell.gds"

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)


def rule(*paths):
    """Run the rule and return its exit code and output."""
    result = subprocess.run([sys.executable, RULE, *paths], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


def flagged(output):
    return [line for line in output.splitlines() if PHRASE in line]


def built(path):
    assert os.path.isfile(os.path.join(ROOT, path)), f"no {path}; run make layout first"
    return path


def load(path):
    """Read a built GDS and flatten its top cell."""
    layout = db.Layout()
    layout.read(os.path.join(ROOT, built(path)))
    top = layout.top_cell()
    top.flatten(True)
    return layout, top


def region(layout, top, layer):
    return db.Region(top.shapes(layout.layer(*layer))).merged()


def replace(layout, top, layer, shapes):
    index = layout.layer(*layer)
    top.shapes(index).clear()
    top.shapes(index).insert(shapes)


def ring_of(layout, top):
    """Return the ring's Activ polygon as a Region, its outer box and its hole box."""
    rings = [polygon for polygon in region(layout, top, ACTIV).each() if polygon.holes()]
    assert len(rings) == 1, f"expected one Activ ring in {RINGED}, found {len(rings)}"
    ring = db.Region(rings[0])
    return ring, ring.bbox(), ring.holes().bbox()


def microns(layout, x, y):
    return f"({x * layout.dbu:.3f}, {y * layout.dbu:.3f})"


def devices_in(path):
    """Return N from the rule's PASS line for a clean GDS."""
    code, output = rule(path)
    found = re.search(r"PASS \S+ \((\d+) devices in rings\)", output)
    assert code == 0 and found, f"clean {path} did not pass: {output.strip()[-400:]}"
    return int(found.group(1))


def add_box(layout, cell, layer, x0, y0, x1, y1):
    """Draw a box given in um."""
    scale = 1 / layout.dbu
    box = db.Box(round(x0 * scale), round(y0 * scale), round(x1 * scale), round(y1 * scale))
    cell.shapes(layout.layer(*layer)).insert(box)


def draw_ring(layout, cell, x0, y0, x1, y1, width=0.3):
    """Draw a closed, contacted p-tap ring with the outer box given in um."""
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
             (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]
    for side in sides:
        add_box(layout, cell, ACTIV, *side)
        add_box(layout, cell, METAL1, *side)
    add_box(layout, cell, PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    inset = (width - 0.16) / 2
    add_box(layout, cell, CONT, x0 + 1.0, y0 + inset, x0 + 1.16, y0 + inset + 0.16)


def draw_rppd(layout, cell, x, y, width=0.5, length=2.0):
    """Draw an rppd body with its poly heads, lower left corner of the body at x, y."""
    add_box(layout, cell, POLYRES, x, y, x + width, y + length)
    add_box(layout, cell, GATPOLY, x, y - 0.5, x + width, y)
    add_box(layout, cell, GATPOLY, x, y + length, x + width, y + length + 0.5)
    add_box(layout, cell, SALBLOCK, x - 0.2, y, x + width + 0.2, y + length)
    add_box(layout, cell, EXTBLOCK, x - 0.2, y, x + width + 0.2, y + length)
    add_box(layout, cell, PSD, x - 0.18, y - 0.5, x + width + 0.18, y + length + 0.5)


def written(folder, layout, name):
    path = os.path.join(folder, name)
    layout.write(path)
    return path


def small_cell(name="ring_test"):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def clean_passes():
    code, output = rule(built(RINGED))
    assert code == 0, f"exit {code}: {output.strip()[-400:]}"
    assert not flagged(output), output[-400:]
    found = re.search(r"PASS \S+ \((\d+) devices in rings\)", output)
    assert found and int(found.group(1)) > 0, f"no device counted: {output.strip()}"


def gap_in_activ_fails():
    count = devices_in(built(RINGED))
    layout, top = load(RINGED)
    ring, outer, hole = ring_of(layout, top)
    middle = (hole.bottom + hole.top) // 2
    cut = db.Region(db.Box(hole.right, middle - 150, outer.right, middle + 150))
    replace(layout, top, ACTIV, region(layout, top, ACTIV) - cut)
    with tempfile.TemporaryDirectory() as folder:
        code, output = rule(written(folder, layout, "gap.gds"))
    assert code == 1, f"exit {code}, expected 1: {output.strip()[-400:]}"
    assert "guard_ring: FAIL" in output, output[-400:]
    assert len(flagged(output)) == count, f"{len(flagged(output))} of {count} devices flagged"


def uncontacted_ring_fails():
    count = devices_in(built(RINGED))
    layout, top = load(RINGED)
    ring, outer, hole = ring_of(layout, top)
    replace(layout, top, METAL1, region(layout, top, METAL1) - ring)
    replace(layout, top, CONT, region(layout, top, CONT) - ring)
    assert not region(layout, top, ACTIV).holes().is_empty(), "the ring's Activ was cut"
    with tempfile.TemporaryDirectory() as folder:
        code, output = rule(written(folder, layout, "uncontacted.gds"))
    assert code == 1, f"exit {code}, expected 1: {output.strip()[-400:]}"
    assert len(flagged(output)) == count, f"{len(flagged(output))} of {count} devices flagged"


def device_outside_fails():
    layout, top = load(RINGED)
    ring, outer, hole = ring_of(layout, top)
    middle = (outer.bottom + outer.top) // 2
    left = outer.right + 500
    top.shapes(layout.layer(*ACTIV)).insert(db.Box(left - 230, middle - 250, left + 360, middle + 250))
    top.shapes(layout.layer(*GATPOLY)).insert(db.Box(left, middle - 430, left + 130, middle + 430))
    where = microns(layout, left + 65, middle)
    with tempfile.TemporaryDirectory() as folder:
        path = written(folder, layout, "outside.gds")
        code, output = rule(path)
    assert code == 1, f"exit {code}, expected 1: {output.strip()[-400:]}"
    expected = f"guard_ring: {path}: gate at {where} {PHRASE}"
    assert flagged(output) == [expected], f"expected only '{expected}', got: {flagged(output)}"


def unringed_fails():
    code, output = rule(built(UNRINGED))
    assert code == 1, f"exit {code}, expected 1"
    assert flagged(output), output[-400:]
    assert f"guard_ring: FAIL {UNRINGED}" in output, output[-400:]


def one_bad_file_fails_all():
    code, output = rule(built(RINGED), built(UNRINGED))
    assert code == 1, f"exit {code}, expected 1"
    assert f"guard_ring: PASS {RINGED}" in output, output[-400:]
    assert f"guard_ring: FAIL {UNRINGED}" in output, output[-400:]


def missing_fails():
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "missing.gds")
        code, output = rule(path)
    assert code != 0, "exit 0 for a missing file"
    assert f"guard_ring: FAIL {path}: no such file" in output, output


def garbled_fails():
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "garbled.gds")
        with open(path, "w") as handle:
            handle.write("This is no layout, only text.\n" * 20)
        code, output = rule(path)
    assert code != 0, "exit 0 for a text file"
    assert f"guard_ring: FAIL {path}: not a GDS stream" in output, output


def truncated_fails():
    with open(os.path.join(ROOT, built(RINGED)), "rb") as handle:
        data = handle.read()
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "truncated.gds")
        with open(path, "wb") as handle:
            handle.write(data[:len(data) // 2])
        code, output = rule(path)
    assert code != 0, "exit 0 for half a GDS"
    assert f"guard_ring: FAIL {path}: cannot read GDS" in output, output


def no_arguments_fails():
    code, output = rule()
    assert code != 0, "exit 0 without arguments"
    assert "guard_ring: FAIL no GDS given" in output, output


def no_device_fails():
    layout, cell = small_cell()
    draw_ring(layout, cell, 0, 0, 6, 6)
    with tempfile.TemporaryDirectory() as folder:
        path = written(folder, layout, "empty.gds")
        code, output = rule(path)
    assert code != 0, "exit 0 for a cell without devices"
    assert f"guard_ring: FAIL {path}: no gate or resistor body" in output, output


def two_top_cells_fail():
    layout, cell = small_cell()
    draw_ring(layout, cell, 0, 0, 6, 6)
    draw_rppd(layout, cell, 2, 1.5)
    layout.create_cell("stray")
    with tempfile.TemporaryDirectory() as folder:
        path = written(folder, layout, "two_tops.gds")
        code, output = rule(path)
    assert code != 0, "exit 0 for two top cells"
    assert f"guard_ring: FAIL {path}: 2 top cells" in output, output


def rppd_inside_passes():
    layout, cell = small_cell()
    draw_ring(layout, cell, 0, 0, 6, 6)
    draw_rppd(layout, cell, 2, 1.5)
    with tempfile.TemporaryDirectory() as folder:
        path = written(folder, layout, "rppd_inside.gds")
        code, output = rule(path)
    assert code == 0, f"exit {code}: {output.strip()}"
    assert f"guard_ring: PASS {path} (1 devices in rings)" in output, output


def rppd_outside_fails():
    layout, cell = small_cell()
    draw_ring(layout, cell, 0, 0, 6, 6)
    draw_rppd(layout, cell, 2, 1.5)
    draw_rppd(layout, cell, 7, 1.5)
    with tempfile.TemporaryDirectory() as folder:
        path = written(folder, layout, "rppd_outside.gds")
        code, output = rule(path)
    assert code == 1, f"exit {code}: {output.strip()}"
    expected = f"guard_ring: {path}: rppd at (7.250, 2.500) {PHRASE}"
    assert flagged(output) == [expected], f"expected only '{expected}', got: {flagged(output)}"


def gate_on_ring_fails():
    layout, cell = small_cell()
    draw_ring(layout, cell, 0, 0, 6, 6)
    draw_rppd(layout, cell, 2, 1.5)
    add_box(layout, cell, GATPOLY, 5.78, 2.9, 5.92, 3.1)
    with tempfile.TemporaryDirectory() as folder:
        path = written(folder, layout, "gate_on_ring.gds")
        code, output = rule(path)
    assert code == 1, f"exit {code}: {output.strip()}"
    expected = f"guard_ring: {path}: gate at (5.850, 3.000) {PHRASE}"
    assert flagged(output) == [expected], f"expected only '{expected}', got: {flagged(output)}"


def corner_ring_fails():
    layout, cell = small_cell()
    sides = [(0.3, 0, 5.7, 0.3), (0.3, 5.7, 5.7, 6), (0, 0.3, 0.3, 5.7), (5.7, 0.3, 6, 5.7)]
    for side in sides:
        add_box(layout, cell, ACTIV, *side)
        add_box(layout, cell, METAL1, *side)
    add_box(layout, cell, PSD, -0.03, -0.03, 6.03, 6.03)
    add_box(layout, cell, CONT, 1.0, 0.07, 1.16, 0.23)
    draw_rppd(layout, cell, 2, 1.5)
    with tempfile.TemporaryDirectory() as folder:
        path = written(folder, layout, "corner_ring.gds")
        code, output = rule(path)
    assert code == 1, f"exit {code}: {output.strip()}"
    assert len(flagged(output)) == 1, output


suite = Suite("guard_ring")
suite.case("clean ringed cell passes", clean_passes)
suite.case("gap in the ring's Activ", gap_in_activ_fails)
suite.case("ring without Cont and Metal1", uncontacted_ring_fails)
suite.case("gate 0.5 um outside the ring", device_outside_fails)
suite.case("cell without a ring", unringed_fails)
suite.case("one failing file of two", one_bad_file_fails_all)
suite.case("missing GDS", missing_fails)
suite.case("garbled GDS", garbled_fails)
suite.case("truncated GDS", truncated_fails)
suite.case("no arguments", no_arguments_fails)
suite.case("cell without devices", no_device_fails)
suite.case("two top cells", two_top_cells_fail)
suite.case("rppd inside the ring", rppd_inside_passes)
suite.case("rppd outside the ring", rppd_outside_fails)
suite.case("gate on the ring, inside its hull", gate_on_ring_fails)
suite.case("ring closed only at its corners", corner_ring_fails)
suite.finish()
