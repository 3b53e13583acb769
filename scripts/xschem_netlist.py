"""Schematic netlists for sign-off."""

import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RCFILE = os.path.join(ROOT, "xschemrc")
USAGE = "usage: xschem_netlist.py [--subckt] SCHEMATIC OUTPUT"

# xschem names a net of its own, netN, where a pin touches no wire or label
AUTO_NET = re.compile(r"^net\d+$")


class Failure(Exception):
    pass


def run_xschem(schematic, lvs):
    """Return xschem's netlist of the schematic, hierarchy included."""
    if not os.path.isfile(schematic):
        raise Failure(f"no schematic {schematic}")
    name = os.path.splitext(os.path.basename(schematic))[0]
    with tempfile.TemporaryDirectory() as folder:
        # xschem writes no netlist when HOME has no .xschem folder
        os.makedirs(os.path.join(folder, ".xschem"))
        environment = dict(os.environ, HOME=folder, PDK="ihp-sg13g2")
        environment.setdefault("PDK_ROOT", "/opt/pdk")
        command = ["xschem", "--rcfile", RCFILE]
        if lvs:
            command += ["--tcl", "set lvs_netlist 1"]
        command += ["-n", "-s", "-q", "-x", "-o", folder, os.path.abspath(schematic)]
        try:
            done = subprocess.run(command, cwd=os.path.dirname(os.path.abspath(schematic)), env=environment,
                                  capture_output=True, text=True, timeout=120)
        except FileNotFoundError:
            raise Failure("xschem is not on PATH")
        except subprocess.TimeoutExpired:
            raise Failure(f"xschem did not finish {schematic} within 120 s")
        path = os.path.join(folder, name + ".spice")
        if not os.path.exists(path):
            said = (done.stdout + done.stderr).strip().splitlines()[-3:]
            raise Failure(f"xschem wrote no netlist for {schematic}: {' / '.join(said) or 'no message'}")
        with open(path) as handle:
            return handle.read()


def split_parts(text):
    """Return the top-level lines and the .subckt blocks by name."""
    top, blocks, inside = [], {}, None
    for line in text.splitlines():
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt" and len(words) > 1:
            inside = words[1]
            blocks[inside] = [line]
        elif inside:
            blocks[inside].append(line)
            if first == ".ends":
                inside = None
        else:
            top.append(line)
    if inside:
        raise Failure(f".subckt {inside} has no .ends")
    return top, blocks


def check(lines, where):
    """Fail on an empty level, missing symbols and pins left open."""
    if not any(line.strip() and line.lstrip()[0] not in "*." for line in lines):
        raise Failure(f"{where}: xschem found no instance")
    missing = sorted({match.group(1) for line in lines if (match := re.search(r"^\*\s+(\S+) -\s+(\S+)\s+IS MISSING", line))})
    if missing:
        raise Failure(f"{where}: symbol missing for {', '.join(missing)}")
    open_pins = [line.split()[0] for line in lines
                 if line[:1].lower() == "x" and any(AUTO_NET.match(word) for word in line.split()[1:])]
    if open_pins:
        raise Failure(f"{where}: a pin touches no wire or label on {', '.join(open_pins)}")


def clashes(schematic):
    """Fail where a label sits on a wire or another label of a different name."""
    with open(schematic) as handle:
        text = handle.read()
    number = r"(-?\d+(?:\.\d+)?)"
    pins = [(float(x), float(y), name) for x, y, name in
            re.findall(r"(?m)^C \{(?:lab_pin|lab_wire|ipin|opin|iopin)\.sym\} " + number + " " + number +
                       r" .*?\blab=([^\s}]+)", text)]
    wires = [(float(x0), float(y0), float(x1), float(y1), name) for x0, y0, x1, y1, name in
             re.findall(r"(?m)^N " + " ".join([number] * 4) + r" \{[^}]*?\blab=([^\s}]+)", text)]
    found = set()
    for index, (x, y, name) in enumerate(pins):
        for other_x, other_y, other in pins[index + 1:]:
            if (x, y) == (other_x, other_y) and name != other:
                found.add(f"{' and '.join(sorted((name, other)))} at ({x:g}, {y:g})")
        for x0, y0, x1, y1, other in wires:
            on = min(x0, x1) <= x <= max(x0, x1) and min(y0, y1) <= y <= max(y0, y1) and (x0 == x1 or y0 == y1)
            if on and name != other:
                found.add(f"{' and '.join(sorted((name, other)))} at ({x:g}, {y:g})")
    if found:
        raise Failure(f"labels of two names meet: {'; '.join(sorted(found))}")


def netlist(schematic, lvs):
    """Return the schematic's own level: one .subckt with lvs, else the deck without subcircuits."""
    name = os.path.splitext(os.path.basename(schematic))[0]
    top, blocks = split_parts(run_xschem(schematic, lvs))
    relative = os.path.relpath(os.path.abspath(schematic), ROOT)
    title = f"* {name}: netlisted by xschem from {relative}"
    if lvs:
        if name not in blocks:
            raise Failure(f"xschem wrote no .subckt {name} for {schematic}")
        body = blocks[name]
    else:
        # xschem comments out the bench's own .subckt line, with the ports of any symbol named like it
        body = [line for line in top if not re.match(r"^\*\*(\.subckt|\.ends|\s*sch_path:)", line)]
    # Keep xschem's hierarchy notes out of the file
    body = [line for line in body if not re.match(r"^(\* expanding |\*\* (sym|sch)_path:)", line)]
    body = [line for index, line in enumerate(body) if line.strip() or index and body[index - 1].strip()]
    check(body, relative)
    clashes(schematic)
    kept = "\n".join([title, *body]).rstrip() + "\n"
    if not lvs and not re.search(r"(?m)^\.end\s*$", kept):
        kept += ".end\n"
    return kept


def main(arguments):
    lvs = "--subckt" in arguments
    paths = [argument for argument in arguments if argument != "--subckt"]
    if len(paths) != 2 or any(path.startswith("-") for path in paths):
        print(f"xschem_netlist: FAIL {USAGE}", file=sys.stderr)
        return 1
    schematic, output = paths
    try:
        text = netlist(schematic, lvs)
    except Failure as error:
        print(f"xschem_netlist: FAIL {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    with open(output, "w") as handle:
        handle.write(text)
    print(f"xschem_netlist: {output} from {schematic}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
