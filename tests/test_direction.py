import pytest

from oltherm.checks import direction
from oltherm import report as rep
from oltherm.checks.common import CheckFailed
from oltherm.checks.direction import direction_check, judge_change, judge_direction, label, report_statements

from test_report import FLIP_FLOP, _report, build  # noqa: F401


def _statement(stated, stated_label):
    return {"table": rep.TITLE_NOMINAL, "cell": FLIP_FLOP, "vdd_v": 1.2, "stated_pct": stated, "stated_label": stated_label}


# labels

def test_the_check_labels_a_small_rise_normal_and_a_small_fall_reversed():
    assert label(0.01) == "normal"
    assert label(-0.01) == "reversed"


@pytest.mark.parametrize("direct", [0.19, -0.19])
def test_labels_are_not_compared_within_0p2_points_of_zero(direct):
    wrong = "reversed" if direct > 0 else "normal"
    assert judge_change(_statement(direct, wrong), direct) == []


@pytest.mark.parametrize("direct", [0.21, -0.21])
def test_labels_are_compared_beyond_0p2_points_from_zero(direct):
    right, wrong = ("normal", "reversed") if direct > 0 else ("reversed", "normal")
    assert judge_change(_statement(direct, right), direct) == []
    failures = judge_change(_statement(direct, wrong), direct)
    assert len(failures) == 1 and f"stated {wrong}" in failures[0]


# values

@pytest.mark.parametrize("offset", [0.21, -0.21])
def test_a_stated_change_0p21_points_off_fails(offset):
    failures = judge_change(_statement(5.0 + offset, "normal"), 5.0)
    assert len(failures) == 1 and "more than 0.2 points apart" in failures[0]


@pytest.mark.parametrize("offset", [0.19, -0.19])
def test_a_stated_change_0p19_points_off_passes(offset):
    assert judge_change(_statement(-9.5 + offset, "reversed"), -9.5) == []


def _direct(cold, hot, vdd=1.2):
    return {(FLIP_FLOP, 25.0, vdd): {"mean_ns": cold}, (FLIP_FLOP, 125.0, vdd): {"mean_ns": hot}}


def test_direct_change_is_taken_from_25_c_to_125_c_and_not_reversed():
    # 0.2000 ns cold and 0.2020 ns hot is +1 %; the swapped order would give -0.99 %
    records, failures = judge_direction([_statement(1.0, "normal")], [], [], _direct(0.2, 0.202), {})
    assert failures == [] and records["changes"][0]["direct_pct"] == pytest.approx(1.0)
    _, failures = judge_direction([_statement(1.0, "normal")], [], [], _direct(0.202, 0.2), {})
    assert len(failures) == 2


@pytest.mark.parametrize(
    "direct",
    [{}, _direct(0.2, None), _direct(0.2, -0.1), _direct(0.2, float("nan")), {(FLIP_FLOP, 25.0, 1.2): "0.2", (FLIP_FLOP, 125.0, 1.2): {}}],
    ids=["missing", "none", "negative", "nan", "garbled"],
)
def test_a_missing_or_garbled_direct_result_fails(direct):
    with pytest.raises(CheckFailed, match="no usable direct delay"):
        judge_direction([_statement(1.0, "normal")], [], [], direct, {})


@pytest.mark.parametrize("order", [(-40.0, 125.0), (125.0, -40.0)])
def test_slowest_temperature_is_judged_against_the_direct_runs_in_either_order(order):
    temps = {FLIP_FLOP: order}
    direct = {(FLIP_FLOP, order[0], 0.9): {"mean_ns": 0.5}, (FLIP_FLOP, order[1], 0.9): {"mean_ns": 0.4}}
    right = [{"cell": FLIP_FLOP, "vdd_v": 0.9, "stated_c": order[0]}]
    wrong = [{"cell": FLIP_FLOP, "vdd_v": 0.9, "stated_c": order[1]}]
    assert judge_direction([], [], right, direct, temps)[1] == []
    assert len(judge_direction([], [], wrong, direct, temps)[1]) == 1


def test_a_stated_average_delay_is_held_to_the_delay_bound():
    stated = {"table": rep.TITLE_NOMINAL, "cell": FLIP_FLOP, "vdd_v": 1.2, "temp_c": 25.0, "stated_ns": 0.2000}
    assert judge_direction([], [stated], [], _direct(0.1905, 0.19), {})[1] == []
    assert len(judge_direction([], [stated], [], _direct(0.1900, 0.19), {})[1]) == 1


# the report that the check reads

def test_a_missing_report_fails(tmp_path):
    with pytest.raises(CheckFailed, match="run oltherm report first"):
        direction_check(tmp_path, 1)


@pytest.mark.parametrize(
    "damage",
    [
        lambda text: text.replace(rep.TITLE_SPREAD, "Table V"),
        lambda text: text.replace(" reversed |", " inverted |", 1),
        lambda text: text.replace("| 0.90 |", "| 0.9 |", 1),
        lambda text: text[: len(text) // 3],
        lambda text: text.replace(f"| {rep.ROW_DELAY} | 125 |", f"| {rep.ROW_DELAY} | 125 | 1 |", 1),
    ],
    ids=["table renamed", "unknown label", "row missing", "cut short", "row too wide"],
)
def test_a_garbled_report_fails(build, damage):  # noqa: F811
    text, _ = _report(build)
    report_statements(text)
    with pytest.raises(CheckFailed):
        report_statements(damage(text))


def test_check_runs_no_simulation_before_the_report_is_read(build, monkeypatch):  # noqa: F811
    _report(build)
    path = build / "reports" / "cells.md"
    path.write_text(path.read_text().replace("normal", "upward"))

    def no_runs(*args):
        raise AssertionError("a direct run was started for an unreadable report")

    monkeypatch.setattr(direction, "reference_delays", no_runs)
    with pytest.raises(CheckFailed, match="cannot read"):
        direction_check(build, 1)
