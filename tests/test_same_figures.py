"""Tests of benches/same_figures.py."""

import os
import subprocess
import sys
import tempfile

from harness import ROOT, Suite, expect_failure

SCRIPT = os.path.join(ROOT, "benches", "same_figures.py")
BASE = os.path.join(ROOT, "tests", "cases", "same_figures", "base")


def base(log):
    with open(os.path.join(BASE, log)) as handle:
        return handle.read()


def folder(parent, name, changes=(), drop=()):
    """Write a run folder from the base case with text changes, leaving out the logs in drop."""
    path = os.path.join(parent, name)
    os.makedirs(path)
    for log in ("run.log", "post.log"):
        if log in drop:
            continue
        text = base(log)
        for old, new in changes:
            if old in text:
                assert text.count(old) == 1, f"'{old}' is not unique in {log}"
                text = text.replace(old, new)
        with open(os.path.join(path, log), "w") as handle:
            handle.write(text)
    return path


def run(limit, first_changes=(), second_changes=(), first_drop=(), second_drop=()):
    with tempfile.TemporaryDirectory() as parent:
        first = folder(parent, "first", first_changes, first_drop)
        second = folder(parent, "second", second_changes, second_drop)
        result = subprocess.run([sys.executable, SCRIPT, limit, first, second], capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout, result.stderr


def agrees(*changes):
    def check():
        code, stdout, stderr = run("0.1", *changes)
        assert code == 0, f"exit {code}: {stderr.strip()}"
        assert stdout.strip().endswith("same_figures: agree"), stdout
    return check


def apart(reason, *changes):
    def check():
        code, stdout, stderr = run("0.1", *changes)
        assert code == 1, f"exit {code}: {stdout.strip()}"
        assert reason in stdout + stderr, f"no '{reason}' in: {stdout.strip()} {stderr.strip()}"
        assert "same_figures: FAIL" in stderr, stderr
    return check


def refused(reason, limit="0.1", **drops):
    def check():
        expect_failure("same_figures", reason, *run(limit, **drops))
    return check


def no_arguments():
    result = subprocess.run([sys.executable, SCRIPT, "0.1"], capture_output=True, text=True, timeout=60)
    expect_failure("same_figures", "usage", result.returncode, result.stdout, result.stderr)


WIDTH = "1.872525e-09 targ"
POST = "best_2ns_ns = 1.8938899999999999"

suite = Suite("same_figures")

# Equal runs, and what is not compared
suite.case("equal runs agree", agrees())
suite.case("helper measure that differs is not compared", agrees((), (("t2_level            =  1.199994e+00", "t2_level            =  1.1e+00"),)))

# Deck widths and post figures just inside and just past 0.1 ps, in both orders
suite.case("width 0.089 ps apart", agrees((), ((WIDTH, "1.872614e-09 targ"),)))
suite.case("width 0.111 ps apart, second longer", apart("0.1110 ps apart", (), ((WIDTH, "1.872636e-09 targ"),)))
suite.case("width 0.111 ps apart, first longer", apart("0.1110 ps apart", ((WIDTH, "1.872636e-09 targ"),), ()))
suite.case("post figure 0.089 ps apart", agrees((), ((POST, "best_2ns_ns = 1.893979"),)))
suite.case("post figure 0.111 ps apart", apart("best_2ns_ns", (), ((POST, "best_2ns_ns = 1.894001"),)))
suite.case("post figure 0.111 ps apart, other order", apart("best_2ns_ns", ((POST, "best_2ns_ns = 1.894001"),), ()))
suite.case("factor of two caught", apart("best_2ns_ns", (), ((POST, "best_2ns_ns = 3.7877799999999998"),)))
suite.case("pick at another setting", apart("best_2ns_code: 3 and 5 differ", (), (("best_2ns_code = 3", "best_2ns_code = 5"),)))
suite.case("second window counted apart", apart("width_c0_k2", (), (("3.985319e-09 targ", "3.995319e-09 targ"),)))
suite.case("word in place of a width", apart("differ", (), (("= mux_not_ready", "= cut_short"),)))

# Missing and garbled input
suite.case("figure missing in the second run", apart("different figures", (), (("fast_tap0_rise      =  3.085800e-10\n", ""),)))
suite.case("figure missing in the first run", apart("different figures", (("fast_tap0_rise      =  3.085800e-10\n", ""),), ()))
suite.case("missing post log", refused("post.log", second_drop=("post.log",)))
suite.case("missing deck log", refused("run.log", first_drop=("run.log",)))
suite.case("limit of zero", refused("not a positive number", limit="0"))
suite.case("garbled limit", refused("not a positive number", limit="0.1ps"))
suite.case("no folders", no_arguments)

suite.finish()
