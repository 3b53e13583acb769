"""Unit delay of the delay line."""

import math
import re
import sys

from bench_log import NUMBER, Failure, read_text, print_figures

UNITS = 7

# Crossings at vdd/2, named by the din edge that causes them
EDGES = ("rise", "fall")
TAPS = ("tap0", "tap7")

# The cell bench prints one plain set, the block's delay bench one set per trim end
PREFIXES = ("fast_", "slow_")
KNOWN = {f"{prefix}{tap}_{edge}" for prefix in ("", *PREFIXES) for tap in TAPS for edge in EDGES}

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(.*?)\s*$")


def read_crossings(text, source):
    """Return the crossing times in seconds by name."""
    if not text.strip():
        raise Failure(f"{source} is empty")
    times = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = LINE.match(line)
        if not match or match.group(1) not in KNOWN:
            continue
        name, word = match.groups()
        where = f"{source}:{number}"
        if name in times:
            raise Failure(f"{where}: {name} given twice")
        if not NUMBER.match(word):
            raise Failure(f"{where}: {name} is not a number: '{word}'")
        value = float(word)
        if not math.isfinite(value):
            raise Failure(f"{where}: {name} is not a finite number: '{word}'")
        if value < 0:
            raise Failure(f"{where}: {name} is before time zero: {word}")
        times[name] = value
    return times


def crossing_sets(times, source):
    """Return the prefixes of the sets given, each set complete."""
    prefixed = any(name.startswith(PREFIXES) for name in times)
    plain = [name for name in times if not name.startswith(PREFIXES)]
    if prefixed and plain:
        raise Failure(f"{source}: plain crossings ({', '.join(sorted(plain))}) among the fast_ and slow_ sets")
    prefixes = PREFIXES if prefixed else ("",)
    wanted = [f"{prefix}{tap}_{edge}" for prefix in prefixes for edge in EDGES for tap in TAPS]
    missing = [name for name in wanted if name not in times]
    if missing:
        raise Failure(f"{source}: no crossing {', '.join(missing)}")
    return prefixes


def unit_delays(times, prefix):
    """Return the unit delays in ns of one set by din edge."""
    first_edge_done, second_edge_start = times[f"{prefix}tap7_rise"], times[f"{prefix}tap0_fall"]
    if not first_edge_done < second_edge_start:
        raise Failure(
            f"{prefix}tap7_rise at {first_edge_done:.6g} s is not before {prefix}tap0_fall at "
            f"{second_edge_start:.6g} s, so the window is too short for the line"
        )
    delays = {}
    label = f"{prefix[:-1]} end, din" if prefix else "din"
    for edge in EDGES:
        first, last = times[f"{prefix}tap0_{edge}"], times[f"{prefix}tap7_{edge}"]
        delay = (last - first) / UNITS * 1e9
        if not delay > 0:
            raise Failure(
                f"{label} {edge}: tap7 at {last:.6g} s is not after tap0 at {first:.6g} s"
            )
        delays[edge] = delay
    return delays


def figures(times, prefixes):
    """Return the printed figures in ns."""
    # The fast end is held to a max and the slow end to a min, so each takes its worse edge
    if prefixes == ("",):
        delays = unit_delays(times, "")
        return {
            "unit_rise_ns": delays["rise"],
            "unit_fall_ns": delays["fall"],
            "unit_fast_ns": max(delays.values()),
            "unit_slow_ns": min(delays.values()),
        }
    fast, slow = unit_delays(times, "fast_"), unit_delays(times, "slow_")
    return {
        "fast_rise_ns": fast["rise"],
        "fast_fall_ns": fast["fall"],
        "slow_rise_ns": slow["rise"],
        "slow_fall_ns": slow["fall"],
        "unit_fast_ns": max(fast.values()),
        "unit_slow_ns": min(slow.values()),
    }


def main(arguments):
    try:
        text, source = read_text(arguments, "unit_delay.py")
        times = read_crossings(text, source)
        values = figures(times, crossing_sets(times, source))
    except Failure as error:
        print(f"unit_delay: FAIL {error}", file=sys.stderr, flush=True)
        return 1
    print_figures(values.items())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
