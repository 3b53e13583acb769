"""Time points and seconds of every bench run and fault of a sign-off run."""

import os
import re
import sys

USAGE = "usage: time_table.py SIGNOFF_DIR"
ROWS = re.compile(r"^No\. of Data Rows\s*:\s*(\d+)\s*$", re.MULTILINE)
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


class Failure(Exception):
    pass


def span(folder, log):
    """Seconds from a log's command file, written at the start, to the log, written at the end."""
    command, output = os.path.join(folder, log + ".cmd"), os.path.join(folder, log)
    for path in (command, output):
        if not os.path.isfile(path):
            raise Failure(f"no {path}")
    seconds = os.path.getmtime(output) - os.path.getmtime(command)
    if seconds < 0:
        raise Failure(f"{output} is older than {command}")
    return seconds


def subfolders(path, order=None):
    """Return (name, path) of each folder in a folder, sorted by name or by order."""
    if not os.path.isdir(path):
        raise Failure(f"no folder {path}")
    names = [name for name in os.listdir(path) if os.path.isdir(os.path.join(path, name))]
    names.sort(key=order or (lambda name: name))
    return [(name, os.path.join(path, name)) for name in names]


def corner_order(name):
    return (CORNERS.index(name) if name in CORNERS else len(CORNERS), name)


def bench_runs(spec):
    """Return (bench, corner, time points, seconds) for each run folder under spec/."""
    runs = []
    for bench, bench_folder in subfolders(spec):
        for corner, folder in subfolders(bench_folder, corner_order):
            try:
                with open(os.path.join(folder, "run.log"), encoding="utf-8", errors="replace") as handle:
                    text = handle.read()
            except OSError as error:
                raise Failure(f"cannot read the log of {bench} at {corner}: {error}")
            points = [int(count) for count in ROWS.findall(text)]
            if not points:
                raise Failure(f"{folder}/run.log gives no 'No. of Data Rows'")
            runs.append((bench, corner, sum(points), span(folder, "run.log")))
    if not runs:
        raise Failure(f"no bench run under {spec}")
    return runs


def fault_runs(faults):
    """Return (fault, what it ran, time points, build seconds, run seconds) for each fault folder."""
    found = []
    for name, folder in subfolders(faults):
        # A fault entry without a build step has no build log, and is shown so
        build = span(folder, "build.log") if os.path.exists(os.path.join(folder, "build.log.cmd")) else None
        if os.path.isdir(os.path.join(folder, "run", "spec")):
            runs = bench_runs(os.path.join(folder, "run", "spec"))
            what = ", ".join(sorted({bench for bench, _, _, _ in runs})) + f" at {len(runs)} corners"
            found.append((name, what, sum(run[2] for run in runs), build, span(folder, "run.log")))
        elif os.path.exists(os.path.join(folder, "command.log.cmd")):
            found.append((name, "own command", 0, build, span(folder, "command.log")))
        else:
            raise Failure(f"{folder} holds neither a spec run nor a command log")
    if not found:
        raise Failure(f"no fault under {faults}")
    return found


def main(arguments):
    if len(arguments) != 1:
        print(f"time_table: FAIL {USAGE}", file=sys.stderr, flush=True)
        return 1
    try:
        benches = bench_runs(os.path.join(arguments[0], "spec"))
        faults = fault_runs(os.path.join(arguments[0], "faults"))
    except Failure as error:
        print(f"time_table: FAIL {error}", file=sys.stderr, flush=True)
        return 1
    for bench in sorted({run[0] for run in benches}):
        runs = [run for run in benches if run[0] == bench]
        for _, corner, points, seconds in runs:
            print(f"bench {bench} {corner} points {points} seconds {seconds:.1f}")
        print(f"bench {bench} total points {sum(run[2] for run in runs)} seconds {sum(run[3] for run in runs):.1f}")
    print(f"benches total seconds {sum(run[3] for run in benches):.1f}")
    for name, what, points, build, seconds in sorted(faults, key=lambda fault: -((fault[3] or 0.0) + fault[4])):
        built = "none" if build is None else f"{build:.1f}"
        print(f"fault {name} runs {what} points {points} build {built} seconds {seconds:.1f} "
              f"total {(build or 0.0) + seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
