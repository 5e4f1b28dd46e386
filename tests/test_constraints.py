"""Constraint benches: their rules and timing, the cache entries of their runs, their Liberty entries, and three
entries against a hand reading."""

import json
import math

import pytest

from oltherm import constraints as con
from oltherm.checks.common import CheckFailed
from oltherm.checks.constraints import DirectRunner, judge_entry, written_value
from oltherm.cells import CELLS
from oltherm.constraint_stage import liberty_entries, slower
from oltherm.constraints import constraint_conditions, constraint_path, read_constraint_file
from oltherm.corners import Corner
from oltherm.files import StageFailed
from oltherm.liberty.writer import input_timing_lines
from oltherm.runs import Pool

CONDITION = con.Condition(1.2, 25.0, 0.0186, 0.0186)
SETUP = con.CONSTRAINT_BENCHES["sg13g2_dfrbp_1.setup.d_rise"]
HOLD = con.CONSTRAINT_BENCHES["sg13g2_dfrbp_1.hold.d_fall"]
PULSE = con.CONSTRAINT_BENCHES["sg13g2_dfrbp_1.mpw.clk_high"]
REMOVAL = con.CONSTRAINT_BENCHES["sg13g2_dfrbp_1.removal.reset_b_rise"]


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


# the rules of the cells added after the first three, by (pin, timing type, side, order): (rule, expect)

RULES = {
    "sg13g2_dfrbpq_2": {
        ("D", "setup_rising", "rise", None): ("switch", "rise"),
        ("D", "setup_rising", "fall", None): ("switch", "fall"),
        ("D", "hold_rising", "rise", None): ("switch", "fall"),
        ("D", "hold_rising", "fall", None): ("switch", "rise"),
        ("RESET_B", "recovery_rising", "rise", None): ("switch", "rise"),
        ("RESET_B", "removal_rising", "rise", None): ("stay", 0),
        ("CLK", "min_pulse_width", "rise", None): ("switch", "rise"),
        ("CLK", "min_pulse_width", "fall", None): ("switch", "rise"),
        ("RESET_B", "min_pulse_width", "fall", "clk1"): ("switch", "fall"),
        ("RESET_B", "min_pulse_width", "fall", "clk0"): ("switch", "fall"),
    },
    "sg13g2_dllrq_1": {
        ("D", "setup_rising", "rise", None): ("switch", "rise"),
        ("D", "setup_rising", "fall", None): ("switch", "fall"),
        ("D", "hold_rising", "rise", None): ("stay", 0),
        ("D", "hold_rising", "fall", None): ("stay", 1),
        ("RESET_B", "recovery_rising", "rise", None): ("switch", "rise"),
        ("RESET_B", "removal_rising", "rise", None): ("stay", 0),
        ("GATE_N", "min_pulse_width", "fall", None): ("switch", "rise"),
        ("RESET_B", "min_pulse_width", "fall", None): ("switch", "fall"),
    },
    "sg13g2_sdfbbp_1": {
        ("D", "setup_rising", "rise", None): ("switch", "rise"),
        ("D", "setup_rising", "fall", None): ("switch", "fall"),
        ("D", "hold_rising", "rise", None): ("switch", "fall"),
        ("D", "hold_rising", "fall", None): ("switch", "rise"),
        ("SCD", "setup_rising", "rise", None): ("switch", "rise"),
        ("SCD", "setup_rising", "fall", None): ("switch", "fall"),
        ("SCD", "hold_rising", "rise", None): ("switch", "fall"),
        ("SCD", "hold_rising", "fall", None): ("switch", "rise"),
        # SCE rising selects SCD, falling selects D
        ("SCE", "setup_rising", "rise", "d1_scd0"): ("switch", "fall"),
        ("SCE", "setup_rising", "rise", "d0_scd1"): ("switch", "rise"),
        ("SCE", "setup_rising", "fall", "d1_scd0"): ("switch", "rise"),
        ("SCE", "setup_rising", "fall", "d0_scd1"): ("switch", "fall"),
        ("SCE", "hold_rising", "rise", "d1_scd0"): ("switch", "rise"),
        ("SCE", "hold_rising", "rise", "d0_scd1"): ("switch", "fall"),
        ("SCE", "hold_rising", "fall", "d1_scd0"): ("switch", "fall"),
        ("SCE", "hold_rising", "fall", "d0_scd1"): ("switch", "rise"),
        ("RESET_B", "recovery_rising", "rise", None): ("switch", "rise"),
        ("RESET_B", "removal_rising", "rise", None): ("stay", 0),
        ("SET_B", "recovery_rising", "rise", None): ("switch", "fall"),
        ("SET_B", "removal_rising", "rise", None): ("stay", 1),
        ("SET_B", "non_seq_setup_rising", "rise", None): ("switch", "fall"),
        ("SET_B", "non_seq_hold_rising", "rise", None): ("stay", 1),
        ("CLK", "min_pulse_width", "rise", None): ("switch", "rise"),
        ("CLK", "min_pulse_width", "fall", None): ("switch", "rise"),
        ("RESET_B", "min_pulse_width", "fall", "clk1"): ("switch", "fall"),
        ("RESET_B", "min_pulse_width", "fall", "clk0"): ("switch", "fall"),
        ("SET_B", "min_pulse_width", "fall", "clk1"): ("switch", "rise"),
        ("SET_B", "min_pulse_width", "fall", "clk0"): ("switch", "rise"),
    },
}


@pytest.mark.parametrize("cell", RULES)
def test_each_bench_of_the_added_cells_names_its_rule_and_what_the_output_must_do(cell):
    benches = [b for b in con.BENCHES if b.cell == cell]
    found = {(b.pin, b.timing_type, b.side, b.order): (b.rule, b.expect) for b in benches}
    assert len(found) == len(benches)
    assert found == RULES[cell]


def test_the_non_sequential_setup_is_timed_from_set_b_before_reset_b_rises(header):
    setup = con.CONSTRAINT_BENCHES["sg13g2_sdfbbp_1.non_seq_setup.set_b_rise"]
    hold = con.CONSTRAINT_BENCHES["sg13g2_sdfbbp_1.non_seq_hold.set_b_rise"]
    assert (setup.pin, setup.related, setup.output, setup.before) == ("SET_B", "RESET_B", "Q", True)
    assert setup.timed_from == "constrained"
    assert (hold.pin, hold.related, hold.output, hold.before) == ("SET_B", "RESET_B", "Q", False)
    assert setup.constrained_edge == hold.constrained_edge == ("SET_B", 1)
    assert setup.related_edge == hold.related_edge == ("RESET_B", 1)

    # a positive offset puts SET_B's threshold first for the setup and last for the hold
    _, _, related, constrained = con.schedule(setup, CONDITION, 0.05, header)
    assert (related - constrained) / con.NS == pytest.approx(0.05)
    _, _, related, constrained = con.schedule(hold, CONDITION, 0.05, header)
    assert (constrained - related) / con.NS == pytest.approx(0.05)


# cache entries of a run

@pytest.mark.parametrize(
    "bench, entry, fault",
    [
        (SETUP, {"delay_ns": 0.2, "away_v": 0.01}, None),
        (SETUP, {"delay_ns": 0.2, "away_v": 0.0}, None),
        (SETUP, {"delay_ns": 0.2, "away_v": None}, None),
        (SETUP, {"delay_ns": None, "away_v": None}, None),
        (SETUP, {}, "fields"),
        (SETUP, {"delay_ns": "0.2", "away_v": 0.01}, "delay_ns is '0.2'"),
        (SETUP, {"delay_ns": -0.1, "away_v": 0.01}, "delay_ns is -0.1"),
        (SETUP, {"delay_ns": float("nan"), "away_v": 0.01}, "delay_ns is nan"),
        (SETUP, {"excursion_v": 0.01}, "fields"),
        # an entry of the rules before the switch rule's second half
        (SETUP, {"delay_ns": 0.2}, "fields"),
        (SETUP, {"delay_ns": 0.2, "away_v": 0.01, "excursion_v": 0.01}, "fields"),
        (SETUP, {"delay_ns": 0.2, "away_v": "0.01"}, "away_v is '0.01'"),
        (SETUP, {"delay_ns": 0.2, "away_v": -0.01}, "away_v is -0.01"),
        (SETUP, {"delay_ns": 0.2, "away_v": float("nan")}, "away_v is nan"),
        (SETUP, {"delay_ns": 0.2, "away_v": True}, "away_v is True"),
        (SETUP, {"delay_ns": None, "away_v": 0.01}, "away_v is 0.01 with no delay"),
        (SETUP, [0.2, 0.01], "fields list"),
        (REMOVAL, {"excursion_v": 0.01}, None),
        (REMOVAL, {"excursion_v": float("nan")}, "excursion_v is nan"),
        (REMOVAL, {"delay_ns": 0.2, "away_v": 0.01}, "fields"),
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


# SCE's two orders, each the larger in half the entries, and the table written from them

D1_SCD0 = [
    [0.051, 0.064, 0.047, 0.083],
    [0.058, 0.049, 0.072, 0.061],
    [0.070, 0.081, 0.066, 0.090],
    [0.095, 0.088, 0.102, 0.097],
]
D0_SCD1 = [
    [0.049, 0.066, 0.045, 0.085],
    [0.060, 0.047, 0.074, 0.059],
    [0.068, 0.083, 0.064, 0.092],
    [0.097, 0.086, 0.104, 0.095],
]
SLOWER_SETUP = [
    [0.051, 0.066, 0.047, 0.085],
    [0.060, 0.049, 0.074, 0.061],
    [0.070, 0.083, 0.066, 0.092],
    [0.097, 0.088, 0.104, 0.097],
]
# the hold tables negated: the larger is the one nearer zero
SLOWER_HOLD = [
    [-0.049, -0.064, -0.045, -0.083],
    [-0.058, -0.047, -0.072, -0.059],
    [-0.068, -0.081, -0.064, -0.090],
    [-0.095, -0.086, -0.102, -0.095],
]
INDEX = ((0.0186, 0.51636, 1.263, 2.5074), (0.0186, 0.51636, 1.263, 2.5074))


@pytest.mark.parametrize("name, sign, written", [
    ("sg13g2_sdfbbp_1.setup.sce_rise.d1_scd0", 1, SLOWER_SETUP),
    ("sg13g2_sdfbbp_1.hold.sce_fall.d0_scd1", -1, SLOWER_HOLD),
], ids=["setup", "hold"])
@pytest.mark.parametrize("reverse", [False, True], ids=["d1_scd0_first", "d0_scd1_first"])
def test_an_sce_table_writes_the_slower_of_its_two_orders_entry_by_entry(name, sign, written, reverse):
    benches = con.table_benches(con.CONSTRAINT_BENCHES[name])
    assert sorted(b.order for b in benches) == ["d0_scd1", "d1_scd0"]
    values = {"d1_scd0": D1_SCD0, "d0_scd1": D0_SCD1}
    results = {b.name: {"values": [[sign * v for v in row] for row in values[b.order]]} for b in benches}
    if reverse:
        benches = benches[::-1]
        results = dict(reversed(results.items()))

    constraints, pulses = liberty_entries(benches, results, INDEX, INDEX[0])
    (entry,) = constraints
    side = benches[0].side
    assert entry == {"pin": "SCE", "related_pin": "CLK", "timing_type": benches[0].timing_type,
                     "index_1": list(INDEX[0]), "index_2": list(INDEX[1]), side: written}
    assert pulses == []



@pytest.mark.parametrize("reverse", [False, True], ids=["clk1_first", "clk0_first"])
def test_a_clear_pulse_width_writes_the_slower_clock_level_entry_by_entry(reverse):
    benches = con.table_benches(con.CONSTRAINT_BENCHES["sg13g2_sdfbbp_1.mpw.reset_b_low.clk1"])
    assert sorted(b.order for b in benches) == ["clk0", "clk1"]
    columns = {"clk1": [0.128, 0.861, 2.105, 4.179], "clk0": [0.137, 0.860, 2.106, 4.178]}
    results = {b.name: {"values": [[v] for v in columns[b.order]]} for b in benches}
    if reverse:
        benches = benches[::-1]
    _, pulses = liberty_entries(benches, results, INDEX, INDEX[0])
    assert pulses == [{"pin": "RESET_B", "index_1": list(INDEX[0]), "low": [0.137, 0.861, 2.106, 4.179]}]

@pytest.mark.parametrize("first, second", [
    ([[0.1, 0.2], [0.3, 0.4]], [[0.1, 0.2]]),
    ([[0.1, 0.2], [0.3, 0.4]], [[0.1, 0.2], [0.3]]),
    ([[0.1, 0.2], [0.3, 0.4]], [[0.1, 0.2, 0.5], [0.3, 0.4, 0.6]]),
])
def test_two_orders_of_different_shapes_are_refused(first, second):
    for a, b in ((first, second), (second, first)):
        with pytest.raises(ValueError, match="different shapes"):
            slower(a, b)


def test_the_scan_flip_flop_writes_one_group_for_each_arc_and_the_non_sequential_arcs_of_set_b():
    benches = [b for b in con.BENCHES if b.cell == "sg13g2_sdfbbp_1"]
    results = {b.name: {"values": [[0.1 * (k + 1)] * (1 if b.pulse else 4) for k in range(4)]} for b in benches}
    constraints, pulses = liberty_entries(benches, results, INDEX, INDEX[0])
    arcs = [(e["pin"], e["related_pin"], e["timing_type"], tuple(s for s in ("rise", "fall") if s in e)) for e in constraints]
    both = ("rise", "fall")
    assert sorted(arcs) == sorted(
        [(pin, "CLK", kind, both) for pin in ("D", "SCD", "SCE") for kind in ("setup_rising", "hold_rising")]
        + [(pin, "CLK", kind, ("rise",)) for pin in ("RESET_B", "SET_B") for kind in ("recovery_rising", "removal_rising")]
        + [("SET_B", "RESET_B", "non_seq_setup_rising", ("rise",)), ("SET_B", "RESET_B", "non_seq_hold_rising", ("rise",))]
    )
    assert {e["pin"]: sorted(k for k in ("high", "low") if k in e) for e in pulses} == {
        "CLK": ["high", "low"], "RESET_B": ["low"], "SET_B": ["low"]}


# the Liberty groups of SET_B's non-sequential arcs

NON_SEQ_SETUP_VALUES = [
    [0.0412, 0.0433, 0.0471, 0.0525],
    [0.0456, 0.0478, 0.0519, 0.0573],
    [0.0611, 0.0634, 0.0676, 0.0731],
    [0.0892, 0.0917, 0.0961, 0.1018],
]
NON_SEQ_HOLD_VALUES = [
    [-0.0213, -0.0187, -0.0142, -0.0071],
    [-0.0248, -0.0221, -0.0176, -0.0104],
    [-0.0352, -0.0326, -0.0279, -0.0207],
    [-0.0561, -0.0533, -0.0487, -0.0419],
]


def test_set_b_writes_its_non_sequential_setup_and_hold_to_reset_b_as_rise_constraints():
    index = {"index_1": [0.02, 0.1, 0.4, 1.2], "index_2": [0.03, 0.15, 0.6, 1.8]}
    data = {"constraints": [
        {"pin": "SET_B", "related_pin": "RESET_B", "timing_type": "non_seq_setup_rising", **index,
         "rise": NON_SEQ_SETUP_VALUES},
        {"pin": "SET_B", "related_pin": "RESET_B", "timing_type": "non_seq_hold_rising", **index,
         "rise": NON_SEQ_HOLD_VALUES},
    ]}
    lines = input_timing_lines(CELLS["sg13g2_sdfbbp_1"], data, "SET_B")
    assert lines == [
        "timing () {",
        '  related_pin : "RESET_B";',
        "  timing_type : non_seq_setup_rising;",
        "  rise_constraint (oltherm_constraint_4x4) {",
        "    values ( \\",
        '      "0.0412, 0.0433, 0.0471, 0.0525", \\',
        '      "0.0456, 0.0478, 0.0519, 0.0573", \\',
        '      "0.0611, 0.0634, 0.0676, 0.0731", \\',
        '      "0.0892, 0.0917, 0.0961, 0.1018");',
        "  }",
        "}",
        "timing () {",
        '  related_pin : "RESET_B";',
        "  timing_type : non_seq_hold_rising;",
        "  rise_constraint (oltherm_constraint_4x4) {",
        "    values ( \\",
        '      "-0.0213, -0.0187, -0.0142, -0.0071", \\',
        '      "-0.0248, -0.0221, -0.0176, -0.0104", \\',
        '      "-0.0352, -0.0326, -0.0279, -0.0207", \\',
        '      "-0.0561, -0.0533, -0.0487, -0.0419");',
        "  }",
        "}",
    ]
    assert input_timing_lines(CELLS["sg13g2_sdfbbp_1"], data, "RESET_B") == []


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


@pytest.mark.parametrize("values", [{"d1_scd0": 0.211, "d0_scd1": 0.136}, {"d1_scd0": 0.136, "d0_scd1": 0.211}],
                         ids=["first-slower", "second-slower"])
def test_the_check_searches_each_order_and_holds_the_slower_against_the_written_value(monkeypatch, tmp_path, values):
    import oltherm.checks.constraints as check

    searched = []

    def direct_search(bench, condition, written, kit, header, folder):
        searched.append(bench.order)
        return values[bench.order], 7

    monkeypatch.setattr(check, "direct_search", direct_search)
    bench = con.CONSTRAINT_BENCHES["sg13g2_sdfbbp_1.setup.sce_rise.d1_scd0"]
    record = check.direct_entry(bench, CONDITION, 0.211, None, None, tmp_path)
    assert sorted(searched) == ["d0_scd1", "d1_scd0"]
    assert record["direct_ns"] == 0.211 and record["orders_ns"] == values and record["ngspice_runs"] == 14
    assert judge_entry(record) == []
    # the faster order's value written would be caught
    assert judge_entry({**record, "written_ns": 0.136}) != []



def test_the_checked_pulse_width_lies_where_the_cell_and_not_the_ramp_sets_it(kit, header):
    from oltherm.checks.constraints import PULSE_ENTRY
    from oltherm.kit import constraint_index

    # every width at or above the index's second slew is that pin's full ramp, which checks nothing of the cell
    _, pulse_index = constraint_index(kit.liberty)
    assert con.full_ramp(pulse_index[PULSE_ENTRY], header) / con.NS < 0.05 < con.full_ramp(pulse_index[1], header) / con.NS


@pytest.mark.parametrize("aborts", [0, 1, 2, 3])
def test_a_direct_constraint_run_that_aborts_is_tried_shifted_then_at_a_third_step(monkeypatch, kit, header, tmp_path, aborts):
    import re

    import oltherm.checks.constraints as check
    from oltherm.spice import SpiceError

    calls = []

    def fake(deck, folder, kit=None):
        calls.append((float(re.search(r"^tran (\S+) ", deck, re.M).group(1)), float(re.search(r"e0=(\S+)", deck).group(1))))
        if len(calls) <= aborts:
            raise SpiceError("ngspice -b: doAnalyses: TRAN:  Timestep too small", output=["Timestep too small"])
        raise RuntimeError("ran")

    monkeypatch.setattr(check, "batch_run", fake)
    runner = DirectRunner(SETUP, CONDITION, kit, header, tmp_path)
    with pytest.raises(SpiceError if aborts == 3 else RuntimeError):
        runner.result(0.2)
    assert len(calls) == min(aborts + 1, 3)
    steps = [step for step, _ in calls]
    assert steps == pytest.approx([2e-12, 2e-12 * con.RETRY_STEP, 2e-12 * con.RETRY_STEP ** 2][:len(calls)])
    # the second attempt shifts the edges and the third takes them where the first did
    starts = [start for _, start in calls]
    if len(starts) > 1:
        assert starts[1] > starts[0]
    if len(starts) > 2:
        assert starts[2] == starts[0]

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


@pytest.mark.spice
def test_the_low_latch_setup_lies_where_a_direct_sweep_turns_from_fail_to_pass(kit, header, tmp_path):
    bench = con.CONSTRAINT_BENCHES["sg13g2_dllrq_1.setup.d_rise"]
    with Pool(1, tmp_path / "runs") as pool:
        result = pool.submit(con.table_job, bench.name, CONDITION.vdd, CONDITION.temp, [CONDITION.constrained_slew],
                             [CONDITION.related_slew], str(tmp_path / "cache")).result()
    found = result["values"][0][0]

    offsets = [found + k * 0.008 for k in (-2, -1, 1, 2)] + [found + 0.004]
    margins = _sweep(bench, offsets, kit, header, tmp_path / "sweep")
    assert all(margins[x] > 0 for x in offsets if x < found)
    assert all(margins[x] <= 0 for x in offsets if x > found)
    # D must rise about 90 ps before GATE_N closes the latch; D timed after GATE_N would give the opposite sign
    assert 0.075 < found < 0.105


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
