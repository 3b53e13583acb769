"""Case runner shared by the project's Python tests."""

import os
import sys
import traceback

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MISSES = os.path.join(ROOT, "tests", "misses")


def listed_misses():
    """Read tests/misses: one 'suite::case  reason' a line."""
    misses = {}
    if not os.path.exists(MISSES):
        return misses
    with open(MISSES) as handle:
        for line in handle:
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            key, _, reason = line.partition(" ")
            misses[key] = reason.strip()
    return misses


def expect_failure(tool, reason, code, stdout, stderr):
    """A post script stopped with exit 1 and named the reason, without a traceback."""
    assert code == 1, f"exit {code}: {stdout.strip()}"
    assert f"{tool}: FAIL" in stderr, stderr.strip()
    assert reason in stderr, f"no '{reason}' in: {stderr.strip()}"
    assert "Traceback" not in stderr, stderr.strip()


def single_line(stdout, start):
    """The one line of a report that begins with start."""
    lines = [line for line in stdout.splitlines() if line.startswith(start)]
    assert len(lines) == 1, f"no single '{start}' line in: {stdout.strip()}"
    return lines[0]


class Suite:
    """Runs named cases, prints each result and closes with the counts."""

    def __init__(self, name):
        self.name = name
        self.passed = 0
        self.failed = 0
        self.unlisted = 0
        self.misses = listed_misses()
        print(f"== {name}", flush=True)

    def case(self, name, function):
        key = f"{self.name}::{name}"
        try:
            function()
            ok, detail = True, ""
        except AssertionError as error:
            ok, detail = False, str(error) or "assertion failed"
        except Exception:
            ok, detail = False, traceback.format_exc(limit=2).strip().splitlines()[-1]
        if ok and key in self.misses:
            self.passed += 1
            self.unlisted += 1
            print(f"FAIL {name}: passes but stands in tests/misses; take it off the list", flush=True)
        elif ok:
            self.passed += 1
            print(f"ok   {name}", flush=True)
        elif key in self.misses:
            self.failed += 1
            print(f"miss {name}: {detail} (listed: {self.misses[key]})", flush=True)
        else:
            self.failed += 1
            self.unlisted += 1
            print(f"FAIL {name}: {detail}", flush=True)

    def finish(self):
        print(f"{self.passed} passed, {self.failed} failed", flush=True)
        sys.exit(1 if self.unlisted else 0)
