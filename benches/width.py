"""Pulse width figures over trim codes and k."""

import math
import re
import sys

from bench_log import NUMBER, Failure, read_text, print_figures

CODES = range(8)
KS = range(1, 8)
TARGETS = (("500ps", 0.5), ("1ns", 1.0), ("2ns", 2.0))

LINE = re.compile(r"^\s*(width_c(\d+)_k(\d+))\s*=\s*(.*?)\s*$")

# ngspice's trig/targ measure prints the two crossing times after the value
TRAILER = re.compile(r"^targ=\s*\S+\s+trig=\s*\S+$")


def read_widths(text, source):
    """Return the widths in ns by (code, k)."""
    if not text.strip():
        raise Failure(f"{source} is empty")
    widths = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = LINE.match(line)
        if not match:
            continue
        name, code, k, rest = match.group(1), int(match.group(2)), int(match.group(3)), match.group(4)
        where = f"{source}:{number}"
        if code not in CODES or k not in KS:
            raise Failure(f"{where}: {name} is outside codes 0 to 7 and k 1 to 7")
        word, _, trailer = rest.partition(" ")
        if not NUMBER.match(word) or (trailer.strip() and not TRAILER.match(trailer.strip())):
            raise Failure(f"{where}: {name} is not a number: '{rest}'")
        value = float(word)
        if not math.isfinite(value):
            raise Failure(f"{where}: {name} is not a finite number: '{word}'")
        if value <= 0:
            raise Failure(f"{where}: {name} is not a positive width: {word}")
        if (code, k) in widths:
            raise Failure(f"{where}: {name} given twice")
        widths[(code, k)] = value * 1e9
    missing = [f"width_c{code}_k{k}" for code in CODES for k in KS if (code, k) not in widths]
    if missing:
        shown = ", ".join(missing[:8]) + (f" and {len(missing) - 8} more" if len(missing) > 8 else "")
        raise Failure(f"{source}: no {shown}")
    return widths


def least_step(widths):
    """Return the least increase from k to k + 1 over all codes, with its code and lower k."""
    # Steps within 1e-9 ns count as a tie, which goes to the lower code, then the lower k.
    steps = [(widths[(code, k + 1)] - widths[(code, k)], code, k) for code in CODES for k in KS if k + 1 in KS]
    return min(steps, key=lambda step: (round(step[0], 9), step[1], step[2]))


def nearest(widths, target):
    """Return the width nearest the target, with its code and k."""
    # Distances within 1e-9 ns count as a tie, which goes to the smaller k, then the higher code.
    return min(
        ((width, code, k) for (code, k), width in widths.items()),
        key=lambda pick: (round(abs(pick[0] - target), 9), pick[2], -pick[1]),
    )


def figures(widths):
    """Return the printed figures in order."""
    step, code, k = least_step(widths)
    values = [("min_step_ns", step), ("min_step_code", code), ("min_step_k", k)]
    for label, target in TARGETS:
        width, code, k = nearest(widths, target)
        values += [(f"best_{label}_ns", width), (f"best_{label}_code", code), (f"best_{label}_k", k)]
    return values


def main(arguments):
    try:
        text, source = read_text(arguments, "width.py")
        values = figures(read_widths(text, source))
    except Failure as error:
        print(f"width: FAIL {error}", file=sys.stderr, flush=True)
        return 1
    print_figures(values)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
