"""The kit's model on a merged pair of fingers against the two fingers."""

import os
import re
import shutil
import subprocess
import sys
import tempfile

from harness import ROOT, Suite

SCRIPT = os.path.join(ROOT, "scripts", "merge_fingers.py")
PAIR = os.path.join(ROOT, "tests", "cases", "merge_fingers", "model_pair.spice")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice")

# Drain current on, and the AC current into each reverse-biased junction off
DECK = """* merged pair against its fingers
.lib cornerMOSlv.lib mos_tt
.include {netlist}
vd d 0 dc 1.0 ac 1
vs s 0 dc 0.4
vg g 0 dc {gate}
xpair d g s 0 pair
.control
op
print i(vd) i(vs)
ac lin 1 1e9 1e9
print imag(i(vd)) imag(i(vs))
.endc
.end
"""
VALUE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def simulate(folder, netlist, gate):
    """Return the four printed currents of the deck on one netlist."""
    deck = os.path.join(folder, "deck.sp")
    with open(deck, "w") as handle:
        handle.write(DECK.format(netlist=netlist, gate=gate))
    environment = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-400:] + result.stderr[-400:]
    values = {}
    for line in result.stdout.splitlines():
        match = VALUE.match(line)
        if match and match.group(1).startswith(("i(", "imag(")):
            values[match.group(1)] = float(match.group(2))
    assert len(values) == 4, f"read {values} from ngspice"
    return values


def same_currents(gate):
    def check():
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(os.path.join(MODELS, ".spiceinit"), folder)
            merged = os.path.join(folder, "merged.spice")
            result = subprocess.run([sys.executable, SCRIPT, PAIR, merged], capture_output=True, text=True, timeout=60)
            assert result.returncode == 0, result.stderr
            assert " m=2" in open(merged).read(), "the pair was not merged"
            fingers = simulate(folder, PAIR, gate)
            one = simulate(folder, merged, gate)
        # One instance of m = 2 leaks 0.6 fA less than two instances when off, so
        # allow 1 fA beside the relative bound
        for name, value in fingers.items():
            assert abs(one[name] - value) <= max(1e-6 * abs(value), 1e-15), \
                f"{name}: {one[name]!r} merged, {value!r} as fingers"
    return check


def doubled_area_seen():
    # A merge that kept the sum of the areas without dividing by m doubles the junctions
    with tempfile.TemporaryDirectory() as folder:
        shutil.copy(os.path.join(MODELS, ".spiceinit"), folder)
        wrong = os.path.join(folder, "wrong.spice")
        with open(wrong, "w") as handle:
            handle.write(".subckt pair d g s b\n"
                         "X1 d g s b sg13_lv_nmos ad=0.5p pd=3.8u as=1.0425p ps=5.73u w=0.75u l=0.13u pre_layout=0 m=2\n"
                         ".ends pair\n")
        fingers = simulate(folder, PAIR, "0")
        doubled = simulate(folder, wrong, "0")
    # The overlap capacitance stays, so the drain's AC current grows by less than two
    ratio = doubled["imag(i(vd))"] / fingers["imag(i(vd))"]
    assert ratio > 1.2, f"AC drain current ratio {ratio!r}: the doubled junctions were not seen"


suite = Suite("merge_model")
suite.case("switched on: drain and source currents", same_currents("1.2"))
suite.case("switched off: junction currents at 1 GHz", same_currents("0"))
suite.case("areas summed without dividing by m: seen at the drain", doubled_area_seen)
suite.finish()
