"""Tests of scripts/check_pending.py."""

import os
import shutil
import subprocess
import sys
import tempfile

from harness import ROOT, Suite

SCRIPT = os.path.join(ROOT, "scripts", "check_pending.py")
LIMITS = os.path.join(ROOT, "signoff", "uwb_timing.limits.toml")
LOCKED = os.path.join(ROOT, "tests", "cases", "check_pending", "pending")


def locked_rows():
    with open(LOCKED) as handle:
        return handle.read().splitlines()


def fake_root(folder, rows, built=(), limits=True):
    """Write the limits, a pending list and the built parts' files."""
    os.makedirs(os.path.join(folder, "signoff"))
    if limits:
        shutil.copy(LIMITS, os.path.join(folder, "signoff"))
    if rows is not None:
        with open(os.path.join(folder, "signoff", "pending"), "w") as handle:
            handle.write("\n".join(rows) + "\n")
    for path in built:
        full = os.path.join(folder, *path.split("/"))
        os.makedirs(os.path.dirname(full), exist_ok=True)
        with open(full, "w") as handle:
            handle.write("# made by the test\n")


def without(rows, *keys):
    return [row for row in rows if not row.split() or row.split()[0] not in keys]


def replaced(rows, key, row):
    return [row if line.split() and line.split()[0] == key else line for line in rows]


def expect(passes, reason, rows, built=(), limits=True):
    with tempfile.TemporaryDirectory() as folder:
        fake_root(folder, rows, built, limits)
        result = subprocess.run(
            [sys.executable, SCRIPT, folder], capture_output=True, text=True, timeout=60
        )
    output = result.stdout + result.stderr
    lines = output.strip().splitlines()
    assert "Traceback" not in output, output.strip()
    assert lines, "no output"
    if passes:
        assert result.returncode == 0, f"exit {result.returncode}: {output.strip()}"
        assert lines[-1].startswith("check-pending: PASS ("), output.strip()
    else:
        assert result.returncode != 0, f"exit 0: {output.strip()}"
        assert lines[-1].startswith("check-pending: FAIL ("), output.strip()
    assert reason in output, f"no '{reason}' in: {output.strip()}"


def locked_list_passes():
    expect(True, "PASS (35 rows)", locked_rows())


def consistent_list_passes():
    rows = without(locked_rows(), "tupra:primitive:delay_cell", "tupra:check:footprint")
    expect(True, "PASS (33 rows)", rows, built=["tupra/delay_cell.tcl", "scripts/footprint.py"])


def listed_part_that_exists_fails():
    expect(False, "tupra:primitive:mirror is listed", locked_rows(), built=["tupra/mirror.tcl"])


def part_neither_built_nor_listed_fails():
    rows = without(locked_rows(), "tupra:view:uwb_timing_lef")
    expect(False, "tupra:view:uwb_timing_lef: views/uwb_timing.lef does not exist", rows)


def garbled_row_fails():
    expect(False, "unknown key form", locked_rows() + ["tupra:primitive not built yet"])


def row_without_reason_fails():
    rows = replaced(locked_rows(), "tupra:study:crossings", "tupra:study:crossings")
    expect(False, "tupra:study:crossings has no reason", rows)


def unknown_spec_row_fails():
    expect(False, "unknown spec row jitter", locked_rows() + ["uwb_timing:spec:jitter not met yet"])


def unknown_fault_fails():
    rows = locked_rows() + ["uwb_timing:faults:shorted_gate_resistor not caught yet"]
    expect(False, "unknown fault shorted_gate_resistor", rows)


def duplicate_key_fails():
    expect(False, "listed twice", locked_rows() + ["tupra:primitive:ladder still not built"])


def missing_pending_fails():
    expect(False, "no signoff/pending", None)


def missing_limits_fails():
    expect(False, "no signoff/uwb_timing.limits.toml", locked_rows(), limits=False)


def tool_reason_on_spec_passes():
    row = "uwb_timing:spec:isolation tool: no S-parameter analysis in the signoff yet"
    expect(True, "PASS (35 rows)", replaced(locked_rows(), "uwb_timing:spec:isolation", row))


def tool_reason_on_part_fails():
    row = "tupra:primitive:ladder tool: magic cannot draw it"
    expect(False, "for signoff keys only", replaced(locked_rows(), "tupra:primitive:ladder", row))


suite = Suite("check_pending")
suite.case("locked list passes on an empty root", locked_list_passes)
suite.case("consistent list passes", consistent_list_passes)
suite.case("listed part that exists fails", listed_part_that_exists_fails)
suite.case("part neither built nor listed fails", part_neither_built_nor_listed_fails)
suite.case("garbled row fails", garbled_row_fails)
suite.case("row without reason fails", row_without_reason_fails)
suite.case("unknown spec row fails", unknown_spec_row_fails)
suite.case("unknown fault fails", unknown_fault_fails)
suite.case("duplicate key fails", duplicate_key_fails)
suite.case("missing pending file fails", missing_pending_fails)
suite.case("missing limits file fails", missing_limits_fails)
suite.case("tool: row on a spec key passes", tool_reason_on_spec_passes)
suite.case("tool: row on a part fails", tool_reason_on_part_fails)
suite.finish()
