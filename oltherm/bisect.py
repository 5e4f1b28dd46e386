"""The bisection on VDD for the supply at which a change between 25 C and 125 C crosses zero.

One function serves devices and cells. It probes both ends of the bracket, which must show a sign
change, then halves the bracket a fixed number of times, the count that brings it below the
resolution. It returns the probed supply with the smallest |change| and every probe.
"""

import math
from dataclasses import dataclass

RESOLUTION = 0.002


class NoCrossing(ValueError):
    """The change keeps one sign over the bracket; both ends and their changes are kept."""

    def __init__(self, low, high):
        self.low = low
        self.high = high
        super().__init__(
            f"no sign change between {low[0]:.4f} V ({low[1]:+.4f} %) and {high[0]:.4f} V ({high[1]:+.4f} %)"
        )


@dataclass(frozen=True)
class Crossing:
    supply: float
    change: float
    probes: tuple  # (vdd, change) in the order probed
    halvings: int


def change_pct(cold, hot):
    """The relative change from 25 C to 125 C in percent."""
    return 100 * (hot - cold) / cold


def halvings_for(low, high, resolution=RESOLUTION):
    """Halvings that bring the bracket below the resolution: 9 for 0.5 to 1.5 V and 0.8 to 1.5 V, 11 for 0.5 to 3.3 V."""
    if not high > low:
        raise ValueError(f"bracket {low} V to {high} V is empty")
    return max(0, math.floor(math.log2((high - low) / resolution)) + 1)


def least_change(probes):
    """The probe with the smallest |change|; of equal ones, the first probed."""
    if not probes:
        raise ValueError("no probe to choose from")
    return min(probes, key=lambda probe: abs(probe[1]))


def bisect_supply(change, low, high, resolution=RESOLUTION):
    """Bisect change(vdd) on [low, high] for its zero; change is a relative change in percent."""
    count = halvings_for(low, high, resolution)
    probes = [(low, change(low)), (high, change(high))]
    (a, fa), (b, fb) = probes
    for value in (fa, fb):
        if not math.isfinite(value):
            raise ValueError(f"change {value} at a bracket end is not a number")
    if fa * fb > 0:
        raise NoCrossing(probes[0], probes[1])

    for _ in range(count):
        if fa == 0 or fb == 0:
            break
        middle = (a + b) / 2
        fm = change(middle)
        if not math.isfinite(fm):
            raise ValueError(f"change {fm} at {middle:.4f} V is not a number")
        probes.append((middle, fm))
        if fa * fm <= 0:
            b, fb = middle, fm
        else:
            a, fa = middle, fm

    supply, value = least_change(probes)
    return Crossing(supply, value, tuple(probes), count)
