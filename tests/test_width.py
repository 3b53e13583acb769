"""Tests of benches/width.py."""

import os
import subprocess
import sys
import tempfile

from harness import ROOT, Suite

SCRIPT = os.path.join(ROOT, "benches", "width.py")
CASES = os.path.join(ROOT, "tests", "cases", "width")
NAMES = (
    "min_step_ns", "min_step_code", "min_step_k",
    "best_500ps_ns", "best_500ps_code", "best_500ps_k",
    "best_1ns_ns", "best_1ns_code", "best_1ns_k",
    "best_2ns_ns", "best_2ns_code", "best_2ns_k",
)


def run(*arguments, text=None, signoff_dir=None):
    """Run the script on files or on stdin; return exit code, stdout and stderr."""
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if signoff_dir:
        environment["SIGNOFF_DIR"] = signoff_dir
    result = subprocess.run(
        [sys.executable, SCRIPT, *arguments],
        input=text if text is not None else "",
        capture_output=True,
        text=True,
        timeout=60,
        env=environment,
    )
    return result.returncode, result.stdout, result.stderr


def case_file(name):
    return os.path.join(CASES, name)


def neutral():
    """Widths in ns far from every target, rising with k by 0.1 ns."""
    return {(code, k): 3 + code + 0.1 * k for code in range(8) for k in range(1, 8)}


def log(widths, extra=""):
    """Write deck output for widths in ns, in ngspice's trig/targ format."""
    lines = [
        f"width_c{code}_k{k}          =  {width * 1e-9:.10e} targ=  {2e-9 + width * 1e-9:.10e} trig=  2.0000000000e-09"
        for (code, k), width in sorted(widths.items())
    ]
    if extra:
        lines.append(extra)
    return "\n".join(lines) + "\n"


def with_widths(**changes):
    """Neutral widths with entries named c{code}_k{k} set to new values."""
    widths = neutral()
    for name, value in changes.items():
        code, k = name[1:].split("_k")
        widths[(int(code), int(k))] = value
    return widths


def printed(stdout):
    values = {}
    for line in stdout.splitlines():
        name, _, word = line.partition(" = ")
        values[name] = word
    return values


def expect(result, expected):
    code, stdout, stderr = result
    assert code == 0, f"exit {code}: {stderr.strip()}"
    values = printed(stdout)
    assert list(values) == list(NAMES), f"printed {stdout.strip()}"
    for name, value in expected.items():
        if isinstance(value, int):
            assert values[name] == str(value), f"{name} = {values[name]}, expected {value}"
        else:
            assert abs(float(values[name]) - value) < 1e-9, f"{name} = {values[name]}, expected {value}"
    return values


def expect_failure(reason, code, stdout, stderr):
    assert code != 0, f"exit 0: {stdout.strip()}"
    assert "width: FAIL" in stderr, stderr.strip()
    assert reason in stderr, f"no '{reason}' in: {stderr.strip()}"
    assert "Traceback" not in stderr, stderr.strip()
    assert not stdout.strip(), f"printed a figure: {stdout.strip()}"


# Hand-worked log: width = k unit + 21 ps, units 1.03, 0.61, 0.37, 0.27, 0.19, 0.13, 0.085 and 0.052 ns.
# Least step 0.052 (code 7, k 1, the lowest k of equal steps); 0.531 (6, 6); 0.971 (4, 5); 2.081 (0, 2).
def plain_log():
    expect(run(case_file("plain.out")), {
        "min_step_ns": 0.052, "min_step_code": 7, "min_step_k": 1,
        "best_500ps_ns": 0.531, "best_500ps_code": 6, "best_500ps_k": 6,
        "best_1ns_ns": 0.971, "best_1ns_code": 4, "best_1ns_k": 5,
        "best_2ns_ns": 2.081, "best_2ns_code": 0, "best_2ns_k": 2,
    })


def plain_log_on_stdin():
    with open(case_file("plain.out")) as handle:
        expect(run(text=handle.read()), {"best_1ns_ns": 0.971, "best_1ns_code": 4, "best_1ns_k": 5})


def plain_log_in_signoff_dir():
    with tempfile.TemporaryDirectory() as folder:
        with open(case_file("plain.out")) as source, open(os.path.join(folder, "run.log"), "w") as target:
            target.write(source.read())
        expect(run(signoff_dir=folder), {"best_2ns_ns": 2.081, "best_2ns_code": 0, "best_2ns_k": 2})


def plain_numbers_read():
    text = "\n".join(
        f"width_c{code}_k{k} = {width * 1e-9!r}" for (code, k), width in sorted(with_widths(c3_k2=0.98).items())
    )
    expect(run(text=text), {"best_1ns_ns": 0.98, "best_1ns_code": 3, "best_1ns_k": 2})


# Each pick takes the nearer of two unequal candidates, whichever setting holds it
def least_step_both_orders():
    for small, large in (("c2", "c5"), ("c5", "c2")):
        widths = neutral()
        base_small, base_large = widths[(int(small[1]), 3)], widths[(int(large[1]), 3)]
        widths[(int(small[1]), 4)] = base_small + 0.03
        widths[(int(large[1]), 4)] = base_large + 0.04
        expect(run(text=log(widths)), {"min_step_ns": 0.03, "min_step_code": int(small[1]), "min_step_k": 3})


def nearest_both_orders():
    for label, target in (("500ps", 0.5), ("1ns", 1.0), ("2ns", 2.0)):
        for near, far in ((2, 5), (5, 2)):
            widths = neutral()
            widths[(near, 1)] = target * 0.99
            widths[(far, 1)] = target * 1.02
            expect(run(text=log(widths)), {
                f"best_{label}_ns": target * 0.99, f"best_{label}_code": near, f"best_{label}_k": 1,
            })
            widths[(near, 1)] = target * 1.01
            widths[(far, 1)] = target * 0.98
            expect(run(text=log(widths)), {
                f"best_{label}_ns": target * 1.01, f"best_{label}_code": near, f"best_{label}_k": 1,
            })


# 0.9 and 1.1 lie 0.1 ns from 1 ns, which floating point alone would not call equal
def nearest_tie_smaller_k():
    widths = with_widths(c2_k3=0.9, c5_k1=1.1)
    expect(run(text=log(widths)), {"best_1ns_ns": 1.1, "best_1ns_code": 5, "best_1ns_k": 1})
    widths = with_widths(c2_k3=1.1, c5_k1=0.9)
    expect(run(text=log(widths)), {"best_1ns_ns": 0.9, "best_1ns_code": 5, "best_1ns_k": 1})


def nearest_tie_higher_code():
    for low, high in ((0.45, 0.55), (0.55, 0.45)):
        widths = with_widths(c2_k1=low, c6_k1=high)
        expect(run(text=log(widths)), {"best_500ps_ns": high, "best_500ps_code": 6, "best_500ps_k": 1})


def least_step_tie():
    widths = neutral()
    widths[(6, 2)] = widths[(6, 1)] + 0.05
    widths[(3, 5)] = widths[(3, 4)] + 0.05
    expect(run(text=log(widths)), {"min_step_ns": 0.05, "min_step_code": 3, "min_step_k": 4})
    widths = neutral()
    widths[(4, 6)] = widths[(4, 5)] + 0.05
    widths[(4, 2)] = widths[(4, 1)] + 0.05
    expect(run(text=log(widths)), {"min_step_ns": 0.05, "min_step_code": 4, "min_step_k": 1})


# Just past 10 % of each target the figure must print outside its limit, not rounded back onto it
def just_past_ten_percent():
    for label, target in (("500ps", 0.5), ("1ns", 1.0), ("2ns", 2.0)):
        for factor in (1.1000001, 0.8999999):
            width = target * factor
            values = expect(run(text=log(with_widths(c4_k1=width))), {
                f"best_{label}_ns": width, f"best_{label}_code": 4, f"best_{label}_k": 1,
            })
            figure = float(values[f"best_{label}_ns"])
            assert abs(figure - target) > 0.1 * target, f"best_{label}_ns = {figure}"


def step_just_under_one_ps():
    widths = neutral()
    widths[(3, 4)] = widths[(3, 3)] + 0.0009999
    values = expect(run(text=log(widths)), {"min_step_ns": 0.0009999, "min_step_code": 3, "min_step_k": 3})
    assert float(values["min_step_ns"]) < 0.001, f"min_step_ns = {values['min_step_ns']}"


def falling_width_gives_negative_step():
    widths = neutral()
    widths[(1, 6)] = widths[(1, 5)] - 0.02
    expect(run(text=log(widths)), {"min_step_ns": -0.02, "min_step_code": 1, "min_step_k": 5})


def missing_width_fails():
    expect_failure("no width_c4_k6", *run(case_file("missing.out")))


def garbled_number_fails():
    expect_failure("width_c2_k4 is not a number", *run(case_file("garbled.out")))


def garbled_trailer_fails():
    text = log(neutral()).replace("width_c3_k3          =  6.3000000000e-09 targ=", "width_c3_k3 = 6.3e-09 oops=")
    expect_failure("width_c3_k3 is not a number", *run(text=text))


def nan_fails():
    text = log(neutral()).replace("width_c0_k7          =  3.7000000000e-09", "width_c0_k7          =  nan")
    expect_failure("width_c0_k7 is not a number", *run(text=text))


# The bench prints a failed window check as the width's name with a word after the measured value
def window_check_word_fails():
    for word in ("no_pulse_in_window", "cut_short", "tap_not_ready"):
        expect_failure("width_c3_k2 is not a number", *run(text=log(neutral(), extra=f"width_c3_k2 = {word}")))


def duplicate_fails():
    expect_failure("width_c6_k2 given twice", *run(text=log(neutral(), extra="width_c6_k2 = 9.2e-09")))


def zero_width_fails():
    expect_failure("width_c5_k5 is not a positive width", *run(text=log(with_widths(c5_k5=0.0))))


def negative_width_fails():
    expect_failure("width_c1_k2 is not a positive width", *run(text=log(with_widths(c1_k2=-0.4))))


def unknown_setting_fails():
    expect_failure("width_c8_k1 is outside", *run(text=log(neutral(), extra="width_c8_k1 = 1e-09")))


def empty_file_fails():
    expect_failure("is empty", *run(case_file("empty.out")))


def empty_input_fails():
    expect_failure("stdin is empty", *run(text=""))


def missing_file_fails():
    expect_failure("no file", *run(case_file("no_such.out")))


def no_widths_fails():
    expect_failure("no width_c0_k1", *run(text="Circuit: * width bench\nNo. of Data Rows : 8001\n"))


def two_files_fail():
    expect_failure("one file at most", *run(case_file("plain.out"), case_file("plain.out")))


suite = Suite("width")
suite.case("plain log against its worked figures", plain_log)
suite.case("plain log on stdin", plain_log_on_stdin)
suite.case("plain log in SIGNOFF_DIR", plain_log_in_signoff_dir)
suite.case("bare numbers without trig and targ", plain_numbers_read)
suite.case("least step, smaller step in either code", least_step_both_orders)
suite.case("nearest width, nearer candidate in either code", nearest_both_orders)
suite.case("nearest width tie goes to the smaller k", nearest_tie_smaller_k)
suite.case("nearest width tie goes to the higher code", nearest_tie_higher_code)
suite.case("least step tie goes to the lower code, then k", least_step_tie)
suite.case("best widths just past 10 % of each target", just_past_ten_percent)
suite.case("step just under 1 ps", step_just_under_one_ps)
suite.case("falling width gives a negative step", falling_width_gives_negative_step)
suite.case("missing width fails", missing_width_fails)
suite.case("garbled number fails", garbled_number_fails)
suite.case("garbled trailer fails", garbled_trailer_fails)
suite.case("nan fails", nan_fails)
suite.case("window check word after its width fails", window_check_word_fails)
suite.case("duplicate fails", duplicate_fails)
suite.case("zero width fails", zero_width_fails)
suite.case("negative width fails", negative_width_fails)
suite.case("unknown setting fails", unknown_setting_fails)
suite.case("empty file fails", empty_file_fails)
suite.case("empty input fails", empty_input_fails)
suite.case("missing file fails", missing_file_fails)
suite.case("log without widths fails", no_widths_fails)
suite.case("two files fail", two_files_fail)
suite.finish()
