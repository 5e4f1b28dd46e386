"""The switch and stay rules of the constraint benches, judged on synthetic runs."""

import math
from dataclasses import replace

import numpy as np
import pytest

from oltherm import constraints as con
from oltherm.measure import thresholds
from oltherm.search import SearchError, find_boundary

CONDITION = con.Condition(1.2, 25.0, 0.0186, 0.0186)
VDD = CONDITION.vdd
SETUP = con.CONSTRAINT_BENCHES["sg13g2_dfrbp_1.setup.d_rise"]
NON_SEQ_SETUP = con.CONSTRAINT_BENCHES["sg13g2_sdfbbp_1.non_seq_setup.set_b_rise"]
NON_SEQ_HOLD = con.CONSTRAINT_BENCHES["sg13g2_sdfbbp_1.non_seq_hold.set_b_rise"]
GATE_PULSE = con.CONSTRAINT_BENCHES["sg13g2_lgcp_1.mpw.clk_high"]
# each setup with the edge its delay is timed from
BOTH_SETUPS = [(SETUP, "related"), (NON_SEQ_SETUP, "constrained")]

# the output's delay in the reference run and its rail-to-rail ramp, ns
DELAY_NS = 0.15
RAMP_NS = 0.04
OFFSET_NS = 0.05
GRID_S = 1e-12


def synthetic_wave(output, corners, stop):
    """A piecewise-linear wave through (s, V) corners on a 1 ps grid that holds every corner, held to stop."""
    times = [t for t, _ in corners]
    assert times == sorted(times) and times[-1] < stop
    time = np.union1d(np.arange(0.0, stop, GRID_S), times + [stop])
    return {"time": time, output: np.interp(time, times, [v for _, v in corners])}


def switch_run(bench, header, offset_ns, origin, delay_ns=DELAY_NS, after=(), stall=0.0):
    """judge_run on an output that crosses its delay threshold delay_ns after the origin edge's threshold.

    origin is "related" or "constrained". after gives the corners that follow the switch's end, each
    (ns after that end, share of the swing away from the new rail towards the old one). The ramp ends
    stall of the swing short of the new rail.
    """
    _, stop, related_cross, constrained_cross = con.schedule(bench, CONDITION, offset_ns, header)
    old, new = (0.0, VDD) if bench.expect == "rise" else (VDD, 0.0)
    share = thresholds(header)["output"][bench.expect]
    threshold_at = (related_cross if origin == "related" else constrained_cross) + delay_ns * con.NS
    start = threshold_at - (share if bench.expect == "rise" else 1 - share) * RAMP_NS * con.NS
    end = start + (1 - stall) * RAMP_NS * con.NS
    corners = [(0.0, old), (start, old), (end, new + stall * (old - new))]
    corners += [(end + t * con.NS, new + away * (old - new)) for t, away in after]
    return con.judge_run(bench, synthetic_wave(bench.output, corners, stop), CONDITION, offset_ns, header)


def assert_away(result, share):
    """away_v holds the excursion of share of the swing.

    The first sample inside the band lies up to 10 % of the swing from the rail, depending on where the
    grid falls on the ramp, so it sets away_v where the excursion is smaller.
    """
    assert share * VDD - 1e-9 <= result["away_v"] <= max(share, con.HOLD_SHARE) * VDD + 1e-9


def stay_run(bench, header, offset_ns, dip):
    """judge_run on an output that leaves its rail by dip of the swing after both edges and comes back."""
    _, stop, related_cross, constrained_cross = con.schedule(bench, CONDITION, offset_ns, header)
    rail = bench.expect * VDD
    toward = VDD - 2 * rail
    t = max(related_cross, constrained_cross) + 0.05 * con.NS
    corners = [(0.0, rail), (t, rail), (t + 0.05 * con.NS, rail + dip * toward), (t + 0.1 * con.NS, rail)]
    return con.judge_run(bench, synthetic_wave(bench.output, corners, stop), CONDITION, offset_ns, header)


# the non-sequential setup: Q falls, timed from SET_B

def test_the_non_sequential_setup_delay_is_timed_from_set_b(header):
    far = con.far_offset(CONDITION, header)
    result = switch_run(NON_SEQ_SETUP, header, far, "constrained")
    assert result["delay_ns"] == pytest.approx(DELAY_NS, abs=1e-6)
    assert con.checked_reference(NON_SEQ_SETUP, result, far, VDD, con.ConstraintError) == result["delay_ns"]

    # SET_B comes first, so the same Q placed after RESET_B's threshold reads an offset longer
    result = switch_run(NON_SEQ_SETUP, header, OFFSET_NS, "related")
    assert result["delay_ns"] == pytest.approx(DELAY_NS + OFFSET_NS, abs=1e-6)


@pytest.mark.parametrize("push_out, passes", [(1.099, True), (1.101, False)])
def test_a_non_sequential_push_out_just_past_10_percent_fails(header, push_out, passes):
    reference = switch_run(NON_SEQ_SETUP, header, con.far_offset(CONDITION, header), "constrained")["delay_ns"]
    result = switch_run(NON_SEQ_SETUP, header, OFFSET_NS, "constrained", delay_ns=push_out * DELAY_NS)
    assert (con.margin(NON_SEQ_SETUP, result, reference, VDD) <= 0) is passes


@pytest.mark.parametrize("bump, passes", [(0.099, True), (0.101, False)])
def test_q_bumping_back_just_past_10_percent_of_the_swing_fails_the_non_sequential_setup(header, bump, passes):
    result = switch_run(NON_SEQ_SETUP, header, OFFSET_NS, "constrained", after=((0.1, 0.0), (0.15, bump), (0.2, 0.0)))
    assert_away(result, bump)
    margin = con.margin(NON_SEQ_SETUP, result, DELAY_NS, VDD)
    assert (margin <= 0) if passes else (margin == math.inf)


@pytest.mark.parametrize("dip, passes", [(0.099, True), (0.101, False)])
def test_a_non_sequential_hold_excursion_just_past_10_percent_fails(header, dip, passes):
    result = stay_run(NON_SEQ_HOLD, header, OFFSET_NS, dip)
    assert result["excursion_v"] == pytest.approx(dip * VDD)
    assert (con.margin(NON_SEQ_HOLD, result, None, VDD) <= 0) is passes


def test_a_non_sequential_setup_that_passes_at_the_shorter_offset_raises(header):
    # Q falls and stays low up to 50 ps and returns high past it, so the pass side lies towards the shorter offset
    def measure(x):
        after = ((0.1, 1.0),) if x > OFFSET_NS else ()
        result = switch_run(NON_SEQ_SETUP, header, x, "constrained", after=after)
        return con.margin(NON_SEQ_SETUP, result, DELAY_NS, VDD)

    with pytest.raises(SearchError, match="shorter constraint in the window 0.0400 ns to 0.0600 ns"):
        find_boundary(measure, "switch", OFFSET_NS, 0.01)


def test_a_non_sequential_hold_that_passes_at_the_shorter_offset_raises(header):
    def measure(x):
        return con.margin(NON_SEQ_HOLD, stay_run(NON_SEQ_HOLD, header, x, 0.5 if x > OFFSET_NS else 0.01), None, VDD)

    with pytest.raises(SearchError, match="shorter constraint in the window 0.0400 ns to 0.0600 ns"):
        find_boundary(measure, "stay", OFFSET_NS, 0.01)


# the switch rule's second half: a switched output stays at its new rail until the cycle ends

@pytest.mark.parametrize("bench, origin", BOTH_SETUPS, ids=["setup", "non_seq_setup"])
def test_an_output_that_switches_on_time_and_returns_to_the_old_rail_fails(header, bench, origin):
    on_time = switch_run(bench, header, OFFSET_NS, origin)
    assert con.margin(bench, on_time, DELAY_NS, VDD) <= 0

    returned = switch_run(bench, header, OFFSET_NS, origin, after=((0.2, 0.0), (0.24, 1.0)))
    assert returned["delay_ns"] == pytest.approx(DELAY_NS, abs=1e-6)
    assert returned["away_v"] == pytest.approx(VDD)
    assert con.margin(bench, returned, DELAY_NS, VDD) == math.inf


@pytest.mark.parametrize("bench, origin", BOTH_SETUPS, ids=["setup", "non_seq_setup"])
@pytest.mark.parametrize("overshoot, passes", [(0.05, True), (0.099, True), (0.101, False)])
def test_an_overshoot_past_the_new_rail_passes_within_10_percent(header, bench, origin, overshoot, passes):
    result = switch_run(bench, header, OFFSET_NS, origin, after=((0.01, -overshoot), (0.05, 0.0)))
    assert_away(result, overshoot)
    margin = con.margin(bench, result, DELAY_NS, VDD)
    assert (margin <= 0) if passes else (margin == math.inf)


def test_an_output_that_never_comes_within_10_percent_of_its_new_rail_fails(header):
    # Q crosses its delay threshold and stalls at a fifth of the swing
    result = switch_run(NON_SEQ_SETUP, header, OFFSET_NS, "constrained", stall=0.2)
    assert result["delay_ns"] is not None and result["away_v"] is None
    assert con.margin(NON_SEQ_SETUP, result, DELAY_NS, VDD) == math.inf


def test_gclk_may_follow_the_end_of_a_clk_high_pulse_but_not_fall_before_the_run_ends(header):
    assert GATE_PULSE.stays_until == "constrained" and GATE_PULSE.output == "GCLK"
    width = 0.5
    _, _, related_cross, constrained_cross = con.schedule(GATE_PULSE, CONDITION, width, header)

    # GCLK falls DELAY_NS after CLK's falling threshold, on the same ramp as its rise
    shares = thresholds(header)["output"]
    rise_end = related_cross + (DELAY_NS + (1 - shares["rise"]) * RAMP_NS) * con.NS
    fall_start = constrained_cross + (DELAY_NS - (1 - shares["fall"]) * RAMP_NS) * con.NS
    after = (((fall_start - rise_end) / con.NS, 0.0), ((fall_start - rise_end) / con.NS + RAMP_NS, 1.0))
    assert fall_start > constrained_cross

    followed = switch_run(GATE_PULSE, header, width, "related", after=after)
    assert followed["delay_ns"] == pytest.approx(DELAY_NS, abs=1e-6)
    assert con.margin(GATE_PULSE, followed, DELAY_NS, VDD) <= 0

    held_to_end = replace(GATE_PULSE, stays_until="end")
    result = switch_run(held_to_end, header, width, "related", after=after)
    assert result["away_v"] == pytest.approx(VDD)
    assert con.margin(held_to_end, result, DELAY_NS, VDD) == math.inf
