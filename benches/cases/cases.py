"""Edge case checks of uwb_timing."""

import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "mux"))
import pairs  # noqa: E402

USAGE = "usage: cases.py pairs LOG... | cases.py burst LOG..."
ONES = (1, 2, 3)
SPREAD = 0.05

BURST = re.compile(r"^\s*(vdd2|(peak|width|edge_rise|edge_fall|after|quiet)_n(\d+))\s*=\s*(\S+)")

# Name the unwanted windows of the pair bench by case: sel1 and sel2 test, din edges
PAIR_CASES = (
    ("k = 0", lambda sel1, sel2: sel1 == sel2, ("rise", "fall")),
    ("sel1 > sel2", lambda sel1, sel2: sel1 > sel2, ("rise", "fall")),
    ("sel2 > sel1, din fall", lambda sel1, sel2: sel2 > sel1, ("fall",)),
)


class Failure(Exception):
    pass


def pair_cases(peaks):
    """Return one line per case, edge and node with the largest excursion and its pair."""
    lines = []
    for name, test, edges in PAIR_CASES:
        for edge in edges:
            for node in pairs.NODES:
                value, pair = max((peaks[(node, edge, pair)], pair) for pair in pairs.PAIRS
                                  if test(pair // 8, pair % 8))
                where = f"{name}, din {edge}" if len(edges) > 1 else name
                lines.append(f"{where}: largest at {node} {value!r} V, sel1 {pair // 8}, sel2 {pair % 8}")
    return lines


def check_pairs(paths):
    try:
        vdd, peaks, widths = pairs.read(paths)
    except pairs.Failure as error:
        raise Failure(str(error))
    failures, report = pairs.check(vdd, peaks, widths)
    return failures, report + pair_cases(peaks)


def read_burst(path):
    """Return the figures of one burst log by name.

    A one whose peak stays below vdd/2 has no width, edges or after figure, since ngspice
    cannot measure them, so these are required only of the ones that pulse.
    """
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise Failure(f"cannot read {path}: {error}")
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = BURST.match(line)
        if not match:
            continue
        name = match.group(1)
        try:
            value = float(match.group(4))
        except ValueError:
            raise Failure(f"{path}:{number}: {name} is not a number")
        if not math.isfinite(value):
            raise Failure(f"{path}:{number}: {name} is not finite")
        if name in figures:
            raise Failure(f"{path}:{number}: {name} given twice")
        figures[name] = value
    known = ["vdd2"] + [f"quiet_n{one}" for one in (0,) + ONES] + [f"peak_n{one}" for one in ONES]
    missing = [name for name in known if name not in figures]
    if not missing:
        half = figures["vdd2"] / 2
        for one in ONES:
            shape = [f"{kind}_n{one}" for kind in ("width", "edge_rise", "edge_fall", "after")]
            known += shape
            if figures[f"peak_n{one}"] > half:
                missing += [name for name in shape if name not in figures]
    if missing:
        raise Failure(f"{path}: no {', '.join(missing[:4])}{' and more' if len(missing) > 4 else ''}")
    extra = sorted(name for name in figures if name not in known)
    if extra:
        raise Failure(f"{path}: {extra[0]} is not a figure of three ones")
    return figures


def check_burst(path):
    """Return failures and report lines of one burst log."""
    figures = read_burst(path)
    half = figures["vdd2"] / 2
    failures, report = [], []

    # Check one pulse for each one, none after it and none while din is low
    pulsed = [one for one in ONES if figures[f"peak_n{one}"] > half]
    for one in ONES:
        if one not in pulsed:
            failures.append(f"no pulse on one {one} (peak {figures[f'peak_n{one}']:.3f} V)")
        elif figures[f"after_n{one}"] > half:
            failures.append(f"a second pulse while one {one} is high (peak {figures[f'after_n{one}']:.3f} V)")
    for one in (0,) + ONES:
        if figures[f"quiet_n{one}"] > half:
            where = "before the first one" if one == 0 else f"after one {one} while din is low"
            failures.append(f"a pulse {where} (peak {figures[f'quiet_n{one}']:.3f} V)")

    # Compare the widths with the widest and give the edges
    if pulsed:
        widths = [figures[f"width_n{one}"] * 1e9 for one in pulsed]
        spread = max(widths) - min(widths)
        if spread > SPREAD * max(widths):
            failures.append(f"widths differ by {spread * 1e3:.1f} ps, more than {SPREAD:.0%} of the widest")
        report.append(f"widths {', '.join(f'{width:.4f}' for width in widths)} ns, spread {spread * 1e3:.1f} ps")
        for kind in ("rise", "fall"):
            edges = [figures[f"edge_{kind}_n{one}"] * 1e12 for one in pulsed]
            report.append(f"{kind} 10-90 % {min(edges):.1f} to {max(edges):.1f} ps")
        value, one = max((figures[f"after_n{one}"], one) for one in pulsed)
        report.append(f"largest after a pulse while din is high {value!r} V, one {one}")
    value, one = max((figures[f"quiet_n{one}"], one) for one in (0,) + ONES)
    where = "before the first one" if one == 0 else f"din low after one {one}"
    report.append(f"largest while din is low {value!r} V, {where}")
    return failures, report


def main(arguments):
    if len(arguments) < 2 or arguments[0] not in ("pairs", "burst"):
        print(f"cases: FAIL {USAGE}", file=sys.stderr)
        return 1
    bench, paths = arguments[0], arguments[1:]
    failed = False
    try:
        if bench == "pairs":
            groups = [(None, *check_pairs(paths))]
        else:
            groups = [(path, *check_burst(path)) for path in paths]
    except Failure as error:
        print(f"cases: FAIL {error}", file=sys.stderr)
        return 1
    for path, failures, report in groups:
        if path:
            print(f"== {path}")
        for line in report:
            print(line)
        for line in failures:
            print(f"cases: FAIL {line}", file=sys.stderr)
        failed = failed or bool(failures)
        checks = 64 * 2 * len(pairs.NODES) if bench == "pairs" else 3 * 2 + 4 + 1
        print(f"{checks} {bench} checks, {len(failures)} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
