"""Carrier amplitude by a coherent DFT over whole cycles."""

import math
import os
import re
import sys

from bench_log import NUMBER, Failure, print_figures
from wrdata import read_table

USAGE = "usage: carrier.py --frequency HZ --window T0 T1 --through VOLTS [--node NAME] [--worst NAME] FILE..."
NODE = "v(rfout)"
TOLERANCE = 1e-6
LEAST_SAMPLES_PER_CYCLE = 8

# Each file's stem names two printed figures, so it must read back as a name
STEM = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


def number(option, word):
    if not NUMBER.match(word):
        raise Failure(f"{option} takes a number, not '{word}' ({USAGE})")
    return float(word)


def parse(arguments):
    """Return the settings and the files."""
    settings = {"node": NODE, "worst": None}
    files = []
    words = list(arguments)
    while words:
        word = words.pop(0)
        option, given, value = word.partition("=")
        if not option.startswith("--"):
            files.append(word)
            continue
        if option not in ("--frequency", "--window", "--through", "--node", "--worst"):
            raise Failure(f"unknown option {option} ({USAGE})")
        count = 2 if option == "--window" else 1
        values = [value] if given else []
        while len(values) < count:
            if not words:
                raise Failure(f"{option} needs {count} value{'s' * (count > 1)} ({USAGE})")
            values.append(words.pop(0))
        if option in ("--node", "--worst"):
            settings[option[2:]] = values[0]
        elif option == "--window":
            settings["window"] = tuple(number(option, word) for word in values)
        else:
            settings[option[2:]] = number(option, values[0])

    # Check the settings
    missing = [f"--{name}" for name in ("frequency", "window", "through") if name not in settings]
    if missing:
        raise Failure(f"no {', '.join(missing)} ({USAGE})")
    if not files:
        raise Failure(f"no file ({USAGE})")
    if settings["worst"] is not None and not STEM.match(settings["worst"]):
        raise Failure(f"--worst '{settings['worst']}' cannot name a figure (letters, digits and _ only)")
    if not settings["frequency"] > 0:
        raise Failure(f"--frequency {settings['frequency']!r} is not above zero")
    if not settings["through"] > 0:
        raise Failure(f"--through {settings['through']!r} is not above zero")
    start, end = settings["window"]
    if not end > start:
        raise Failure(f"--window ends at {end!r} s, not after its start at {start!r} s")
    cycles = (end - start) * settings["frequency"]
    if abs(cycles - round(cycles)) > TOLERANCE or round(cycles) < 1:
        raise Failure(f"the window of {end - start!r} s holds {cycles!r} cycles, not a whole number of at least 1")
    return settings, files


def stems(files):
    """Return the name of each file's figures."""
    names = [os.path.splitext(os.path.basename(path))[0] for path in files]
    for path, name in zip(files, names):
        if not STEM.match(name):
            raise Failure(f"{path}: the file name '{name}' cannot name a figure (letters, digits and _ only)")
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise Failure(f"two files named {', '.join(twice)}")
    return names


def window_samples(path, times, values, frequency, start, end):
    """Return the samples of the half-open window, checked for a uniform step over whole cycles."""
    # Times written by the simulator are off the grid by rounding, so each end moves in by a sliver
    sliver = TOLERANCE * (end - start)
    chosen = [(time, value) for time, value in zip(times, values) if start - sliver <= time < end - sliver]
    if len(chosen) < 2:
        raise Failure(f"{path}: {len(chosen)} samples in the window {start!r} to {end!r} s")
    steps = [later - earlier for (earlier, _), (later, _) in zip(chosen, chosen[1:])]
    step = (chosen[-1][0] - chosen[0][0]) / len(steps)
    if (max(steps) - min(steps)) / step > TOLERANCE:
        raise Failure(
            f"{path}: the step runs from {min(steps)!r} to {max(steps)!r} s in the window, not uniform "
            "(linearize the vector before wrdata)"
        )
    if times[0] > start + sliver:
        raise Failure(f"{path}: the samples start at {times[0]!r} s, after the window opens at {start!r} s")
    if chosen[-1][0] + step < end - sliver:
        raise Failure(f"{path}: the samples end at {times[-1]!r} s, before the window closes at {end!r} s")
    per_cycle = 1 / (frequency * step)
    if per_cycle < LEAST_SAMPLES_PER_CYCLE * (1 - TOLERANCE):
        raise Failure(f"{path}: {per_cycle!r} samples a cycle, fewer than {LEAST_SAMPLES_PER_CYCLE}")
    spanned = len(chosen) * step * frequency
    if abs(spanned - round(spanned)) > TOLERANCE:
        raise Failure(
            f"{path}: the {len(chosen)} samples of the window span {spanned!r} cycles, not whole cycles "
            f"(the step {step!r} s does not divide the window)"
        )
    return chosen


def amplitude(samples, frequency):
    """Return the peak amplitude of the fundamental."""
    # Phases run from the first sample, which keeps the arguments of cos and sin small
    origin = samples[0][0]
    turn = 2 * math.pi * frequency
    real = math.fsum(value * math.cos(turn * (time - origin)) for time, value in samples)
    imaginary = math.fsum(value * math.sin(turn * (time - origin)) for time, value in samples)
    return 2 / len(samples) * math.hypot(real, imaginary)


def figures(settings, files):
    """Return the printed figures in order."""
    start, end = settings["window"]
    frequency, through, node = settings["frequency"], settings["through"], settings["node"]
    names = stems(files)

    # Name the worst figure and its file, which stand beside the figures of each file
    worst = settings["worst"]
    worst_names = ("worst_db", "worst_file") if worst is None else (worst, f"{worst}_file")
    taken = {f"{name}_{kind}" for name in names for kind in ("amplitude_v", "db")}
    clash = sorted(taken & set(worst_names))
    if clash:
        raise Failure(f"the worst figure would print {clash[0]} twice, once for a file (choose another --worst)")
    values, losses = [], []
    for path, name in zip(files, names):
        times, columns = read_table(path, [node])
        samples = window_samples(path, times, columns[node], frequency, start, end)
        level = amplitude(samples, frequency)

        # A node without a carrier still leaves rounding residue, which is no measurement
        largest = max(abs(value) for _, value in samples)
        if not level > 0 or level <= 1e-9 * largest:
            raise Failure(f"{path}: {node} has no carrier at {frequency!r} Hz (amplitude {level!r} V)")
        loss = 20 * math.log10(through / level)
        values += [(f"{name}_amplitude_v", level), (f"{name}_db", loss)]
        losses.append((loss, name))

    # Ties go to the file given first
    least, least_name = min(losses, key=lambda pick: pick[0])
    return values + list(zip(worst_names, (least, least_name)))


def main(arguments):
    try:
        values = figures(*parse(arguments))
    except Failure as error:
        print(f"carrier: FAIL {error}", file=sys.stderr, flush=True)
        return 1

    print_figures(values)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
