# Pending list rule

import subprocess
import sys
from pathlib import Path

import pytest

from elkin.checks import pending

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "pending"
BRIEF_ONLY = (CASES / "brief_only").read_text()


def run(path, capsys):
    code = pending.main([str(path)])
    captured = capsys.readouterr()
    print(f"{Path(path).name}: exit {code}")
    return code, captured.out, captured.err


def test_brief_only_passes(capsys):
    code, out, _ = run(CASES / "brief_only", capsys)
    assert code == 0
    assert "brief:ring_nand3" in out
    assert "pending: 4 rows" in out.splitlines()[-1]
    assert pending.accuracy_rows(BRIEF_ONLY) == []


def test_committed_list_passes(capsys):
    code, out, _ = run(ROOT / "signoff" / "pending", capsys)
    assert code == 0, out
    assert "no accuracy row" in out


@pytest.mark.parametrize("key", [
    "elkin:arcs",
    "elkin:arcs:nand3_x1/tt/A/fall",
    "elkin:reference",
    "elkin:reference:median",
    "elkin:spec",
    "elkin:spec:ring_inv_freq",
    "elkin:spec:ring_nand3_power_error_pct",
    "elkin:spec:stage_error",
    "elkin:spec:stack_vt_error",
    "elkin:spec:energy",
    "elkin:spec:hidden",
    "elkin:spec:sta_power_error",
    "elkin:spec:paths_error",
    "elkin:spec:tables_error",
    "elkin:spec:kit_power_error",
    "elkin:spec:ring_inv_freq/schematic",
    "elkin:spec:*",
    "elkin:spec:ring*",
    "elkin:spec:*_freq",
    "elkin:*",
    "elkin:*:mapping_errors",
    "elk*:arcs",
    "*:reference",
    "*:spec:ring_inv_freq",
    "elkin-dense:arcs",
])
def test_accuracy_row_fails(key, tmp_path, capsys):
    text = BRIEF_ONLY + f"{key}  tool: signoff misreads this figure\n"
    assert pending.accuracy_rows(text) == [key]

    list_file = tmp_path / "pending"
    list_file.write_text(text)
    code, _, err = run(list_file, capsys)
    assert code == 1
    assert key in err


@pytest.mark.parametrize("key", [
    "elkin:spec:mapping_errors",
    "elkin:spec:mapping*",
    "elkin:spec:rin",
    "elkin:liberty:inv_x4/tt/present",
    "elkin:faults:stack_no_body",
    "uart:arcs",
    "elkinx:arcs",
    "brief:stage_model",
])
def test_other_row_passes(key):
    text = BRIEF_ONLY + f"{key}  some reason here\n"
    print(f"{key}: not an accuracy row")
    assert pending.accuracy_rows(text) == []


def test_other_checks_file_passes(capsys):
    code, out, _ = run(CASES / "other_checks", capsys)
    assert code == 0
    assert "elkin:spec:mapping_errors" in out


@pytest.mark.parametrize("case, key", [("accuracy_first", "elkin:arcs"), ("accuracy_last", "elkin:spec:ring_inv_freq")])
def test_accuracy_row_fails_in_any_place(case, key, capsys):
    code, out, err = run(CASES / case, capsys)
    assert code == 1
    assert key in err
    assert "brief:corner_ss" in out


def test_missing_file_fails(capsys):
    code, _, err = run(CASES / "absent", capsys)
    assert code == 1
    assert "cannot read" in err


@pytest.mark.parametrize("case, words", [
    ("garbled_no_reason", "brief:ring_nand3 has no reason"),
    ("garbled_key", "ring_nand3 is not brief:NAME"),
])
def test_garbled_line_fails(case, words, capsys):
    code, _, err = run(CASES / case, capsys)
    assert code == 1
    assert words in err
    with pytest.raises(pending.PendingError):
        pending.accuracy_rows((CASES / case).read_text())


@pytest.mark.parametrize("line", [
    "brief:  not built yet",
    "brief:ring:inv  not built yet",
    "elkin::arcs  a reason",
    "elkin:spec:  a reason",
    "  brief:ring_inv  not built yet",
    "brief:ring_inv  again",
])
def test_garbled_key_forms_fail(line):
    print(f"{line.strip()!r}: garbled")
    with pytest.raises(pending.PendingError):
        pending.accuracy_rows(BRIEF_ONLY + "brief:ring_inv  not built yet\n" + line + "\n")


def test_command_line_prints_rows_and_count():
    result = subprocess.run(
        [sys.executable, "-m", "elkin.checks.pending", str(CASES / "brief_only")],
        cwd=ROOT, capture_output=True, text=True, check=False,
    )
    print(result.stdout)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert lines[0].startswith("brief:cell_inv_x4")
    assert lines[-1].startswith("pending: 4 rows")


@pytest.mark.parametrize("key, reason, accuracy", [
    ("elkin:arcs:nand3_x1/tt/energy/A", "tool: signoff starts hidden power from the DC operating point", False),
    ("elkin:arcs:nand3_x1/tt/energy/A", "signoff starts hidden power from the DC operating point", True),
    ("elkin:arcs:nand3_x1/tt/delay/A-Y/fall", "tool: signoff misreads this figure", True),
    ("elkin:arcs:nand3_x1/tt/energy/*", "tool: signoff misreads this figure", True),
    ("elkin:arcs:*/tt/energy/A", "tool: signoff misreads this figure", True),
    ("elkin:arcs:nand3_x1/tt/leakage/A", "tool: signoff misreads this figure", True),
    ("elkin:arcs", "tool: signoff misreads this figure", True),
])
def test_only_a_named_energy_item_may_stand_as_a_tool_row(key, reason, accuracy):
    print(f"{key} with reason {reason!r}: accuracy row {accuracy}")
    assert pending.is_accuracy(key, reason=reason) is accuracy
    rows, problems = pending.parse(BRIEF_ONLY + f"{key}  {reason.strip()}\n")
    assert not problems
