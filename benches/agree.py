"""Agreement of a figure with a second simulation or a hand estimate."""

import math
import sys

from bench_log import NUMBER, Failure

USAGE = "usage: agree.py NAME --db LIMIT|--ratio LIMIT MEASURED OTHER"


def number(word, what):
    """Return a finite float, or raise a Failure."""
    if not NUMBER.match(word):
        raise Failure(f"{what} is not a number: '{word}'")
    value = float(word)
    if not math.isfinite(value):
        raise Failure(f"{what} is not a finite number: '{word}'")
    return value


def compare(kind, limit, measured, other):
    """Return the difference and whether it stays within the limit."""
    if limit <= 0:
        raise Failure(f"the limit {limit!r} is not positive")
    if kind == "--db":
        difference = abs(measured - other)
        return difference, difference <= limit
    if measured <= 0 or other <= 0:
        raise Failure(f"a ratio needs two positive values, not {measured!r} and {other!r}")
    if limit < 1:
        raise Failure(f"a ratio limit of {limit!r} is under 1")
    difference = max(measured / other, other / measured)
    return difference, difference <= limit


def main(arguments):
    try:
        if len(arguments) != 5 or arguments[1] not in ("--db", "--ratio"):
            raise Failure(USAGE)
        name, kind = arguments[0], arguments[1]
        limit = number(arguments[2], "the limit")
        measured = number(arguments[3], "the measured value")
        other = number(arguments[4], "the other value")
        difference, within = compare(kind, limit, measured, other)
    except Failure as error:
        print(f"agree: FAIL {error}", file=sys.stderr, flush=True)
        return 1
    unit = "dB apart" if kind == "--db" else "times apart"
    text = f"{name}: {measured!r} and {other!r}, {difference!r} {unit} (limit {limit!r})"
    if not within:
        print(f"agree: FAIL {text}", file=sys.stderr, flush=True)
        return 1
    print(f"{text}: agree")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
