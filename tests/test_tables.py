import json

import numpy as np
import pytest

from oltherm.cells import CELLS
from oltherm.tables import EDGE_QUANTITIES, ArcTable, table_index

INDEX = ((0.1, 0.5), (0.01, 0.1))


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


# the scan flip-flop's clock-to-Q: through D with SCE low, through SCD with SCE high

def test_scan_flop_clock_to_q_is_measured_through_d_and_scd():
    arc = CELLS["sg13g2_sdfbbp_1"].reference_arc()
    assert [bench.initial["SCE"] for bench in arc.benches] == [0, 1]
    assert [bench.when for bench in arc.benches] == ["!SCE", "SCE"]
    assert arc.edges() == ("rise", "fall")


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
