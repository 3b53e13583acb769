"""Tests of scripts/one_cell.py."""

import os
import re
import subprocess
import sys
import tempfile

from harness import ROOT, Suite

SCRIPT = os.path.join(ROOT, "scripts", "one_cell.py")
CASES = os.path.join(ROOT, "tests", "cases", "one_cell")
EXTENSIONS = (".spice", ".mag", ".sym", ".sch", ".lef")

# Lines that open or close the cell, by file type
MARKERS = {
    ".spice": r"\.(subckt|ends)\b",
    ".mag": r"(magic|<< end >>)$",
    ".sym": r"v \{xschem version=",
    ".sch": r"v \{xschem version=",
    ".lef": r"(MACRO|END) sample$",
}


def sample(extension):
    with open(os.path.join(CASES, "sample" + extension)) as handle:
        return handle.read()


def run(*folders):
    result = subprocess.run(
        [sys.executable, SCRIPT, *folders], capture_output=True, text=True, timeout=60
    )
    return result.returncode, result.stdout + result.stderr


def expect(passes, reason, *folders):
    code, output = run(*folders)
    lines = output.strip().splitlines()
    assert "Traceback" not in output, output.strip()
    assert lines, "no output"
    if passes:
        assert code == 0, f"exit {code}: {output.strip()}"
        assert lines[-1].startswith("one-cell: PASS"), output.strip()
    else:
        assert code != 0, f"exit 0: {output.strip()}"
        assert lines[-1].startswith("one-cell: FAIL"), output.strip()
    assert reason in output, f"no '{reason}' in: {output.strip()}"


def check_file(name, text, passes, reason):
    """Check one file alone in a fresh folder."""
    with tempfile.TemporaryDirectory() as folder:
        mode = "wb" if isinstance(text, bytes) else "w"
        with open(os.path.join(folder, name), mode) as handle:
            handle.write(text)
        expect(passes, reason, folder)


def one_cell_passes():
    for extension in EXTENSIONS:
        check_file("sample" + extension, sample(extension), True, f"sample{extension} (sample)")


def two_cells_fail():
    for extension in EXTENSIONS:
        check_file("sample" + extension, sample(extension) * 2, False, f"sample{extension}: 2 ")


def no_cell_fails():
    for extension in EXTENSIONS:
        marker = re.compile(MARKERS[extension])
        kept = [line for line in sample(extension).splitlines(True) if not marker.match(line)]
        check_file("sample" + extension, "".join(kept), False, "sample" + extension)


def non_utf8_file_fails():
    check_file("sample.spice", sample(".spice").encode() + b"\xff\xfe\x00\n", False, "not UTF-8")


def directory_entry_fails():
    with tempfile.TemporaryDirectory() as folder:
        os.mkdir(os.path.join(folder, "sample.mag"))
        expect(False, "cannot read", folder)


def other_extension_fails():
    check_file("sample.txt", sample(".spice"), False, "not a view file")


def empty_folder_fails():
    with tempfile.TemporaryDirectory() as folder:
        expect(False, "no files", folder)


def missing_folder_fails():
    with tempfile.TemporaryDirectory() as folder:
        expect(False, "no such folder", os.path.join(folder, "views"))


def bad_file_among_good_fails():
    with tempfile.TemporaryDirectory() as folder:
        for extension in EXTENSIONS:
            with open(os.path.join(folder, "sample" + extension), "w") as handle:
                handle.write(sample(extension))
        with open(os.path.join(folder, "double.spice"), "w") as handle:
            handle.write(sample(".spice") * 2)
        expect(False, "FAIL (1 problems, 6 files)", folder)


def no_arguments_fails():
    expect(False, "no folders given")


suite = Suite("one_cell")
suite.case("one cell passes for each type", one_cell_passes)
suite.case("two cells fail for each type", two_cells_fail)
suite.case("no cell fails for each type", no_cell_fails)
suite.case("non-UTF-8 file fails", non_utf8_file_fails)
suite.case("directory entry fails", directory_entry_fails)
suite.case("other extension fails", other_extension_fails)
suite.case("empty folder fails", empty_folder_fails)
suite.case("missing folder fails", missing_folder_fails)
suite.case("bad file among good ones fails", bad_file_among_good_fails)
suite.case("no arguments fails", no_arguments_fails)
suite.finish()
