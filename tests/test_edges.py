"""Tests of benches/edges.py."""

import os
import subprocess
import sys
import tempfile

from harness import ROOT, Suite, expect_failure

SCRIPT = os.path.join(ROOT, "benches", "edges.py")
CASES = os.path.join(ROOT, "tests", "cases", "edges")
FIGURES = ("fast_rise_ns", "fast_fall_ns", "slow_rise_ns", "slow_fall_ns", "fast_ns", "slow_ns", "fast_edge", "slow_edge")
FOLDER = tempfile.TemporaryDirectory()


def run(*arguments):
    result = subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout, result.stderr


def case_file(name):
    return os.path.join(CASES, name)


def write_table(name, header, rows):
    """Write a table as wrdata does with wr_singlescale and wr_vecnames; return its path."""
    path = os.path.join(FOLDER.name, name)
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{word:<24}" for word in header) + "\n")
        for row in rows:
            handle.write(" " + "".join(f"{value!r:<24}" if isinstance(value, float) else f"{value:<24}" for value in row) + "\n")
    return path


def corners(rise_ns, fall_ns, low=0.0, high=1.0, start=1e-9):
    """Return the (time, share of vdd) corners of a trapezoid with the given 10-90 % edges."""
    rise, fall = rise_ns * 1e-9 / 0.8, fall_ns * 1e-9 / 0.8
    top = start + rise + 2e-9
    return [(0.0, low), (start, low), (start + rise, high), (top, high), (top + fall, low), (top + fall + 2e-9, low)]


def sampled(points, step=1e-11):
    """Sample a piecewise linear waveform on a grid, its corners kept."""
    times = sorted({round(index * step, 15) for index in range(int(points[-1][0] / step) + 1)} | {time for time, _ in points})
    values = []
    for time in times:
        for (time_a, value_a), (time_b, value_b) in zip(points, points[1:]):
            if time_a <= time <= time_b:
                values.append(value_a + (value_b - value_a) * (time - time_a) / (time_b - time_a))
                break
    return list(zip(times, values))


def trapezoid(name, rise_ns, fall_ns, vdd=1.2, **shape):
    """Write a gate waveform with the given 10-90 % edges at a fixed supply."""
    rows = [(time, share * vdd, vdd) for time, share in sampled(corners(rise_ns, fall_ns, **shape))]
    return write_table(name, ["time", "v(xg.gate)", "v(vdd)"], rows)


def pair(fast, slow, **shape):
    """Write the rsel 0 and rsel 7 files for (rise, fall) edges in ns."""
    return trapezoid("fast.txt", *fast, **shape), trapezoid("slow.txt", *slow, vdd=1.08, **shape)


def figures(code, stdout, stderr, expected):
    assert code == 0, f"exit {code}: {stderr.strip()}"
    printed = dict(line.split(" = ", 1) for line in stdout.splitlines())
    assert list(printed) == list(FIGURES), f"printed {stdout.strip()}"
    for name, value in expected.items():
        if isinstance(value, str):
            assert printed[name] == value, f"{name} = {printed[name]}, expected {value}"
        else:
            assert abs(float(printed[name]) - value) < 1e-9, f"{name} = {printed[name]}, expected {value}"
    return {name: printed[name] if name.endswith("_edge") else float(printed[name]) for name in printed}


# Hand-worked ramps: 0.8 of 0.25 and 0.3 ns at 1.2 V, 0.8 of 1.5 and 1.375 ns at 1.08 V
def hand_ramps():
    figures(*run(case_file("ramp_fast.txt"), case_file("ramp_slow.txt")), {
        "fast_rise_ns": 0.2, "fast_fall_ns": 0.24, "slow_rise_ns": 1.2, "slow_fall_ns": 1.1,
        "fast_ns": 0.24, "slow_ns": 1.1, "fast_edge": "fall", "slow_edge": "fall",
    })


# The printed figure must not round back onto the limit
def fast_just_over_limit():
    for fast in ((0.2501, 0.2), (0.2, 0.2501)):
        printed = figures(*run(*pair(fast, (1.2, 1.2))), {"fast_ns": 0.2501})
        assert printed["fast_ns"] > 0.25, f"fast_ns = {printed['fast_ns']!r}"


def fast_just_under_limit():
    for fast in ((0.2499, 0.2), (0.2, 0.2499)):
        printed = figures(*run(*pair(fast, (1.2, 1.2))), {"fast_ns": 0.2499})
        assert printed["fast_ns"] < 0.25, f"fast_ns = {printed['fast_ns']!r}"


def slow_just_under_limit():
    for slow in ((0.9999, 1.2), (1.2, 0.9999)):
        printed = figures(*run(*pair((0.2, 0.2), slow)), {"slow_ns": 0.9999})
        assert printed["slow_ns"] < 1.0, f"slow_ns = {printed['slow_ns']!r}"


def slow_just_over_limit():
    for slow in ((1.0001, 1.2), (1.2, 1.0001)):
        printed = figures(*run(*pair((0.2, 0.2), slow)), {"slow_ns": 1.0001})
        assert printed["slow_ns"] > 1.0, f"slow_ns = {printed['slow_ns']!r}"


# 0.25000001 and 0.99999999 print as 0.25 and 1.0 with six digits, which would meet the limits
def printed_in_full():
    printed = figures(*run(*pair((0.25000001, 0.2), (0.99999999, 1.2))), {"fast_ns": 0.25000001, "slow_ns": 0.99999999})
    assert printed["fast_ns"] > 0.25, f"fast_ns = {printed['fast_ns']!r}"
    assert printed["slow_ns"] < 1.0, f"slow_ns = {printed['slow_ns']!r}"


def fast_pick_both_orders():
    for fast, edge in (((0.22, 0.18), "rise"), ((0.18, 0.22), "fall")):
        figures(*run(*pair(fast, (1.2, 1.2))), {
            "fast_rise_ns": fast[0], "fast_fall_ns": fast[1], "fast_ns": 0.22, "fast_edge": edge, "slow_ns": 1.2,
        })


def slow_pick_both_orders():
    for slow, edge in (((1.1, 1.3), "rise"), ((1.3, 1.1), "fall")):
        figures(*run(*pair((0.2, 0.2), slow)), {
            "slow_rise_ns": slow[0], "slow_fall_ns": slow[1], "slow_ns": 1.1, "slow_edge": edge, "fast_ns": 0.2,
        })


# The supply drops from 1.2 to 1.0 V while the gate is high; against 1.2 V the fall would start early
def supply_read_at_each_crossing():
    vdd = [(0.0, 1.2), (2e-9, 1.2), (2.5e-9, 1.0), (6e-9, 1.0)]
    gate = [(0.0, 0.0), (1e-9, 0.0), (1.5e-9, 1.2), (2e-9, 1.2), (2.5e-9, 1.0), (3e-9, 1.0), (4e-9, 0.0), (6e-9, 0.0)]
    rows = [(time, value, supply) for (time, value), (_, supply) in zip(sampled(gate), sampled(vdd))]
    path = write_table("drooping.txt", ["time", "v(xg.gate)", "v(vdd)"], rows)
    figures(*run(path, path), {"fast_rise_ns": 0.4, "fast_fall_ns": 0.8})


def other_node():
    rows = [(time, share * 1.2, share * 0.6, 1.2) for time, share in sampled(corners(0.3, 0.2))]
    path = write_table("shunt.txt", ["time", "v(xg.gate)", "v(xg.gate_shunt)", "v(vdd)"], rows)
    rows = [(time, 1.2 - share * 1.2, share * 1.2, 1.2) for time, share in sampled(corners(0.3, 0.2))]
    other = write_table("shunt_inverted.txt", ["time", "v(xg.gate)", "v(xg.gate_shunt)", "v(vdd)"], rows)
    figures(*run("--node", "v(xg.gate_shunt)", other, other), {"fast_rise_ns": 0.3, "fast_fall_ns": 0.2})
    expect_failure("edges", "never reaches 90 %", *run("--node=v(xg.gate_shunt)", path, path))


def never_reaches_high():
    fast, slow = pair((0.2, 0.2), (1.2, 1.2), high=0.89)
    expect_failure("edges", "fast.txt: v(xg.gate) never reaches 90 %", *run(fast, case_file("ramp_slow.txt")))


def starts_high():
    fast, slow = pair((0.2, 0.2), (1.2, 1.2), low=0.1)
    expect_failure("edges", "slow.txt: v(xg.gate) starts at", *run(case_file("ramp_fast.txt"), slow))
    assert "not under 10 %" in run(case_file("ramp_fast.txt"), slow)[2]


def never_returns_low():
    rows = [(time, 1.2 * max(share, 0.11), 1.2) for time, share in sampled(corners(0.2, 0.2))[10:]]
    rows = [(0.0, 0.0, 1.2)] + rows
    path = write_table("stays_up.txt", ["time", "v(xg.gate)", "v(vdd)"], rows)
    expect_failure("edges", "never returns under 10 %", *run(path, case_file("ramp_slow.txt")))


def never_falls():
    rows = [(time, 1.2 * share, 1.2) for time, share in sampled(corners(0.2, 0.2))[:250]]
    path = write_table("no_fall.txt", ["time", "v(xg.gate)", "v(vdd)"], rows)
    expect_failure("edges", "never falls back under 90 %", *run(path, case_file("ramp_slow.txt")))


def no_supply():
    rows = [(time, share, 0.0) for time, share in sampled(corners(0.2, 0.2))]
    path = write_table("no_supply.txt", ["time", "v(xg.gate)", "v(vdd)"], rows)
    expect_failure("edges", "not a supply", *run(case_file("ramp_fast.txt"), path))


def missing_file():
    expect_failure("edges", "no file", *run(case_file("ramp_fast.txt"), case_file("no_such.txt")))


def empty_file():
    expect_failure("edges", "empty.txt is empty", *run(case_file("empty.txt"), case_file("ramp_slow.txt")))


def garbled_file():
    expect_failure("edges", "garbled.txt:9: 'six.0000000e-01' is not a number", *run(case_file("garbled.txt"), case_file("ramp_slow.txt")))


def missing_column():
    expect_failure("edges", "no_gate.txt: no column v(xg.gate)", *run(case_file("ramp_fast.txt"), case_file("no_gate.txt")))


def short_row():
    path = write_table("short.txt", ["time", "v(xg.gate)", "v(vdd)"], [(0.0, 0.0, 1.2), (1e-9, 0.5), (2e-9, 1.2, 1.2)])
    expect_failure("edges", "short.txt:3: 2 values for 3 columns", *run(path, path))


def not_a_number():
    path = write_table("nan.txt", ["time", "v(xg.gate)", "v(vdd)"], [(0.0, 0.0, 1.2), (1e-9, "nan", 1.2), (2e-9, 1.2, 1.2)])
    expect_failure("edges", "nan.txt:3: 'nan' is not a number", *run(path, path))


def time_not_increasing():
    rows = [(0.0, 0.0, 1.2), (1e-9, 0.0, 1.2), (1e-9, 0.6, 1.2), (2e-9, 1.2, 1.2)]
    path = write_table("repeated.txt", ["time", "v(xg.gate)", "v(vdd)"], rows)
    expect_failure("edges", "repeated.txt:4: time 1e-09 does not follow 1e-09", *run(path, path))


def no_column_names():
    path = write_table("bare.txt", ["0.0", "0.0", "1.2"], [(1e-9, 0.6, 1.2)])
    expect_failure("edges", "no column names", *run(path, path))


def time_per_column():
    rows = [(0.0, 0.0, 0.0, 1.2), (1e-9, 0.6, 1e-9, 1.2)]
    path = write_table("two_scales.txt", ["time", "v(xg.gate)", "time", "v(vdd)"], rows)
    expect_failure("edges", "column time given twice (set wr_singlescale", *run(path, path))


def wrong_file_count():
    expect_failure("edges", "give two files, not 1", *run(case_file("ramp_fast.txt")))
    expect_failure("edges", "give two files, not 3", *run(*[case_file("ramp_fast.txt")] * 3))
    expect_failure("edges", "unknown option --nodes", *run("--nodes", "v(a)", case_file("ramp_fast.txt"), case_file("ramp_slow.txt")))


suite = Suite("edges")
suite.case("hand-worked ramps", hand_ramps)
suite.case("fast figure just over 0.25 ns, either edge", fast_just_over_limit)
suite.case("fast figure just under 0.25 ns, either edge", fast_just_under_limit)
suite.case("slow figure just under 1.0 ns, either edge", slow_just_under_limit)
suite.case("slow figure just over 1.0 ns, either edge", slow_just_over_limit)
suite.case("figures a hair past the limits printed in full", printed_in_full)
suite.case("fast pick, rise and fall slower in turn", fast_pick_both_orders)
suite.case("slow pick, rise and fall faster in turn", slow_pick_both_orders)
suite.case("supply read at each crossing", supply_read_at_each_crossing)
suite.case("--node picks the column", other_node)
suite.case("waveform under 90 % fails", never_reaches_high)
suite.case("waveform starting high fails", starts_high)
suite.case("waveform staying over 10 % fails", never_returns_low)
suite.case("waveform with no falling edge fails", never_falls)
suite.case("zero supply fails", no_supply)
suite.case("missing file fails", missing_file)
suite.case("empty file fails", empty_file)
suite.case("garbled file fails", garbled_file)
suite.case("missing column fails", missing_column)
suite.case("short row fails", short_row)
suite.case("nan fails", not_a_number)
suite.case("repeated time fails", time_not_increasing)
suite.case("table without names fails", no_column_names)
suite.case("time column per vector fails", time_per_column)
suite.case("wrong arguments fail", wrong_file_count)
FOLDER.cleanup()
suite.finish()
