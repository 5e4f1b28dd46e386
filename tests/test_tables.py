import numpy as np
import pytest

from oltherm.tables import ArcTable, slowest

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
