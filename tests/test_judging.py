import pytest

from oltherm import devices as dev
from oltherm.checks import common, device_supply, unseen


@pytest.mark.parametrize(
    "limit, key", [(unseen.ID_ERROR_PCT, "error_pct"), (dev.RESIDUAL_MV, "residual_mv"), (unseen.HAND_PCT, "deviation_pct")]
)
def test_a_figure_just_past_its_limit_is_a_miss_in_either_sense(limit, key):
    # 5.01 % for Id and the hand values, 3.01 mV for the threshold residual
    records = [{key: limit - 0.01}, {key: limit + 0.01}, {key: -(limit + 0.01)}, {key: -limit}, {key: limit}]
    assert common.misses(records, key, limit) == [{key: limit + 0.01}, {key: -(limit + 0.01)}]


@pytest.mark.parametrize(
    "model, residual, fails",
    [
        ("sg13_hv_nmos", 6.01, True),
        ("sg13_hv_pmos", -6.01, True),
        ("sg13_hv_nmos", 5.99, False),
        ("sg13_hv_pmos", -5.99, False),
        ("sg13_lv_nmos", 3.01, True),
        ("sg13_lv_pmos", -3.01, True),
        ("sg13_lv_nmos", 2.99, False),
        ("sg13_lv_pmos", 4.0, True),
        ("sg13_lv_nmos", float("nan"), True),
    ],
)
def test_the_residual_gate_takes_the_bound_of_each_oxide(model, residual, fails):
    records = [{"temp_c": 40.0, "residual_mv": residual}]
    failures = unseen.residual_failures(dev.DEVICES[model], records)
    assert bool(failures) == fails
    if fails:
        assert failures[0].startswith(f"{model} threshold at 40 C")


@pytest.mark.parametrize("order", [1, -1], ids=["small-first", "large-first"])
def test_the_residual_gate_names_only_the_misses_in_either_order(order):
    records = [{"temp_c": -30.0, "residual_mv": 2.0}, {"temp_c": 40.0, "residual_mv": -4.2}][::order]
    assert unseen.residual_failures(dev.DEVICES["sg13_hv_pmos"], records) == []
    (failure,) = unseen.residual_failures(dev.DEVICES["sg13_lv_pmos"], records)
    assert "at 40 C is -4.20 mV off, past 3 mV" in failure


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
