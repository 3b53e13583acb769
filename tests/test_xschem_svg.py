"""Schematic drawings under any PDK value."""

import glob
import os
import re
import subprocess
import tempfile

from harness import ROOT, Suite

CASES = os.path.join(ROOT, "tests", "cases", "xschem_svg")
BLOCKS = ["blocks/uwb_timing/uwb_timing.sch", "blocks/uwb_gate/uwb_gate.sch"]
PLACEHOLDER = "---MISSING SYMBOL---"
TIMEOUT = 30

# Lines xschem logs on every clean start
ROUTINE = re.compile(r"^(Using run time directory XSCHEM_SHAREDIR = |Sourcing .* init file$)")
NOT_FOUND = re.compile(r"Symbol not found: (\S+)")


def benches():
    found = glob.glob(os.path.join(ROOT, "benches", "**", "*.sch"), recursive=True)
    return sorted(os.path.relpath(path, ROOT) for path in found)


def export(schematic, pdk, rcfile="xschemrc", path=None, timeout=TIMEOUT):
    """Draw a schematic to SVG from the repository root as the README says; fail on any sign of trouble."""
    if not os.path.isfile(os.path.join(ROOT, schematic)):
        raise AssertionError(f"no schematic {schematic}")
    with tempfile.TemporaryDirectory() as folder:
        os.makedirs(os.path.join(folder, ".xschem"))
        environment = dict(os.environ, HOME=folder)
        environment.setdefault("PDK_ROOT", "/opt/pdk")
        environment.pop("PDK", None)
        if pdk is not None:
            environment["PDK"] = pdk
        if path is not None:
            environment["PATH"] = path
        drawing = os.path.join(folder, "drawing.svg")
        log = os.path.join(folder, "xschem.log")

        # Log to a file, since xschem writes its messages only to a terminal
        command = ["xschem", "-q", "-x", "-l", log, "--rcfile", rcfile, "--svg", "--plotfile", drawing, schematic]
        try:
            done = subprocess.run(command, cwd=ROOT, env=environment, stdin=subprocess.DEVNULL,
                                  capture_output=True, text=True, timeout=timeout)
        except FileNotFoundError:
            raise AssertionError("xschem is not on PATH")
        except subprocess.TimeoutExpired:
            raise AssertionError(f"xschem did not finish {schematic} within {timeout} s")
        assert done.returncode == 0, f"xschem stopped with exit {done.returncode} on {schematic}"

        # Read the log
        assert os.path.exists(log), f"xschem wrote no log for {schematic}"
        with open(log) as handle:
            lines = [line.rstrip() for line in handle if line.strip()]
        assert any(line.startswith("Sourcing ") for line in lines), f"the log names no rcfile read: {lines[:3]}"
        missing = [match.group(1) for line in lines if (match := NOT_FOUND.search(line))]
        other = [line for line in lines if not ROUTINE.match(line) and not NOT_FOUND.search(line)]

        # Count the placeholders drawn for missing symbols
        assert os.path.exists(drawing), f"xschem wrote no drawing for {schematic}"
        with open(drawing) as handle:
            text = handle.read()
        assert text.rstrip().endswith("</svg>"), f"the drawing of {schematic} is cut short"
        placeholders = text.count(PLACEHOLDER)

    problems = []
    if missing:
        problems.append(f"symbols not found: {', '.join(missing)}")
    if placeholders:
        problems.append(f"{placeholders} missing-symbol placeholders drawn")
    if other:
        problems.append(f"xschem said: {' / '.join(other[:4])}")
    assert not problems, f"{schematic}: {'; '.join(problems)}"


def draws(schematic, pdk):
    return lambda: export(schematic, pdk)


def fails(reasons, schematic, pdk, **options):
    def run():
        try:
            export(schematic, pdk, **options)
        except AssertionError as error:
            for reason in reasons:
                assert reason in str(error), f"no '{reason}' in: {error}"
        else:
            raise AssertionError(f"{schematic} drew cleanly")
    return run


def benches_found():
    assert benches(), "no schematic under benches/"


def missing_xschem_fails():
    with tempfile.TemporaryDirectory() as empty:
        fails(["xschem is not on PATH"], BLOCKS[0], "nokit", path=empty)()


def stand_in(name):
    """PATH with a stand-in xschem from the cases ahead of the real one."""
    return os.pathsep.join([os.path.join(CASES, name), os.environ.get("PATH", "")])


case = os.path.relpath(CASES, ROOT)
suite = Suite("xschem_svg")
suite.case("bench schematics are found", benches_found)
for schematic in BLOCKS + benches():
    suite.case(f"{schematic} draws with PDK=nokit", draws(schematic, "nokit"))
    suite.case(f"{schematic} draws with PDK unset", draws(schematic, None))
suite.case("kit, cell and block symbols draw with PDK=nokit", draws(f"{case}/every_library.sch", "nokit"))
suite.case("kit, cell and block symbols draw with PDK unset", draws(f"{case}/every_library.sch", None))
suite.case("missing symbol fails", fails(["symbols not found: uwb_no_such_cell.sym", "1 missing-symbol placeholders"],
                                         f"{case}/missing_symbol.sch", "nokit"))
suite.case("rcfile without PDK set fails with PDK=nokit",
           fails(["uwb_inverter.sym", "couldn't read file"], f"{case}/every_library.sch", "nokit",
                 rcfile=f"{case}/unpinned.xschemrc"))
suite.case("missing schematic fails", fails(["no schematic"], f"{case}/no_such.sch", "nokit"))
suite.case("garbled schematic fails", fails(["this line is no xschem record"], f"{case}/garbled.sch", "nokit"))
suite.case("missing xschem fails", missing_xschem_fails)
suite.case("crashing xschem fails", fails(["exit -11"], BLOCKS[0], "nokit", path=stand_in("crash")))
suite.case("hanging xschem fails",
           fails(["within 2 s"], BLOCKS[0], "nokit", path=stand_in("hang"), timeout=2))
suite.finish()
