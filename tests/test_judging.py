import pytest

from oltherm.checks import common, device_supply, unseen


@pytest.mark.parametrize(
    "limit, key", [(unseen.ID_ERROR_PCT, "error_pct"), (unseen.RESIDUAL_MV, "residual_mv"), (unseen.HAND_PCT, "deviation_pct")]
)
def test_a_figure_just_past_its_limit_is_a_miss_in_either_sense(limit, key):
    # 5.01 % for Id and the hand values, 3.01 mV for the threshold residual
    records = [{key: limit - 0.01}, {key: limit + 0.01}, {key: -(limit + 0.01)}, {key: -limit}, {key: limit}]
    assert common.misses(records, key, limit) == [{key: limit + 0.01}, {key: -(limit + 0.01)}]


def test_a_figure_that_is_not_a_number_is_a_miss():
    assert common.misses([{"error_pct": float("nan")}], "error_pct", unseen.ID_ERROR_PCT) != []


@pytest.mark.parametrize("order", [1, -1], ids=["negative-first", "positive-first"])
def test_worst_takes_the_largest_magnitude_in_either_order(order):
    records = [{"at": "a", "error_pct": -2.5}, {"at": "b", "error_pct": 1.5}][::order]
    assert common.worst(records, "error_pct")["at"] == "a"
    records = [{"at": "a", "error_pct": 0.5}, {"at": "b", "error_pct": -1.5}][::order]
    assert common.worst(records, "error_pct")["at"] == "b"


def test_worst_of_nothing_fails():
    with pytest.raises(common.CheckFailed):
        common.worst([], "error_pct")


@pytest.mark.parametrize("change, label", [(0.01, "rises"), (-0.01, "falls")])
def test_direction_of_a_small_change(change, label):
    assert device_supply.direction(change) == label
