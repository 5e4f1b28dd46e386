"""The search on a constraint's offset for the boundary between a pass and a fail.

Offsets are in ns and every kind is oriented so that a longer offset is safer. The caller's measure
runs one transient at an offset and returns the rule's margin, at most zero for a pass. A narrow
bracket around a guess widens a fixed number of times until it holds a fail below a pass, then
Brent's method finds the root where the output must switch and bisection finds the step where it
must stay put.
"""

import math
from dataclasses import dataclass

from scipy.optimize import brentq

SWITCH = "switch"
STAY = "stay"
RULES = (SWITCH, STAY)

# pass limits, as shares of the reference delay and of the swing
PUSH_OUT = 0.10
EXCURSION = 0.10

# resolutions and the stay guard, ns
SWITCH_TOLERANCE = 1e-4
STAY_RESOLUTION = 0.5e-3
STAY_GUARD = 1e-3

WIDENINGS = 5

# Half-width of the first bracket around a committed value where the output must switch, ns. Brent's
# method stops once its bracket is narrower than SWITCH_TOLERANCE, so this bracket settles the root
# with its two ends wherever it holds a sign change.
COMMITTED_WIDTH = 0.04e-3


class SearchError(ValueError):
    """The search found no boundary; window is the span of offsets it measured, in ns."""

    def __init__(self, message, window):
        self.window = window
        super().__init__(message)


@dataclass(frozen=True)
class Boundary:
    value: float
    rule: str
    transients: int
    widenings: int
    # (fail end, pass end), ns
    bracket: tuple


def switch_margin(delay, reference):
    """Delay less 110 % of the reference delay; a missing delay (None or inf) is a fail."""
    if not (math.isfinite(reference) and reference > 0):
        raise ValueError(f"reference delay {reference} ns is not above zero")
    if delay is None or delay == math.inf:
        return math.inf
    if not math.isfinite(delay):
        raise ValueError(f"delay {delay} ns is not a number")
    return delay - (1 + PUSH_OUT) * reference


def stay_margin(excursion, swing):
    """Largest excursion from the rail less 10 % of the swing."""
    if not (math.isfinite(swing) and swing > 0):
        raise ValueError(f"swing {swing} V is not above zero")
    if not math.isfinite(excursion):
        raise ValueError(f"excursion {excursion} V is not a number")
    return excursion - EXCURSION * swing


class _NoSwitch(Exception):
    pass


class _Search:
    def __init__(self, measure, rule):
        self.measure = measure
        self.rule = rule
        self.margins = {}
        self.low = None
        self.high = None

    def window(self):
        return min(self.margins), max(self.margins)

    def margin(self, x):
        if x in self.margins:
            return self.margins[x]

        try:
            value = float(self.measure(x))
        except Exception as error:
            error.add_note(f"measured at an offset of {x:.4f} ns in a {self.rule} search")
            raise
        self.margins[x] = value
        if math.isnan(value) or value == -math.inf:
            low, high = self.window()
            raise SearchError(
                f"margin {value} at {x:.4f} ns is not a number, window {low:.4f} ns to {high:.4f} ns",
                (low, high),
            )
        return value

    def fails(self, x):
        return self.margin(x) > 0

    def narrow(self, x):
        value = self.margin(x)
        if self.low < x < self.high:
            if value > 0:
                self.low = x
            else:
                self.high = x
        return value

    def finite(self, x):
        value = self.narrow(x)
        if value == math.inf:
            raise _NoSwitch
        return value

    def switch(self):
        while True:
            # bisect off the side where the output never switches
            while self.margins[self.low] == math.inf:
                if self.high - self.low <= SWITCH_TOLERANCE:
                    return self.high
                self.narrow((self.low + self.high) / 2)

            # brentq cannot take inf, so a point inside without a switch ends it and the bisection resumes
            try:
                return brentq(self.finite, self.low, self.high, xtol=SWITCH_TOLERANCE)
            except _NoSwitch:
                continue

    def stay(self):
        # a bracket of exactly the resolution, as a committed start gives, is not split for rounding's sake
        while self.high - self.low > STAY_RESOLUTION * (1 + 1e-9):
            self.narrow((self.low + self.high) / 2)

        # The capture step moves with the time step by up to 0.7 ps, so the value is written 1 ps
        # past the pass end, where a finer step still keeps the output put.
        return self.high + STAY_GUARD


def find_boundary(measure, rule, guess, width, widenings=WIDENINGS):
    """The offset (ns) where measure's margin turns from a fail to a pass, searched from guess +- width."""
    if rule not in RULES:
        raise ValueError(f"rule {rule!r} is not one of {', '.join(RULES)}")
    if not math.isfinite(guess):
        raise ValueError(f"guess {guess} ns is not a number")
    if not (math.isfinite(width) and width > 0):
        raise ValueError(f"width {width} ns is not above zero")
    if widenings < 0:
        raise ValueError(f"{widenings} widenings is below zero")

    # first bracket
    search = _Search(measure, rule)
    low, high = guess - width, guess + width
    low_fails, high_fails = search.fails(low), search.fails(high)
    if high_fails and not low_fails:
        raise SearchError(
            f"{low:.4f} ns passes and {high:.4f} ns fails, so the pass side lies towards the shorter "
            f"constraint in the window {low:.4f} ns to {high:.4f} ns",
            (low, high),
        )

    # widen towards the missing side
    widened = 0
    while low_fails == high_fails:
        if widened == widenings:
            window = search.window()
            lacking = "no pass" if low_fails else "no fail"
            raise SearchError(
                f"{lacking} in the window {window[0]:.4f} ns to {window[1]:.4f} ns after {widened} widenings",
                window,
            )
        widened += 1
        width *= 2
        if low_fails:
            low, high = high, high + 2 * width
            high_fails = search.fails(high)
        else:
            low, high = low - 2 * width, low
            low_fails = search.fails(low)

    # root inside the bracket
    search.low, search.high = low, high
    value = search.switch() if rule == SWITCH else search.stay()
    return Boundary(value, rule, len(search.margins), widened, (search.low, search.high))


def warm_guess(solved, at):
    """A guess at index position at, from solved entries {(i, j): value}; None when none is solved.

    The guess is a straight line through the two nearest solved entries that share a row or a
    column with at, and otherwise the nearest solved entry.
    """
    if not solved:
        return None
    if at in solved:
        return solved[at]

    # nearest pair on a row or a column
    pairs = []
    for axis in (0, 1):
        other = 1 - axis
        line = sorted(
            (abs(key[axis] - at[axis]), key[axis], value)
            for key, value in solved.items()
            if key[other] == at[other]
        )
        if len(line) >= 2:
            (near, first, first_value), (far, second, second_value) = line[:2]
            pairs.append((near + far, axis, first, first_value, second, second_value))
    if pairs:
        _, axis, first, first_value, second, second_value = min(pairs)
        return first_value + (second_value - first_value) * (at[axis] - first) / (second - first)

    # nearest single entry
    nearest = min(solved, key=lambda key: (abs(key[0] - at[0]) + abs(key[1] - at[1]), key))
    return solved[nearest]


def committed_window(rule, value):
    """Guess and half-width of a search that starts from a committed value, ns.

    A stay value was written STAY_GUARD past the pass end of a bracket no wider than STAY_RESOLUTION,
    so the bracket that ends at that pass end and spans the resolution holds the same fail and pass.
    A switch value lies within SWITCH_TOLERANCE of its root and mostly much nearer, so a bracket of
    COMMITTED_WIDTH either side mostly holds the root.
    """
    if rule not in RULES:
        raise ValueError(f"rule {rule!r} is not one of {', '.join(RULES)}")
    if not math.isfinite(value):
        raise ValueError(f"committed value {value} ns is not a number")
    if rule == STAY:
        return value - STAY_GUARD - STAY_RESOLUTION / 2, STAY_RESOLUTION / 2
    return value, COMMITTED_WIDTH


def search_from(measure, rule, committed, fallback, widenings=WIDENINGS):
    """The boundary searched first around a committed value, and from fallback's (guess, width) if that fails.

    The committed bracket widens as any other does. Where it still holds no pass below a fail, the
    search starts again from fallback() with the offsets already run, so a stale or wrong start
    costs transients but never sets the result.
    """
    if committed is None:
        return find_boundary(measure, rule, *fallback(), widenings=widenings)

    measured = {}

    def remembered(x):
        if x not in measured:
            measured[x] = measure(x)
        return measured[x]

    try:
        found = find_boundary(remembered, rule, *committed_window(rule, committed), widenings=widenings)
    except SearchError:
        found = None
    if found is not None:
        return found

    again = find_boundary(remembered, rule, *fallback(), widenings=widenings)
    return Boundary(again.value, rule, len(measured), again.widenings, again.bracket)
