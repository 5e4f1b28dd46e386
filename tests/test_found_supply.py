import json

import pytest

from oltherm import supply as sup
from oltherm.checks.common import CheckFailed, delay_error
from oltherm.checks.direct import direct_delays
from oltherm.checks.found_supply import judge_found_supply, read_cell_ztc
from oltherm.runs import measure_points

from conftest import CLK_TO_Q, REFERENCE


def _record(own, shared, name="sg13g2_dfrbp_1"):
    return {"cell": name, "own_v": 1.1869, "shared_v": 1.17, "own_change_pct": own, "shared_change_pct": shared}


# the 1 % check

@pytest.mark.parametrize("change", [1.01, -1.01])
def test_own_supply_change_just_over_1_pct_fails(change):
    failures = judge_found_supply([_record(change, 0.2)], {}, {})
    assert len(failures) == 1 and "own supply" in failures[0] and "exceeds 1 %" in failures[0]


@pytest.mark.parametrize("change", [0.99, -0.99, 1.0])
def test_own_supply_change_within_1_pct_passes(change):
    assert judge_found_supply([_record(change, 0.2)], {}, {}) == []


def test_cells_are_judged_each_whatever_their_order():
    good, bad = _record(0.5, 0.2, "sg13g2_dlhq_1"), _record(1.2, 0.2)
    for records in ([good, bad], [bad, good]):
        failures = judge_found_supply(records, {}, {})
        assert len(failures) == 1 and failures[0].startswith("sg13g2_dfrbp_1")


def test_a_cell_over_1_pct_passes_only_when_listed_with_its_figure():
    key = "oltherm_plan:found-supply:sg13g2_dfrbp_1"
    assert judge_found_supply([_record(1.23, 0.2)], {}, {key: "+1.23 % at its own supply 1.1869 V"}) == []
    failures = judge_found_supply([_record(1.23, 0.2)], {}, {key: "over 1 % at its own supply"})
    assert len(failures) == 1 and "does not give +1.23 %" in failures[0]


def test_a_row_of_a_cell_within_1_pct_must_go():
    failures = judge_found_supply([_record(0.4, 0.2)], {}, {"oltherm_plan:found-supply:sg13g2_dfrbp_1": "+1.23 %"})
    assert len(failures) == 1 and "must go" in failures[0]


def test_shared_supply_over_1_pct_needs_its_own_row():
    failures = judge_found_supply([_record(0.1, -1.01)], {}, {})
    assert len(failures) == 1 and "shared supply" in failures[0] and "found-supply-shared:sg13g2_dfrbp_1" in failures[0]
    listed = {"oltherm_plan:found-supply-shared:sg13g2_dfrbp_1": "-1.01 % at the shared 1.17 V"}
    assert judge_found_supply([_record(0.1, -1.01)], {}, listed) == []


def test_a_cell_with_no_found_supply_needs_its_row_with_both_ends():
    ends = {"sg13g2_dlhq_1": {"low": -3.0, "high": -0.5}}
    assert len(judge_found_supply([], ends, {})) == 1
    assert len(judge_found_supply([], ends, {"oltherm_plan:found-supply:sg13g2_dlhq_1": "-3.00 % at 0.80 V"})) == 1
    assert judge_found_supply([], ends, {"oltherm_plan:found-supply:sg13g2_dlhq_1": "-3.00 % at 0.80 V, -0.50 % at 1.50 V"}) == []


def test_a_change_that_is_not_a_number_fails():
    assert len(judge_found_supply([_record(float("nan"), 0.2)], {}, {})) == 1


@pytest.mark.parametrize(
    "text",
    [
        None,
        "",
        '{"cells": {"sg13g2_dfrbp_1": {"supply_v": 1.18',
        "{}",
        '{"cells": {}}',
        '{"cells": {"sg13g2_dfrbp_1": {"supply_v": "1.18", "change_pct": 0.1}}}',
        '{"cells": {"sg13g2_dfrbp_1": {"supply_v": 1.18}}}',
        '{"cells": {"nokit_dff": {"supply_v": 1.18, "change_pct": 0.1}}}',
        '{"cells": {"sg13g2_dfrbp_1": {"no_crossing": {"low": {"change_pct": -3}}}}}',
    ],
    ids=["missing", "empty", "cut-short", "no-cells", "empty-cells", "string-supply", "no-change", "unknown-cell", "one-end"],
)
def test_missing_or_garbled_ztc_json_fails(tmp_path, text):
    path = tmp_path / "ztc.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CheckFailed):
        read_cell_ztc(path)


def test_sound_ztc_json_reads(tmp_path):
    entry = {"supply_v": 1.1869, "change_pct": -0.008, "probes": []}
    ends = {"low": {"vdd_v": 0.8, "change_pct": -3.0}, "high": {"vdd_v": 1.5, "change_pct": -0.5}}
    path = tmp_path / "ztc.json"
    path.write_text(json.dumps({"cells": {"sg13g2_dfrbp_1": entry, "sg13g2_dlhq_1": {"no_crossing": ends}}}))
    entries = read_cell_ztc(path)
    assert entries["sg13g2_dfrbp_1"] == {"supply_v": 1.1869, "change_pct": -0.008}
    assert entries["sg13g2_dlhq_1"] == {"no_crossing": {"low": -3.0, "high": -0.5}}


# the bound of the unseen delay points: 5 % or 2 ps, whichever is larger

@pytest.mark.parametrize(
    "table_ps, direct_ps, within",
    [(105.01, 100, False), (94.99, 100, False), (104.99, 100, True), (22.01, 20, False), (17.99, 20, False), (21.99, 20, True)],
)
def test_delay_bound_is_5_pct_or_2_ps_whichever_is_larger(table_ps, direct_ps, within):
    assert delay_error(table_ps / 1e3, direct_ps / 1e3)["within"] is within


# the reported mean delay against a hand mean of one direct run

@pytest.mark.spice
def test_reported_mean_delay_equals_the_hand_mean_of_a_direct_run(pool, batch_delays, kit, header, tmp_path):
    point = sup.reference_point(REFERENCE.vdd, REFERENCE.temp)
    (result,) = pool.submit(measure_points, CLK_TO_Q, [point], str(tmp_path / "cache")).result()
    reported = sup.slowest_edges([result])

    # the direct run of conftest counts clock edges; the check's own direct run places meas windows by time
    hand = batch_delays(point)
    own = direct_delays(CLK_TO_Q, point, tmp_path / "direct", kit, header)
    hand_mean = (hand["rise"] + hand["fall"]) / 2

    # rise and fall differ by far more than the tolerance, so a swapped edge cannot pass
    tolerance = 0.002
    assert abs(hand["rise"] - hand["fall"]) / hand_mean > 10 * tolerance
    assert reported["mean_ns"] == pytest.approx(hand_mean, rel=tolerance)
    for edge in ("rise", "fall"):
        assert reported[f"{edge}_ns"] == pytest.approx(hand[edge], rel=tolerance)
        assert own[edge] == pytest.approx(hand[edge], rel=tolerance)
