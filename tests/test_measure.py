import numpy as np
import pytest

from oltherm.cells import Bench, Edge
from oltherm.measure import NS, MeasureError, crossing, measure_delays, settled, unsettled

VDD = 1.2
LEVEL = 0.6
HEADER = {
    "input_threshold_pct_rise": 50.0,
    "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0,
    "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 20.0,
    "slew_lower_threshold_pct_fall": 20.0,
    "slew_upper_threshold_pct_rise": 80.0,
    "slew_upper_threshold_pct_fall": 80.0,
    "slew_derate_from_library": 1.0,
}
TIME = np.array([0.0, 1.0, 2.0, 3.0])


def ramp(time, corners):
    """A piecewise linear wave through (time, value) corners, sampled at time."""
    at, values = zip(*corners)
    return np.interp(time, at, values)


# crossing

@pytest.mark.parametrize("direction, peak", [("rise", LEVEL - 1e-4), ("fall", LEVEL + 1e-4)])
def test_wave_that_stops_short_of_the_level_has_no_crossing(direction, peak):
    start = 0.0 if direction == "rise" else VDD
    with pytest.raises(MeasureError):
        crossing(TIME, [start, peak, start, start], LEVEL, direction)


@pytest.mark.parametrize("direction, peak", [("rise", LEVEL + 1e-4), ("fall", LEVEL - 1e-4)])
def test_wave_just_past_the_level_crosses_at_the_interpolated_time(direction, peak):
    start = 0.0 if direction == "rise" else VDD
    expected = (LEVEL - start) / (peak - start)
    assert crossing(TIME, [start, peak, start, start], LEVEL, direction) == pytest.approx(expected, rel=1e-12)


def test_crossing_skips_those_before_after():
    wave = [0.0, 1.2, 0.0, 1.2]
    assert crossing(TIME, wave, LEVEL, "rise") == pytest.approx(0.5)
    assert crossing(TIME, wave, LEVEL, "rise", after=1.0) == pytest.approx(2.5)
    assert crossing(TIME, wave, LEVEL, "fall", after=0.5) == pytest.approx(1.5)


@pytest.mark.parametrize(
    "time, wave",
    [
        ([], []),
        ([0.0, 1.0, 2.0], [0.0, 1.2]),
        ([0.0, 1.0, 2.0], [0.0, np.nan, 1.2]),
        ([0.0, 1.0, 2.0], [0.0, np.inf, 1.2]),
    ],
    ids=["empty", "lengths", "nan", "inf"],
)
def test_garbled_wave_raises(time, wave):
    with pytest.raises(MeasureError):
        crossing(time, wave, LEVEL, "rise")


def test_unknown_direction_raises():
    with pytest.raises(ValueError):
        crossing(TIME, [0.0, 1.2, 1.2, 1.2], LEVEL, "up")


# settled

@pytest.mark.parametrize(
    "value, rail",
    [
        (0.0119, 0),
        (-0.0119, 0),
        (0.0121, None),
        (-0.0121, None),
        (1.1881, 1),
        (1.2119, 1),
        (1.1879, None),
        (1.2121, None),
        (0.6, None),
    ],
)
def test_settled_holds_one_percent_of_each_rail(value, rail):
    assert settled(value, VDD) == rail


# unsettled outputs

def two_outputs(order):
    return Bench(
        name="two_outputs",
        cell="sg13g2_dfrbp_1",
        related="CLK",
        output="Q",
        initial={"CLK": 0},
        edges=(Edge("CLK", 1), Edge("CLK", 0)),
        measured=((0, "rise"),),
        outputs=order,
    )


@pytest.mark.parametrize("order", [("Q", "Q_N"), ("Q_N", "Q")])
@pytest.mark.parametrize("bad", ["Q", "Q_N"])
def test_unsettled_names_only_the_output_off_its_rail(order, bad):
    time = np.linspace(0.0, 10.0, 101)
    waves = {"time": time, "Q": np.zeros_like(time), "Q_N": np.full_like(time, VDD)}
    # still half way at the second edge
    rail = waves[bad][0]
    waves[bad] = ramp(time, [(0.0, rail), (4.0, rail), (5.0, 0.5), (6.0, 0.5), (7.0, VDD - rail)])

    misses = unsettled(two_outputs(order), waves, [2.0, 5.5], 10.0, VDD)
    assert [(pin, at) for pin, at, _ in misses] == [(bad, pytest.approx(5.5 - 1e-12))]
    assert misses[0][2] == pytest.approx(0.5)


# delays on a synthetic pair of ramps

INVERTER = Bench(
    name="ramps",
    cell="sg13g2_inv_1",
    related="A",
    output="Y",
    initial={"A": 0},
    edges=(Edge("A", 1), Edge("A", 0)),
    measured=((0, "rise"), (1, "fall")),
    outputs=("Y",),
)


def test_measure_delays_on_ramps_gives_hand_computed_values():
    time = np.linspace(0.0, 10.0, 10001) * NS
    waves = {
        "time": time,
        # input rises 1 to 2 ns and falls 5 to 6 ns
        "A": ramp(time, [(0, 0), (1 * NS, 0), (2 * NS, VDD), (5 * NS, VDD), (6 * NS, 0), (10 * NS, 0)]),
        # output rises 1.7 to 2.7 ns and falls 5.8 to 6.2 ns
        "Y": ramp(time, [(0, 0), (1.7 * NS, 0), (2.7 * NS, VDD), (5.8 * NS, VDD), (6.2 * NS, 0), (10 * NS, 0)]),
    }

    result = measure_delays(INVERTER, waves, [1 * NS, 5 * NS], VDD, HEADER)
    # 50 % points: in at 1.5 and 5.5 ns, out at 2.2 and 6.0 ns; 20 to 80 % of each output ramp
    assert result["delay"]["rise"] == pytest.approx(0.7, rel=1e-9)
    assert result["delay"]["fall"] == pytest.approx(0.5, rel=1e-9)
    assert result["transition"]["rise"] == pytest.approx(0.6, rel=1e-9)
    assert result["transition"]["fall"] == pytest.approx(0.24, rel=1e-9)


def test_measure_delays_refuses_an_output_at_the_wrong_rail():
    time = np.linspace(0.0, 10.0, 1001) * NS
    waves = {
        "time": time,
        "A": ramp(time, [(0, 0), (1 * NS, 0), (2 * NS, VDD), (5 * NS, VDD), (6 * NS, 0), (10 * NS, 0)]),
        "Y": np.full_like(time, VDD),
    }
    with pytest.raises(MeasureError):
        measure_delays(INVERTER, waves, [1 * NS, 5 * NS], VDD, HEADER)
