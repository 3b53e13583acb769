"""Tests of benches/cases/cases.py."""

import os
import subprocess
import sys
import tempfile

from harness import ROOT, Suite, expect_failure, single_line

SCRIPT = os.path.join(ROOT, "benches", "cases", "cases.py")
CASES = os.path.join(ROOT, "tests", "cases", "edge_cases")
FIXTURES = os.path.join(ROOT, "tests", "fixtures", "edge_cases")
HALF = 0.6


def run(*arguments):
    result = subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout, result.stderr


def quiet():
    """Peaks of a clean pair run by (node, window, pair): full pulses where wanted, small ripple elsewhere."""
    peaks = {}
    for pair in range(64):
        wanted = pair % 8 > pair // 8
        for node in ("gate", "pulse"):
            peaks[(node, "set", pair)] = 0.002
            peaks[(node, "rise", pair)] = 1.19 if wanted else 0.01
            peaks[(node, "fall", pair)] = 0.005
    return peaks


def with_peak(node, window, sel1, sel2, value, peaks=None):
    peaks = dict(peaks or quiet())
    peaks[(node, window, 8 * sel1 + sel2)] = value
    return peaks


def group_log(group, peaks):
    """Write one pair group's log in ngspice's print and meas format."""
    lines = ["Circuit: * pairs bench", "vdd2 = 1.200000e+00"]
    for pair in range(8 * group, 8 * group + 8):
        for window in ("set", "rise", "fall"):
            for node in ("gate", "pulse"):
                name = f"peak_{node}_{window}_p{pair}"
                lines.append(f"{name:<20}=  {peaks[(node, window, pair)]!r} at=  {pair * 12e-9:.6e}")
        if pair % 8 > pair // 8:
            width = (pair % 8 - pair // 8) * 0.07e-9 + 0.17e-9
            lines.append(f"width_pulse_p{pair:<6} =  {width:.6e} targ=  {width + 1e-9:.6e} trig=  1.000000e-09")
    return "\n".join(lines) + "\n"


def run_pairs(peaks, groups=range(8)):
    with tempfile.TemporaryDirectory() as folder:
        paths = []
        for group in groups:
            paths.append(os.path.join(folder, f"group{group}.out"))
            with open(paths[-1], "w") as handle:
                handle.write(group_log(group, peaks))
        return run("pairs", *paths)


def burst(**changes):
    """Figures of a clean burst at 1.2 V, with any changed or dropped (None) figure."""
    figures = {"vdd2": 1.2, "quiet_n0": 1e-7}
    for one in (1, 2, 3):
        figures.update({f"peak_n{one}": 1.22, f"width_n{one}": 0.7e-9, f"edge_rise_n{one}": 60e-12,
                        f"edge_fall_n{one}": 58e-12, f"after_n{one}": 0.01, f"quiet_n{one}": 2e-6})
    for name, value in changes.items():
        if value is None:
            del figures[name]
        else:
            figures[name] = value
    return figures


def burst_log(figures):
    """Write the figures in ngspice's print and meas format."""
    lines = ["Circuit: * burst bench"]
    for name, value in figures.items():
        if name == "vdd2":
            lines.append(f"vdd2 = {value:.6e}")
        else:
            lines.append(f"{name:<20}=  {value!r} at=  1.000000e-08")
    return "\n".join(lines) + "\n"


def run_burst(*figure_sets):
    with tempfile.TemporaryDirectory() as folder:
        paths = []
        for index, figures in enumerate(figure_sets):
            paths.append(os.path.join(folder, f"code{index}.out"))
            with open(paths[-1], "w") as handle:
                handle.write(burst_log(figures))
        return run("burst", *paths)


def expect_pass(code, stdout, stderr):
    assert code == 0, f"exit {code}: {stderr.strip()}"
    assert "cases: FAIL" not in stderr, stderr.strip()
    return stdout


def quiet_pairs_pass():
    stdout = expect_pass(*run_pairs(quiet()))
    assert stdout.strip().endswith("256 pairs checks, 0 failed"), stdout.strip()
    for start in ("k = 0, din rise: largest at pulse", "sel1 > sel2, din fall: largest at gate",
                  "sel2 > sel1, din fall: largest at pulse"):
        single_line(stdout, start)


# The larger of two unequal excursions is named in each case, whichever pair holds it
def largest_per_case_both_orders():
    for node, window, start, first_pair, second_pair in (
            ("pulse", "rise", "k = 0, din rise", (2, 2), (5, 5)),
            ("gate", "fall", "sel1 > sel2, din fall", (7, 1), (3, 2)),
            ("pulse", "fall", "sel2 > sel1, din fall", (0, 7), (4, 5))):
        for first, second in ((0.31, 0.42), (0.42, 0.31)):
            peaks = with_peak(node, window, *first_pair, first)
            peaks = with_peak(node, window, *second_pair, second, peaks)
            line = single_line(expect_pass(*run_pairs(peaks)), f"{start}: largest at {node}")
            sel1, sel2 = first_pair if first > second else second_pair
            assert line.endswith(f"{max(first, second)!r} V, sel1 {sel1}, sel2 {sel2}"), line


def wanted_pulse_is_in_no_case():
    stdout = expect_pass(*run_pairs(with_peak("pulse", "rise", 0, 7, 1.25)))
    for line in stdout.splitlines():
        assert "1.25" not in line, line


def k0_pulse_just_over_fails():
    result = run_pairs(with_peak("pulse", "fall", 4, 4, HALF + 1e-6))
    expect_failure("cases", "sel1 4, sel2 4: unwanted pulse at pulse on din fall", *result)
    line = single_line(expect_pass(*run_pairs(with_peak("pulse", "fall", 4, 4, HALF - 1e-6))),
                        "k = 0, din fall: largest at pulse")
    assert line == "k = 0, din fall: largest at pulse 0.599999 V, sel1 4, sel2 4", line


def missing_group_fails():
    expect_failure("cases", "no peak_gate_set_p40", *run_pairs(quiet(), groups=(0, 1, 2, 3, 4, 6, 7)))


def garbled_pairs_fail():
    expect_failure("cases", "peak_pulse_set_p40 is not a number", *run("pairs", os.path.join(ROOT, "tests", "cases", "pairs",
                                                                                    "garbled.out")))


def clean_burst_passes():
    stdout = expect_pass(*run_burst(burst()))
    assert "widths 0.7000, 0.7000, 0.7000 ns, spread 0.0 ps" in stdout, stdout.strip()
    assert "rise 10-90 % 60.0 to 60.0 ps" in stdout, stdout.strip()
    assert stdout.strip().endswith("11 burst checks, 0 failed"), stdout.strip()


# A spread of 5 % of the widest passes, just past it fails, with the widest first or last
def spread_limit():
    for narrow in ("width_n1", "width_n3"):
        stdout = expect_pass(*run_burst(burst(**{narrow: 0.7e-9 * 0.95 * (1 + 1e-6)})))
        assert "spread 35.0 ps" in stdout, stdout.strip()
        expect_failure("cases", "more than 5% of the widest", *run_burst(burst(**{narrow: 0.7e-9 * 0.95 * (1 - 1e-6)})))
    for wide in ("width_n1", "width_n3"):
        expect_pass(*run_burst(burst(**{wide: 0.7e-9 / 0.95 * (1 - 1e-6)})))
        expect_failure("cases", "widths differ by 36.8 ps", *run_burst(burst(**{wide: 0.7e-9 / 0.95 * (1 + 1e-6)})))


def largest_while_low_both_orders():
    for first, second in ((0.1, 0.2), (0.2, 0.1)):
        stdout = expect_pass(*run_burst(burst(quiet_n1=first, quiet_n3=second)))
        line = single_line(stdout, "largest while din is low")
        where = "after one 1" if first > second else "after one 3"
        assert line == f"largest while din is low {max(first, second)!r} V, din low {where}", line


def fourth_pulse_fails():
    expect_failure("cases", "a pulse after one 3 while din is low", *run_burst(burst(quiet_n3=HALF + 1e-6)))
    expect_failure("cases", "a pulse before the first one", *run_burst(burst(quiet_n0=HALF + 1e-6)))
    expect_pass(*run_burst(burst(quiet_n3=HALF - 1e-6)))


def second_pulse_while_high_fails():
    expect_failure("cases", "a second pulse while one 2 is high", *run_burst(burst(after_n2=HALF + 1e-6)))
    expect_pass(*run_burst(burst(after_n2=HALF - 1e-6)))


def missing_pulse_fails():
    figures = burst(peak_n2=HALF - 1e-6, width_n2=None, edge_rise_n2=None, edge_fall_n2=None, after_n2=None)
    code, stdout, stderr = run_burst(figures)
    expect_failure("cases", "no pulse on one 2", code, stdout, stderr)
    assert "widths 0.7000, 0.7000 ns" in stdout, stdout.strip()


def pulse_without_width_fails():
    expect_failure("cases", "no width_n2", *run_burst(burst(width_n2=None)))


def each_log_is_checked():
    code, stdout, stderr = run_burst(burst(), burst(quiet_n2=0.9))
    expect_failure("cases", "a pulse after one 2 while din is low", code, stdout, stderr)
    assert "11 burst checks, 0 failed" in stdout and "11 burst checks, 1 failed" in stdout, stdout.strip()


# Trimmed ngspice logs: two runs of the block, and an early run whose selects were left open, so pulse stayed low
def real_logs():
    stdout = expect_pass(*run("burst", os.path.join(FIXTURES, "burst_repaired_tt_code7.out"),
                             os.path.join(FIXTURES, "burst_repaired_ssc_code0.out")))
    assert "widths 0.6376, 0.6376, 0.6376 ns" in stdout and "widths 13.5767" in stdout, stdout.strip()
    code, stdout, stderr = run("burst", os.path.join(FIXTURES, "burst_no_pulse.out"))
    for one in (1, 2, 3):
        expect_failure("cases", f"no pulse on one {one}", code, stdout, stderr)


def garbled_burst_fails():
    expect_failure("cases", "edge_fall_n2 is not a number", *run("burst", os.path.join(CASES, "garbled_burst.out")))


def nan_fails():
    expect_failure("cases", "width_n3 is not finite", *run_burst(burst(width_n3=float("nan"))))


def duplicate_fails():
    with tempfile.NamedTemporaryFile("w", suffix=".out") as handle:
        handle.write(burst_log(burst()) + "quiet_n1 = 1e-6\n")
        handle.flush()
        expect_failure("cases", "quiet_n1 given twice", *run("burst", handle.name))


def unknown_one_fails():
    expect_failure("cases", "width_n4 is not a figure of three ones", *run_burst(burst(width_n4=0.7e-9)))


def missing_vdd_fails():
    expect_failure("cases", "no vdd2", *run_burst(burst(vdd2=None)))


def missing_file_fails():
    expect_failure("cases", "cannot read", *run("burst", os.path.join(CASES, "no_such.out")))


def usage_fails():
    expect_failure("cases", "usage", *run())
    expect_failure("cases", "usage", *run("burst"))
    expect_failure("cases", "usage", *run("width", os.path.join(CASES, "garbled_burst.out")))


suite = Suite("edge_cases")
suite.case("quiet pairs pass with a line per case", quiet_pairs_pass)
suite.case("largest per case, larger in either pair", largest_per_case_both_orders)
suite.case("wanted pulse is in no case", wanted_pulse_is_in_no_case)
suite.case("k = 0 pulse just over vdd/2 fails", k0_pulse_just_over_fails)
suite.case("missing pair group fails", missing_group_fails)
suite.case("garbled pair log fails", garbled_pairs_fail)
suite.case("clean burst passes", clean_burst_passes)
suite.case("width spread at and just past 5 %", spread_limit)
suite.case("largest while din is low, larger in either one", largest_while_low_both_orders)
suite.case("pulse while din is low fails", fourth_pulse_fails)
suite.case("second pulse while din is high fails", second_pulse_while_high_fails)
suite.case("missing pulse fails", missing_pulse_fails)
suite.case("pulse without width fails", pulse_without_width_fails)
suite.case("each burst log is checked", each_log_is_checked)
suite.case("real ngspice logs", real_logs)
suite.case("garbled burst log fails", garbled_burst_fails)
suite.case("nan fails", nan_fails)
suite.case("figure given twice fails", duplicate_fails)
suite.case("figure of a fourth one fails", unknown_one_fails)
suite.case("missing vdd2 fails", missing_vdd_fails)
suite.case("missing file fails", missing_file_fails)
suite.case("usage fails", usage_fails)
suite.finish()
