"""Switch gate edges at the zero and largest resistance codes."""

import sys

from bench_log import Failure, print_figures
from wrdata import read_table

USAGE = "usage: edges.py [--node NAME] FAST_FILE SLOW_FILE"
NODE = "v(xg.gate)"
SUPPLY = "v(vdd)"
LOW, HIGH = 0.1, 0.9


def parse(arguments):
    """Return the node column and the two files."""
    node, files = NODE, []
    words = list(arguments)
    while words:
        word = words.pop(0)
        if word == "--node":
            if not words:
                raise Failure(f"--node needs a column name ({USAGE})")
            node = words.pop(0)
        elif word.startswith("--node="):
            node = word.partition("=")[2]
        elif word.startswith("--"):
            raise Failure(f"unknown option {word} ({USAGE})")
        else:
            files.append(word)
    if len(files) != 2:
        raise Failure(f"give two files, not {len(files)} ({USAGE})")
    if not node:
        raise Failure(f"--node needs a column name ({USAGE})")
    return node, files


def crossing(times, node, supply, index, fraction):
    """Return the time at which the node crosses a fraction of the supply between samples index - 1 and index."""
    # Both the node and the supply are interpolated, so the level follows the supply
    before = node[index - 1] - fraction * supply[index - 1]
    after = node[index] - fraction * supply[index]
    share = before / (before - after) if before != after else 1.0
    return times[index - 1] + (times[index] - times[index - 1]) * share


def first(indices, test):
    return next((index for index in indices if test(index)), None)


def edges(path, node_name, times, node, supply):
    """Return the first rising and the following falling 10-90 % edge in ns."""
    for time, volts in zip(times, supply):
        if not volts > 0:
            raise Failure(f"{path}: {SUPPLY} is {volts!r} V at {time!r} s, not a supply")
    if not node[0] < LOW * supply[0]:
        raise Failure(f"{path}: {node_name} starts at {node[0]!r} V, not under 10 % of {supply[0]!r} V")

    # Find the rising edge
    count = len(times)
    high = first(range(count), lambda index: node[index] >= HIGH * supply[index])
    if high is None:
        raise Failure(f"{path}: {node_name} never reaches 90 % of {SUPPLY} (highest {max(node)!r} V)")
    low = first(range(1, high + 1), lambda index: node[index] >= LOW * supply[index])
    rise = crossing(times, node, supply, high, HIGH) - crossing(times, node, supply, low, LOW)

    # Find the falling edge after it
    leave = first(range(high + 1, count), lambda index: node[index] <= HIGH * supply[index])
    if leave is None:
        raise Failure(f"{path}: {node_name} never falls back under 90 % of {SUPPLY} after its rise")
    back = first(range(leave, count), lambda index: node[index] <= LOW * supply[index])
    if back is None:
        raise Failure(f"{path}: {node_name} never returns under 10 % of {SUPPLY} after its rise")
    fall = crossing(times, node, supply, back, LOW) - crossing(times, node, supply, leave, HIGH)
    return rise * 1e9, fall * 1e9


def figures(node_name, fast_path, slow_path):
    """Return the printed figures in order."""
    measured = {}
    for prefix, path in (("fast", fast_path), ("slow", slow_path)):
        times, columns = read_table(path, [node_name, SUPPLY])
        measured[prefix] = edges(path, node_name, times, columns[node_name], columns[SUPPLY])
    fast_rise, fast_fall = measured["fast"]
    slow_rise, slow_fall = measured["slow"]

    # The fast code is held to a max and the slow code to a min, so each takes its worse edge
    return [
        ("fast_rise_ns", fast_rise),
        ("fast_fall_ns", fast_fall),
        ("slow_rise_ns", slow_rise),
        ("slow_fall_ns", slow_fall),
        ("fast_ns", max(fast_rise, fast_fall)),
        ("slow_ns", min(slow_rise, slow_fall)),
        ("fast_edge", "rise" if fast_rise >= fast_fall else "fall"),
        ("slow_edge", "rise" if slow_rise <= slow_fall else "fall"),
    ]


def main(arguments):
    try:
        node_name, (fast_path, slow_path) = parse(arguments)
        values = figures(node_name, fast_path, slow_path)
    except Failure as error:
        print(f"edges: FAIL {error}", file=sys.stderr, flush=True)
        return 1

    print_figures(values)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
