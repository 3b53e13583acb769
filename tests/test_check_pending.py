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


CLEAN_SPACERS = "# made by the test\ncount 0\n"
TWO_SPACERS = "# made by the test\nspacer t1 a b 0.800\nspacer t2 c d 1.000\ncount 2\n"


def fake_root(folder, rows, built=(), limits=True, config="", spacers=None):
    """Write the limits, a pending list, a configuration, spacer reports and the built parts' files."""
    os.makedirs(os.path.join(folder, "signoff"))
    if limits:
        shutil.copy(LIMITS, os.path.join(folder, "signoff"))
    if rows is not None:
        with open(os.path.join(folder, "signoff", "pending"), "w") as handle:
            handle.write("\n".join(rows) + "\n")
    if config is not None:
        with open(os.path.join(folder, "signoff", "uwb_timing.toml"), "w") as handle:
            handle.write(config)
    for block, report in (spacers or {"uwb_timing": TWO_SPACERS}).items():
        os.makedirs(os.path.join(folder, "blocks", block))
        with open(os.path.join(folder, "blocks", block, "floorplan.tcl"), "w") as handle:
            handle.write("# made by the test\n")
        if report is not None:
            os.makedirs(os.path.join(folder, "build", "floorplan"), exist_ok=True)
            with open(os.path.join(folder, "build", "floorplan", f"{block}.spacers"), "w") as handle:
                handle.write(report)
    for path in built:
        full = os.path.join(folder, *path.split("/"))
        os.makedirs(os.path.dirname(full), exist_ok=True)
        with open(full, "w") as handle:
            handle.write("# made by the test\n")


def without(rows, *keys):
    return [row for row in rows if not row.split() or row.split()[0] not in keys]


def replaced(rows, key, row):
    return [row if line.split() and line.split()[0] == key else line for line in rows]


def expect(passes, reason, rows, built=(), limits=True, config="", spacers=None):
    with tempfile.TemporaryDirectory() as folder:
        fake_root(folder, rows, built, limits, config, spacers)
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


def fault_entry(name=None, patch=None):
    lines = ["[[fault]]"]
    if name:
        lines.append(f'name = "{name}"')
    if patch:
        lines.append(f'patch = "tests/faults/{patch}.patch"')
    lines.append('fails = "spec:unit_delay_slow"')
    return "\n".join(lines) + "\n"


def locked_list_passes():
    expect(True, "PASS (37 rows)", locked_rows())


def consistent_list_passes():
    rows = without(locked_rows(), "tupra:primitive:delay_cell", "tupra:check:footprint")
    expect(True, "PASS (35 rows)", rows, built=["tupra/delay_cell.tcl", "scripts/footprint.py"])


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
    expect(True, "PASS (37 rows)", replaced(locked_rows(), "uwb_timing:spec:isolation", row))


def tool_reason_on_part_fails():
    row = "tupra:primitive:ladder tool: magic cannot draw it"
    expect(False, "for signoff keys only", replaced(locked_rows(), "tupra:primitive:ladder", row))


def patch_without_entry_stays_listed():
    expect(True, "PASS (37 rows)", locked_rows(), built=["tests/faults/small_shunt.patch"])


def fault_entry_with_row_fails():
    config = fault_entry(patch="wide_starving_pfet")
    expect(False, "tupra:fault:wide_starving_pfet is listed but signoff/uwb_timing.toml has the [[fault]] entry",
           locked_rows(), config=config)


def fault_entry_without_row_passes():
    rows = without(locked_rows(), "tupra:fault:no_delay_line_ring")
    expect(True, "PASS (36 rows)", rows, config=fault_entry(name="no_delay_line_ring", patch="ring_gone"))


def fault_row_missing_fails():
    rows = without(locked_rows(), "tupra:fault:small_shunt")
    expect(False, "has no [[fault]] entry small_shunt and signoff/pending does not list it", rows,
           built=["tests/faults/small_shunt.patch"])


def one_half_of_a_pair_stays_listed():
    config = fault_entry(name="shorted_gate_resistor_edge")
    expect(True, "PASS (37 rows)", locked_rows(), config=config)
    rows = without(locked_rows(), "tupra:fault:shorted_gate_resistor")
    expect(False, "has no [[fault]] entry shorted_gate_resistor_sidelobe", rows, config=config)


def both_halves_drop_the_row():
    config = fault_entry(name="shorted_gate_resistor_sidelobe") + fault_entry(name="shorted_gate_resistor_edge")
    expect(False, "tupra:fault:shorted_gate_resistor is listed", locked_rows(), config=config)


def bench_with_row_fails():
    config = '[[bench]]\nname = "mc"\ndeck = "build/benches/mc.spice"\n'
    expect(False, "tupra:bench:mc is listed but signoff/uwb_timing.toml has the [[bench]] mc", locked_rows(), config=config)


def bench_row_missing_fails():
    config = '[[bench]]\nname = "delay"\ndeck = "build/benches/delay.spice"\n'
    expect(False, "has no [[bench]] mc and signoff/pending does not list it",
           without(locked_rows(), "tupra:bench:mc"), config=config)


def garbled_config_fails():
    expect(False, "cannot tell whether it is built: cannot read signoff/uwb_timing.toml", locked_rows(),
           config="[[fault]\nname = 1\n")


def missing_config_fails():
    expect(False, "cannot tell whether it is built: no signoff/uwb_timing.toml", locked_rows(), config=None)


def fault_without_name_or_patch_fails():
    expect(False, "has neither a name nor a patch", locked_rows(), config='[[fault]]\ncommand = "make check-rings"\n')


def clean_floorplans_drop_the_row():
    spacers = {"uwb_timing": CLEAN_SPACERS, "uwb_gate": CLEAN_SPACERS}
    expect(False, "tupra:floorplan:no_spacers is listed but no floorplan holds a spacer", locked_rows(), spacers=spacers)
    expect(True, "PASS (36 rows)", without(locked_rows(), "tupra:floorplan:no_spacers"), spacers=spacers)


def one_spaced_floorplan_keeps_the_row():
    spacers = {"uwb_timing": CLEAN_SPACERS, "uwb_gate": TWO_SPACERS}
    expect(True, "PASS (37 rows)", locked_rows(), spacers=spacers)
    expect(False, "floorplans hold spacers (uwb_gate has 2)", without(locked_rows(), "tupra:floorplan:no_spacers"),
           spacers=spacers)


def missing_spacer_report_fails():
    expect(False, "no build/floorplan/uwb_gate.spacers", locked_rows(),
           spacers={"uwb_timing": CLEAN_SPACERS, "uwb_gate": None})


def garbled_spacer_report_fails():
    report = "# made by the test\nspacer t1 a b 0.800\ncount 0\n"
    expect(False, "the closing count does not match its 1 spacer lines", locked_rows(), spacers={"uwb_timing": report})
    expect(False, "cannot read 'spacer t1 a'", locked_rows(),
           spacers={"uwb_timing": "spacer t1 a\ncount 1\n"})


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
suite.case("patch without its entry stays listed", patch_without_entry_stays_listed)
suite.case("fault entry with its row fails", fault_entry_with_row_fails)
suite.case("fault entry without its row passes", fault_entry_without_row_passes)
suite.case("fault neither run nor listed fails", fault_row_missing_fails)
suite.case("one half of the shorted resistor pair stays listed", one_half_of_a_pair_stays_listed)
suite.case("both halves drop the shorted resistor row", both_halves_drop_the_row)
suite.case("mc bench with its row fails", bench_with_row_fails)
suite.case("mc bench neither built nor listed fails", bench_row_missing_fails)
suite.case("garbled configuration fails", garbled_config_fails)
suite.case("missing configuration fails", missing_config_fails)
suite.case("fault with neither name nor patch fails", fault_without_name_or_patch_fails)
suite.case("clean floorplans drop the spacer row", clean_floorplans_drop_the_row)
suite.case("one spaced floorplan keeps the spacer row", one_spaced_floorplan_keeps_the_row)
suite.case("missing spacer report fails", missing_spacer_report_fails)
suite.case("garbled spacer report fails", garbled_spacer_report_fails)
suite.finish()
