"""Tests of scripts/merge_fingers.py."""

import os
import re
import subprocess
import sys
import tempfile

from harness import ROOT, Suite, expect_failure

SCRIPT = os.path.join(ROOT, "scripts", "merge_fingers.py")
CASES = os.path.join(ROOT, "tests", "cases", "merge_fingers")
BUILT = os.path.join(ROOT, "build", "extracted")
SCALE = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def run(source):
    """Merge a netlist into a temporary file and return the exit code, output and text."""
    with tempfile.TemporaryDirectory() as folder:
        target = os.path.join(folder, "merged.spice")
        result = subprocess.run([sys.executable, SCRIPT, source, target], capture_output=True, text=True, timeout=120)
        text = open(target).read() if os.path.exists(target) else None
    return result.returncode, result.stdout, result.stderr, text


def value(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([munpf]?)", text)
    assert match, f"cannot read the value {text}"
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def devices(text):
    """Every MOS card as (name, d, g, s, b, parameters), read apart from the script's own parser."""
    found = []
    cards = []
    for line in text.splitlines():
        if line.startswith("+"):
            cards[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            cards.append(line)
    for line in cards:
        words = line.split()
        if words[0][0] in "Xx" and len(words) > 5 and words[5].startswith("sg13_lv_"):
            parameters = dict(word.split("=", 1) for word in words[6:])
            found.append((words[0], *words[1:5], parameters))
    return found


def totals(text):
    """Junction area and perimeter on each net and m times w on each gate."""
    table = {}
    for _, drain, gate, source, _, parameters in devices(text):
        count = int(parameters.get("m", "1"))
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            table[("area", net)] = table.get(("area", net), 0.0) + count * value(parameters[area])
            table[("perimeter", net)] = table.get(("perimeter", net), 0.0) + count * value(parameters[perimeter])
        table[("width", gate)] = table.get(("width", gate), 0.0) + count * value(parameters["w"])
    return table


def same_totals(before, after):
    assert set(before) == set(after), f"nets differ: {sorted(set(before) ^ set(after))}"
    for key in before:
        assert abs(before[key] - after[key]) <= 1e-6 * max(abs(before[key]), 1e-30), \
            f"{key}: {before[key]!r} before, {after[key]!r} after"


def merged(case):
    path = os.path.join(CASES, case)
    code, stdout, stderr, text = run(path)
    assert code == 0, f"exit {code}: {stderr.strip()}"
    assert text is not None, "no output written"
    return open(path).read(), text, stdout


def swapped_fingers(order):
    def check():
        source, text, _ = merged("swapped.spice")
        if order == "reversed":
            # Put the second finger first, so its terminal order leads
            lines = source.splitlines()
            lines[2], lines[3] = lines[3], lines[2]
            with tempfile.TemporaryDirectory() as folder:
                path = os.path.join(folder, "reversed.spice")
                with open(path, "w") as handle:
                    handle.write("\n".join(lines) + "\n")
                code, _, stderr, text = run(path)
            assert code == 0, stderr
            source = "\n".join(lines)
        found = devices(text)
        assert len(found) == 1, f"{len(found)} devices, not one"
        name, drain, _, source_net, _, parameters = found[0]
        assert parameters["m"] == "2", parameters
        # a holds 1 + 0.5 pF of area and b holds 2 + 3, whatever the terminal order
        area = {drain: value(parameters["ad"]) * 2, source_net: value(parameters["as"]) * 2}
        assert abs(area["a"] - 1.5e-12) < 1e-18, f"area on a {area['a']!r}"
        assert abs(area["b"] - 5.0e-12) < 1e-18, f"area on b {area['b']!r}"
        same_totals(totals(source), totals(text))
    return check


def shared_net():
    source, text, stdout = merged("shared.spice")
    names = [device[0] for device in devices(text)]
    assert names == ["X1", "X2", "X5"], names
    same_totals(totals(source), totals(text))
    # out touches the NMOS and the PMOS group, which stay apart
    out = [device for device in devices(text) if "out" in (device[1], device[3])]
    assert len(out) == 3, out
    assert "5 MOS fingers into 3 devices" in stdout, stdout


def other_cards_kept():
    source, text, _ = merged("shared.spice")
    for card in ("Xr1 in mid vss rppd l=8.62u w=0.5u", "Rfloat0 mid 0 1e15", "Cw0 out vss 2.5e-15"):
        assert card in text.splitlines(), f"'{card}' was not kept"
    assert text.splitlines()[1] == ".subckt shared in out vdd vss", "port order changed"


def width_just_apart():
    _, text, _ = merged("shared.spice")
    widths = sorted(device[5]["w"] for device in devices(text) if device[5].get("m") is None)
    assert widths == ["0.7501u"], f"the 0.7501 um finger was merged: {widths}"


def counts_and_one_net():
    source, text, _ = merged("counted.spice")
    found = devices(text)
    assert [(device[0], device[5].get("m")) for device in found] == [("X1", "3"), ("X3", "2")], found
    same_totals(totals(source), totals(text))


def built_netlist(cell):
    def check():
        path = os.path.join(BUILT, f"{cell}.spice")
        assert os.path.exists(path), f"no {path}: run make first"
        code, _, stderr, text = run(path)
        assert code == 0, stderr.strip()
        source = open(path).read()
        same_totals(totals(source), totals(text))
        before = sum(int(device[5].get("m", "1")) for device in devices(source))
        after = sum(int(device[5].get("m", "1")) for device in devices(text))
        assert before == after, f"{before} fingers before, {after} after"
        kept = [line for line in source.splitlines() if line[:1] in "CR"]
        assert all(line in text.splitlines() for line in kept), "a C or R card was lost"
    return check


def refused(case, reason):
    def check():
        code, stdout, stderr, text = run(os.path.join(CASES, case))
        expect_failure("merge", reason, code, stdout, stderr)
        assert text is None, "a netlist was written"
    return check


def missing_input():
    code, stdout, stderr, text = run(os.path.join(CASES, "nothing_here.spice"))
    expect_failure("merge", "cannot read", code, stdout, stderr)


def no_arguments():
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, timeout=60)
    expect_failure("merge", "usage", result.returncode, result.stdout, result.stderr)


suite = Suite("merge_fingers")

# Area by net, not by terminal order, in both orders
suite.case("swapped fingers with unequal areas", swapped_fingers("as written"))
suite.case("swapped fingers, second finger first", swapped_fingers("reversed"))

# Groups, totals and the cards that stay
suite.case("net shared by two groups", shared_net)
suite.case("resistors, capacitors and ports kept", other_cards_kept)
suite.case("width 0.1 nm apart not merged", width_just_apart)
suite.case("m already given, both ends on one net", counts_and_one_net)
suite.case("uwb_timing as built: totals and fingers", built_netlist("uwb_timing"))
suite.case("uwb_gate as built: totals and fingers", built_netlist("uwb_gate"))

# Missing and garbled input
suite.case("garbled width", refused("bad_width.spice", "is not a number"))
suite.case("no width", refused("no_width.spice", "has no w"))
suite.case("half a parameter", refused("half_parameter.spice", "not a key=value"))
suite.case("count of 1.5", refused("half_count.spice", "not a whole count"))
suite.case("MOS card without its bulk", refused("short_card.spice", "four nets and then its model"))
suite.case("MOS card with a fifth net", refused("extra_net.spice", "four nets and then its model"))
suite.case("unknown card", refused("unknown_card.spice", "cannot read 'V1"))
suite.case("no .ends", refused("no_ends.spice", "one .subckt and one .ends"))
suite.case("no MOS card", refused("no_mos.spice", "no sg13_lv_nmos"))
suite.case("empty netlist", refused("empty.spice", "one .subckt and one .ends"))
suite.case("missing netlist", missing_input)
suite.case("no arguments", no_arguments)

suite.finish()
