"""Figures of one bench run against the same bench on a second netlist."""

import math
import re
import sys

from bench_log import NUMBER, Failure

USAGE = "usage: same_figures.py LIMIT_PS FIRST_DIR SECOND_DIR"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
# Times that the decks measure in seconds: the widths of every setting and the tap crossings
DECK_TIME = re.compile(r"^(width_c\d+_k\d+|(fast|slow)_tap\d+_(rise|fall))$")


def figures(folder):
    """Return the timed figures of a run folder's deck log and every figure of its post log, in order."""
    found = {}
    order = []
    for log in ("run.log", "post.log"):
        path = f"{folder}/{log}"
        try:
            with open(path, encoding="utf-8", errors="replace") as handle:
                lines = handle.read().splitlines()
        except FileNotFoundError:
            raise Failure(f"no file {path}")
        except OSError as error:
            raise Failure(f"cannot read {path}: {error}")
        count = 0
        for line in lines:
            match = FIGURE.match(line)
            if not match:
                continue
            name, text = match.groups()
            if log == "run.log" and not DECK_TIME.match(name):
                continue
            # A name measured again in a later window gets its count
            key = name
            index = 1
            while (log, key) in found:
                index += 1
                key = f"{name}#{index}"
            found[(log, key)] = text
            order.append((log, key))
            count += 1
        if count == 0:
            raise Failure(f"{path} holds no figure")
    return found, order


def seconds(name, text, log):
    """Return a time in seconds, or None for a figure that is not a time."""
    if not NUMBER.match(text):
        return None
    value = float(text)
    if not math.isfinite(value):
        raise Failure(f"{name} is not finite: {text}")
    if log == "post.log":
        return value * 1e-9 if name.split("#")[0].endswith("_ns") else None
    return value


def compare(limit, first, second):
    """Return the lines of the comparison and the number of figures apart."""
    found_a, order = first
    found_b, _ = second
    missing = [key for key in order if key not in found_b] + [key for key in found_b if key not in found_a]
    if missing:
        names = ", ".join(f"{log}:{name}" for log, name in missing[:5])
        raise Failure(f"the runs print different figures: {names}")
    lines = []
    apart = 0
    worst = 0.0
    for key in order:
        log, name = key
        a, b = found_a[key], found_b[key]
        time_a, time_b = seconds(name, a, log), seconds(name, b, log)
        if time_a is None or time_b is None:
            if (time_a is None) != (time_b is None) or a != b:
                apart += 1
                lines.append(f"{name}: {a} and {b} differ")
            continue
        difference = abs(time_a - time_b) * 1e12
        worst = max(worst, difference)
        if difference > limit:
            apart += 1
            lines.append(f"{name}: {a} and {b}, {difference:.4f} ps apart")
    lines.append(f"{len(order)} figures, the largest time difference {worst:.4f} ps (limit {limit!r} ps)")
    return lines, apart


def main(arguments):
    try:
        if len(arguments) != 3:
            raise Failure(USAGE)
        if not NUMBER.match(arguments[0]) or float(arguments[0]) <= 0:
            raise Failure(f"the limit '{arguments[0]}' is not a positive number of ps")
        limit = float(arguments[0])
        lines, apart = compare(limit, figures(arguments[1]), figures(arguments[2]))
    except Failure as error:
        print(f"same_figures: FAIL {error}", file=sys.stderr, flush=True)
        return 1
    for line in lines:
        print(line)
    if apart:
        print(f"same_figures: FAIL {apart} figures apart", file=sys.stderr, flush=True)
        return 1
    print("same_figures: agree")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
