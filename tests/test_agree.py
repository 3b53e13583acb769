"""Tests of benches/agree.py."""

import os
import subprocess
import sys

from harness import ROOT, Suite, expect_failure

SCRIPT = os.path.join(ROOT, "benches", "agree.py")


def run(*arguments):
    result = subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout, result.stderr


def agrees(*arguments):
    def check():
        code, stdout, stderr = run(*arguments)
        assert code == 0, f"exit {code}: {stderr.strip()}"
        assert stdout.strip().endswith(": agree"), stdout
    return check


def differs(reason, *arguments):
    def check():
        expect_failure("agree", reason, *run(*arguments))
    return check


suite = Suite("agree")

# Isolation from the DFT against the AC run, 1 dB apart at most, in both orders
suite.case("dB just inside the limit", agrees("iso", "--db", "1", "38.35", "37.3501"))
suite.case("dB just past the limit, DFT above", differs("1.0001", "iso", "--db", "1", "38.35", "37.3499"))
suite.case("dB just past the limit, AC above", differs("1.0001", "iso", "--db", "1", "37.3499", "38.35"))
suite.case("dB hand value", agrees("iso", "--db", "1", "40.0", "39.5"))

# Slow edge against the hand estimate, a factor of 1.5 at most, in both orders
suite.case("ratio just inside the limit", agrees("edge", "--ratio", "1.5", "1.4999", "1.0"))
suite.case("ratio just past the limit, measured slower", differs("times apart", "edge", "--ratio", "1.5", "1.5001", "1.0"))
suite.case("ratio just past the limit, estimate slower", differs("times apart", "edge", "--ratio", "1.5", "1.0", "1.5001"))
suite.case("factor of two caught", differs("2.0 times apart", "edge", "--ratio", "1.5", "2.576", "1.288"))
suite.case("ratio of a negative value refused", differs("two positive values", "edge", "--ratio", "1.5", "-1.4", "1.3"))
suite.case("ratio limit under 1 refused", differs("under 1", "edge", "--ratio", "0.9", "1.4", "1.3"))

# The block's slow edge at tt against 2.2 R C of the cell's ladder and gate charge
# (benches/edge/hand.sh), and the same with the figure doubled or the fast edge in its place
suite.case("block slow edge agrees", agrees("slow_edge_block", "--ratio", "1.5", "1.430", "1.288"))
suite.case("block slow edge doubled caught", differs("times apart", "slow_edge_block", "--ratio", "1.5", "2.860", "1.288"))
suite.case("block fast edge in place of the slow caught", differs("times apart", "slow_edge_block", "--ratio", "1.5", "0.129", "1.288"))

# Missing and garbled input
suite.case("garbled number", differs("not a number", "iso", "--db", "1", "38.3x", "38.2"))
suite.case("not finite", differs("not a number", "iso", "--db", "1", "nan", "38.2"))
suite.case("missing value", differs("usage", "iso", "--db", "1", "38.3"))
suite.case("unknown kind", differs("usage", "iso", "--dbs", "1", "38.3", "38.2"))
suite.case("limit of zero refused", differs("not positive", "iso", "--db", "0", "38.3", "38.3"))

suite.finish()
