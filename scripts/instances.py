"""Device instances beside the area."""

import argparse
import math
import os
import sys

# The card reader of the merge, and its failure
from merge_fingers import Failure, spice_lines

# Terminals of each model Magic writes for the kit
MODELS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rppd": 3}


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise Failure(f"{message}; {self.format_usage().strip()}")


def read_area(path):
    """Return the area of a footprint report as written."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise Failure(f"no footprint {path}")
    except (OSError, UnicodeDecodeError) as error:
        raise Failure(f"cannot read footprint {path}: {error}")
    found = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if words and words[0] == "area":
            found.append((number, words[1:]))
    if len(found) != 1:
        raise Failure(f"{path}: {len(found)} area lines, not one")
    number, words = found[0]
    where = f"{path}:{number}"
    if len(words) != 1:
        raise Failure(f"{where}: area is not one number: '{' '.join(words)}'")
    try:
        value = float(words[0])
    except ValueError:
        raise Failure(f"{where}: area is not a number: '{words[0]}'")
    if not math.isfinite(value) or value <= 0:
        raise Failure(f"{where}: area is not a positive number: '{words[0]}'")
    return words[0]


def cards(path):
    """Join continuation lines and return (line number, words) for each card."""
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except FileNotFoundError:
        raise Failure(f"no netlist {path}")
    except (OSError, UnicodeDecodeError) as error:
        raise Failure(f"cannot read netlist {path}: {error}")
    return spice_lines(text, path)


def device(words, where):
    """Return the model of an X card, or raise a Failure."""
    card = " ".join(words)
    plain = [index for index, word in enumerate(words) if "=" not in word]
    last = plain[-1] if plain else 0
    model = words[last]
    if last == 0 or model not in MODELS:
        raise Failure(f"{where}: cannot read a model of {', '.join(MODELS)} in '{card}'")
    if len(plain) != last + 1:
        raise Failure(f"{where}: a parameter stands before the model in '{card}'")
    if last - 1 != MODELS[model]:
        raise Failure(f"{where}: {model} takes {MODELS[model]} nets, not {last - 1}, in '{card}'")
    for word in words[last + 1:]:
        key, _, value = word.partition("=")
        if not key or not value:
            raise Failure(f"{where}: '{word}' is not a key=value parameter in '{card}'")
    return model


def count_devices(path, name):
    """Return the number of device instances in the .subckt of that name."""
    count = 0
    inside = False
    seen = False
    for number, words in cards(path):
        where = f"{path}:{number}"
        keyword = words[0].lower()
        if not inside:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
                if seen:
                    raise Failure(f"{where}: .subckt {name} given twice")
                inside = seen = True
            continue
        if keyword == ".ends":
            inside = False
        elif keyword[0] == "x":
            device(words, where)
            count += 1
        elif keyword[0] not in "rc":
            raise Failure(f"{where}: cannot read '{' '.join(words)}'")
    if not seen:
        raise Failure(f"{path} has no .subckt {name}")
    if inside:
        raise Failure(f"{path}: .subckt {name} has no .ends")
    if not count:
        raise Failure(f"{path}: .subckt {name} holds no device")
    return count


def arguments(argv):
    parser = Parser(prog="instances.py", add_help=False)
    parser.add_argument("--footprint", required=True, metavar="DIR", help="folder of NAME.tcl footprint reports")
    parser.add_argument("--extracted", required=True, metavar="DIR", help="folder of NAME.spice from Magic's extraction")
    parser.add_argument("--merged", action="append", default=[], metavar="FILE", help="a merged netlist NAME.spice")
    parser.add_argument("--out", metavar="FILE", help="table to write")
    parser.add_argument("names", nargs="+", metavar="NAME")
    return parser.parse_args(argv)


def main(argv):
    try:
        options = arguments(argv)

        # Match each merged netlist to a name
        merged = {}
        for path in options.merged:
            name = os.path.basename(path).removesuffix(".spice")
            if name not in options.names:
                raise Failure(f"merged netlist {path} is for none of the names given")
            if name in merged:
                raise Failure(f"two merged netlists for {name}")
            merged[name] = path
        twice = sorted({name for name in options.names if options.names.count(name) > 1})
        if twice:
            raise Failure(f"named twice: {', '.join(twice)}")

        # Count each name
        width = max(len(name) for name in options.names)
        rows = []
        for name in options.names:
            area = read_area(os.path.join(options.footprint, f"{name}.tcl"))
            magic = count_devices(os.path.join(options.extracted, f"{name}.spice"), name)
            simulated = count_devices(merged[name], name) if name in merged else "-"
            row = f"{name:<{width}}  {area:>10}  {magic:>6}  {simulated:>6}"
            print(row, flush=True)
            rows.append(row)

        # Write the table whole or not at all
        if options.out:
            text = ["# Generated by scripts/instances.py; do not edit",
                    f"# {'name':<{width - 2}}  {'area um2':>10}  {'Magic':>6}  {'merged':>6}", *rows]
            os.makedirs(os.path.dirname(os.path.abspath(options.out)), exist_ok=True)
            partial = options.out + ".partial"
            with open(partial, "w", encoding="utf-8") as handle:
                handle.write("\n".join(text) + "\n")
            os.replace(partial, options.out)
            print(f"instances: {len(rows)} names, {options.out}", flush=True)
    except Failure as error:
        print(f"instances: FAIL {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
