"""Isolation of the rf bench by the DFT against an AC run at the same off points."""

import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from bench_log import NUMBER, Failure  # noqa: E402

USAGE = "usage: agreement.py --db LIMIT POST_LOG AC_LOG"
CODES = range(8)
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_figures(path, names):
    """Return the named figures of a log, each printed once as name = number."""
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise Failure(f"no file {path}")
    except OSError as error:
        raise Failure(f"cannot read {path}: {error}")
    found = {}
    for number, line in enumerate(lines, 1):
        match = LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        if name in found:
            raise Failure(f"{path}:{number}: {name} given twice")
        if not NUMBER.match(word) or not math.isfinite(float(word)):
            raise Failure(f"{path}:{number}: {name} is not a number: '{word}'")
        found[name] = float(word)
    missing = [name for name in names if name not in found]
    if missing:
        raise Failure(f"{path}: no {', '.join(missing)}")
    return found


def parse(arguments):
    if len(arguments) != 4 or arguments[0] != "--db":
        raise Failure(USAGE)
    if not NUMBER.match(arguments[1]) or not float(arguments[1]) > 0:
        raise Failure(f"--db takes a positive number, not '{arguments[1]}'")
    return float(arguments[1]), arguments[2], arguments[3]


def compare(limit, post_log, ac_log):
    """Return the report lines, or raise a Failure naming what disagrees."""
    transient = read_figures(post_log, [f"off_rsel{code}_db" for code in CODES] + ["isolation_db", "insertion_loss_db"])
    small_signal = read_figures(ac_log, [f"ac_off_rsel{code}_db" for code in CODES])
    lines, apart = [], []
    for code in CODES:
        dft, ac = transient[f"off_rsel{code}_db"], small_signal[f"ac_off_rsel{code}_db"]
        lines.append(f"rsel {code}: DFT {dft:.4f} dB, AC {ac:.4f} dB, AC - DFT {ac - dft:+.4f} dB")
        if abs(ac - dft) > limit:
            apart.append(f"rsel {code} ({dft!r} dB by the DFT, {ac!r} dB by AC)")
    if apart:
        raise Failure(f"more than {limit!r} dB apart at {'; '.join(apart)}")

    # Check the worst code and that the two states are told apart
    least = min(CODES, key=lambda code: transient[f"off_rsel{code}_db"])
    isolation, loss = transient["isolation_db"], transient["insertion_loss_db"]
    if abs(isolation - transient[f"off_rsel{least}_db"]) > 1e-9:
        raise Failure(f"isolation_db {isolation!r} is not the least off figure, {transient[f'off_rsel{least}_db']!r} at rsel {least}")
    if not isolation > loss:
        raise Failure(f"the off state loses {isolation!r} dB, no more than the on state's {loss!r} dB (off and on swapped?)")
    ac = small_signal[f"ac_off_rsel{least}_db"]
    lines.append(f"isolation at rsel {least}: DFT {isolation:.4f} dB, AC {ac:.4f} dB, {abs(ac - isolation):.4f} dB apart")
    lines.append(f"insertion loss {loss:.4f} dB, {isolation - loss:.2f} dB under the isolation")
    lines.append(f"agreement: all {len(CODES)} codes within {limit!r} dB")
    return lines


def main(arguments):
    try:
        lines = compare(*parse(arguments))
    except Failure as error:
        print(f"agreement: FAIL {error}", file=sys.stderr, flush=True)
        return 1
    print("\n".join(lines), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
