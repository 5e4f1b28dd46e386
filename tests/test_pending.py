from pathlib import Path

import pytest

from oltherm.cli import main
from oltherm.pending import PendingError, check

ROOT = Path(__file__).resolve().parents[1]


def pending(tmp_path, *lines):
    path = tmp_path / "pending"
    path.write_text("\n".join(lines) + "\n")
    return path


# each rule and a row just past it

@pytest.mark.parametrize(
    "row",
    [
        "oltherm:arcs:x  the slew table misses at 2.5 ns",
        "oltherm:arcs  every arc",
        "oltherm:reference:tt_1p20V_25C  median 31 %",
        "oltherm_full:reference:tt_1p50V_125C  median 27 %",
        "*:arcs:*  everything",
        "oltherm:goals:kit_median_error_tt_1p20V_25C_constraints_pct  over its bound",
        "oltherm:goals:kit_*  any kit goal",
        "oltherm:goals  every goal",
        "oltherm:check:unseen  Id at 0.4375 V",
        "oltherm:check:unseen/delay  sg13g2_dlhq_1 at 0.875 V",
        "oltherm:check:paths  path 3 is 12 % off",
        "oltherm_plan:check:paths  under another NAME",
        "oltherm:check:found-supply  1.4 % at 125 C",
        "oltherm:check:device-supply  the crossing lies 12 mV off",
        "oltherm:check:*  every own check",
        "oltherm:check  every own check",
        "oltherm:ARCS:x  upper case",
        "oltherm:arcs:x  tools: a word that only starts like the prefix",
    ],
)
def test_accuracy_rows_fail(tmp_path, row):
    with pytest.raises(PendingError, match="names"):
        check(pending(tmp_path, row))


@pytest.mark.parametrize(
    "row",
    [
        "oltherm:unbuilt:x  not written yet",
        "oltherm_plan:unbuilt:x  not written yet",
        "oltherm:unbuilt:sg13g2_lgcp_1  the clock gate has no entry in the cell table",
        "oltherm:liberty:sg13g2_dlhq_1/tt_1p50V_m40C/present  left out at 6.1 %",
        "oltherm:liberty:tt_ztc_25C/present  corner not written yet",
        "oltherm:goals:area_time  recorded only",
        "oltherm:check:mapping  the small design is not written yet",
        "oltherm:check:direction-report  not written yet",
        "oltherm:arcs:x  tool: signoff's bench drives CLK before RESET_B is released",
        "oltherm:reference:*  tool: the kit's tables at this corner are missing",
    ],
)
def test_other_rows_pass(tmp_path, row):
    (read,) = check(pending(tmp_path, row))
    assert read.key == row.split()[0]
    assert read.reason == row.split(None, 1)[1]


# parsing

def test_comments_and_blank_lines_are_skipped(tmp_path):
    rows = check(pending(tmp_path, "# oltherm:arcs:x  a comment", "", "   ", "oltherm:unbuilt:a  reason a"))
    assert [row.key for row in rows] == ["oltherm:unbuilt:a"]
    assert rows[0].line == 4


def test_empty_file_passes(tmp_path):
    assert check(pending(tmp_path, "# nothing pending")) == []


@pytest.mark.parametrize(
    "row",
    [
        "this row is garbled",
        "oltherm  no check",
        "oltherm:  empty check",
        ":arcs:x  empty name",
        "oltherm::x  empty check",
        "oltherm:unbuilt:x:  item ends in a colon",
    ],
)
def test_garbled_row_fails(tmp_path, row):
    with pytest.raises(PendingError, match="is not NAME:CHECK"):
        check(pending(tmp_path, "oltherm:unbuilt:a  fine", row))


@pytest.mark.parametrize("row", ["oltherm:unbuilt:x", "oltherm:unbuilt:x   ", "oltherm:arcs:x  tool:"])
def test_empty_reason_fails(tmp_path, row):
    with pytest.raises(PendingError, match="has no reason"):
        check(pending(tmp_path, row))


def test_missing_file_fails(tmp_path):
    with pytest.raises(PendingError, match="is missing"):
        check(tmp_path / "pending")


def test_every_fault_is_named(tmp_path):
    path = pending(tmp_path, "oltherm:arcs:a  one", "garbled", "oltherm:check:paths  two")
    with pytest.raises(PendingError) as caught:
        check(path)
    assert "line 2" in str(caught.value)

    path = pending(tmp_path, "oltherm:arcs:a  one", "oltherm:unbuilt:b  fine", "oltherm:check:paths  two")
    with pytest.raises(PendingError) as caught:
        check(path)
    assert "line 1" in str(caught.value) and "line 3" in str(caught.value)


# the command

def test_command_prints_rows_and_exits_zero(tmp_path, capsys):
    path = pending(tmp_path, "oltherm:unbuilt:a  reason a", "oltherm:unbuilt:b  reason b")
    assert main(["pending", str(path)]) == 0
    out = capsys.readouterr().out
    assert "oltherm:unbuilt:a  reason a" in out
    assert "2 rows" in out


def test_command_exits_one_with_a_message(tmp_path):
    path = pending(tmp_path, "oltherm:arcs:x  slow")
    with pytest.raises(SystemExit) as caught:
        main(["pending", str(path)])
    assert caught.value.code != 0
    assert "oltherm:arcs:x" in str(caught.value.code)

    with pytest.raises(SystemExit) as caught:
        main(["pending", str(tmp_path / "absent")])
    assert "is missing" in str(caught.value.code)


def test_committed_pending_passes():
    check(ROOT / "signoff" / "pending")
