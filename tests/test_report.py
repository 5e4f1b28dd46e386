import csv
import json

import pytest

from oltherm import report as rep
from oltherm import supply as sup
from oltherm.checks.direction import report_statements
from oltherm.markdown import TableError, read_tables, table

FLIP_FLOP, LATCH = "sg13g2_dfrbp_1", "sg13g2_dlhq_1"
FOUND_V = 1.1869


def _delays(vdd, temp, skew):
    """A made-up reference delay in ns whose every corner differs, reversed at low VDD."""
    rise = 0.15 + 0.09 / (vdd - 0.55) * (1 - 0.0012 * (temp - 25) * (1.19 - vdd) / 0.4) + 0.0001 * temp
    return rise, rise * skew


def _sweep_rows(temps, skew):
    rows = []
    for temp in temps:
        for vdd in sup.SWEEP_VDD:
            rise, fall = _delays(vdd, temp, skew)
            rows.append({"vdd_v": vdd, "temp_c": temp, "rise_ns": rise, "fall_ns": fall, "mean_ns": (rise + fall) / 2})
    return rows


@pytest.fixture
def build(tmp_path):
    """A build folder with the files that the cell report reads, for a flip-flop with a found supply and a
    latch with none."""
    build = tmp_path / "build"
    for name, skew in ((FLIP_FLOP, 1.07), (LATCH, 0.93)):
        sup.write_sweep(build / "cells" / name / "vdd_temp.csv", _sweep_rows(sup.SWEEP_TEMPS, skew))
    checks = build / "checks"
    checks.mkdir(parents=True)
    worst = {"error_pct": 0.2, "delay": "fall", "vdd_v": 1.475, "temp_c": -30.0}
    (checks / "unseen.json").write_text(json.dumps({"verdict": "pass", "cells": {FLIP_FLOP: {"worst": worst}, LATCH: {"worst": worst}}}))
    record = {"cell": FLIP_FLOP, "own_v": FOUND_V, "own_change_pct": -0.05, "shared_change_pct": -0.4}
    ends = {"low": -14.0, "high": -1.0}
    (checks / "found_supply.json").write_text(
        json.dumps({"verdict": "pass", "cells": [record], "no_crossing": {LATCH: ends}, "shared_v": 1.17})
    )
    probe = {"vdd_v": FOUND_V, "change_pct": -0.0422, "delay_25c": {"mean_ns": 0.2371}, "delay_125c": {"mean_ns": 0.2370}}
    ztc = {
        "generated": "by oltherm ztc --cells (a sample)",
        "cells": {
            FLIP_FLOP: {"supply_v": FOUND_V, "change_pct": -0.0422, "probes": [probe]},
            LATCH: {"no_crossing": {"low": {"vdd_v": 0.8, "change_pct": -14.0}, "high": {"vdd_v": 1.5, "change_pct": -1.0}}},
        },
    }
    (build / "cells" / "ztc.json").write_text(json.dumps(ztc))
    library = {
        "generated": "by a test",
        "cells": {FLIP_FLOP: {"supply_v": FOUND_V}},
        "no_crossing": {LATCH: ends},
        "lowest_v": 1.1445,
        "highest_v": FOUND_V,
        "shared_v": 1.17,
    }
    (tmp_path / "found_supply.json").write_text(json.dumps(library))
    return build


def _report(build, **options):
    (path, *pictures) = rep.cell_report(build, run=("abc1234", "2026-12-20"), found_json=build.parent / "found_supply.json", **options)
    return path.read_text(), pictures


# labels and flags as the report states them

def test_report_labels_a_small_rise_normal_and_a_small_fall_reversed():
    assert rep.direction_label(0.01) == "normal"
    assert rep.direction_label(-0.01) == "reversed"
    assert rep.change_text(-0.01) == "-0.01 reversed"


def test_extrapolation_is_flagged_at_150_c_and_not_at_125_c():
    assert rep.temperature_text(150.0) == "150 (model extrapolation)"
    assert rep.temperature_text(125.0) == "125"
    assert rep.temperature_text(-40.0) == "-40"
    assert "model extrapolation" in rep.temperature_label(-41.0)
    assert "model extrapolation" not in rep.temperature_label(125.0)


# the slowest temperature

@pytest.mark.parametrize("delays, slowest", [([3.0, 2.0, 1.0], -40.0), ([1.0, 2.0, 3.0], 125.0), ([1.0, 3.0, 2.0], 25.0)])
def test_slowest_temperature_is_that_of_the_largest_delay(delays, slowest):
    assert sup.slowest_temperature([-40.0, 25.0, 125.0], delays) == slowest


def test_slowest_temperature_refuses_a_missing_or_garbled_delay():
    with pytest.raises(sup.CellDataError):
        sup.slowest_temperature([-40.0, 25.0], [1.0])
    with pytest.raises(sup.CellDataError):
        sup.slowest_temperature([-40.0, 25.0], [1.0, float("nan")])


# the written report

def test_average_delay_at_1p2_v_is_the_hand_mean_of_the_sweep_file(build):
    text, _ = _report(build)
    _, delays, _ = report_statements(text)
    stated = next(d for d in delays if d["table"] == rep.TITLE_NOMINAL and d["cell"] == FLIP_FLOP and d["temp_c"] == 25.0)
    with (build / "cells" / FLIP_FLOP / "vdd_temp.csv").open() as handle:
        row = next(r for r in csv.DictReader(handle) if float(r["vdd_v"]) == 1.2 and float(r["temp_c"]) == 25.0)
    hand = (float(row["rise_ns"]) + float(row["fall_ns"])) / 2
    assert stated["vdd_v"] == 1.2
    assert stated["stated_ns"] == pytest.approx(hand, abs=0.00005)


def test_report_states_each_change_with_its_label_and_none_for_a_cell_with_no_found_supply(build):
    text, pictures = _report(build)
    changes, _, slowest = report_statements(text)
    assert all(c["stated_label"] == ("normal" if c["stated_pct"] > 0 else "reversed") for c in changes if c["stated_pct"] != 0)
    found = [c for c in changes if c["table"] == rep.TITLE_FOUND]
    assert [c["cell"] for c in found] == [FLIP_FLOP] and found[0]["vdd_v"] == FOUND_V
    spread = sorted({c["vdd_v"] for c in changes if c["table"] == rep.TITLE_SPREAD})
    assert spread == [1.1445, 1.17, FOUND_V]
    # reversed below the made-up crossing, so a cold die is slowest there
    assert {(s["vdd_v"], s["stated_c"]) for s in slowest} == {(0.9, -40.0), (1.5, 125.0)}
    assert all(p.is_file() and p.stat().st_size > 0 for p in pictures)
    assert "commit abc1234 on 2026-12-20" in text and "`oltherm report`" in text


def test_an_extra_temperature_is_flagged_where_it_is_slowest(build):
    rows = _sweep_rows((150.0,), 1.07)
    for row in rows:
        row.update(rise_ns=2 * row["rise_ns"], fall_ns=2 * row["fall_ns"], mean_ns=2 * row["mean_ns"])
    sup.write_sweep(build / "cells" / FLIP_FLOP / "vdd_temp_extra.csv", rows)
    text, _ = _report(build)
    header, body = read_tables(text)[rep.TITLE_SLOWEST]
    column = header.index(FLIP_FLOP)
    assert {row[column] for row in body} == {"150 (model extrapolation)"}
    assert "150 C (model extrapolation)" in text
    _, _, slowest = report_statements(text)
    assert {s["stated_c"] for s in slowest if s["cell"] == FLIP_FLOP} == {150.0}


def test_extra_sweep_file_must_cover_every_supply_off_the_grid(tmp_path):
    path = tmp_path / "extra.csv"
    sup.write_sweep(path, _sweep_rows((150.0,), 1.0)[:-1])
    with pytest.raises(sup.CellDataError, match="lacks supplies"):
        sup.read_extra_sweep(path)
    sup.write_sweep(path, _sweep_rows((125.0,), 1.0))
    with pytest.raises(sup.CellDataError, match="not an extra temperature"):
        sup.read_extra_sweep(path)
    assert sup.extra_temperatures([150, 25, -55, 150.0]) == (-55.0, 150.0)


# the own supply on both netlists

LAYOUT_V = 1.1712


def _with_extracted(build, checked=True):
    """Add the bisection on the extracted netlists to ztc.json, and the check's word that it ran them."""
    ztc_path = build / "cells" / "ztc.json"
    ztc = json.loads(ztc_path.read_text())
    probe = {"vdd_v": LAYOUT_V, "change_pct": 0.0131, "delay_25c": {"mean_ns": 0.2252}, "delay_125c": {"mean_ns": 0.2252}}
    ztc["extracted"] = {
        FLIP_FLOP: {"supply_v": LAYOUT_V, "change_pct": 0.0131, "probes": [probe]},
        LATCH: {"no_crossing": {"low": {"vdd_v": 0.8, "change_pct": -13.0}, "high": {"vdd_v": 1.5, "change_pct": -0.8}}},
    }
    ztc_path.write_text(json.dumps(ztc))
    found_path = build / "checks" / "found_supply.json"
    found = json.loads(found_path.read_text())
    found["extracted"] = {"checked": checked}
    found_path.write_text(json.dumps(found))


def test_report_gives_each_own_supply_on_both_netlists_side_by_side(build):
    _with_extracted(build)
    text, _ = _report(build)
    header, rows = read_tables(text)[rep.TITLE_LAYOUT]
    assert header == ["figure", FLIP_FLOP, LATCH]
    assert rows == [
        ["found supply, plain netlist (V)", f"{FOUND_V:.4f}", "none"],
        ["change there, plain netlist (%)", "-0.042", "none"],
        ["found supply, extracted netlist (V)", f"{LAYOUT_V:.4f}", "none"],
        ["change there, extracted netlist (%)", "+0.013", "none"],
        ["extracted minus plain (mV)", "-15.7", "none"],
    ]
    assert "bisected the plain netlists only" not in text
    # the direction check still reads every table it reruns
    assert report_statements(text)[0]


def test_a_sample_report_says_that_it_bisected_the_plain_netlists_only(build):
    text, _ = _report(build)
    assert rep.TITLE_LAYOUT not in read_tables(text)
    assert "This run bisected the plain netlists only, as the sample run does" in text


def test_report_refuses_extracted_supplies_that_the_check_did_not_run(build):
    _with_extracted(build, checked=False)
    with pytest.raises(rep.ReportError, match="disagree"):
        _report(build)


def test_report_refuses_an_extracted_bisection_without_a_cell(build):
    _with_extracted(build)
    ztc_path = build / "cells" / "ztc.json"
    ztc = json.loads(ztc_path.read_text())
    del ztc["extracted"][LATCH]
    ztc_path.write_text(json.dumps(ztc))
    with pytest.raises(rep.ReportError, match=f"no extracted entry for {LATCH}"):
        _report(build)


# the Markdown tables

def test_tables_read_back_as_written():
    text = "\n".join(table("A", ["x", "y"], [["1", ""], ["2", "b"]]) + table("B", ["z"], [["3"]]))
    assert read_tables(text) == {"A": (["x", "y"], [["1", ""], ["2", "b"]]), "B": (["z"], [["3"]])}


@pytest.mark.parametrize(
    "text",
    [
        "### A\n\n| x | y |\n|---|---|\n| 1 |\n",
        "### A\n\n| x | y |\n|---|\n| 1 | 2 |\n",
        "### A\n\nno table\n",
        "### A\n\n| x |\n|---|\n| 1 |\n### A\n\n| x |\n|---|\n| 1 |\n",
    ],
    ids=["short row", "bad separator", "no table", "title twice"],
)
def test_a_garbled_table_is_refused(text):
    with pytest.raises(TableError):
        read_tables(text)
