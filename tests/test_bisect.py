import pytest

from oltherm.bisect import NoCrossing, bisect_supply, halvings_for, least_change


class Counted:
    """A change that falls through zero at root, counting its calls."""

    def __init__(self, root, slope=-20.0):
        self.root = root
        self.slope = slope
        self.calls = []

    def __call__(self, vdd):
        self.calls.append(vdd)
        return self.slope * (vdd - self.root)


@pytest.mark.parametrize("bracket", [(0.5, 1.5), (0.8, 1.5)], ids=["devices", "cells"])
def test_nine_halvings_bring_either_bracket_below_2_mV(bracket):
    low, high = bracket
    assert halvings_for(low, high) == 9
    assert (high - low) / 2**9 < 0.002 <= (high - low) / 2**8


@pytest.mark.parametrize("root", [0.9493, 1.0821, 1.4987, 0.5012])
def test_bisection_finds_the_crossing_within_the_resolution(root):
    change = Counted(root)
    found = bisect_supply(change, 0.5, 1.5)

    assert abs(found.supply - root) < 0.002
    assert found.halvings == 9
    assert len(change.calls) == 2 + 9
    assert [v for v, _ in found.probes] == change.calls
    assert abs(found.change) == min(abs(c) for _, c in found.probes)


def test_the_sense_of_the_change_does_not_matter():
    rising = bisect_supply(Counted(1.17, slope=+12.0), 0.8, 1.5)
    falling = bisect_supply(Counted(1.17, slope=-12.0), 0.8, 1.5)
    assert rising.supply == falling.supply


@pytest.mark.parametrize("sign", [+1, -1])
def test_bracket_without_a_sign_change_names_both_ends_and_their_changes(sign):
    with pytest.raises(NoCrossing) as failure:
        bisect_supply(lambda vdd: sign * (1.0 + vdd), 0.8, 1.5)
    message = str(failure.value)
    assert "0.8000 V" in message and "1.5000 V" in message
    assert f"{sign * 1.8:+.4f} %" in message and f"{sign * 2.5:+.4f} %" in message
    assert failure.value.low == (0.8, sign * 1.8) and failure.value.high == (1.5, sign * 2.5)


@pytest.mark.parametrize(
    "probes",
    [[(1.0, 0.3), (1.1, -0.2), (1.2, 0.5)], [(1.2, 0.5), (1.1, -0.2), (1.0, 0.3)]],
    ids=["least-in-middle", "reversed"],
)
def test_least_change_takes_the_smallest_magnitude_in_either_order(probes):
    assert least_change(probes) == (1.1, -0.2)


@pytest.mark.parametrize("order", [1, -1], ids=["negative-first", "positive-first"])
def test_least_change_compares_magnitudes_not_signed_values(order):
    probes = [(0.9, -0.05), (1.0, 0.04)][::order]
    assert least_change(probes) == (1.0, 0.04)


def test_a_change_that_is_not_a_number_raises():
    with pytest.raises(ValueError, match="not a number"):
        bisect_supply(lambda vdd: float("nan") if vdd > 1.4 else 1.0, 0.5, 1.5)
    with pytest.raises(ValueError, match="empty"):
        bisect_supply(lambda vdd: vdd, 1.5, 0.5)


def test_the_thick_oxide_bracket_takes_eleven_halvings():
    # the count follows the bracket: 2.8 V needs two more than 1.0 V or 0.7 V
    assert halvings_for(0.5, 3.3) == 11
    assert (3.3 - 0.5) / 2**11 < 0.002 <= (3.3 - 0.5) / 2**10
