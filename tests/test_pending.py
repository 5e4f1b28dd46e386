from pathlib import Path

import pytest

from oltherm.cli import main
from oltherm.pending import PendingError, check, release_check, xfails

ROOT = Path(__file__).resolve().parents[1]
KEY = "oltherm_plan:xfail:spacing-dlhq_1-d_to_q"
ROW = f"{KEY}  doubling the gaps moves the D to Q delay by 0.15 %"
STRICT = ("strict=True,", f'reason="{KEY}: "', '"net8 and net9 relax by leakage",')


@pytest.fixture(autouse=True)
def project(tmp_path, monkeypatch):
    """Each test runs in a small project whose one test file has no xfail."""
    monkeypatch.chdir(tmp_path)
    (tmp_path / "tests").mkdir()
    write_test(tmp_path, "test_plain.py", "def test_plain():", "    assert True")


def pending(tmp_path, *lines):
    path = tmp_path / "pending"
    path.write_text("\n".join(lines) + "\n")
    return path


def write_test(tmp_path, name, *lines):
    path = tmp_path / "tests" / name
    path.write_text("\n".join(lines) + "\n")
    return path


def marked(tmp_path, *marker):
    """A test file with one parametrised case under the given xfail marker."""
    return write_test(
        tmp_path,
        "test_marked.py",
        "import pytest",
        "",
        "",
        "@pytest.mark.parametrize(",
        '    "gap",',
        "    [",
        "        pytest.param(",
        "            2.0,",
        "            marks=pytest.mark.xfail(",
        *(f"                {line}" for line in marker),
        "            ),",
        "        ),",
        "    ],",
        ")",
        "def test_gap(gap):",
        "    assert gap < 1",
    )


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
        "oltherm:check:unseen-devices  threshold at 40 C",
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


# the release guard

def test_release_refuses_a_single_row(tmp_path):
    path = pending(tmp_path, "# one part open", "oltherm_plan:unbuilt:a  not built")
    assert [row.key for row in check(path)] == ["oltherm_plan:unbuilt:a"]
    with pytest.raises(PendingError, match="holds 1 rows"):
        release_check(path)


def test_release_passes_a_file_of_comments_only(tmp_path):
    assert release_check(pending(tmp_path, "# nothing pending", "")) == []


def test_release_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(PendingError, match="is missing"):
        release_check(tmp_path / "pending")
    with pytest.raises(PendingError, match="is not NAME:CHECK"):
        release_check(pending(tmp_path, "garbled"))


def test_release_command_exits_with_the_rows(tmp_path):
    path = pending(tmp_path, "oltherm_plan:unbuilt:a  reason a")
    assert main(["pending", str(path)]) == 0
    with pytest.raises(SystemExit) as caught:
        main(["pending", "--release", str(path)])
    assert "oltherm_plan:unbuilt:a" in str(caught.value.code)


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


def test_command_names_an_unlisted_xfail(tmp_path):
    marked(tmp_path, *STRICT)
    path = pending(tmp_path, "oltherm:unbuilt:a  reason a")
    with pytest.raises(SystemExit) as caught:
        main(["pending", str(path)])
    assert f"{KEY} has no row" in str(caught.value.code)


# strict xfails and their rows

def test_strict_xfail_with_its_row_passes(tmp_path):
    marked(tmp_path, *STRICT)
    (found,) = xfails()
    assert found.file == Path("tests/test_marked.py")
    assert found.line == 9
    assert found.strict
    assert found.key == KEY
    assert [row.key for row in check(pending(tmp_path, ROW))] == [KEY]


def test_strict_xfail_without_a_row_fails(tmp_path):
    marked(tmp_path, *STRICT)
    with pytest.raises(PendingError, match=f"tests/test_marked.py line 9: strict xfail {KEY} has no row"):
        check(pending(tmp_path, "oltherm:unbuilt:a  reason a"))


def test_row_without_an_xfail_fails(tmp_path):
    with pytest.raises(PendingError, match=f"line 2: {KEY} has no strict xfail"):
        check(pending(tmp_path, "oltherm:unbuilt:a  reason a", ROW))


@pytest.mark.parametrize(
    "marker",
    [
        (f'reason="{KEY}: leakage",',),
        ("strict=False,", f'reason="{KEY}: leakage",'),
        ("strict=STRICT,", f'reason="{KEY}: leakage",'),
        ('strict="True",', f'reason="{KEY}: leakage",'),
    ],
)
def test_xfail_that_is_not_strict_fails(tmp_path, marker):
    marked(tmp_path, *marker)
    with pytest.raises(PendingError, match="tests/test_marked.py line 9: xfail without strict=True"):
        check(pending(tmp_path, ROW))


@pytest.mark.parametrize(
    "line, lines",
    [
        (3, ("@pytest.mark.xfail", "def test_bare():", "    pass")),
        (4, ("def test_called():", f'    pytest.xfail("{KEY}: at run time")')),
    ],
)
def test_xfail_outside_a_strict_marker_fails(tmp_path, line, lines):
    write_test(tmp_path, "test_other.py", "import pytest", "", *lines)
    with pytest.raises(PendingError, match=f"tests/test_other.py line {line}: xfail"):
        check(pending(tmp_path, "oltherm:unbuilt:a  reason a"))


@pytest.mark.parametrize(
    "reason",
    [
        None,
        '"net8 and net9 relax by leakage"',
        f'"{KEY} net8 and net9 relax by leakage"',
        f'"{KEY}:"',
        f'"{KEY}: "',
        '"oltherm:xfail:spacing-dlhq_1-d_to_q: another NAME"',
        '"oltherm_plan:xfail:: no item"',
        f'f"{KEY}: {{GAP}}"',
        "REASON",
    ],
)
def test_reason_without_a_key_fails(tmp_path, reason):
    marked(tmp_path, "strict=True,", *([f"reason={reason},"] if reason else []))
    with pytest.raises(PendingError, match="tests/test_marked.py line 9: the xfail reason must"):
        check(pending(tmp_path, ROW))


@pytest.mark.parametrize(
    "text",
    ["def test_gap(:\n    pass\n", "import pytest\n\x00\n", "\tdef test_indented():\n    pass\n"],
)
def test_garbled_test_file_fails(tmp_path, text):
    (tmp_path / "tests" / "test_garbled.py").write_text(text)
    with pytest.raises(PendingError, match="tests/test_garbled.py line [0-9]+: does not parse"):
        check(pending(tmp_path, "oltherm:unbuilt:a  reason a"))


def test_folder_without_test_files_fails(tmp_path):
    (tmp_path / "tests" / "test_plain.py").unlink()
    (tmp_path / "tests" / "conftest.py").write_text("import pytest\n")
    with pytest.raises(PendingError, match="tests holds no test_"):
        check(pending(tmp_path, "oltherm:unbuilt:a  reason a"))
    with pytest.raises(PendingError, match="absent holds no test_"):
        xfails(tmp_path / "absent")


def test_every_xfail_fault_is_named(tmp_path):
    marked(tmp_path, 'reason="leakage",')
    write_test(tmp_path, "test_garbled.py", "def test_gap(:")
    with pytest.raises(PendingError) as caught:
        check(pending(tmp_path, "oltherm:arcs:x  slow"))
    message = str(caught.value)
    assert "pending line 1: oltherm:arcs:x names" in message
    assert "test_garbled.py line 1: does not parse" in message
    assert "test_marked.py line 9: xfail without strict=True" in message
    assert "test_marked.py line 9: the xfail reason must" in message


# the repository

def test_committed_pending_passes():
    rows = check(ROOT / "signoff" / "pending", ROOT / "tests")
    assert KEY in {row.key for row in rows}
    assert KEY in {xfail.key for xfail in xfails(ROOT / "tests")}
