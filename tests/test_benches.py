"""The cells' benches held against a logic model of each cell, and the clear and preset arcs in ngspice."""

import re
from dataclasses import replace

import pytest

from oltherm.cells import CELLS, SDFBBP_1, Bench, Edge
from oltherm.checks.common import CheckFailed
from oltherm.checks.direct import direct_delays
from oltherm.decks import render
from oltherm.measure import BENCH_OPTIONS, SETTLE_LEAD, Point, deck_params, fmt, schedule, settled, time_step
from oltherm.runs import Pool, measure_points
from oltherm.spice import SpiceError, batch_run

REFERENCE = Point(vdd=1.2, temp=25.0, slew=0.1, load=0.01)
AGREE_PCT = 1.0
APART_PCT = 5.0
OPPOSITE = {"rise": "fall", "fall": "rise"}
ASYNCHRONOUS = ("SET_B", "RESET_B")
SIDE_NAME = re.compile(r"\.(clk|gate_n)([01])$")


def arc_ids(pairs):
    return [f"{cell.name}-{arc.related_pin}-{arc.pin}" for cell, arc in pairs]


def measures_assertion(arc):
    """Whether a clear or preset arc measures its pin falling, rather than released."""
    return all(bench.edges[index].level == 0 for bench in arc.benches for index, _ in bench.measured)


BENCHES = {bench.name: bench for cell in CELLS.values() for bench in cell.benches()}
DELAY_BENCHES = [name for name, bench in BENCHES.items() if bench.output is not None]
CLEAR_PRESET = [
    (cell, arc)
    for cell in CELLS.values()
    for arc in cell.arcs
    if arc.timing_type in ("clear", "preset") and measures_assertion(arc)
]
CLEAR_PRESET_BENCHES = [bench.name for _, arc in CLEAR_PRESET for bench in arc.benches]
SIDE_PAIRS = [(cell, arc) for cell in CELLS.values() for arc in cell.arcs if len(arc.benches) == 2]
SCAN_CLOCK_TO_Q = [bench.name for arc in SDFBBP_1.arcs if arc.related_pin == "CLK" for bench in arc.benches]
CLOCK_GATE_BENCHES = [name for name in DELAY_BENCHES if BENCHES[name].cell == "sg13g2_lgcp_1"]

CLEAR = BENCHES["sg13g2_dfrbp_1.reset_b_to_q.clk0"]
PRESET = BENCHES["sg13g2_sdfbbp_1.set_b_to_q.clk1"]


# logic model of each cell

def _flop(data):
    def next_state(state, inputs, previous):
        # SET_B wins when both are low, as the cell's own run below shows
        if not inputs.get("SET_B", 1):
            return 1
        if not inputs.get("RESET_B", 1):
            return 0
        if previous["CLK"] == 0 and inputs["CLK"] == 1:
            return data(inputs)
        return state

    return next_state


def _latch(is_open):
    def next_state(state, inputs, previous):
        if not inputs.get("RESET_B", 1):
            return 0
        return inputs["D"] if is_open(inputs) else state

    return next_state


def _clock_gate(state, inputs, previous):
    return inputs["GATE"] if inputs["CLK"] == 0 else state


def _q_outputs(state, inputs):
    return {"Q": state, "Q_N": None if state is None else 1 - state}


def _gclk_output(state, inputs):
    return {"GCLK": 0 if inputs["CLK"] == 0 else state}


MODELS = {
    "sg13g2_dfrbp_1": (_flop(lambda i: i["D"]), _q_outputs),
    "sg13g2_dfrbpq_2": (_flop(lambda i: i["D"]), _q_outputs),
    "sg13g2_sdfbbp_1": (_flop(lambda i: i["SCD"] if i["SCE"] else i["D"]), _q_outputs),
    "sg13g2_dlhq_1": (_latch(lambda i: i["GATE"] == 1), _q_outputs),
    "sg13g2_dllrq_1": (_latch(lambda i: i["GATE_N"] == 0), _q_outputs),
    "sg13g2_lgcp_1": (_clock_gate, _gclk_output),
}


def trace(bench):
    """(inputs, state, outputs) before the first edge and after each edge; None is an unknown state.

    Entry k holds what the cell sees when edge k starts, and entry k + 1 what follows that edge.
    """
    next_state, outputs = MODELS[bench.cell]
    inputs = dict(bench.initial)
    state = next_state(None, inputs, inputs)
    steps = [(inputs, state, outputs(state, inputs))]
    for edge in bench.edges:
        previous, inputs = inputs, {**inputs, edge.pin: edge.level}
        state = next_state(state, inputs, previous)
        steps.append((inputs, state, outputs(state, inputs)))
    return steps


def bench_problems(bench):
    """What is wrong with a delay bench against the model of its cell; empty when nothing is."""
    cell = CELLS[bench.cell]
    problems = [f"{pin} has no initial level and would float" for pin in cell.inputs if pin not in bench.initial]
    problems += [f"{pin} is driven but is no input" for pin in bench.initial if pin not in cell.inputs]
    problems += [f"edge {k} is on {edge.pin}, which is no input" for k, edge in enumerate(bench.edges) if edge.pin not in cell.inputs]
    if set(bench.outputs) != set(cell.outputs):
        problems.append(f"the settle check covers {bench.outputs}, not the outputs {cell.outputs}")
    if problems:
        return problems

    steps = trace(bench)
    for k, edge in enumerate(bench.edges):
        if steps[k][0][edge.pin] == edge.level:
            problems.append(f"edge {k} leaves {edge.pin} at {edge.level}")
    for index, direction in bench.measured:
        if bench.edges[index].pin != bench.related:
            problems.append(f"measured edge {index} is on {bench.edges[index].pin}, not {bench.related}")
        start = 0 if direction == "rise" else 1
        before, after = steps[index][2][bench.output], steps[index + 1][2][bench.output]
        if before != start:
            problems.append(f"{bench.output} is {before} before edge {index}, not {start} for a {direction}")
        if after != 1 - start:
            problems.append(f"{bench.output} is {after} after edge {index}, not {1 - start}")
    return problems


# every delay bench

@pytest.mark.parametrize("name", DELAY_BENCHES)
def test_delay_bench_drives_every_input_and_switches_its_output(name):
    assert bench_problems(BENCHES[name]) == []


@pytest.mark.parametrize("name", DELAY_BENCHES)
def test_swapped_direction_is_reported(name):
    bench = BENCHES[name]
    swapped = replace(bench, measured=tuple((index, OPPOSITE[direction]) for index, direction in bench.measured))
    assert bench_problems(swapped)


def test_reset_ahead_of_the_clock_is_reported():
    # RESET_B falls before the clock has stored D, so Q is already low
    edges = CLEAR.edges[:2] + CLEAR.edges[-1:] + CLEAR.edges[2:-1]
    early = replace(CLEAR, edges=edges, measured=((2, "fall"),))
    assert any("Q is 0 before edge 2" in problem for problem in bench_problems(early))


def test_missing_initial_level_is_reported():
    initial = {pin: level for pin, level in PRESET.initial.items() if pin != "SCD"}
    assert bench_problems(replace(PRESET, initial=initial)) == ["SCD has no initial level and would float"]


# side pins

def test_every_asynchronous_pin_has_an_arc_to_every_output():
    wanted = {
        (cell.name, pin, output) for cell in CELLS.values() for pin in ASYNCHRONOUS if pin in cell.inputs for output in cell.outputs
    }
    assert {(cell.name, arc.related_pin, arc.pin) for cell, arc in CLEAR_PRESET} == wanted


@pytest.mark.parametrize("cell, arc", CLEAR_PRESET, ids=arc_ids(CLEAR_PRESET))
def test_clear_and_preset_type_follows_the_output_edge(cell, arc):
    (edge,) = arc.edges()
    assert (arc.timing_type, arc.timing_sense) == {"fall": ("clear", "positive_unate"), "rise": ("preset", "negative_unate")}[edge]


@pytest.mark.parametrize("name", CLEAR_PRESET_BENCHES)
def test_clear_and_preset_benches_hold_the_other_pins(name):
    bench = BENCHES[name]
    cell = CELLS[bench.cell]
    side, level = SIDE_NAME.search(bench.name).groups()
    clock = side.upper()
    assert clock in cell.clock_pins

    steps = trace(bench)
    for index, _ in bench.measured:
        before, after = steps[index][0], steps[index + 1][0]
        for pin in ASYNCHRONOUS:
            if pin in cell.inputs:
                assert before[pin] == 1, pin
                assert after[pin] == (0 if pin == bench.related else 1), pin
        assert before[clock] == after[clock] == int(level)


@pytest.mark.parametrize("cell, arc", CLEAR_PRESET, ids=arc_ids(CLEAR_PRESET))
def test_clear_and_preset_arcs_rest_the_clock_low_and_high(cell, arc):
    levels = sorted(SIDE_NAME.search(bench.name).group(2) for bench in arc.benches)
    assert levels == ["0", "1"]


@pytest.mark.parametrize("name", SCAN_CLOCK_TO_Q)
def test_scan_clock_to_q_selects_its_data_pin(name):
    bench = BENCHES[name]
    scan_enable, data = {"d": (0, "D"), "scd": (1, "SCD")}[bench.name.rsplit(".", 1)[1]]
    steps = trace(bench)
    for index, _ in bench.measured:
        assert steps[index][0]["SCE"] == scan_enable
    assert {edge.pin for edge in bench.edges} & {"D", "SCD"} == {data}


@pytest.mark.parametrize("name", CLOCK_GATE_BENCHES)
def test_clock_gate_latches_gate_high_over_the_measured_clock_edges(name):
    bench = BENCHES[name]
    steps = trace(bench)
    indices = [index for index, _ in bench.measured]
    for k in range(min(indices), max(indices) + 2):
        inputs, latched, _ = steps[k]
        assert inputs["GATE"] == 1 and latched == 1, k

    for k, edge in enumerate(bench.edges):
        if edge.pin == "GATE" and edge.level == 1:
            assert steps[k][0]["CLK"] == 0


# side states of one arc

@pytest.mark.parametrize("cell, arc", SIDE_PAIRS, ids=arc_ids(SIDE_PAIRS))
def test_side_states_differ_only_in_their_side_pins(cell, arc):
    first, second = arc.benches
    assert len(first.measured) == len(second.measured)
    for (i, first_direction), (j, second_direction) in zip(first.measured, second.measured):
        assert first_direction == second_direction
        assert first.edges[i] == second.edges[j]
        at_first, at_second = trace(first)[i][0], trace(second)[j][0]
        differ = {pin for pin in at_first if at_first[pin] != at_second[pin]}
        if arc.timing_type in ("clear", "preset"):
            # with the clock closed, D takes the other level after the closing edge
            assert differ == set(cell.clock_pins) | {"D"}
        else:
            assert "SCE" in differ and differ <= {"SCE", "D", "SCD"}


# ngspice: session against direct runs

@pytest.fixture(scope="module")
def pair_pool(tmp_path_factory):
    with Pool(2, tmp_path_factory.mktemp("benches") / "runs") as pool:
        yield pool


def apart_pct(value, reference):
    return abs(value / reference - 1) * 100


@pytest.mark.spice
@pytest.mark.parametrize("bench", [CLEAR, PRESET], ids=["clear", "preset"])
def test_clear_and_preset_delays_match_a_direct_run(bench, pair_pool, kit, header, tmp_path):
    session = pair_pool.submit(measure_points, bench, [REFERENCE], str(tmp_path / "cache"))
    direct = direct_delays(bench, REFERENCE, tmp_path / "direct", kit, header)

    # the other output's edge, to show that 1 % tells the two apart
    ((index, edge),) = bench.measured
    other_output = "Q_N" if bench.output == "Q" else "Q"
    other = replace(bench, output=other_output, measured=((index, OPPOSITE[edge]),))
    other_direct = direct_delays(other, REFERENCE, tmp_path / "other", kit, header)

    (measured,) = session.result()
    assert measured["values"]["delay"].keys() == direct.keys() == {edge}
    assert apart_pct(measured["values"]["delay"][edge], direct[edge]) < AGREE_PCT
    assert apart_pct(other_direct[OPPOSITE[edge]], direct[edge]) > APART_PCT


@pytest.mark.spice
def test_swapped_direction_gives_no_direct_delay(kit, header, tmp_path):
    swapped = replace(CLEAR, measured=tuple((index, OPPOSITE[direction]) for index, direction in CLEAR.measured))
    with pytest.raises((CheckFailed, SpiceError)):
        direct_delays(swapped, REFERENCE, tmp_path, kit, header)


# ngspice: the scan flip-flop

@pytest.mark.spice
def test_scan_clock_to_q_runs_through_d_and_through_scd(pair_pool, tmp_path):
    cache = str(tmp_path / "cache")
    benches = SDFBBP_1.reference_arc().benches
    jobs = [pair_pool.submit(measure_points, bench, [REFERENCE], cache) for bench in benches]
    (through_d,), (through_scd,) = (job.result() for job in jobs)

    # after the scan mux both share one clock path
    for edge in ("rise", "fall"):
        d_ns, scd_ns = through_d["values"]["delay"][edge], through_scd["values"]["delay"][edge]
        assert d_ns > 0 and scd_ns > 0
        assert apart_pct(scd_ns, d_ns) < AGREE_PCT, edge


def both_low(last):
    """SET_B and RESET_B both end low: the other pin is low from the start and has set Q, then `last` falls."""
    first = "RESET_B" if last == "SET_B" else "SET_B"
    return Bench(
        name=f"{SDFBBP_1.name}.both_low.{last.lower()}_last",
        cell=SDFBBP_1.name,
        related=last,
        output=None,
        initial={"CLK": 0, "D": 0, "SCD": 0, "SCE": 0, first: 0, last: 1},
        edges=(Edge(last, 0, settle=True),),
        measured=(),
        outputs=SDFBBP_1.outputs,
    )


@pytest.mark.spice
@pytest.mark.parametrize("last", ASYNCHRONOUS)
def test_both_asynchronous_low_gives_the_liberty_levels(last, kit, header, tmp_path):
    bench = both_low(last)
    starts, stop = schedule(bench, REFERENCE, header)
    meas = [
        f"meas tran {pin.lower()}_{when} find v({pin.lower()}) at={fmt(at)}"
        for pin in SDFBBP_1.outputs
        for when, at in (("before", starts[0] - SETTLE_LEAD), ("end", stop - SETTLE_LEAD))
    ]
    deck = render(
        bench, kit, deck_params(bench, REFERENCE, header), options=BENCH_OPTIONS, direct=True, temp=REFERENCE.temp,
        step=time_step(REFERENCE, bench.drive), stop=stop, meas=meas,
    )
    values = batch_run(deck, tmp_path, kit)

    # the pin held low from the start has set Q
    assert settled(values["q_before"], REFERENCE.vdd) == (1 if last == "RESET_B" else 0)
    _, _, attributes = SDFBBP_1.state
    levels = {"H": 1, "L": 0}
    assert settled(values["q_end"], REFERENCE.vdd) == levels.get(attributes["clear_preset_var1"])
    assert settled(values["q_n_end"], REFERENCE.vdd) == levels.get(attributes["clear_preset_var2"])


def test_direct_run_refuses_a_bench_measuring_one_direction_twice(kit, header, tmp_path):
    bench = CELLS["sg13g2_dfrbp_1"].arcs[0].benches[0]
    twice = replace(bench, name="rise_twice", measured=((2, "rise"), (5, "rise")))
    with pytest.raises(CheckFailed, match="one of each"):
        direct_delays(twice, Point(1.2, 25.0, 0.1, 0.01), tmp_path, kit, header)
