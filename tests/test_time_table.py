"""Tests of scripts/time_table.py."""

import os
import subprocess
import sys
import tempfile

from harness import ROOT, Suite, expect_failure

SCRIPT = os.path.join(ROOT, "scripts", "time_table.py")
START = 1_800_000_000.0


def log(folder, name, text, seconds):
    """Write NAME.cmd at the start and NAME the given seconds later."""
    os.makedirs(folder, exist_ok=True)
    command, output = os.path.join(folder, name + ".cmd"), os.path.join(folder, name)
    for path, content in ((command, "cd here && run\n"), (output, text)):
        with open(path, "w") as handle:
            handle.write(content)
    os.utime(command, (START, START))
    os.utime(output, (START + seconds, START + seconds))


def deck(points):
    return "".join(f"Doing analysis\nNo. of Data Rows : {count}\nmeasured = 1\n" for count in points)


def signoff_dir(parent, spec=True, faults=True, width_log=None, command=True, ring_seconds=0.5, ring_build=True):
    root = os.path.join(parent, "uwb_timing")
    if spec:
        log(os.path.join(root, "spec", "delay", "tt"), "run.log", deck([2020, 2022]), 27.0)
        log(os.path.join(root, "spec", "delay", "ss_cold"), "run.log", deck([2020, 2022]), 30.0)
        log(os.path.join(root, "spec", "width", "ss_cold"), "run.log",
            deck([1500] * 8) if width_log is None else width_log, 140.0)
    if faults:
        fault = os.path.join(root, "faults", "wide_starving_pfet")
        log(fault, "build.log", "made\n", 5.0)
        log(fault, "run.log", "SIGNOFF FAIL\n", 130.0)
        log(os.path.join(fault, "run", "spec", "delay", "tt"), "run.log", deck([2000, 2000]), 25.0)
        ring = os.path.join(root, "faults", "no_delay_line_ring")
        if ring_build:
            log(ring, "build.log", "made\n", 1.0)
        os.makedirs(ring, exist_ok=True)
        if command:
            log(ring, "command.log", "guard_ring: FAIL\n", ring_seconds)
    return root


def run(**options):
    with tempfile.TemporaryDirectory() as parent:
        root = signoff_dir(parent, **options)
        result = subprocess.run([sys.executable, SCRIPT, root], capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout, result.stderr


def table():
    code, stdout, stderr = run()
    assert code == 0, stderr
    return stdout.splitlines()


def points_and_seconds():
    lines = table()
    # 2020 + 2022 points a delay run, 27 and 30 s by hand
    assert "bench delay tt points 4042 seconds 27.0" in lines, lines
    assert "bench delay total points 8084 seconds 57.0" in lines, lines
    assert "bench width ss_cold points 12000 seconds 140.0" in lines, lines
    assert "benches total seconds 197.0" in lines, lines


def corners_in_order():
    lines = [line for line in table() if line.startswith("bench delay ") and "total" not in line]
    assert [line.split()[2] for line in lines] == ["tt", "ss_cold"], lines


def faults_longest_first():
    lines = [line for line in table() if line.startswith("fault ")]
    assert lines[0] == "fault wide_starving_pfet runs delay at 1 corners points 4000 build 5.0 seconds 130.0 total 135.0", lines
    assert lines[1].startswith("fault no_delay_line_ring runs own command"), lines
    assert lines[1].endswith("total 1.5"), lines


def longer_command_first():
    code, stdout, stderr = run(ring_seconds=200.0)
    assert code == 0, stderr
    lines = [line for line in stdout.splitlines() if line.startswith("fault ")]
    assert lines[0].startswith("fault no_delay_line_ring") and lines[0].endswith("total 201.0"), lines


def fault_without_build():
    code, stdout, stderr = run(ring_build=False)
    assert code == 0, stderr
    line = [line for line in stdout.splitlines() if line.startswith("fault no_delay_line_ring")]
    assert line == ["fault no_delay_line_ring runs own command points 0 build none seconds 0.5 total 0.5"], line


def log_older_than_its_start():
    with tempfile.TemporaryDirectory() as parent:
        root = signoff_dir(parent)
        output = os.path.join(root, "spec", "delay", "tt", "run.log")
        os.utime(output, (START - 1, START - 1))
        result = subprocess.run([sys.executable, SCRIPT, root], capture_output=True, text=True, timeout=60)
    expect_failure("time_table", "is older than", result.returncode, result.stdout, result.stderr)


def refused(reason, **options):
    def check():
        expect_failure("time_table", reason, *run(**options))
    return check


def no_arguments():
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, timeout=60)
    expect_failure("time_table", "usage", result.returncode, result.stdout, result.stderr)


suite = Suite("time_table")
suite.case("time points and seconds against a hand sum", points_and_seconds)
suite.case("corners in the specification's order", corners_in_order)
suite.case("faults listed longest first", faults_longest_first)
suite.case("longer fault first, other order", longer_command_first)
suite.case("log older than its command", log_older_than_its_start)
suite.case("fault without a build step shows none", fault_without_build)
suite.case("no spec folder", refused("no folder", spec=False))
suite.case("no faults folder", refused("no folder", faults=False))
suite.case("deck log without time points", refused("gives no 'No. of Data Rows'", width_log="ngspice-45 done\n"))
suite.case("fault with neither run nor command", refused("neither a spec run nor a command log", command=False))
suite.case("no folder given", no_arguments)
suite.finish()
