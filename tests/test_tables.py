import json

import numpy as np
import pytest

from oltherm.cells import CELLS
from oltherm.tables import EDGE_QUANTITIES, ArcTable, slowest, table_index

INDEX = ((0.1, 0.5), (0.01, 0.1))


def table(rise, fall, rise_transition, fall_transition):
    values = {
        "cell_rise": np.array(rise, dtype=float),
        "cell_fall": np.array(fall, dtype=float),
        "rise_transition": np.array(rise_transition, dtype=float),
        "fall_transition": np.array(fall_transition, dtype=float),
    }
    return ArcTable(INDEX[0], INDEX[1], values).check()


# each side state is slower in some entries, and rise and fall pick apart
FIRST = table(
    rise=[[0.30, 0.20], [0.50, 0.40]],
    fall=[[0.25, 0.35], [0.45, 0.55]],
    rise_transition=[[0.11, 0.12], [0.13, 0.14]],
    fall_transition=[[0.21, 0.22], [0.23, 0.24]],
)
SECOND = table(
    rise=[[0.20, 0.30], [0.40, 0.50]],
    fall=[[0.35, 0.25], [0.55, 0.45]],
    rise_transition=[[0.31, 0.32], [0.33, 0.34]],
    fall_transition=[[0.41, 0.42], [0.43, 0.44]],
)


@pytest.mark.parametrize("order", [(FIRST, SECOND), (SECOND, FIRST)], ids=["first-second", "second-first"])
def test_slowest_takes_the_larger_delay_and_its_transition(order):
    result = slowest(list(order))

    assert result.values["cell_rise"].tolist() == [[0.30, 0.30], [0.50, 0.50]]
    assert result.values["rise_transition"].tolist() == [[0.11, 0.32], [0.13, 0.34]]
    assert result.values["cell_fall"].tolist() == [[0.35, 0.35], [0.55, 0.55]]
    assert result.values["fall_transition"].tolist() == [[0.41, 0.22], [0.43, 0.24]]
    assert (result.index_1, result.index_2) == INDEX


def test_slowest_of_one_table_is_that_table():
    result = slowest([FIRST])
    for name, values in FIRST.values.items():
        assert result.values[name].tolist() == values.tolist()


@pytest.mark.parametrize("index", [((0.1, 0.6), (0.01, 0.1)), ((0.1, 0.5), (0.01, 0.2))], ids=["slew", "load"])
def test_slowest_refuses_tables_on_different_indices(index):
    other = ArcTable(index[0], index[1], SECOND.values).check()
    with pytest.raises(ValueError):
        slowest([FIRST, other])


def test_slowest_of_nothing_raises():
    with pytest.raises(ValueError):
        slowest([])


# one-edge tables of clear and preset arcs

def one_edge(edge, delay, transition):
    delay_name, transition_name = EDGE_QUANTITIES[edge]
    values = {delay_name: np.array(delay, dtype=float), transition_name: np.array(transition, dtype=float)}
    return ArcTable(INDEX[0], INDEX[1], values).check()


ENTRIES = [[0.1, 0.2], [0.3, 0.4]]


@pytest.mark.parametrize(
    "names, reason",
    [
        (("cell_fall",), "without the other"),
        (("fall_transition",), "without the other"),
        (("cell_rise", "rise_transition", "cell_fall"), "without the other"),
        (("cell_fall", "fall_transition", "fall_slew"), "unknown"),
        ((), "no quantity"),
    ],
    ids=["delay-alone", "transition-alone", "half-pair", "unknown", "empty"],
)
def test_check_refuses_an_incomplete_or_unknown_set_of_quantities(names, reason):
    table = ArcTable(INDEX[0], INDEX[1], {name: np.array(ENTRIES) for name in names})
    with pytest.raises(ValueError, match=reason):
        table.check()


def test_one_edge_table_survives_json():
    table = one_edge("fall", [[0.30, 0.20], [0.50, 0.40]], [[0.11, 0.12], [0.13, 0.14]])
    data = json.loads(json.dumps(table.to_json()))
    assert sorted(data) == ["cell_fall", "fall_transition", "index_1", "index_2"]

    back = ArcTable.from_json(data)
    assert back.edges == ("fall",)
    assert back.quantities == ("cell_fall", "fall_transition")
    assert (back.index_1, back.index_2) == INDEX
    for name in back.quantities:
        assert back.values[name].tolist() == table.values[name].tolist()


# the side states of a clear or preset arc, as with the clock low and high
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("swap", [False, True], ids=["low-high", "high-low"])
def test_slowest_of_one_edge_tables_takes_the_larger_delay_and_its_transition(edge, swap):
    clock_low = one_edge(edge, [[0.30, 0.20], [0.50, 0.40]], [[0.11, 0.12], [0.13, 0.14]])
    clock_high = one_edge(edge, [[0.25, 0.35], [0.45, 0.55]], [[0.21, 0.22], [0.23, 0.24]])
    result = slowest([clock_high, clock_low] if swap else [clock_low, clock_high])

    delay, transition = EDGE_QUANTITIES[edge]
    assert result.edges == (edge,)
    assert result.values[delay].tolist() == [[0.30, 0.35], [0.50, 0.55]]
    assert result.values[transition].tolist() == [[0.11, 0.22], [0.13, 0.24]]


@pytest.mark.parametrize("other", ["rise", "both"])
def test_slowest_refuses_side_states_of_different_edges(other):
    clear = one_edge("fall", ENTRIES, ENTRIES)
    second = one_edge("rise", ENTRIES, ENTRIES) if other == "rise" else FIRST
    for pair in ([clear, second], [second, clear]):
        with pytest.raises(ValueError, match="different edges"):
            slowest(pair)


# the scan flip-flop's clock-to-Q: through D with SCE low, through SCD with SCE high

THROUGH_D = table(
    rise=[[0.41, 0.52], [0.63, 0.74]],
    fall=[[0.38, 0.49], [0.66, 0.71]],
    rise_transition=[[0.11, 0.12], [0.13, 0.14]],
    fall_transition=[[0.21, 0.22], [0.23, 0.24]],
)
THROUGH_SCD = table(
    rise=[[0.43, 0.50], [0.65, 0.72]],
    fall=[[0.36, 0.51], [0.64, 0.73]],
    rise_transition=[[0.31, 0.32], [0.33, 0.34]],
    fall_transition=[[0.41, 0.42], [0.43, 0.44]],
)


def test_scan_flop_clock_to_q_is_measured_through_d_and_scd():
    arc = CELLS["sg13g2_sdfbbp_1"].reference_arc()
    assert [bench.initial["SCE"] for bench in arc.benches] == [0, 1]
    assert arc.edges() == ("rise", "fall")


@pytest.mark.parametrize("swap", [False, True], ids=["d-scd", "scd-d"])
def test_scan_flop_clock_to_q_takes_the_slower_path_per_entry(swap):
    result = slowest([THROUGH_SCD, THROUGH_D] if swap else [THROUGH_D, THROUGH_SCD])

    assert result.values["cell_rise"].tolist() == [[0.43, 0.52], [0.65, 0.74]]
    assert result.values["rise_transition"].tolist() == [[0.31, 0.12], [0.33, 0.14]]
    assert result.values["cell_fall"].tolist() == [[0.38, 0.51], [0.66, 0.73]]
    assert result.values["fall_transition"].tolist() == [[0.21, 0.42], [0.23, 0.44]]


# added loads

KIT_SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
DRIVE_1_LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
DRIVE_2_LOADS = (0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6)


@pytest.mark.parametrize(
    "loads, added",
    [(DRIVE_1_LOADS, (0.005, 0.012)), (DRIVE_2_LOADS, (0.01, 0.024))],
    ids=["drive-1", "drive-2"],
)
def test_added_loads_scale_with_the_largest_load(loads, added):
    slews, result = table_index((KIT_SLEWS, loads))
    assert slews == KIT_SLEWS
    assert result == tuple(sorted(loads + added))
