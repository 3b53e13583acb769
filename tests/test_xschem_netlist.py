"""Tests of scripts/xschem_netlist.py."""

import os
import re
import subprocess
import sys
import tempfile

from harness import ROOT, Suite

SCRIPT = os.path.join(ROOT, "scripts", "xschem_netlist.py")
CASES = os.path.join(ROOT, "tests", "cases", "xschem_netlist")

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import xschem_netlist  # noqa: E402


def run(name, subckt=True):
    """Netlist a case; return exit code, the written text or None, and stderr."""
    with tempfile.TemporaryDirectory() as folder:
        output = os.path.join(folder, "out.spice")
        arguments = [sys.executable, SCRIPT, *(["--subckt"] if subckt else []), os.path.join(CASES, name), output]
        done = subprocess.run(arguments, capture_output=True, text=True, timeout=180)
        text = None
        if os.path.exists(output):
            with open(output) as handle:
                text = handle.read()
    return done.returncode, text, done.stderr


def expect_failure(reason, code, text, stderr):
    assert code != 0, "exit 0"
    assert text is None, "wrote a netlist"
    assert "xschem_netlist: FAIL" in stderr, stderr.strip()
    assert reason in stderr, f"no '{reason}' in: {stderr.strip()}"
    assert "Traceback" not in stderr, stderr.strip()


def block_level_only():
    code, text, stderr = run("pair.sch")
    assert code == 0, stderr.strip()
    assert text.startswith("* pair: netlisted by xschem from tests/cases/xschem_netlist/pair.sch\n"), text[:120]
    assert re.findall(r"(?m)^\.subckt .*$", text) == [".subckt pair a c vdd vss"], text
    calls = re.findall(r"(?m)^x\S+ .*$", text)
    assert calls == ["xfirst a b vdd vss vdd vss uwb_delay_cell",
                     "xsecond b c vdd vss vdd vss uwb_delay_cell"], calls
    assert not re.search(r"(?im)^x?m\w+ .*sg13_lv", text), "a cell's devices were copied in"


def bench_without_subcircuits():
    code, text, stderr = run("pair_bench.sch", subckt=False)
    assert code == 0, stderr.strip()
    assert text.startswith("* pair_bench: netlisted by xschem"), text[:120]
    assert not re.search(r"(?m)^\.subckt", text), "a subcircuit was kept"
    assert re.search(r"(?ms)^\.control\n.*^\.endc$", text), "no .control block"
    assert text.rstrip().endswith(".end"), text[-80:]
    assert "sch_path" not in text and "expanding" not in text, "xschem's hierarchy notes were kept"


def missing_symbol_fails():
    expect_failure("symbol missing for xsecond", *run("missing_symbol.sch"))


def open_pin_fails():
    expect_failure("touches no wire or label on xsecond", *run("open_pin.sch"))


def merged_labels_fail():
    expect_failure("labels of two names meet: b and d at (160, -20)", *run("merged_labels.sch"))


def label_on_wire_fails():
    expect_failure("labels of two names meet: b and e", *run("label_on_wire.sch"))


def garbled_schematic_fails():
    expect_failure("no instance", *run("garbled.sch"))


def missing_schematic_fails():
    expect_failure("no schematic", *run("no_such.sch"))


def unclosed_subcircuit_fails():
    try:
        xschem_netlist.split_parts(".subckt pair a b\nx1 a b cell\n")
    except xschem_netlist.Failure as error:
        assert "has no .ends" in str(error), str(error)
    else:
        raise AssertionError("an unclosed .subckt was read")


def one_path_fails():
    done = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "pair.sch")],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0, "exit 0 with one path"
    assert "usage" in done.stderr, done.stderr.strip()


suite = Suite("xschem_netlist")
suite.case("block netlist keeps its own level", block_level_only)
suite.case("bench deck drops the subcircuits", bench_without_subcircuits)
suite.case("missing symbol fails", missing_symbol_fails)
suite.case("open pin fails", open_pin_fails)
suite.case("two labels on one net fail", merged_labels_fail)
suite.case("label on a wire of another name fails", label_on_wire_fails)
suite.case("garbled schematic fails", garbled_schematic_fails)
suite.case("missing schematic fails", missing_schematic_fails)
suite.case("unclosed subcircuit fails", unclosed_subcircuit_fails)
suite.case("one path fails", one_path_fails)
suite.finish()
