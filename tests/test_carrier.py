"""Tests of benches/carrier.py."""

import math
import os
import subprocess
import sys
import tempfile

from harness import ROOT, Suite, expect_failure

SCRIPT = os.path.join(ROOT, "benches", "carrier.py")
CASES = os.path.join(ROOT, "tests", "cases", "carrier")
FOLDER = tempfile.TemporaryDirectory()
CARRIER = 4e9
STEP = 1 / CARRIER / 32
WINDOW = ("--window", "2.5e-9", "5e-9")


def run(*arguments):
    result = subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout, result.stderr


def measure(*files, window=WINDOW, through="0.2", node=(), worst=()):
    return run("--frequency", "4e9", *window, "--through", through, *node, *worst, *files)


def case_file(name):
    return os.path.join(CASES, name)


def write_table(name, times, values, column="v(rfout)"):
    """Write a table as wrdata does with wr_singlescale and wr_vecnames; return its path."""
    path = os.path.join(FOLDER.name, name)
    with open(path, "w") as handle:
        handle.write(f" {'time':<24}{column:<24}\n")
        for time, value in zip(times, values):
            handle.write(f" {time!r:<24}{value!r:<24}\n")
    return path


def grid(step=STEP, end=5e-9):
    return [index * step for index in range(round(end / step) + 1)]


def carrier(name, amplitude, times=None, offset=0.0, harmonic=0.0, phase=0.7):
    """Write a 4 GHz sine with a DC offset and a second harmonic."""
    times = grid() if times is None else times
    turn = 2 * math.pi * CARRIER
    values = [
        offset + amplitude * math.cos(turn * time + phase) + harmonic * math.sin(2 * turn * time)
        for time in times
    ]
    return write_table(name, times, values)


def figures(code, stdout, stderr):
    assert code == 0, f"exit {code}: {stderr.strip()}"
    return dict(line.split(" = ", 1) for line in stdout.splitlines())


def expect_amplitude(result, name, amplitude):
    printed = figures(*result)
    value = float(printed[f"{name}_amplitude_v"])
    assert abs(value / amplitude - 1) < 1e-6, f"{name}_amplitude_v = {value!r}, expected {amplitude!r}"
    return printed


def known_amplitude():
    path = carrier("sine.txt", 0.0123, offset=0.35, harmonic=0.004)
    printed = expect_amplitude(measure(path), "sine", 0.0123)
    assert list(printed) == ["sine_amplitude_v", "sine_db", "worst_db", "worst_file"], f"printed {printed}"


# 1.5 ns is six cycles, with the window's ends between samples
def window_off_the_grid():
    path = carrier("off_grid.txt", 0.0123, offset=-0.2, harmonic=0.01)
    expect_amplitude(measure(path, window=("--window", "2.51e-9", "4.01e-9")), "off_grid", 0.0123)


# Hand-worked table: 8 samples of 2 mV cos over one cycle, 20 log10(0.2 / 0.002) = 40 dB
def hand_cosine():
    printed = expect_amplitude(measure(case_file("cosine.txt"), window=("--window", "0", "2.5e-10")), "cosine", 0.002)
    assert abs(float(printed["cosine_db"]) - 40.0) < 1e-5, f"cosine_db = {printed['cosine_db']}"
    assert printed["worst_file"] == "cosine", f"worst_file = {printed['worst_file']}"


# 20 log10(0.2 / 0.1) = 6.0206 dB
def decibels():
    printed = figures(*measure(carrier("half.txt", 0.1)))
    assert abs(float(printed["half_db"]) - 6.020599913279624) < 1e-6, f"half_db = {printed['half_db']}"


# 29.9999999 dB prints as 30 with six digits, which would meet the isolation limit
def printed_in_full():
    printed = figures(*measure(carrier("close.txt", 0.2 / 10 ** ((30 - 1e-7) / 20))))
    assert float(printed["worst_db"]) < 30, f"worst_db = {printed['worst_db']}"
    assert abs(float(printed["worst_db"]) - (30 - 1e-7)) < 1e-9, f"worst_db = {printed['worst_db']}"


def worst_both_orders():
    lower, higher = carrier("off_rsel3.txt", 0.004), carrier("off_rsel5.txt", 0.006)
    for files in ((lower, higher), (higher, lower)):
        printed = figures(*measure(*files))
        expected = 20 * math.log10(0.2 / 0.006)
        assert abs(float(printed["worst_db"]) - expected) < 1e-6, f"worst_db = {printed['worst_db']}"
        assert printed["worst_file"] == "off_rsel5", f"worst_file = {printed['worst_file']}"
        assert float(printed["off_rsel3_db"]) > float(printed["off_rsel5_db"]), f"printed {printed}"


def not_whole_cycles():
    path = carrier("sine.txt", 0.0123)
    expect_failure("carrier", "holds 9.6", *measure(path, window=("--window", "2.5e-9", "4.9e-9")))
    expect_failure("carrier", "holds 0.49999", *measure(path, window=("--window", "2.5e-9", "2.625e-9")))

    # A sliver of a cycle rounds to zero whole cycles
    expect_failure("carrier", "not a whole number of at least 1", *measure(path, window=("--window", "2.5e-9", "2.5000000000001e-9")))


# 1e-6 of a cycle is the limit
def cycles_just_past_limit():
    path = carrier("sine.txt", 0.0123)
    period = 1 / CARRIER
    late = repr(5e-9 + 2e-6 * period)
    expect_failure("carrier", "not a whole number", *measure(path, window=("--window", "2.5e-9", late)))
    near = repr(5e-9 + 0.5e-6 * period)
    expect_amplitude(measure(path, window=("--window", "2.5e-9", near)), "sine", 0.0123)


# One sample moved by a share of the step changes two steps by twice that share
def uneven_step_just_past_limit():
    times = grid()
    moved = list(times)
    moved[400] += 1e-6 * STEP
    expect_failure("carrier", "not uniform", *measure(carrier("uneven.txt", 0.0123, times=moved)))
    moved = list(times)
    moved[400] += 0.25e-6 * STEP
    expect_amplitude(measure(carrier("nearly.txt", 0.0123, times=moved)), "nearly", 0.0123)


def uneven_step():
    times = sorted(grid() + [3.001e-9])
    expect_failure("carrier", "not uniform (linearize", *measure(carrier("uneven.txt", 0.0123, times=times)))


def seven_samples_a_cycle():
    path = carrier("coarse.txt", 0.0123, times=grid(step=1 / CARRIER / 7))
    expect_failure("carrier", "samples a cycle, fewer than 8", *measure(path))
    path = carrier("eight.txt", 0.0123, times=grid(step=1 / CARRIER / 8))
    expect_amplitude(measure(path), "eight", 0.0123)


# 6 ps steps put 417 samples in 2.5 ns, which is not a whole number of cycles
def step_not_dividing_window():
    path = carrier("six_ps.txt", 0.0123, times=grid(step=6e-12))
    expect_failure("carrier", "does not divide the window", *measure(path))


def window_outside_run():
    path = carrier("sine.txt", 0.0123)
    expect_failure("carrier", "before the window closes", *measure(path, window=("--window", "4e-9", "6e-9")))
    late = carrier("late.txt", 0.0123, times=[time + 3e-9 for time in grid()])
    expect_failure("carrier", "after the window opens", *measure(late))


def zero_amplitude():
    path = write_table("silent.txt", grid(), [0.0] * len(grid()))
    expect_failure("carrier", "silent.txt: v(rfout) has no carrier", *measure(path))


def direct_voltage_only():
    path = write_table("steady.txt", grid(), [0.6] * len(grid()))
    expect_failure("carrier", "steady.txt: v(rfout) has no carrier", *measure(path))


def other_node():
    times = grid()
    path = write_table("source.txt", times, [0.2 * math.sin(2 * math.pi * CARRIER * time) for time in times], "v(rfin)")
    printed = expect_amplitude(measure(path, node=("--node", "v(rfin)")), "source", 0.2)
    assert abs(float(printed["source_db"])) < 1e-6, f"source_db = {printed['source_db']}"
    expect_failure("carrier", "no column v(rfout)", *measure(path))


def worst_named():
    path = carrier("on.txt", 0.17)
    printed = figures(*measure(path, worst=("--worst", "insertion_loss_db")))
    assert list(printed) == ["on_amplitude_v", "on_db", "insertion_loss_db", "insertion_loss_db_file"], f"printed {printed}"
    assert printed["insertion_loss_db"] == printed["on_db"], f"printed {printed}"
    assert printed["insertion_loss_db_file"] == "on", f"printed {printed}"


def worst_named_both_orders():
    lower, higher = carrier("off_rsel2.txt", 0.0019), carrier("off_rsel6.txt", 0.0024)
    expected = 20 * math.log10(0.2 / 0.0024)
    for files in ((lower, higher), (higher, lower)):
        printed = figures(*measure(*files, worst=("--worst=isolation_db",)))
        assert abs(float(printed["isolation_db"]) - expected) < 1e-6, f"isolation_db = {printed['isolation_db']}"
        assert printed["isolation_db_file"] == "off_rsel6", f"isolation_db_file = {printed['isolation_db_file']}"
        assert "worst_db" not in printed and "worst_file" not in printed, f"printed {printed}"


# A name may start with a letter or _, not a digit
def worst_name_just_past_limit():
    path = carrier("sine.txt", 0.01)
    for name in ("db9", "_9db"):
        assert name in figures(*measure(path, worst=("--worst", name))), f"no {name}"
    expect_failure("carrier", "--worst '9db' cannot name a figure", *measure(path, worst=("--worst", "9db")))


def worst_name_missing():
    path = carrier("sine.txt", 0.01)
    expect_failure("carrier", "--worst needs 1 value", *run("--frequency", "4e9", *WINDOW, "--through", "0.2", path, "--worst"))
    expect_failure("carrier", "--worst '' cannot name a figure", *measure(path, worst=("--worst=",)))
    expect_failure("carrier", "no file", *measure(case_file("no_such.txt"), worst=("--worst", "isolation_db")))


def worst_name_garbled():
    path = carrier("sine.txt", 0.01)
    expect_failure("carrier", "--worst 'isolation-db' cannot name a figure", *measure(path, worst=("--worst", "isolation-db")))
    expect_failure("carrier", "garbled.txt:6: '-2.0000000Oe-03' is not a number",
                   *measure(case_file("garbled.txt"), window=("--window", "0", "2.5e-10"), worst=("--worst", "isolation_db")))


# The worst figure must not take the name of a file's figure
def worst_name_clash():
    path = carrier("sine.txt", 0.01)
    expect_failure("carrier", "would print sine_db twice", *measure(path, worst=("--worst", "sine_db")))
    expect_failure("carrier", "would print worst_db twice", *measure(carrier("worst.txt", 0.01)))
    printed = figures(*measure(path, worst=("--worst", "sine")))
    assert list(printed) == ["sine_amplitude_v", "sine_db", "sine", "sine_file"], f"printed {printed}"


def missing_file():
    expect_failure("carrier", "no file", *measure(carrier("sine.txt", 0.01), case_file("no_such.txt")))


def empty_file():
    expect_failure("carrier", "empty.txt is empty", *measure(case_file("empty.txt")))


def garbled_file():
    expect_failure("carrier", "garbled.txt:6: '-2.0000000Oe-03' is not a number", *measure(case_file("garbled.txt"), window=("--window", "0", "2.5e-10")))


def missing_column():
    expect_failure("carrier", "no_rfout.txt: no column v(rfout)", *measure(case_file("no_rfout.txt"), window=("--window", "0", "2.5e-10")))


def unusable_names():
    path = carrier("sine.txt", 0.01)
    other = os.path.join(FOLDER.name, "copy")
    os.makedirs(other, exist_ok=True)
    copy = os.path.join(other, "sine.txt")
    with open(path) as source, open(copy, "w") as target:
        target.write(source.read())
    expect_failure("carrier", "two files named sine", *measure(path, copy))
    expect_failure("carrier", "cannot name a figure", *measure(carrier("off-rsel7.txt", 0.01)))


def bad_options():
    path = carrier("sine.txt", 0.01)
    expect_failure("carrier", "no --through", *run("--frequency", "4e9", *WINDOW, path))
    expect_failure("carrier", "--through -0.2 is not above zero", *measure(path, through="-0.2"))
    expect_failure("carrier", "--frequency takes a number, not '4GHz'", *run("--frequency", "4GHz", *WINDOW, "--through", "0.2", path))
    expect_failure("carrier", "not after its start", *measure(path, window=("--window", "5e-9", "2.5e-9")))
    expect_failure("carrier", "--window needs 2 values", *run("--frequency", "4e9", "--through", "0.2", "--window", "2.5e-9"))
    expect_failure("carrier", "no file", *measure())
    expect_failure("carrier", "unknown option --carrier", *run("--carrier", "4e9", *WINDOW, "--through", "0.2", path))


suite = Suite("carrier")
suite.case("0.0123 V over DC and a 2nd harmonic", known_amplitude)
suite.case("window ends between samples", window_off_the_grid)
suite.case("hand-worked cosine at 40 dB", hand_cosine)
suite.case("dB against the through level", decibels)
suite.case("figure a hair under 30 dB printed in full", printed_in_full)
suite.case("worst file, both orders", worst_both_orders)
suite.case("window not whole cycles fails", not_whole_cycles)
suite.case("window 1e-6 cycles either side of the limit", cycles_just_past_limit)
suite.case("step unevenness either side of 1e-6", uneven_step_just_past_limit)
suite.case("extra sample in the window fails", uneven_step)
suite.case("7 samples a cycle fail, 8 pass", seven_samples_a_cycle)
suite.case("step not dividing the window fails", step_not_dividing_window)
suite.case("window outside the run fails", window_outside_run)
suite.case("zero amplitude fails", zero_amplitude)
suite.case("DC alone fails", direct_voltage_only)
suite.case("--node picks the column", other_node)
suite.case("--worst names the worst figure", worst_named)
suite.case("--worst figure, both orders", worst_named_both_orders)
suite.case("--worst name either side of the first character", worst_name_just_past_limit)
suite.case("--worst without a name or table fails", worst_name_missing)
suite.case("--worst garbled name or table fails", worst_name_garbled)
suite.case("--worst clashing with a file figure fails", worst_name_clash)
suite.case("missing file fails", missing_file)
suite.case("empty file fails", empty_file)
suite.case("garbled file fails", garbled_file)
suite.case("missing column fails", missing_column)
suite.case("clashing or unusable file names fail", unusable_names)
suite.case("bad options fail", bad_options)
FOLDER.cleanup()
suite.finish()
