import json

import pytest

from oltherm import kit_report as kit
from oltherm.markdown import read_tables

CORNERS = [
    "tt_1p20V_m40C",
    "tt_1p20V_25C",
    "tt_1p20V_125C",
    "tt_1p50V_m40C",
    "tt_1p50V_25C",
    "tt_1p50V_125C",
    "tt_ztc_25C",
    "tt_ztc_125C",
]
FLIP_FLOP = ("sg13g2_dfrbp_1", "CLK-Q", "rising_edge")
LATCH = ("sg13g2_dlhq_1", "D-Q", "combinational")
GATE = ("sg13g2_lgcp_1", "CLK-GCLK", "combinational")
HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps"
KIT_PS = 100.0
RUN = ("abc1234", "2026-12-20")

# errors in % of each arc's entries in the CSV's order, and the medians of the absolute error by hand
ERRORS = {
    "tt_1p20V_25C": {
        FLIP_FLOP: [5.0, -2.0, 1.0],
        LATCH: [2.0, -6.0, 1.0],
    },
    "tt_1p50V_25C": {
        FLIP_FLOP: [-4.0, 3.0, 0.5, 1.5],
        GATE: [-3.0, 3.0],
    },
}
MEDIANS = {"tt_1p20V_25C": 2.0, "tt_1p50V_25C": 3.0}
# the extracted CI corner: signed medians -3 (flip-flop), +1 (clock gate) and -2 (all), absolute median 3
EXTRACTED = {"tt_1p20V_25C_pex": {FLIP_FLOP: [-3.0, -5.0, -1.0], GATE: [-2.0, 4.0]}}
RUN_CORNERS = CORNERS + ["tt_1p20V_25C_pex"]
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _note(corner):
    return f"corner {corner} was not compared: the kit ships none of its cells at {corner}"


def _write_csv(path, errors):
    lines = [HEADER]
    for (cell, arc, timing_type), values in errors.items():
        for k, error in enumerate(values):
            own = KIT_PS * (1 + error / 100)
            lines.append(f"{cell},{arc},{timing_type},{TABLES[k % 4]},{k} 0,{own:.4f},{KIT_PS:.4f}")
    path.write_text("\n".join(lines) + "\n")


def _signoff(folder, errors=ERRORS, medians=MEDIANS, noted=None):
    """A signoff folder with report.json and a reference CSV for each compared corner."""
    if noted is None:
        noted = [c for c in CORNERS if c not in errors]
    models = folder / "models"
    models.mkdir(parents=True)
    for corner, arcs in errors.items():
        _write_csv(models / f"reference.{corner}.csv", arcs)
    kinds = {c: "extracted" if c.endswith("_pex") else "plain" for c in errors}
    report = {
        "version": "1.6c",
        "name": folder.name,
        "figures": {f"kit_median_error_{c}_{kinds[c]}_pct": medians[c] for c in errors},
        "checks": {
            "reference": {
                "status": "pass",
                "items": [{"name": f"{c}/{kinds[c]}", "status": "pass"} for c in errors],
                "notes": [_note(c) for c in noted] + ["the kit's tables are interpolated at our index points"],
            }
        },
    }
    (folder / "report.json").write_text(json.dumps(report))
    return folder


def _report(folders, out, corners=CORNERS):
    path, *pictures = kit.kit_report(folders, out, corners, run=RUN)
    return path.read_text(), pictures


def _both(tmp_path, median=3.0):
    """The plain folder and the extracted CI corner's, which notes nothing, as signoff writes it."""
    extracted = _signoff(tmp_path / "oltherm_pex", EXTRACTED, {"tt_1p20V_25C_pex": median}, noted=[])
    return [_signoff(tmp_path / "oltherm"), extracted]


# the clean case

def test_two_compared_corners_give_their_medians_worst_errors_and_histograms(tmp_path):
    text, pictures = _report([_signoff(tmp_path / "signoff")], tmp_path / "reports")
    tables = read_tables(text)

    header, rows = tables["Arcs at tt_1p20V_25C"]
    row = {r[0]: dict(zip(header, r)) for r in rows}
    assert row[FLIP_FLOP[0]]["entries"] == "3"
    assert row[FLIP_FLOP[0]]["median error (%)"] == "+1.000"
    assert row[FLIP_FLOP[0]]["median absolute error (%)"] == "2.000"
    assert row[FLIP_FLOP[0]]["worst error (%)"] == "+5.000"
    assert row[LATCH[0]]["worst error (%)"] == "-6.000"
    assert row[LATCH[0]]["worst entry"] == "cell_fall 1 0"
    assert row["all arcs"]["median absolute error (%)"] == "2.000"
    assert row["all arcs"]["median error (%)"] == "+1.000"
    assert row["all arcs"]["worst entry"] == "sg13g2_dlhq_1 D-Q combinational, cell_fall 1 0"

    header, rows = tables["Arcs at tt_1p50V_25C"]
    row = {r[0]: dict(zip(header, r)) for r in rows}
    assert row[FLIP_FLOP[0]]["median absolute error (%)"] == "2.250"
    assert row[FLIP_FLOP[0]]["worst error (%)"] == "-4.000"
    assert row[GATE[0]]["median error (%)"] == "+0.000"
    assert row[GATE[0]]["worst error (%)"] == "-3.000"
    assert row["all arcs"]["median absolute error (%)"] == "3.000"

    assert "at commit abc1234 on 2026-12-20" in text
    assert "median of the absolute error" in text
    assert len(pictures) == 4 and all(p.is_file() for p in pictures)
    assert tmp_path / "reports" / "kit" / "tt_1p20V_25C.sg13g2_dfrbp_1.CLK-Q.rising_edge.png" in pictures


def test_the_six_corners_without_a_kit_library_are_listed(tmp_path):
    text, _ = _report([_signoff(tmp_path / "signoff")], tmp_path / "reports")
    header, rows = read_tables(text)["Corners not compared"]
    assert [r[0] for r in rows] == [c for c in CORNERS if c not in ERRORS]
    assert "Arcs at tt_1p20V_m40C" not in read_tables(text)


def test_a_corner_without_a_kit_library_is_listed_as_not_compared(tmp_path):
    errors = {"tt_1p20V_25C": ERRORS["tt_1p20V_25C"]}
    folder = _signoff(tmp_path / "signoff", errors=errors, noted=["tt_ztc_25C"])
    text, _ = _report([folder], tmp_path / "reports", corners=["tt_1p20V_25C", "tt_ztc_25C"])
    _, rows = read_tables(text)["Corners not compared"]
    assert rows == [["tt_ztc_25C", "signoff", "the kit ships none of its cells at tt_ztc_25C"]]


def test_worst_error_takes_the_first_of_equal_magnitudes():
    entries = [kit.Entry(FLIP_FLOP, "cell_rise", f"{k} 0", error, 0.0) for k, error in enumerate([1.0, -3.0, 3.0, -2.0])]
    assert kit.worst(entries).index == "1 0"
    assert kit.worst(entries[2:]).error_pct == 3.0


def test_histograms_are_the_same_bytes_on_a_second_run(tmp_path):
    folder = _signoff(tmp_path / "signoff")
    _, first = _report([folder], tmp_path / "first")
    _, second = _report([folder], tmp_path / "second")
    assert [p.read_bytes() for p in first] == [p.read_bytes() for p in second]


# missing, stray and garbled files

def test_a_compared_corner_without_its_csv_fails(tmp_path):
    folder = _signoff(tmp_path / "signoff")
    (folder / "models" / "reference.tt_1p50V_25C.csv").unlink()
    with pytest.raises(kit.KitReportError, match="reference.tt_1p50V_25C.csv is missing"):
        _report([folder], tmp_path / "reports")


def test_a_csv_of_a_corner_that_was_not_compared_fails(tmp_path):
    folder = _signoff(tmp_path / "signoff")
    _write_csv(folder / "models" / "reference.tt_ztc_25C.csv", ERRORS["tt_1p20V_25C"])
    with pytest.raises(kit.KitReportError, match="tt_ztc_25C, which signoff did not compare"):
        _report([folder], tmp_path / "reports")


@pytest.mark.parametrize(
    "text, message",
    [
        ("cell,arc,timing_type,table,index,own,kit\n", "header is"),
        (f"{HEADER}\nsg13g2_dfrbp_1,CLK-Q,rising_edge,cell_rise,0 0,fast,100.0\n", "not a number"),
        (f"{HEADER}\nsg13g2_dfrbp_1,CLK-Q,rising_edge,cell_rise,0 0,0.0,100.0\n", "not a positive number"),
        (f"{HEADER}\nsg13g2_dfrbp_1,CLK-Q,rising_edge,cell_rise,0 0,101.0\n", "cannot read"),
        (f"{HEADER}\nsg13g2_dfrbp_1,CLK-Q,rising_edge,setup_rising,0 0,101.0,100.0\n", "is not one of"),
        ("", "is empty"),
        (f"{HEADER}\n", "no entries"),
    ],
    ids=["header", "text", "zero", "short row", "table", "empty", "header only"],
)
def test_a_garbled_csv_fails(tmp_path, text, message):
    folder = _signoff(tmp_path / "signoff")
    (folder / "models" / "reference.tt_1p20V_25C.csv").write_text(text)
    with pytest.raises(kit.KitReportError, match=message):
        _report([folder], tmp_path / "reports")


def test_an_entry_given_twice_fails(tmp_path):
    folder = _signoff(tmp_path / "signoff")
    path = folder / "models" / "reference.tt_1p20V_25C.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines + [lines[1]]) + "\n")
    with pytest.raises(kit.KitReportError, match="given twice"):
        _report([folder], tmp_path / "reports")


def test_the_side_states_of_an_arc_are_arcs_of_their_own(tmp_path):
    """signoff names a timing group with a when by its state after an @, and both states share entry numbers."""
    low, high = ("sg13g2_dfrbp_1", "RESET_B-Q@!CLK", "clear"), ("sg13g2_dfrbp_1", "RESET_B-Q@CLK", "clear")
    errors = {"tt_1p20V_25C": {low: [1.0, -3.0], high: [4.0, 2.0]}, "tt_1p50V_25C": ERRORS["tt_1p50V_25C"]}
    text, pictures = _report([_signoff(tmp_path / "signoff", errors, {**MEDIANS, "tt_1p20V_25C": 2.5})], tmp_path / "reports")

    header, rows = read_tables(text)["Arcs at tt_1p20V_25C"]
    row = {r[1]: dict(zip(header, r)) for r in rows if r[0] == low[0]}
    assert row["RESET_B-Q@!CLK"]["worst error (%)"] == "-3.000"
    assert row["RESET_B-Q@CLK"]["worst error (%)"] == "+4.000"
    names = {p.name for p in pictures if "RESET_B" in p.name}
    assert names == {"tt_1p20V_25C.sg13g2_dfrbp_1.RESET_B-Q__CLK.clear.png", "tt_1p20V_25C.sg13g2_dfrbp_1.RESET_B-Q_CLK.clear.png"}


# report.json against the run

def test_a_corner_neither_compared_nor_noted_fails(tmp_path):
    folder = _signoff(tmp_path / "signoff", noted=[c for c in CORNERS if c not in ERRORS and c != "tt_ztc_125C"])
    with pytest.raises(kit.KitReportError, match="tt_ztc_125C of this run is neither compared nor noted"):
        _report([folder], tmp_path / "reports")


def test_a_corner_that_the_run_does_not_have_fails(tmp_path):
    folder = _signoff(tmp_path / "signoff")
    with pytest.raises(kit.KitReportError, match="tt_1p50V_25C, which is not a corner of this run"):
        _report([folder], tmp_path / "reports", corners=[c for c in CORNERS if c != "tt_1p50V_25C"])


def test_a_missing_report_or_reference_check_fails(tmp_path):
    folder = _signoff(tmp_path / "signoff")
    report = json.loads((folder / "report.json").read_text())

    report["checks"]["reference"]["items"] = []
    (folder / "report.json").write_text(json.dumps(report))
    with pytest.raises(kit.KitReportError, match="has no items"):
        _report([folder], tmp_path / "reports")

    del report["checks"]["reference"]
    (folder / "report.json").write_text(json.dumps(report))
    with pytest.raises(kit.KitReportError, match="has no reference check"):
        _report([folder], tmp_path / "reports")

    (folder / "report.json").unlink()
    with pytest.raises(kit.KitReportError, match="report.json is missing"):
        _report([folder], tmp_path / "reports")


# our median against signoff's figure

def test_a_median_that_disagrees_with_the_figure_fails(tmp_path):
    folder = _signoff(tmp_path / "signoff", medians={"tt_1p20V_25C": 2.0, "tt_1p50V_25C": 3.01})
    with pytest.raises(kit.KitReportError, match="kit_median_error_tt_1p50V_25C_plain_pct = 3.010000"):
        _report([folder], tmp_path / "reports")


def test_the_signed_median_is_not_taken_for_the_figure(tmp_path):
    folder = _signoff(tmp_path / "signoff", medians={"tt_1p20V_25C": 1.0, "tt_1p50V_25C": 3.0})
    with pytest.raises(kit.KitReportError, match="tt_1p20V_25C"):
        _report([folder], tmp_path / "reports")


def test_a_missing_figure_fails(tmp_path):
    folder = _signoff(tmp_path / "signoff")
    report = json.loads((folder / "report.json").read_text())
    del report["figures"]["kit_median_error_tt_1p20V_25C_plain_pct"]
    (folder / "report.json").write_text(json.dumps(report))
    with pytest.raises(kit.KitReportError, match="no figure kit_median_error_tt_1p20V_25C_plain_pct"):
        _report([folder], tmp_path / "reports")


def test_a_figure_within_the_rounding_of_the_csv_passes(tmp_path):
    # four decimals on 100 ps leave about 1e-4 % open around each error
    folder = _signoff(tmp_path / "signoff", medians={"tt_1p20V_25C": 2.00005, "tt_1p50V_25C": 3.0})
    text, _ = _report([folder], tmp_path / "reports")
    assert "gives kit_median_error_tt_1p20V_25C_plain_pct = 2.000050 %" in text


def test_constraint_rows_take_their_own_median_against_signoffs_constraint_figure(tmp_path):
    COLUMNS, kit_report, KitReportError = kit.COLUMNS, kit.kit_report, kit.KitReportError
    # our hold of -44 ps against the kit's -40 ps is -10 % (earlier), 21 ps against 20 ps +5 %; the constraint median
    # of 10, 5 and 0 % is 5 %, and the delay row stays in the plain group
    signoff = tmp_path / "signoff"
    (signoff / "models").mkdir(parents=True)
    rows = [
        "sg13g2_dfrbp_1,CLK-Q,rising_edge,cell_rise,0 0,110.000,100.000",
        "sg13g2_dfrbp_1,CLK-D,hold_rising,rise_constraint,0 0,-44.000,-40.000",
        "sg13g2_dfrbp_1,CLK-D,hold_rising,fall_constraint,0 0,21.000,20.000",
        "sg13g2_dfrbp_1,CLK-D,setup_rising,rise_constraint,0 0,100.000,100.000",
    ]
    (signoff / "models" / "reference.tt_1p20V_25C.csv").write_text(",".join(COLUMNS) + "\n" + "\n".join(rows) + "\n")
    report = {
        "name": "oltherm", "version": "x",
        "checks": {"reference": {"items": [{"name": "tt_1p20V_25C/plain", "status": "pass"}], "notes": []}},
        "figures": {"kit_median_error_tt_1p20V_25C_plain_pct": 10.0, "kit_median_error_tt_1p20V_25C_constraints_pct": 5.0},
    }
    (signoff / "report.json").write_text(json.dumps(report))
    paths = kit_report([signoff], tmp_path / "out", ["tt_1p20V_25C"], run=("abc1234", "2026-12-20"))
    text = paths[0].read_text()
    assert "### Constraints at tt_1p20V_25C" in text
    assert "| CLK-D | hold_rising | 2 | -2.500 | 7.500 | -10.000 |" in text

    report["figures"]["kit_median_error_tt_1p20V_25C_constraints_pct"] = 10.0
    (signoff / "report.json").write_text(json.dumps(report))
    with pytest.raises(KitReportError, match="constraints"):
        kit_report([signoff], tmp_path / "out", ["tt_1p20V_25C"], run=("abc1234", "2026-12-20"))


# plain and extracted netlists

def test_plain_and_extracted_medians_stand_side_by_side(tmp_path):
    text, _ = _report(_both(tmp_path), tmp_path / "reports", corners=RUN_CORNERS)
    tables = read_tables(text)

    header, rows = tables["Plain and extracted netlists at tt_1p20V_25C"]
    row = {r[0]: r[3:] for r in rows}
    assert header[3:] == ["plain median error (%)", "plain worst error (%)",
                          "extracted median error (%)", "extracted worst error (%)"]
    assert row[FLIP_FLOP[0]] == ["+1.000", "+5.000", "-3.000", "-5.000"]
    assert row[LATCH[0]] == ["+1.000", "-6.000", "not compared in this run", "not compared in this run"]
    assert row[GATE[0]] == ["not compared in this run", "not compared in this run", "+1.000", "+4.000"]
    assert row["all arcs"] == ["+1.000", "-6.000", "-2.000", "-5.000"]

    _, rows = tables["Plain and extracted netlists at tt_1p50V_25C"]
    assert rows[-1][5:] == ["not compared in this run", "not compared in this run"]
    assert "Arcs at tt_1p20V_25C_pex" in tables
    assert [r[0] for r in tables["Configurations read"][1]] == ["oltherm", "oltherm_pex"]


def test_an_extracted_corner_without_its_csv_fails(tmp_path):
    folders = _both(tmp_path)
    (folders[1] / "models" / "reference.tt_1p20V_25C_pex.csv").unlink()
    with pytest.raises(kit.KitReportError, match="reference.tt_1p20V_25C_pex.csv is missing"):
        _report(folders, tmp_path / "reports", corners=RUN_CORNERS)


def test_an_extracted_median_that_disagrees_with_the_extracted_figure_fails(tmp_path):
    with pytest.raises(kit.KitReportError, match="kit_median_error_tt_1p20V_25C_pex_extracted_pct = 2.000000"):
        _report(_both(tmp_path, median=2.0), tmp_path / "reports", corners=RUN_CORNERS)


def test_a_corner_claimed_by_two_configurations_fails(tmp_path):
    folders = [_signoff(tmp_path / "oltherm"), _signoff(tmp_path / "oltherm_full", noted=[])]
    with pytest.raises(kit.KitReportError, match="corner tt_1p20V_25C is in the reference checks of both"):
        _report(folders, tmp_path / "reports")
