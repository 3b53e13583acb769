"""Tests of benches/rf/agreement.py."""

import math
import os
import re
import subprocess
import sys
import tempfile

from harness import ROOT, Suite, expect_failure

SCRIPT = os.path.join(ROOT, "benches", "rf", "agreement.py")
CASES = os.path.join(ROOT, "tests", "fixtures", "rf_agreement")
FOLDER = tempfile.TemporaryDirectory()

# 20 log10(2): a doubled amplitude reads this much less loss
DOUBLED = 20 * math.log10(2)


def run(*arguments):
    result = subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout, result.stderr


def case_file(name):
    return os.path.join(CASES, name)


def read(name):
    with open(case_file(name)) as handle:
        return handle.read()


def figure(text, name):
    return float(re.search(rf"(?m)^{name} = (\S+)$", text).group(1))


def changed(text, **values):
    """Return the log with each named figure given a new value, or dropped (None)."""
    for name, value in values.items():
        line = "" if value is None else f"{name} = {value!r}\n"
        text, count = re.subn(rf"(?m)^{name} = \S+\n", line, text)
        assert count == 1, f"{name} is not once in the log"
    return text


def write(name, text):
    path = os.path.join(FOLDER.name, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def compare(post=None, ac=None, limit="1"):
    post_path = write("post.log", post) if post is not None else case_file("post.log")
    ac_path = write("ac.log", ac) if ac is not None else case_file("ac.log")
    return run("--db", limit, post_path, ac_path)


def agrees(result):
    code, stdout, stderr = result
    assert code == 0, f"exit {code}: {stderr.strip()}"
    assert "agreement: all 8 codes within 1.0 dB" in stdout, stdout
    return stdout


def recorded_run():
    stdout = agrees(compare())
    assert "isolation at rsel 6: DFT 38.3397 dB, AC 38.3225 dB, 0.0172 dB apart" in stdout, stdout


# A doubled amplitude is 6.02 dB less loss, on either side
def doubled_ac():
    ac = read("ac.log")
    worst = figure(ac, "ac_off_rsel6_db")
    expect_failure("agreement", "at rsel 6", *compare(ac=changed(ac, ac_off_rsel6_db=worst - DOUBLED)))


def doubled_dft():
    post = read("post.log")
    lowered = figure(post, "off_rsel3_db") - DOUBLED
    expect_failure("agreement", "at rsel 3", *compare(post=changed(post, off_rsel3_db=lowered)))


# The transient's off tables hold the on state
def swapped_in_transient():
    post = read("post.log")
    on, off = figure(post, "insertion_loss_db"), figure(post, "isolation_db")
    values = {f"off_rsel{code}_db": on for code in range(8)}
    swapped = changed(post, isolation_db=on, insertion_loss_db=off, **values)
    expect_failure("agreement", "more than 1.0 dB apart at rsel 0", *compare(post=swapped))


# Both runs swapped agree code by code, so only the order of the states shows it
def swapped_in_both():
    post, ac = read("post.log"), read("ac.log")
    on, off = figure(post, "insertion_loss_db"), figure(post, "isolation_db")
    swapped_post = changed(post, isolation_db=on, insertion_loss_db=off, **{f"off_rsel{code}_db": on for code in range(8)})
    swapped_ac = changed(ac, **{f"ac_off_rsel{code}_db": on + 0.01 for code in range(8)})
    expect_failure("agreement", "off and on swapped", *compare(post=swapped_post, ac=swapped_ac))


# 1 dB is the limit, on either side
def just_past_limit():
    post, ac = read("post.log"), read("ac.log")
    dft = figure(post, "off_rsel3_db")
    for sign in (1, -1):
        expect_failure("agreement", "at rsel 3", *compare(ac=changed(ac, ac_off_rsel3_db=dft + sign * 1.0001)))
        agrees(compare(ac=changed(ac, ac_off_rsel3_db=dft + sign * 0.9999)))


# The off state must lose more than the on state, by any amount
def states_just_apart():
    post = read("post.log")
    isolation = figure(post, "isolation_db")
    expect_failure("agreement", "off and on swapped", *compare(post=changed(post, insertion_loss_db=isolation)))
    agrees(compare(post=changed(post, insertion_loss_db=isolation - 1e-6)))


# The least code is found wherever it stands
def worst_code_both_orders():
    post, ac = read("post.log"), read("ac.log")
    for code in (1, 7):
        lowest = figure(post, "off_rsel6_db") - 0.5
        low_post = changed(post, isolation_db=lowest, **{f"off_rsel{code}_db": lowest})
        low_ac = changed(ac, **{f"ac_off_rsel{code}_db": lowest + 0.02})
        stdout = agrees(compare(post=low_post, ac=low_ac))
        assert f"isolation at rsel {code}: " in stdout, stdout


def isolation_not_least():
    post = read("post.log")
    higher = figure(post, "off_rsel6_db") + 0.01
    expect_failure("agreement", "is not the least off figure", *compare(post=changed(post, isolation_db=higher)))


def missing_file():
    expect_failure("agreement", "no file", *run("--db", "1", case_file("no_such.log"), case_file("ac.log")))
    expect_failure("agreement", "no file", *run("--db", "1", case_file("post.log"), case_file("no_such.log")))


def missing_figure():
    expect_failure("agreement", "no ac_off_rsel4_db", *compare(ac=changed(read("ac.log"), ac_off_rsel4_db=None)))
    expect_failure("agreement", "no insertion_loss_db", *compare(post=changed(read("post.log"), insertion_loss_db=None)))


def garbled_figure():
    garbled = read("ac.log").replace("ac_off_rsel2_db = 4.0205", "ac_off_rsel2_db = 4.O205")
    assert garbled != read("ac.log"), "the garbled figure was not written"
    expect_failure("agreement", "ac_off_rsel2_db is not a number: '4.O205", *compare(ac=garbled))
    expect_failure("agreement", "off_rsel5_db is not a number: 'nan'", *compare(post=changed(read("post.log"), off_rsel5_db=math.nan)))


def figure_twice():
    ac = read("ac.log")
    expect_failure("agreement", "ac_off_rsel0_db given twice", *compare(ac=ac + "ac_off_rsel0_db = 4.2933497052e+01\n"))


def bad_options():
    expect_failure("agreement", "usage", *run(case_file("post.log"), case_file("ac.log")))
    expect_failure("agreement", "--db takes a positive number, not '0'", *compare(limit="0"))
    expect_failure("agreement", "--db takes a positive number, not '1dB'", *compare(limit="1dB"))


suite = Suite("rf_agreement")
suite.case("recorded tt run agrees within 1 dB", recorded_run)
suite.case("AC amplitude doubled fails", doubled_ac)
suite.case("DFT amplitude doubled fails", doubled_dft)
suite.case("transient off and on swapped fails", swapped_in_transient)
suite.case("both runs off and on swapped fails", swapped_in_both)
suite.case("1 dB either side of the limit", just_past_limit)
suite.case("states equal fail, just apart pass", states_just_apart)
suite.case("worst code, low and high", worst_code_both_orders)
suite.case("isolation not the least code fails", isolation_not_least)
suite.case("missing file fails", missing_file)
suite.case("missing figure fails", missing_figure)
suite.case("garbled figure fails", garbled_figure)
suite.case("figure given twice fails", figure_twice)
suite.case("bad options fail", bad_options)
FOLDER.cleanup()
suite.finish()
