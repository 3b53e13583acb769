"""Tests of benches/mux/pairs.py."""

import os
import subprocess
import sys
import tempfile

from harness import ROOT, Suite, expect_failure, single_line

SCRIPT = os.path.join(ROOT, "benches", "mux", "pairs.py")
CASES = os.path.join(ROOT, "tests", "cases", "pairs")
HALF = 0.6


def run(*paths):
    result = subprocess.run([sys.executable, SCRIPT, *paths], capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout, result.stderr


def quiet():
    """Peaks of a clean run by (node, window, pair): full pulses where wanted, small ripple elsewhere."""
    peaks = {}
    for pair in range(64):
        wanted = pair % 8 > pair // 8
        for node in ("and", "gate", "pulse"):
            peaks[(node, "set", pair)] = 0.002
            peaks[(node, "rise", pair)] = 1.19 if wanted else 0.01
            peaks[(node, "fall", pair)] = 0.005
    return peaks


def group_log(group, peaks, vdd=1.2):
    """Write one group's log text in ngspice's meas format."""
    lines = ["Circuit: * pairs bench", f"vdd2 = {vdd * 1.0:.6e}"]
    for pair in range(8 * group, 8 * group + 8):
        for window in ("set", "rise", "fall"):
            for node in ("and", "gate", "pulse"):
                if (node, window, pair) in peaks:
                    name = f"peak_{node}_{window}_p{pair}"
                    lines.append(f"{name:<20}=  {peaks[(node, window, pair)]!r} at=  {pair * 5e-9:.6e}")
        if pair % 8 > pair // 8:
            width = (pair % 8 - pair // 8) * 0.07e-9 + 0.03e-9
            lines.append(f"width_pulse_p{pair:<6} =  {width:.6e} targ=  {width + 1e-9:.6e} trig=  1.000000e-09")
    return "\n".join(lines) + "\n"


def run_peaks(peaks, groups=range(8), extra=()):
    """Write the groups' logs to a folder and run the check on them and any extra files."""
    with tempfile.TemporaryDirectory() as folder:
        paths = []
        for group in groups:
            path = os.path.join(folder, f"group{group}.out")
            with open(path, "w") as handle:
                handle.write(group_log(group, peaks))
            paths.append(path)
        return run(*paths, *extra)


def with_peak(node, window, sel1, sel2, value, peaks=None):
    peaks = dict(peaks or quiet())
    peaks[(node, window, 8 * sel1 + sel2)] = value
    return peaks


def expect_pass(code, stdout, stderr):
    assert code == 0, f"exit {code}: {stderr.strip()}"
    assert "pairs: FAIL" not in stderr, stderr.strip()
    assert stdout.strip().endswith("256 pair, edge and node checks, 0 failed"), stdout.strip()
    return stdout


def quiet_run_passes():
    stdout = expect_pass(*run_peaks(quiet()))
    assert "width sel1 0 sel2 1 k 1: 0.1000 ns" in stdout, stdout.strip()


# Unwanted pulses on either din edge, at either node, just past vdd/2
def unwanted_just_over_fails():
    for node, window, sel1, sel2 in (("pulse", "fall", 3, 5), ("gate", "fall", 0, 7), ("pulse", "rise", 4, 4),
                                     ("gate", "rise", 6, 2)):
        result = run_peaks(with_peak(node, window, sel1, sel2, HALF + 1e-6))
        expect_failure("pairs", f"sel1 {sel1}, sel2 {sel2}: unwanted pulse at {node} on din {window}", *result)
        assert "1 failed" in result[1], result[1].strip()


def unwanted_just_under_passes():
    stdout = expect_pass(*run_peaks(with_peak("pulse", "fall", 3, 5, HALF - 1e-6)))
    line = single_line(stdout, "largest unwanted excursion at pulse")
    assert line == "largest unwanted excursion at pulse: 0.599999 V, din fall, sel1 3, sel2 5", line


def wanted_pulse_missing_fails():
    result = run_peaks(with_peak("pulse", "rise", 2, 3, HALF - 1e-6))
    expect_failure("pairs", "sel1 2, sel2 3: no pulse at pulse on din rise", *result)
    stdout = expect_pass(*run_peaks(with_peak("pulse", "rise", 2, 3, HALF + 1e-6)))
    assert "width sel1 2 sel2 3 k 1" in stdout, stdout.strip()


def missing_pulse_gives_no_width():
    code, stdout, stderr = run_peaks(with_peak("pulse", "rise", 0, 1, 0.002))
    expect_failure("pairs", "sel1 0, sel2 1: no pulse at pulse", code, stdout, stderr)
    assert "width sel1 0 sel2 1 " not in stdout, stdout.strip()


# The larger of two unequal glitches is named, whichever pair holds it
def largest_glitch_both_orders():
    for first, second in ((0.31, 0.42), (0.42, 0.31)):
        peaks = with_peak("gate", "fall", 1, 1, first)
        peaks = with_peak("gate", "rise", 6, 2, second, peaks)
        line = single_line(expect_pass(*run_peaks(peaks)), "largest unwanted excursion at gate")
        where = "din fall, sel1 1, sel2 1" if first > second else "din rise, sel1 6, sel2 2"
        assert line == f"largest unwanted excursion at gate: {max(first, second)!r} V, {where}", line


def largest_select_change_both_orders():
    for first, second in ((0.2, 0.25), (0.25, 0.2)):
        peaks = with_peak("pulse", "set", 2, 0, first)
        peaks = with_peak("pulse", "set", 5, 7, second, peaks)
        line = single_line(expect_pass(*run_peaks(peaks)), "largest excursion at pulse while")
        where = "sel1 2, sel2 0" if first > second else "sel1 5, sel2 7"
        assert line.endswith(f"{max(first, second)!r} V, into {where}"), line


def wanted_pulse_is_not_a_glitch():
    peaks = with_peak("pulse", "rise", 0, 7, 1.25)
    line = single_line(expect_pass(*run_peaks(peaks)), "largest unwanted excursion at pulse")
    assert line.startswith("largest unwanted excursion at pulse: 0.01 V"), line


def missing_file_fails():
    expect_failure("pairs", "cannot read", *run_peaks(quiet(), extra=(os.path.join(CASES, "no_such.out"),)))


def missing_group_fails():
    expect_failure("pairs", "no peak_gate_set_p24", *run_peaks(quiet(), groups=(0, 1, 2, 4, 5, 6, 7)))


def group_case_alone_fails():
    expect_failure("pairs", "no peak_gate_set_p0", *run(os.path.join(CASES, "group3.out")))


def group_case_completes_a_run():
    expect_pass(*run_peaks(quiet(), groups=(0, 1, 2, 4, 5, 6, 7), extra=(os.path.join(CASES, "group3.out"),)))


def missing_peak_fails():
    peaks = quiet()
    del peaks[("pulse", "fall", 45)]
    expect_failure("pairs", "no peak_pulse_fall_p45", *run_peaks(peaks))


def garbled_number_fails():
    expect_failure("pairs", "peak_pulse_set_p40 is not a number", *run(os.path.join(CASES, "garbled.out")))


def nan_fails():
    expect_failure("pairs", "peak_gate_fall_p9 is not finite", *run_peaks(with_peak("gate", "fall", 1, 1, float("nan"))))


def duplicate_group_fails():
    expect_failure("pairs", "given twice", *run_peaks(quiet(), groups=range(8), extra=(os.path.join(CASES, "group3.out"),)))


def differing_vdd_fails():
    with tempfile.TemporaryDirectory() as folder:
        paths = []
        for group in range(8):
            paths.append(os.path.join(folder, f"group{group}.out"))
            with open(paths[-1], "w") as handle:
                handle.write(group_log(group, quiet(), vdd=1.08 if group == 5 else 1.2))
        expect_failure("pairs", "differs", *run(*paths))


def no_vdd_fails():
    with tempfile.NamedTemporaryFile("w", suffix=".out") as handle:
        handle.write("peak_gate_set_p0 = 1e-3\n")
        handle.flush()
        expect_failure("pairs", "no vdd2", *run(handle.name))


def pair_outside_fails():
    with tempfile.NamedTemporaryFile("w", suffix=".out") as handle:
        handle.write("vdd2 = 1.2\npeak_gate_set_p64 = 1e-3\n")
        handle.flush()
        expect_failure("pairs", "peak_gate_set_p64 is outside", *run(handle.name))


def no_arguments_fail():
    expect_failure("pairs", "usage", *run())


suite = Suite("pairs")
suite.case("quiet run over eight group logs passes", quiet_run_passes)
suite.case("unwanted pulse just over vdd/2 fails", unwanted_just_over_fails)
suite.case("unwanted excursion just under vdd/2 passes", unwanted_just_under_passes)
suite.case("wanted pulse just under vdd/2 fails", wanted_pulse_missing_fails)
suite.case("missing pulse prints no width", missing_pulse_gives_no_width)
suite.case("largest glitch, larger in either pair", largest_glitch_both_orders)
suite.case("largest select change excursion, larger in either pair", largest_select_change_both_orders)
suite.case("wanted pulse is not counted as a glitch", wanted_pulse_is_not_a_glitch)
suite.case("missing file fails", missing_file_fails)
suite.case("missing group fails", missing_group_fails)
suite.case("group case alone fails", group_case_alone_fails)
suite.case("group case completes a run", group_case_completes_a_run)
suite.case("missing peak fails", missing_peak_fails)
suite.case("garbled number fails", garbled_number_fails)
suite.case("nan fails", nan_fails)
suite.case("group given twice fails", duplicate_group_fails)
suite.case("differing vdd fails", differing_vdd_fails)
suite.case("log without vdd2 fails", no_vdd_fails)
suite.case("pair outside 0 to 63 fails", pair_outside_fails)
suite.case("no arguments fail", no_arguments_fail)
suite.finish()
