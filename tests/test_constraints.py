"""Constraint benches: their timing, the cache entries of their runs, and two entries against a hand reading."""

import json
import math

import pytest

from oltherm import constraints as con
from oltherm.checks.common import CheckFailed
from oltherm.checks.constraints import DirectRunner, judge_entry, written_value
from oltherm.constraint_stage import liberty_entries
from oltherm.constraints import constraint_conditions, constraint_path, read_constraint_file
from oltherm.corners import Corner
from oltherm.files import StageFailed
from oltherm.runs import Pool

CONDITION = con.Condition(1.2, 25.0, 0.0186, 0.0186)
SETUP = con.CONSTRAINT_BENCHES["sg13g2_dfrbp_1.setup.d_rise"]
HOLD = con.CONSTRAINT_BENCHES["sg13g2_dfrbp_1.hold.d_fall"]
PULSE = con.CONSTRAINT_BENCHES["sg13g2_dfrbp_1.mpw.clk_high"]


# timing of the test cycle

@pytest.mark.parametrize("bench, sign", [(SETUP, -1), (HOLD, 1)], ids=["setup", "hold"])
def test_the_offset_is_the_time_between_the_delay_thresholds_on_the_safe_side(header, bench, sign):
    _, _, related, constrained = con.schedule(bench, CONDITION, 0.123, header)
    assert (constrained - related) / con.NS == pytest.approx(sign * 0.123)


def test_a_pulse_narrower_than_its_ramps_is_refused(header):
    ramp = con.full_ramp(CONDITION.constrained_slew, header) / con.NS
    con.schedule(PULSE, CONDITION, ramp * 1.01, header)
    with pytest.raises(con.PulseTooShort):
        con.schedule(PULSE, CONDITION, ramp * 0.99, header)


def test_both_edges_of_a_pulse_ramp_at_the_pins_own_slew():
    assert con.condition_of(PULSE, 1.2, 25.0, 1.263, 0.0186).related_slew == 1.263
    assert con.condition_of(SETUP, 1.2, 25.0, 1.263, 0.0186).related_slew == 0.0186


def test_every_bench_names_a_rule_and_what_the_output_must_do():
    for bench in con.BENCHES:
        assert bench.rule in ("switch", "stay")
        assert bench.expect in (("rise", "fall") if bench.rule == "switch" else (0, 1))
        assert bench.constrained_edge[0] == bench.pin


# the clock gate: the falling-GATE tables take the opposite rules of the rising ones

def test_the_clock_gates_four_tables_each_take_their_own_rule():
    rules = {(b.timing_type, b.side): b.rule for b in con.BENCHES if b.cell == "sg13g2_lgcp_1" and not b.pulse}
    assert rules == {
        ("setup_rising", "rise"): "switch",
        ("setup_rising", "fall"): "stay",
        ("hold_rising", "rise"): "stay",
        ("hold_rising", "fall"): "switch",
    }


# cache entries of a run

@pytest.mark.parametrize(
    "bench, entry, fault",
    [
        (SETUP, {"delay_ns": 0.2}, None),
        (SETUP, {"delay_ns": None}, None),
        (SETUP, {}, "fields"),
        (SETUP, {"delay_ns": "0.2"}, "delay_ns is '0.2'"),
        (SETUP, {"delay_ns": -0.1}, "delay_ns is -0.1"),
        (SETUP, {"excursion_v": 0.01}, "fields"),
        (con.CONSTRAINT_BENCHES["sg13g2_dfrbp_1.removal.reset_b_rise"], {"excursion_v": float("nan")}, "excursion_v is nan"),
    ],
)
def test_a_garbled_run_entry_is_named(bench, entry, fault):
    found = con.entry_fault(entry, bench)
    assert found == fault if fault is None else fault in found


# the Liberty entries of a cell

def test_rise_and_fall_benches_fill_one_group_and_pulses_their_sides():
    benches = [b for b in con.BENCHES if b.cell == "sg13g2_dfrbp_1"]
    results = {b.name: {"values": [[0.1 * (k + 1)] * (1 if b.pulse else 4) for k in range(4)]} for b in benches}
    constraints, pulses = liberty_entries(benches, results, ((1, 2, 3, 4), (1, 2, 3, 4)), (1, 2, 3, 4))
    kinds = {(e["timing_type"], tuple(sorted(k for k in ("rise", "fall") if k in e))) for e in constraints}
    assert kinds == {("setup_rising", ("fall", "rise")), ("hold_rising", ("fall", "rise")),
                     ("recovery_rising", ("rise",)), ("removal_rising", ("rise",))}
    assert {e["pin"]: sorted(k for k in ("high", "low") if k in e) for e in pulses} == {"CLK": ["high", "low"], "RESET_B": ["low"]}


@pytest.mark.parametrize("text, says", [
    ('{"constraints": [', "not JSON"),
    ("[]", "not a JSON object"),
    ('{"cell": "sg13g2_dfrbp_1"}', "lacks corner, conditions, constraints, pulse_widths, transients"),
])
def test_a_garbled_constraint_file_fails_in_one_line_naming_it(tmp_path, text, says):
    corner = Corner("tt_ztc_25C", "tt", 1.16, 25.0)
    path = tmp_path / f"{corner.name}.constraints.json"
    path.write_text(text)
    for error in (StageFailed, CheckFailed):
        with pytest.raises(error) as refused:
            read_constraint_file(path, "sg13g2_dfrbp_1", corner, error)
        assert str(refused.value).startswith(f"{path}") and says in str(refused.value)
        assert "\n" not in str(refused.value)


def test_the_check_refuses_a_constraint_file_made_at_another_supply(tmp_path):
    made, asked = Corner("tt_ztc_25C", "tt", 1.16, 25.0), Corner("tt_ztc_25C", "tt", 1.18, 25.0)
    path = constraint_path(tmp_path, SETUP.cell, made.name)
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({
        "cell": SETUP.cell, "corner": made.name, "conditions": constraint_conditions(made), "transients": {},
        "constraints": [{"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising", "rise": [[0.1] * 4] * 4}],
        "pulse_widths": [],
    }))
    assert written_value(tmp_path, SETUP, made) == 0.1
    with pytest.raises(CheckFailed, match=f"^{path} was made at vdd 1.16 V, corner tt_ztc_25C takes 1.18 V;"):
        written_value(tmp_path, SETUP, asked)


# the check's judging

@pytest.mark.parametrize("written, within", [(0.1049, True), (0.1051, False), (0.0951, True), (0.0949, False)])
def test_an_entry_just_past_5_percent_fails(written, within):
    record = {"bench": "b", "written_ns": written, "direct_ns": 0.1}
    assert (judge_entry(record) == []) is within


def test_an_entry_within_2_ps_passes_where_5_percent_is_less():
    assert judge_entry({"bench": "b", "written_ns": 0.0119, "direct_ns": 0.010}) == []
    assert judge_entry({"bench": "b", "written_ns": 0.0121, "direct_ns": 0.010}) != []


def test_a_stay_table_that_moves_at_1_ps_fails():
    record = {"bench": "b", "written_ns": 0.1, "direct_ns": 0.1, "fine_excursion_v": 0.5, "fine_stays": False}
    assert any("1 ps step" in failure for failure in judge_entry(record))


# a setup and a hold entry against a direct sweep of the offset

def _sweep(bench, offsets, kit, header, folder):
    runner = DirectRunner(bench, CONDITION, kit, header, folder)
    far = runner.result(con.far_offset(CONDITION, header))["delay_ns"]
    return {x: runner.margin(x, far) for x in offsets}


@pytest.mark.spice
@pytest.mark.parametrize("bench", [SETUP, HOLD], ids=["setup", "hold"])
def test_a_searched_entry_lies_where_a_direct_sweep_turns_from_fail_to_pass(bench, kit, header, tmp_path):
    with Pool(1, tmp_path / "runs") as pool:
        result = pool.submit(con.table_job, bench.name, CONDITION.vdd, CONDITION.temp, [CONDITION.constrained_slew],
                             [CONDITION.related_slew], str(tmp_path / "cache")).result()
    found = result["values"][0][0]

    # five offsets around the entry: the ones below it fail and the ones above it pass
    offsets = [found + k * 0.008 for k in (-2, -1, 1, 2)] + [found + 0.004]
    margins = _sweep(bench, offsets, kit, header, tmp_path / "sweep")
    assert all(margins[x] > 0 for x in offsets if x < found)
    assert all(margins[x] <= 0 for x in offsets if x > found)
    # with fast edges D must change before the clock for a setup, and may change before it for a hold
    assert (found > 0) if bench is SETUP else (found < 0)
    assert math.isfinite(found) and json.dumps(result)


# a run that ngspice aborts is repeated once with shifted edges

def _aborted_hold_run(cache):
    from oltherm.kit import liberty_header
    from oltherm.runs import worker_session

    # The entry aborts under gear's default error control, which the benches carried up to 4b0ac1b,
    # and runs through under their own options, so this worker renders the bench with the old ones.
    con.BENCH_OPTIONS = "method=gear"
    session = worker_session()
    bench = con.CONSTRAINT_BENCHES["sg13g2_dfrbp_1.hold.d_rise"]
    runner = con.Runner(session, bench, con.Condition(1.5, 25.0, 1.263, 2.5074), liberty_header(session.kit.liberty), cache)
    return runner.result(-0.13284), runner.runs


@pytest.mark.spice
def test_a_timestep_abort_is_run_again_with_shifted_edges(tmp_path):
    # this entry of the full run at tt_1p50V_25C at 4b0ac1b ended in "Timestep too small" at the first attempt
    with Pool(1, tmp_path / "runs") as pool:
        result, runs = pool.submit(_aborted_hold_run, str(tmp_path / "cache")).result()
    assert runs == 2
    assert 0.2 < result["delay_ns"] < 0.5
