"""Open items in signoff/pending against the repository."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PENDING = "signoff/pending"
LIMITS = "signoff/uwb_timing.limits.toml"
CONFIG = "signoff/uwb_timing.toml"

# Fault names the signoff runs
FAULTS = (
    "wide_starving_pfet",
    "small_shunt",
    "shorted_gate_resistor_edge",
    "shorted_gate_resistor_sidelobe",
    "no_delay_line_ring",
)

# Parts of the first release, each with the file that proves it exists
PARTS = {}

# Primitives, one Tcl file each in the package
for name in ("delay_cell", "mirror", "mux_leaf", "ladder", "rf_switch", "guard_ring"):
    PARTS[f"tupra:primitive:{name}"] = f"tupra/{name}.tcl"

# The block, complete once its own xschem schematic exists
PARTS["tupra:block:uwb_timing"] = "blocks/uwb_timing/uwb_timing.sch"

# Committed views of the block
PARTS["tupra:view:uwb_timing_lef"] = "views/uwb_timing.lef"
PARTS["tupra:view:uwb_timing_verilog"] = "models/uwb_timing.v"
PARTS["tupra:view:uwb_timing_datasheet"] = "doc/uwb_timing.rst"

# The project's own checks
PARTS["tupra:check:guard_ring_rule"] = "rules/guard_ring.py"
PARTS["tupra:check:footprint"] = "scripts/footprint.py"
PARTS["tupra:check:one_cell_per_file"] = "scripts/one_cell.py"

# Faults stand until their [[fault]] entries run; both shorted gate resistor
# entries share one part
FAULT_ENTRIES = {
    "wide_starving_pfet": ("wide_starving_pfet",),
    "small_shunt": ("small_shunt",),
    "shorted_gate_resistor": ("shorted_gate_resistor_edge", "shorted_gate_resistor_sidelobe"),
    "no_delay_line_ring": ("no_delay_line_ring",),
}
for name, entries in FAULT_ENTRIES.items():
    PARTS[f"tupra:fault:{name}"] = ("fault", entries)

# Benches of the sign-off configuration
PARTS["tupra:bench:mc"] = ("bench", "mc")

# Floorplans whose cells all abut, from the spacer reports of the block builds
PARTS["tupra:floorplan:no_spacers"] = ("spacers",)

# Studies
PARTS["tupra:study:crossings"] = "doc/crossings.rst"
PARTS["tupra:study:design_review"] = "doc/design_review.rst"


class Undecided(Exception):
    pass


def local(root, path):
    return os.path.join(root, *path.split("/"))


def spec_names(root, problems):
    """Return the [[spec]] names of the limits file, or None."""
    try:
        import tomllib
    except ImportError:
        problems.append(f"cannot read {LIMITS}: no tomllib (needs Python 3.11)")
        return None
    try:
        with open(local(root, LIMITS), "rb") as handle:
            limits = tomllib.load(handle)
    except FileNotFoundError:
        problems.append(f"no {LIMITS}")
        return None
    except (OSError, tomllib.TOMLDecodeError) as error:
        problems.append(f"cannot read {LIMITS}: {error}")
        return None
    specs = limits.get("spec")
    if not isinstance(specs, list) or not specs:
        problems.append(f"{LIMITS}: no [[spec]] rows")
        return None
    names = set()
    for number, spec in enumerate(specs, 1):
        if not isinstance(spec, dict) or not isinstance(spec.get("name"), str):
            problems.append(f"{LIMITS}: [[spec]] number {number} has no name")
            return None
        names.add(spec["name"])
    return names


def config_entries(root, cache):
    """Return the fault and bench names of the sign-off configuration."""
    if "config" in cache:
        return cache["config"]
    import tomllib
    try:
        with open(local(root, CONFIG), "rb") as handle:
            config = tomllib.load(handle)
    except FileNotFoundError:
        raise Undecided(f"no {CONFIG}")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Undecided(f"cannot read {CONFIG}: {error}")
    faults = set()
    for number, fault in enumerate(config.get("fault", []), 1):
        name = fault.get("name") if isinstance(fault, dict) else None
        patch = fault.get("patch") if isinstance(fault, dict) else None
        if name is None and isinstance(patch, str) and patch.endswith(".patch"):
            name = os.path.basename(patch)[: -len(".patch")]
        if not isinstance(name, str) or not name:
            raise Undecided(f"{CONFIG}: [[fault]] number {number} has neither a name nor a patch")
        faults.add(name)
    benches = set()
    for number, bench in enumerate(config.get("bench", []), 1):
        if not isinstance(bench, dict) or not isinstance(bench.get("name"), str):
            raise Undecided(f"{CONFIG}: [[bench]] number {number} has no name")
        benches.add(bench["name"])
    cache["config"] = (faults, benches)
    return cache["config"]


def spacer_count(root, block):
    """Return the spacers that the build of one floorplan reported."""
    report = f"build/floorplan/{block}.spacers"
    try:
        with open(local(root, report), encoding="utf-8") as handle:
            lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    except FileNotFoundError:
        raise Undecided(f"no {report}; build the block first (make block)")
    except (OSError, UnicodeDecodeError) as error:
        raise Undecided(f"cannot read {report}: {error}")
    spacers = 0
    for words in lines[:-1]:
        if words[0] != "spacer" or len(words) != 5:
            raise Undecided(f"{report}: cannot read '{' '.join(words)}'")
        spacers += 1
    if not lines or lines[-1][0] != "count" or len(lines[-1]) != 2 or lines[-1][1] != str(spacers):
        raise Undecided(f"{report}: the closing count does not match its {spacers} spacer lines")
    return spacers


def built(root, key, cache):
    """Return whether a part exists and a sentence that says so, or raise Undecided."""
    part = PARTS[key]
    if isinstance(part, str):
        if os.path.isfile(local(root, part)):
            return True, f"{part} exists"
        return False, f"{part} does not exist"
    if part[0] == "fault":
        faults, _ = config_entries(root, cache)
        missing = [name for name in part[1] if name not in faults]
        if missing:
            return False, f"{CONFIG} has no [[fault]] entry {' or '.join(missing)}"
        return True, f"{CONFIG} has the [[fault]] entry {' and '.join(part[1])}"
    if part[0] == "bench":
        _, benches = config_entries(root, cache)
        if part[1] in benches:
            return True, f"{CONFIG} has the [[bench]] {part[1]}"
        return False, f"{CONFIG} has no [[bench]] {part[1]}"
    blocks = sorted(
        name for name in os.listdir(local(root, "blocks")) if os.path.isfile(local(root, f"blocks/{name}/floorplan.tcl"))
    ) if os.path.isdir(local(root, "blocks")) else []
    if not blocks:
        raise Undecided("no floorplan under blocks/")
    counts = {block: spacer_count(root, block) for block in blocks}
    spaced = [f"{block} has {count}" for block, count in counts.items() if count]
    if spaced:
        return False, f"floorplans hold spacers ({', '.join(spaced)})"
    return True, f"no floorplan holds a spacer ({', '.join(blocks)})"


def key_problem(key, specs):
    """Return what is wrong with a key, or None."""
    parts = key.split(":")
    if len(parts) != 3 or not all(parts):
        return f"unknown key form {key}"
    prefix, kind, name = parts
    if prefix == "uwb_timing" and kind == "spec":
        # An unreadable limits file is reported once, not per row
        if specs is not None and name not in specs:
            return f"unknown spec row {name} (not a [[spec]] in {LIMITS})"
        return None
    if prefix == "uwb_timing" and kind == "faults":
        if name not in FAULTS:
            return f"unknown fault {name} (one of {', '.join(FAULTS)})"
        return None
    if prefix == "tupra":
        if key not in PARTS:
            return f"unknown part {key} (not a part of the first release)"
        return None
    return f"unknown key form {key}"


def check(root):
    """Return the number of rows and the problems."""
    problems = []
    if not os.path.isdir(root):
        return 0, [f"no repository folder {root}"]
    specs = spec_names(root, problems)
    try:
        with open(local(root, PENDING), encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        return 0, problems + [f"no {PENDING}"]
    except (OSError, UnicodeDecodeError) as error:
        return 0, problems + [f"cannot read {PENDING}: {error}"]

    # Read the rows
    rows = 0
    listed = {}
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        rows += 1
        where = f"{PENDING}:{number}"
        words = text.split(None, 1)
        key = words[0]
        reason = words[1].strip() if len(words) > 1 else ""
        problem = key_problem(key, specs)
        if problem:
            problems.append(f"{where}: {problem}")
            continue
        if key in listed:
            problems.append(f"{where}: {key} listed twice (first on line {listed[key]})")
            continue
        listed[key] = number
        if not reason:
            problems.append(f"{where}: {key} has no reason")
        elif reason.startswith("tool:"):
            if key.startswith("tupra:"):
                problems.append(f"{where}: {key}: a tool: reason is for signoff keys only")
            elif not reason[len("tool:"):].strip():
                problems.append(f"{where}: {key}: tool: names no tool limit")

    # Compare every part with the list
    cache = {}
    for key in PARTS:
        try:
            exists, proof = built(root, key, cache)
        except Undecided as error:
            problems.append(f"{key}: cannot tell whether it is built: {error}")
            continue
        if exists and key in listed:
            problems.append(f"{PENDING}:{listed[key]}: {key} is listed but {proof}; drop the row")
        elif not exists and key not in listed:
            problems.append(f"{key}: {proof} and {PENDING} does not list it")
    return rows, problems


def main(arguments):
    if len(arguments) > 1:
        print("check-pending: FAIL usage: check_pending.py [ROOT]")
        return 1
    root = arguments[0] if arguments else ROOT
    rows, problems = check(root)
    for problem in problems:
        print(f"check-pending: {problem}")
    if problems:
        print(f"check-pending: FAIL ({len(problems)} problems)")
        return 1
    print(f"check-pending: PASS ({rows} rows)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
