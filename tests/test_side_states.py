"""Arcs with several side states: a timing group for each state, and what OpenSTA makes of them."""

import dataclasses
import json
import re

import numpy as np
import pytest

from oltherm.cells import CELLS
from oltherm.checks.direct import direct_edges
from oltherm.corners import Corner
from oltherm.liberty.reader import parse_liberty
from oltherm.liberty.writer import sdf_condition, write_library
from oltherm.measure import Point
from oltherm.runs import Pool, measure_points
from oltherm.stages import arc_entries, assemble, read_cell_table
from oltherm.sta import run_sta
from oltherm.tables import EDGE_QUANTITIES

CORNER = Corner("tt_1p20V_25C", "tt", 1.2, 25.0)
# every corner of the table differs, and both axes are off the grid at the point asked
SLEWS = (0.02, 0.1, 0.2, 0.4)
LOADS = (0.001, 0.01, 0.05, 0.1)
POINT = (0.3, 0.03)


def flop_clear_only():
    """sg13g2_dfrbp_1 with its RESET_B to Q clear arc alone, measured with CLK low and with CLK high."""
    cell = CELLS["sg13g2_dfrbp_1"]
    (clear,) = [arc for arc in cell.arcs if (arc.related_pin, arc.pin) == ("RESET_B", "Q")]
    return dataclasses.replace(cell, outputs=("Q",), arcs=(clear,), capacitance_benches={})


# Two made-up states whose delays cross at a slew of 0.233 ns, between the entries 0.2 and 0.4. The
# first is slower at the point asked, and the second's transition is 40 % larger everywhere.
def first_state(slew, load):
    return 0.20 + 0.30 * slew + 2.0 * load, 0.02 + 0.10 * slew + 1.5 * load


def second_state(slew, load):
    delay, transition = first_state(slew, load)
    return 0.235 + 0.15 * slew + 2.0 * load, 1.4 * transition


def results_of(cell, states):
    """Job results as the cells stage gets them, one state a bench, in the order given."""
    results = {}
    for side, state in enumerate(states):
        points = []
        for slew in SLEWS:
            for load in LOADS:
                delay, transition = state(slew, load)
                points.append({"values": {"delay": {"fall": delay}, "transition": {"fall": transition}},
                               "runs": 1, "cpu_s": 0.1, "doublings": 0, "shifted": False, "cached": False})
        results[(cell.name, CORNER.name, "arc", 0, side)] = points
    return results


def largest_drop(values):
    """The largest fall from one entry to the next along either axis, as a share of the first."""
    values = np.asarray(values)
    drops = [-np.diff(values, axis=axis) / np.delete(values, -1, axis=axis) for axis in (0, 1)]
    return max(0.0, max(float(drop.max()) for drop in drops))


def state_table(state):
    pairs = [[state(s, c) for c in LOADS] for s in SLEWS]
    return np.array([[d for d, _ in row] for row in pairs]), np.array([[t for _, t in row] for row in pairs])


def written_tables(text):
    """{when: {group: values}} of the timing groups of Q in a written library."""
    library = parse_liberty(text, "written")
    (cell,) = [g for g in library.groups if g.name == "cell"]
    (pin,) = [g for g in cell.groups if g.name == "pin" and g.args == ["Q"]]
    found = {}
    for timing in (g for g in pin.groups if g.name == "timing"):
        when = timing.attributes.get("when")
        found[when] = {g.name: np.array([[float(v) for v in row.split(",")] for row in g.attributes["values"]]) for g in timing.groups}
    return found


def report_dcalc(lib, folder, slew, load):
    """Every delay and slew that OpenSTA's report_dcalc gives from RESET_B to Q of one flip-flop."""
    (folder / "top.v").write_text(
        "module top (clk, d, rn, q);\ninput clk, d, rn;\noutput q;\n"
        "sg13g2_dfrbp_1 u1 (.CLK(clk), .D(d), .RESET_B(rn), .Q(q));\nendmodule\n"
    )
    script = "\n".join([
        f"read_liberty {lib}",
        "read_verilog top.v",
        "link_design top",
        f"set_input_transition {slew} [get_ports rn]",
        f"set_load {load} [get_ports q]",
        "report_dcalc -from u1/RESET_B -to u1/Q -digits 6",
        'puts "oltherm end"',
    ]) + "\n"
    lines = run_sta(script, folder, "dcalc")
    delays = [float(m.group(1)) for m in (re.fullmatch(r"Delay = (\S+)", line.strip()) for line in lines) if m]
    slews = [float(m.group(1)) for m in (re.fullmatch(r"Slew = (\S+)", line.strip()) for line in lines) if m]
    return delays, slews


@pytest.mark.parametrize("swap", [False, True], ids=["first-second", "second-first"])
def test_side_states_are_written_apart_and_opensta_takes_the_slower_delay_and_larger_transition(header, tmp_path, swap):
    cell = flop_clear_only()
    states = (second_state, first_state) if swap else (first_state, second_state)
    data = assemble(cell, CORNER, (SLEWS, LOADS), results_of(cell, states), 20.0)
    data["capacitance"] = {pin: {"rise": 0.002, "fall": 0.002} for pin in cell.inputs}
    lib = tmp_path / "oltherm_tt_1p20V_25C.lib"
    text = write_library(lib, CORNER, header, [(cell, data)])

    # one table a state, each the state's own and no rougher than the states' own tables
    written = written_tables(text)
    assert sorted(written) == ["!CLK", "CLK"]
    own = {"!CLK": state_table(states[0]), "CLK": state_table(states[1])}
    roughest = max(largest_drop(values) for pair in own.values() for values in pair)
    for when, tables in written.items():
        assert np.allclose(tables["cell_fall"], own[when][0], rtol=1e-5)
        assert np.allclose(tables["fall_transition"], own[when][1], rtol=1e-5)
        assert largest_drop(tables["fall_transition"]) <= roughest + 1e-6
        assert largest_drop(tables["cell_fall"]) <= roughest + 1e-6

    # every table is linear in slew and load, so OpenSTA's bilinear lookup is exact at the point
    delays, slews = report_dcalc(lib, tmp_path, *POINT)
    assert len(delays) == len(slews) == 2
    slower = max(state(*POINT)[0] for state in states)
    larger = max(state(*POINT)[1] for state in states)
    assert first_state(*POINT)[0] == slower and second_state(*POINT)[1] == larger
    assert max(delays) == pytest.approx(slower, rel=0.01)
    assert max(slews) == pytest.approx(larger, rel=0.01)


def test_a_state_picked_per_entry_would_make_the_transition_jump():
    """The rule replaced here: the larger delay's transition, entry by entry, drops where the pick flips."""
    (first_delay, first_transition), (second_delay, second_transition) = state_table(first_state), state_table(second_state)
    picked = np.where(first_delay >= second_delay, first_transition, second_transition)
    roughest = max(largest_drop(v) for v in (first_delay, first_transition, second_delay, second_transition))
    assert roughest == 0.0
    assert largest_drop(picked) > 0.15


@pytest.mark.parametrize(
    "when, expected",
    [("CLK", "CLK == 1'b1"), ("!CLK", "CLK == 1'b0"), ("!GATE_N", "GATE_N == 1'b0"), ("CLK&!D", "CLK == 1'b1 && D == 1'b0")],
)
def test_sdf_condition_of_a_when(when, expected):
    assert sdf_condition(when) == expected


@pytest.mark.parametrize("when", ["", "CLK|D", "!(CLK)", "CLK&"])
def test_a_when_that_is_not_a_product_of_pins_is_refused(when):
    with pytest.raises(ValueError, match="not a product of pins"):
        sdf_condition(when)


def test_side_states_without_their_own_conditions_are_refused():
    (clear,) = [arc for arc in CELLS["sg13g2_dfrbp_1"].arcs if (arc.related_pin, arc.pin) == ("RESET_B", "Q")]
    low, high = clear.benches
    for benches in ((low, dataclasses.replace(high, when=None)), (low, dataclasses.replace(high, when=low.when))):
        with pytest.raises(ValueError, match="distinct conditions"):
            dataclasses.replace(clear, benches=benches)
    with pytest.raises(ValueError, match="lone bench"):
        dataclasses.replace(clear, benches=(low,))


def test_every_arc_with_several_side_states_names_them():
    for cell in CELLS.values():
        for arc in cell.arcs:
            conditions = [bench.when for bench in arc.benches]
            assert (None in conditions) == (len(conditions) == 1), (cell.name, arc.related_pin, arc.pin)


def test_a_cell_table_from_before_the_side_states_were_kept_apart_is_refused(tmp_path):
    from oltherm.stages import cell_index, cell_path, table_conditions
    from oltherm.kit import kit_from_env
    from test_liberty import made_up

    name = "sg13g2_dfrbp_1"
    index = cell_index(kit_from_env(), name)
    data = dict(made_up(CELLS[name], index), cell=name, corner=CORNER.name, conditions=table_conditions(CORNER), runs={})
    path = cell_path(tmp_path, name, CORNER.name)
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(data))
    assert read_cell_table(path, name, CORNER, index)["arcs"][2]["when"] == "!CLK"

    # one entry for both clock levels, as the slowest state was written before
    merged = [{key: value for key, value in a.items() if key not in ("when", "bench")} for a in data["arcs"] if a["when"] != "CLK"]
    for arcs in (merged, data["arcs"][::-1], "arcs"):
        path.write_text(json.dumps(dict(data, arcs=arcs)))
        with pytest.raises(RuntimeError, match="other arcs or side states"):
            read_cell_table(path, name, CORNER, index)
    assert [entry[4] for entry in arc_entries(CELLS[name])] == [None, None, "!CLK", "CLK", "!CLK", "CLK"]


# ngspice: the four arcs whose states the issue names, each state against its own direct run

FOUR = [
    ("sg13g2_dfrbp_1", "Q_N", 0.0966, 0.001),
    ("sg13g2_dfrbp_1", "Q", 0.0966, 0.001),
    ("sg13g2_dfrbpq_2", "Q", 0.174, 0.001),
    ("sg13g2_dllrq_1", "Q", 0.3294, 0.005),
]
AGREE_PCT = 1.0


@pytest.fixture(scope="module")
def pair_pool(tmp_path_factory):
    with Pool(2, tmp_path_factory.mktemp("side_states") / "runs") as pool:
        yield pool


@pytest.mark.spice
@pytest.mark.parametrize("name, output, slew, load", FOUR, ids=[f"{n}-{o}" for n, o, _, _ in FOUR])
def test_each_side_state_is_written_as_its_own_direct_run_gives_it(pair_pool, kit, header, tmp_path, name, output, slew, load):
    cell = CELLS[name]
    (arc,) = [a for a in cell.arcs if (a.related_pin, a.pin) == ("RESET_B", output) and a.timing_type in ("clear", "preset")
              and len(a.benches) == 2]
    point = Point(1.2, 25.0, slew, load)
    alone = dataclasses.replace(cell, arcs=(arc,), capacitance_benches={})
    jobs = [pair_pool.submit(measure_points, bench, [point], str(tmp_path / "cache")) for bench in arc.benches]
    results = {(name, CORNER.name, "arc", 0, side): job.result() for side, job in enumerate(jobs)}
    written = assemble(alone, CORNER, ((slew,), (load,)), results, 1.0)["arcs"]

    (edge,) = arc.edges()
    delay, transition = EDGE_QUANTITIES[edge]
    direct = {bench.when: direct_edges(bench, point, tmp_path / bench.when.replace("!", "not_"), kit, header) for bench in arc.benches}
    assert [entry["when"] for entry in written] == [bench.when for bench in arc.benches]
    for entry in written:
        own = direct[entry["when"]]
        assert entry["table"][delay][0][0] == pytest.approx(own["delay"][edge], rel=AGREE_PCT / 100)
        assert entry["table"][transition][0][0] == pytest.approx(own["transition"][edge], rel=AGREE_PCT / 100)

    # what OpenSTA takes of the two groups: the slower delay and the larger transition of the direct runs
    assert max(e["table"][delay][0][0] for e in written) == pytest.approx(max(d["delay"][edge] for d in direct.values()), rel=AGREE_PCT / 100)
    assert max(e["table"][transition][0][0] for e in written) == pytest.approx(
        max(d["transition"][edge] for d in direct.values()), rel=AGREE_PCT / 100)
