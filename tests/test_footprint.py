"""Tests of scripts/footprint.py."""

import os
import subprocess
import sys
import tempfile

import klayout.db

from harness import ROOT, Suite

SCRIPT = os.path.join(ROOT, "scripts", "footprint.py")
NAME = "sample"
BOX = (-0.570, -0.570, 9.360, 6.410)


def write_gds(build, name=NAME, box=BOX):
    """Write one top cell with a single rectangle."""
    layout = klayout.db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    layer = layout.layer(8, 0)
    x0, y0, width, height = box
    cell.shapes(layer).insert(klayout.db.DBox(x0, y0, x0 + width, y0 + height))
    os.makedirs(os.path.join(build, "gds"), exist_ok=True)
    layout.write(os.path.join(build, "gds", name + ".gds"))


def write_report(build, box=BOX, extra=""):
    """Write a report in the format tupra writes; return its path."""
    x0, y0, width, height = box
    text = (
        f"# {NAME} footprint, written by tupra\n"
        f"x0 {x0:.3f}\ny0 {y0:.3f}\nwidth {width:.3f}\nheight {height:.3f}\n"
        f"area {width * height:.4f}\n{extra}"
    )
    os.makedirs(os.path.join(build, "footprint"), exist_ok=True)
    path = os.path.join(build, "footprint", NAME + ".tcl")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def run(*reports):
    result = subprocess.run(
        [sys.executable, SCRIPT, *reports], capture_output=True, text=True, timeout=60
    )
    return result.returncode, result.stdout + result.stderr


def expect_pass(*reports):
    code, output = run(*reports)
    assert code == 0, f"exit {code}: {output.strip()}"
    assert f"footprint: PASS {NAME} 9.360 x 6.410 um" in output, output.strip()


def expect_fail(reason, *reports):
    code, output = run(*reports)
    assert code != 0, f"exit 0: {output.strip()}"
    assert f"footprint: FAIL {NAME}: " in output, output.strip()
    assert reason in output, f"no '{reason}' in: {output.strip()}"
    assert "Traceback" not in output, output.strip()


def in_build(function):
    """Run a case in a fresh temporary build folder."""
    def case():
        with tempfile.TemporaryDirectory() as build:
            function(build)
    return case


@in_build
def equal_passes(build):
    write_gds(build)
    expect_pass(write_report(build))


@in_build
def width_off_one_step_fails(build):
    write_gds(build)
    x0, y0, width, height = BOX
    expect_fail("width", write_report(build, (x0, y0, width + 0.005, height)))


@in_build
def x0_off_one_step_fails(build):
    write_gds(build)
    x0, y0, width, height = BOX
    expect_fail("x0", write_report(build, (x0 - 0.005, y0, width, height)))


@in_build
def missing_report_fails(build):
    write_gds(build)
    expect_fail("no report", os.path.join(build, "footprint", NAME + ".tcl"))


@in_build
def garbled_report_fails(build):
    write_gds(build)
    expect_fail("cannot parse", write_report(build, extra="width: 9.360 um\n"))


@in_build
def missing_gds_fails(build):
    expect_fail("no GDS", write_report(build))


@in_build
def other_top_cell_fails(build):
    write_gds(build, name="other")
    os.rename(os.path.join(build, "gds", "other.gds"), os.path.join(build, "gds", NAME + ".gds"))
    expect_fail("top cell is other", write_report(build))


def no_arguments_fails():
    code, output = run()
    assert code != 0, f"exit 0: {output.strip()}"
    assert "footprint: FAIL" in output, output.strip()


suite = Suite("footprint")
suite.case("equal passes", equal_passes)
suite.case("width off one grid step fails", width_off_one_step_fails)
suite.case("x0 off one grid step fails", x0_off_one_step_fails)
suite.case("missing report fails", missing_report_fails)
suite.case("garbled report fails", garbled_report_fails)
suite.case("missing GDS fails", missing_gds_fails)
suite.case("other top cell fails", other_top_cell_fails)
suite.case("no arguments fails", no_arguments_fails)
suite.finish()
