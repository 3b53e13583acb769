"""Floorplan dict checks and placement."""

import os
import subprocess

from harness import ROOT, Suite

CASES = "tests/cases/floorplan"
MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc")

# Plan a floorplan in tclsh and print its labels in nm
PLAN = r"""
source tupra/tupra.tcl
if {[catch {tupra::floorplan::plan $env(TUPRA_BLOCK) build} plan]} {
    puts $plan
    exit 1
}
foreach label [concat [dict get $plan ports] [dict get $plan nets]] {
    puts "label [dict get $label name] [dict get $label layer] [dict get $label x] [dict get $label y]"
}
dict for {group spec} [dict get $plan groups] {
    foreach tie [dict get $spec ties] {
        puts "tie $group $tie"
    }
}
foreach spacer [tupra::floorplan::spacers $plan] {
    puts "spacer $spacer"
}
"""


def plan(case):
    environment = dict(os.environ, TUPRA_BLOCK=f"{CASES}/{case}/floorplan.tcl")
    result = subprocess.run(["tclsh"], input=PLAN, cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


def built():
    for name in ("uwb_inverter", "uwb_delay_cell", "uwb_delay_cell_ringed"):
        path = os.path.join(ROOT, "build", "mag", name + ".mag")
        assert os.path.isfile(path), f"no build/mag/{name}.mag; run make layout first"


def stops(case, key, phrase):
    def run():
        built()
        code, output = plan(case)
        assert code != 0, f"exit {code}, expected a stop"
        expected = f"{CASES}/{case}/floorplan.tcl: key {key}:" if key else f"{CASES}/{case}/floorplan.tcl:"
        assert expected in output, f"no '{expected}' in: {output.strip()}"
        assert phrase in output, f"no '{phrase}' in: {output.strip()}"
    return run


def labels():
    built()
    code, output = plan("good_line")
    assert code == 0, output.strip()
    found = {}
    order = []
    for line in output.splitlines():
        words = line.split()
        if words[:1] == ["label"]:
            found[words[1]] = (words[2], int(words[3]), int(words[4]))
            order.append(words[1])
    return found, order


def taps_on_junctions():
    found, order = labels()
    # Buffer 7.61 um and delay cell 14.46 um wide, placed from x 0.57 um
    assert found["tap0"] == ("m2", 8180, 2900), found["tap0"]
    assert found["tap1"] == ("m2", 22640, 2900), found["tap1"]


def ports_in_order():
    found, order = labels()
    assert order[:4] == ["din", "vbn", "vdd", "vss"], order
    assert found["din"] == ("m2", 570, 2900), found["din"]
    assert found["vdd"] == ("m1", 8280, 5840), found["vdd"]
    assert found["vss"] == ("m1", 8280, 740), found["vss"]


def port_on_strap_end():
    found, order = labels()
    assert found["vbn"] == ("m2", 38000, 2420), found["vbn"]


def ties(case):
    built()
    code, output = plan(case)
    assert code == 0, output.strip()
    return [tuple(int(word) for word in line.split()[2:]) for line in output.splitlines()
            if line.startswith("tie ")]


def south_tie_only():
    found = ties("good_line")
    # Buffer and two delay cells from x 0.57 um, ring 0.24 um off the rows
    assert found == [(570, 330, 37100, 570)], found


def north_tie_on_mirrored_row():
    found = ties("two_rows")
    assert len(found) == 2, found
    assert found[0] == (570, 330, 22640, 570), found[0]
    assert found[1] == (570, 11890, 22640, 12130), found[1]


def gaps_carry_rails():
    found = ties("row_gap")
    assert len(found) == 6, found
    # Buffer 7.61 um wide from x 0.57 um, then a 0.8 um gap: its vss rail
    # (0 to 0.34 um) and vdd rail (5.10 to 5.44 um) run on across it
    assert found[2] == (8180, 570, 8980, 910), found[2]
    assert found[3] == (8180, 5670, 8980, 6010), found[3]
    # Mirrored second row from y 6.23 um: the rails of u2 flip about its top
    assert found[4] == (15030, 11550, 16030, 11890), found[4]
    assert found[5] == (15030, 6450, 16030, 6790), found[5]


def free_cells():
    built()
    code, output = plan("free_cells")
    assert code == 0, output.strip()
    lines = output.splitlines()
    # Buffer at the corner, the delay cell 1 um east of it and 0.33 um up;
    # its vbn track lies 1.85 um over its foot
    assert "label vbn m3 22640 8000" in lines, output
    assert "tie line 570 330 8180 570" in lines, output
    assert "tie line 9180 330 23640 900" in lines, output


def follow_pin():
    built()
    code, output = plan("follow_pin")
    assert code == 0, output.strip()
    lines = output.splitlines()
    # The delay cell stands 1 um east of the buffer's east edge, as in free_cells
    assert "tie line 9180 330 23640 900" in lines, output
    assert "label vbn m3 22640 8000" in lines, output


def spacers(case, expected):
    def check():
        built()
        code, output = plan(case)
        assert code == 0, output.strip()
        found = [line for line in output.splitlines() if line.startswith("spacer ")]
        assert found == expected, found
    return check


def magic_stops():
    built()
    environment = dict(os.environ, TUPRA_BLOCK=f"{CASES}/off_grid/floorplan.tcl")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC,
                             "scripts/magic_block.tcl"], cwd=ROOT, env=environment,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0, "Magic went on past an off-grid corner"
    assert f"{CASES}/off_grid/floorplan.tcl: key groups.line.at:" in result.stdout, result.stdout[-400:]
    assert not os.path.exists(os.path.join(ROOT, "build/gds/off_grid.gds")), "a GDS was written"


suite = Suite("floorplan")
suite.case("taps on the junctions after the buffer and the first cell", taps_on_junctions)
suite.case("ports in the dict's order on their pins", ports_in_order)
suite.case("port at the end of its strap", port_on_strap_end)
suite.case("unknown key", stops("unknown_key", "colour", "unknown key"))
suite.case("unknown key in a group", stops("unknown_group_key", "groups.line.spacer", "unknown key"))
suite.case("missing key in a group", stops("missing_key", "groups.line.ring", "missing key"))
suite.case("group corner off the grid", stops("off_grid", "groups.line.at", "0.572 um is off the 5 nm grid"))
suite.case("strap end off the grid", stops("off_grid_strap", "straps.vbn.path.1", "38.003 um is off the 5 nm grid"))
suite.case("cell that is not built", stops("unknown_cell", "groups.line.rows.0.u1", "cell uwb_no_such_cell is not built"))
suite.case("cells of two heights in a row", stops("uneven_row", "groups.line.rows.0.u2", "cannot abut"))
suite.case("instance placed twice", stops("twice", "groups.line.rows.0.u1", "placed twice"))
suite.case("pin the cell lacks", stops("no_pin", "ports.din.pin", "has no pin vbn"))
suite.case("diagonal strap step", stops("diagonal_strap", "straps.vbn.path.1", "neither horizontal nor vertical"))
suite.case("name differs from the folder", stops("name_mismatch", "name", "differs from the folder name"))
suite.case("garbled file", stops("garbled", "", "is not a Tcl dict"))
suite.case("one row: the ring is tied on its south side only", south_tie_only)
suite.case("mirrored last row: the ring is tied on its north side too", north_tie_on_mirrored_row)
suite.case("mirrored last row in a ring open on the north", stops("two_rows_open_north", "groups.line.ring", "contacted on the north side"))
suite.case("free cells: ties under each cell, strap ends taken from pins", free_cells)
suite.case("gaps in rows carry the rails of the cell west of them", gaps_carry_rails)
suite.case("row that begins with a gap", stops("gap_first", "groups.line.rows.0.gap.0", "begins with a cell"))
suite.case("row that ends with a gap", stops("gap_last", "groups.line.rows.1", "ends with a cell"))
suite.case("gap of no width", stops("gap_zero", "groups.line.rows.0.gap.1", "is not positive"))
suite.case("group with rows and cells", stops("rows_and_cells", "groups.line", "give either rows or cells"))
suite.case("group with no cells", stops("no_cells", "groups.line.cells", "give one cell or more"))
suite.case("free cells that overlap", stops("overlapping_cells", "groups.line.cells.u1.at", "u1 overlaps buffer along x"))
suite.case("free cell left of the corner", stops("negative_offset", "groups.line.cells.buffer.at", "offset from the group's corner is negative"))
suite.case("garbled shift in a strap step", stops("bad_shift", "straps.drop.path.2", "is not an edge e or w and a shift in um"))
suite.case("strap that starts at a later strap", stops("later_strap", "straps.run.path.0", "no strap drop before this one"))
suite.case("Metal1 strap with a via", stops("metal1_vias", "straps.rail.vias", "a Metal1 strap takes no vias"))
suite.case("via at a point the path lacks", stops("via_index", "straps.run.vias.1", "the path has no point 5"))
suite.case("stacks asked of a Metal3 strap", stops("stack_on_m3", "straps.run.stacks", "only a Metal4 strap takes stacks"))
suite.case("stack at a point the path lacks", stops("stack_index", "straps.lift.stacks.1", "the path has no point 5"))
suite.case("free cell placed from another cell's pin", follow_pin)
suite.case("free cell placed from a cell that does not exist", stops("follow_unknown", "groups.line.cells.u1.at", "no instance nobody in the groups"))
suite.case("Magic build stops on a bad floorplan", magic_stops)
suite.case("abutted row: no spacer", spacers("good_line", []))
suite.case("two abutted rows: no spacer", spacers("two_rows", []))
suite.case("row gaps are spacers, each row apart", spacers("row_gap", ["spacer line buffer u1 800", "spacer line u2 inv 1000"]))
suite.case("free cells 1 um apart: a spacer", spacers("free_cells", ["spacer line buffer u1 1000"]))
suite.case("free cells abutted: no spacer", spacers("free_abutted", []))
suite.finish()
