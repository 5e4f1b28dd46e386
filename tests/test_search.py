import math

import pytest

from oltherm.search import (
    COMMITTED_WIDTH,
    STAY,
    STAY_GUARD,
    STAY_RESOLUTION,
    SWITCH,
    SWITCH_TOLERANCE,
    WIDENINGS,
    SearchError,
    committed_window,
    find_boundary,
    search_from,
    stay_margin,
    switch_margin,
    warm_guess,
)

REFERENCE = 0.2
SWING = 1.17


class Counted:
    """A synthetic measure that records every offset it is run at."""

    def __init__(self, margin):
        self.margin = margin
        self.offsets = []

    def __call__(self, x):
        self.offsets.append(x)
        return self.margin(x)


def push_out(root, cliff=0.03):
    """Switch margin of a delay that pushes out smoothly to 10 % at root and never switches cliff before it."""

    def delay(x):
        if x <= root - cliff:
            return None
        return REFERENCE * (1 + 0.10 * cliff / (x - root + cliff))

    return lambda x: switch_margin(delay(x), REFERENCE)


def capture(step, inside=0.02, outside=0.6):
    """Stay margin of an output that is disturbed below step and keeps its rail from step on."""
    return lambda x: stay_margin((inside if x >= step else outside) * SWING, SWING)


def search(margin, rule, guess, width, **options):
    measure = Counted(margin)
    found = find_boundary(measure, rule, guess, width, **options)
    assert len(set(measure.offsets)) == len(measure.offsets) == found.transients
    assert found.rule == rule
    return found


def assert_on_root(found, root):
    if found.rule == SWITCH:
        assert abs(found.value - root) <= SWITCH_TOLERANCE
    else:
        assert STAY_GUARD <= found.value - root + 1e-12
        assert found.value - root <= STAY_GUARD + STAY_RESOLUTION + 1e-12


# the rules at 10 %

def test_a_push_out_of_9p99_percent_passes_and_10p01_percent_fails():
    assert switch_margin(REFERENCE * 1.0999, REFERENCE) <= 0 < switch_margin(REFERENCE * 1.1001, REFERENCE)
    assert switch_margin(None, REFERENCE) == switch_margin(math.inf, REFERENCE) == math.inf
    for reference in (0.0, -0.1):
        with pytest.raises(ValueError, match="not above zero"):
            switch_margin(0.2, reference)

    root = 0.0412
    found = search(lambda x: switch_margin(REFERENCE * (1.1001 if x < root else 1.0999), REFERENCE), SWITCH, 0.03, 0.01)
    assert_on_root(found, root)


def test_an_excursion_of_9p99_percent_passes_and_10p01_percent_fails():
    assert stay_margin(0.0999 * SWING, SWING) <= 0 < stay_margin(0.1001 * SWING, SWING)
    with pytest.raises(ValueError, match="not above zero"):
        stay_margin(0.1, 0.0)

    root = -0.0163
    found = search(capture(root, inside=0.0999, outside=0.1001), STAY, -0.01, 0.01)
    assert_on_root(found, root)


# windows without a boundary

@pytest.mark.parametrize("rule", [SWITCH, STAY])
# five widenings of 0.1 ns +- 2 ps reach 125 widths out on the widened side
@pytest.mark.parametrize(
    "fails, lacking, window", [(True, "no pass", (0.098, 0.35)), (False, "no fail", (-0.15, 0.102))]
)
def test_a_window_without_a_pass_or_a_fail_raises_and_names_it(rule, fails, lacking, window):
    measure = Counted(lambda x: 1.0 if fails else -1.0)
    with pytest.raises(SearchError, match=lacking) as failure:
        find_boundary(measure, rule, 0.1, 0.002)

    assert failure.value.window == pytest.approx(window)
    assert f"{window[0]:.4f} ns to {window[1]:.4f} ns" in str(failure.value)
    assert len(measure.offsets) == 2 + WIDENINGS


def test_a_pass_side_towards_the_shorter_constraint_raises_at_once():
    measure = Counted(lambda x: 1.0 if x > 0.05 else -1.0)
    with pytest.raises(SearchError, match="shorter constraint in the window 0.0400 ns to 0.0600 ns"):
        find_boundary(measure, SWITCH, 0.05, 0.01)
    assert len(measure.offsets) == 2


# the clock gate's four tables

def gclk_pulse(x, cliff):
    """CLK to GCLK delay, None where GATE comes too late for a pulse."""
    return None if x <= cliff else REFERENCE * (1 + 0.10 * 0.02 / (x - cliff))


CLOCK_GATE = {
    # GCLK must pulse
    "setup, GATE rising": (SWITCH, 0.0412, lambda x: switch_margin(gclk_pulse(x, 0.0212), REFERENCE)),
    # GCLK must stay low
    "setup, GATE falling": (STAY, 0.0287, lambda x: stay_margin(SWING if x < 0.0287 else 0.01, SWING)),
    # GCLK must stay low
    "hold, GATE rising": (STAY, -0.0163, lambda x: stay_margin(SWING if x < -0.0163 else 0.01, SWING)),
    # GCLK must still pulse
    "hold, GATE falling": (SWITCH, -0.0331, lambda x: switch_margin(gclk_pulse(x, -0.0531), REFERENCE)),
}


@pytest.mark.parametrize("table", CLOCK_GATE)
def test_each_clock_gate_table_finds_its_root_with_its_own_rule(table):
    rule, root, margin = CLOCK_GATE[table]
    assert_on_root(search(margin, rule, root + 0.02, 0.01), root)
    assert_on_root(search(margin, rule, 0.15, 0.35), root)


def test_the_stay_rule_on_hold_with_gate_falling_raises():
    # a full GCLK pulse is right here, and only its loss keeps GCLK low
    def margin(x):
        return stay_margin(SWING if x > -0.0531 else 0.0, SWING)

    with pytest.raises(SearchError, match="shorter constraint"):
        find_boundary(margin, STAY, -0.06, 0.03)


# warm starts

@pytest.mark.parametrize("rule, margin", [(SWITCH, push_out(0.0573)), (STAY, capture(0.0573))])
@pytest.mark.parametrize("off", [-0.3, 0.3])
def test_a_guess_300_ps_off_widens_to_the_same_root(rule, margin, off):
    root = 0.0573
    cold = search(margin, rule, 0.15, 0.35)
    warm = search(margin, rule, root + off, 0.01)

    assert_on_root(warm, root)
    assert warm.value == pytest.approx(cold.value, abs=STAY_RESOLUTION if rule == STAY else SWITCH_TOLERANCE)
    # 290 ps lie within three widenings of a 10 ps bracket, 610 ps within four
    assert warm.widenings == 4 <= WIDENINGS
    with pytest.raises(SearchError, match="no pass" if off < 0 else "no fail"):
        find_boundary(margin, rule, root + off, 0.01, widenings=3)


@pytest.mark.parametrize("root", [-0.0421, -0.00037, 0.0664, 0.13311])
def test_a_stay_boundary_is_written_1_to_1p5_ps_past_the_step(root):
    for guess in (root - 0.02, root + 0.02, root + 0.0003):
        found = search(capture(root), STAY, guess, 0.01)
        assert 1e-3 - 1e-12 <= found.value - root <= 1.5e-3 + 1e-12
        low, high = found.bracket
        assert low < root <= high and high - low <= STAY_RESOLUTION


@pytest.mark.parametrize("off", [-0.02, 0.02])
def test_brent_finds_a_smooth_push_out_within_0p1_ps_in_few_transients(off):
    root = 0.0573
    found = search(push_out(root), SWITCH, root + off, 0.01)
    assert abs(found.value - root) <= SWITCH_TOLERANCE
    assert found.transients <= 15


# broken measures

@pytest.mark.parametrize("rule", [SWITCH, STAY])
def test_a_measure_that_gives_nan_or_raises_makes_the_search_raise(rule):
    # a bracket of 0.04 ns to 0.06 ns whose inside is broken
    def inside(x):
        return abs(x - 0.05) < 0.0099

    def broken(x):
        return math.nan if inside(x) else push_out(0.0573)(x)

    with pytest.raises(SearchError, match="not a number"):
        find_boundary(broken, rule, 0.05, 0.01)

    def failing(x):
        if inside(x):
            raise RuntimeError("tran failed")
        return push_out(0.0573)(x)

    with pytest.raises(RuntimeError, match="tran failed") as failure:
        find_boundary(failing, rule, 0.05, 0.01)
    assert "in a " + rule + " search" in failure.value.__notes__[0]


# starts from the committed sample

ROOT_NS = 0.0573
RULES = [(SWITCH, push_out(ROOT_NS)), (STAY, capture(ROOT_NS))]
COLD = (0.0, 0.2)


def started(margin, rule, committed):
    measure = Counted(margin)
    found = search_from(measure, rule, committed, lambda: COLD)
    assert len(set(measure.offsets)) == len(measure.offsets) == found.transients
    return found


def resolution(rule):
    return STAY_RESOLUTION if rule == STAY else SWITCH_TOLERANCE


@pytest.mark.parametrize("rule, margin", RULES)
def test_a_start_on_its_own_value_finds_it_again_in_a_few_transients(rule, margin):
    cold = search(margin, rule, *COLD)
    again = started(margin, rule, cold.value)

    assert_on_root(again, ROOT_NS)
    assert again.value == pytest.approx(cold.value, abs=resolution(rule))
    assert again.widenings == 0
    # a stay start runs its own fail and pass ends again; a switch start's bracket is narrower than Brent's
    # tolerance, so its two ends settle it
    assert again.transients == 2
    assert again.transients < cold.transients


@pytest.mark.parametrize("rule, margin", RULES)
@pytest.mark.parametrize("off", [-0.03, 0.03, -0.0015, 0.0015], ids=["30ps-early", "30ps-late", "1p5ps-early", "1p5ps-late"])
def test_a_start_off_the_root_or_on_its_wrong_side_ends_where_a_cold_search_does(rule, margin, off):
    cold = search(margin, rule, *COLD)
    found = started(margin, rule, cold.value + off)

    assert_on_root(found, ROOT_NS)
    assert found.value == pytest.approx(cold.value, abs=resolution(rule))


@pytest.mark.parametrize("rule, margin", RULES)
def test_a_narrow_bracket_without_a_sign_change_widens(rule, margin):
    guess, width = committed_window(rule, ROOT_NS + 0.002)
    assert width <= max(COMMITTED_WIDTH, STAY_RESOLUTION)
    with pytest.raises(SearchError, match="no fail"):
        find_boundary(margin, rule, guess, width, widenings=0)

    found = started(margin, rule, ROOT_NS + 0.002)
    assert found.widenings > 0
    assert_on_root(found, ROOT_NS)


@pytest.mark.parametrize("rule, margin", RULES)
def test_a_start_too_far_to_widen_to_falls_back_to_the_cold_window(rule, margin):
    cold = search(margin, rule, *COLD)
    # 150 ps lie beyond five widenings of either narrow bracket, and inside the cold window
    found = started(margin, rule, ROOT_NS - 0.15)
    assert found.value == pytest.approx(cold.value, abs=resolution(rule))
    assert found.transients > cold.transients


@pytest.mark.parametrize("rule, margin", RULES)
def test_a_missing_start_searches_as_a_cold_search_does(rule, margin):
    cold = search(margin, rule, *COLD)
    found = started(margin, rule, None)
    assert (found.value, found.transients) == (cold.value, cold.transients)


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_a_start_that_is_no_number_is_refused(value):
    with pytest.raises(ValueError, match="not a number"):
        search_from(push_out(ROOT_NS), SWITCH, value, lambda: COLD)
    with pytest.raises(ValueError, match="rule"):
        committed_window("both", 0.05)


# warm guesses

def test_warm_guess_interpolates_between_neighbours():
    assert warm_guess({(0, 0): 0.1, (0, 2): 0.3}, (0, 1)) == pytest.approx(0.2)


def test_warm_guess_extrapolates_the_last_interval():
    solved = {(0, 0): 0.10, (0, 1): 0.15, (0, 2): 0.25}
    assert warm_guess(solved, (0, 3)) == pytest.approx(0.35)
    assert warm_guess({(1, 2): 0.1, (2, 2): 0.2}, (3, 2)) == pytest.approx(0.3)


def test_warm_guess_prefers_a_line_over_a_nearer_single_entry():
    solved = {(0, 1): 0.1, (1, 1): 0.2, (2, 0): 0.9}
    assert warm_guess(solved, (2, 1)) == pytest.approx(0.3)


def test_warm_guess_takes_a_single_neighbour_or_gives_none():
    assert warm_guess({(1, 1): 0.05}, (2, 3)) == 0.05
    assert warm_guess({(0, 0): 0.05, (3, 3): 0.4}, (2, 2)) == 0.4
    assert warm_guess({}, (0, 0)) is None
