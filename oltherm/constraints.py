"""Setup, hold, recovery, removal and minimum pulse width: the benches, one run at an offset, and a table.

A constraint bench puts the cell into a known state with a prelude of edges, then gives the related
edge at a fixed time and the constrained edge at an offset from it, measured between their delay
thresholds. The offset is positive on the safe side for every kind: before the related edge for
setup and recovery, after it for hold and removal, and the pulse's width for a pulse-width bench.
Each run yields what the table's rule needs: for "switch" the output's delay and, once it has come
within 10 % of the new rail, its largest excursion from that rail until the cycle ends; for "stay" its
largest excursion from its rail. oltherm.search finds the offset where the rule's margin is zero.
"""

import hashlib
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from oltherm.cells import Edge, output_drive
from oltherm.decks import render
from oltherm.files import check_conditions, read_record
from oltherm import measure
from oltherm.measure import (
    BENCH_OPTIONS,
    FIXED_SLEW_NS,
    NS,
    RETRY_STEP,
    SETTLE_LEAD,
    SHIFT,
    Point,
    control_script,
    estimate,
    full_ramp,
    point_deck,
    point_key,
    rules_text,
    settled,
    thresholds,
)
from oltherm.runs import cache_get, cache_put
from oltherm.spice import SessionDead, SpiceError

# the output load of every constraint bench, pF
LOAD_PF = 0.01
# the constrained edge this far on the safe side, beyond both ramps, gives the reference run, ns
FAR_NS = 1.0
MAX_STEP_PS = 5.0
# half-width of a search's first bracket around a warm guess, ns
WARM_WIDTH_NS = 0.02
# The version of the rules by which a run is judged: the test cycle's timing, what judge_run takes
# from the waves, the settle check at the end and the retry. Raise it with any change of them; it
# enters every run's cache key and every constraint file. Version 3 adds the switch rule's second
# half, that the output stays within 10 % of the new rail until the cycle ends (design review row 32).
RULES_VERSION = 3
# the share of the swing within which a switched output must stay at its new rail
HOLD_SHARE = 0.10


class ConstraintError(RuntimeError):
    pass


class PulseTooShort(ConstraintError):
    """A pulse narrower than its own ramps never reaches the rail, so it is taken as a fail."""


@dataclass(frozen=True)
class ConstraintBench:
    name: str
    cell: str
    # the constrained pin and the related pin as Liberty names them
    pin: str
    related: str
    timing_type: str
    # "rise" or "fall": the table that the constrained edge's direction fills
    side: str
    output: str
    rule: str
    # switch: the direction the output must take; stay: the rail it must hold, 0 or 1
    expect: object
    initial: dict
    prelude: tuple
    # the related and the constrained edge of the test cycle, each (pin, level)
    related_edge: tuple
    constrained_edge: tuple
    # the constrained edge comes before the related one (setup, recovery) or after it
    before: bool
    # the switch delay is timed from the related edge, or from the constrained one (a latch's D to Q)
    timed_from: str = "related"
    outputs: tuple = ()
    pulse: bool = False
    check_from: int = 0
    # a switched output must stay at its new rail until the run ends ("end"), or until the constrained
    # edge where the output follows that edge back (the clock gate's CLK high pulse)
    stays_until: str = "end"
    # the levels of the other inputs where a table takes the slower of several benches, else None
    order: str | None = None

    @property
    def kind(self):
        """setup, hold, recovery, removal, non_seq_setup, non_seq_hold or mpw."""
        return "mpw" if self.pulse else self.timing_type.rsplit("_", 1)[0]

    @property
    def table(self):
        """The Liberty table that the bench fills: cell, pin, related pin, timing type and side."""
        return (self.cell, self.pin, self.related, self.timing_type, self.side)

    @property
    def edges(self):
        return tuple(self.prelude) + (Edge(*self.related_edge), Edge(*self.constrained_edge))

    @property
    def related_index(self):
        return len(self.prelude)

    @property
    def constrained_index(self):
        return len(self.prelude) + 1

    def ramp_of(self, index):
        if index == self.related_index:
            return "trel"
        if index == self.constrained_index:
            return "tcon"
        return "tfix"

    def settles_after(self, index):
        return True


@dataclass(frozen=True)
class Condition:
    """A point of a constraint table: supply, temperature and the two pins' slews in ns."""

    vdd: float
    temp: float
    constrained_slew: float
    related_slew: float


# timing

def _prelude_schedule(bench, condition, header, shifted=False):
    """Start of each prelude edge and the time the test cycle may start, in seconds."""
    tfix = full_ramp(FIXED_SLEW_NS, header)
    delay, transition = estimate(_reference_point(condition), output_drive(bench.cell))
    gap = delay + 3 * transition + 0.1 * NS
    t = 0.1e-9 + (SHIFT if shifted else 0.0)
    starts = []
    for _ in bench.prelude:
        starts.append(t)
        t += tfix + gap
    return starts, t


def _reference_point(condition):
    return Point(condition.vdd, condition.temp, max(condition.constrained_slew, condition.related_slew), LOAD_PF)


def schedule(bench, condition, offset_ns, header, shifted=False):
    """Start of every edge and the stop time, in seconds, with the constrained edge at offset_ns.

    shifted moves every edge by a few picoseconds, for the retry of a run that ngspice aborted.
    """
    th = thresholds(header)
    tcon = full_ramp(condition.constrained_slew, header)
    trel = full_ramp(condition.related_slew, header)
    starts, cycle = _prelude_schedule(bench, condition, header, shifted)

    # the delay threshold of each edge, as a share of its ramp
    related_dir = "rise" if bench.related_edge[1] else "fall"
    constrained_dir = "rise" if bench.constrained_edge[1] else "fall"
    related_share = th["input"][related_dir]
    constrained_share = th["input"][constrained_dir]

    # the test cycle starts with whichever of the two edges comes first, so an offset costs only its own time
    sign = -1 if bench.before else 1
    lead = related_share * trel + sign * offset_ns * NS - constrained_share * tcon
    related_start = cycle + max(0.0, -lead)
    related_cross = related_start + related_share * trel
    constrained_cross = related_cross + sign * offset_ns * NS
    constrained_start = constrained_cross - constrained_share * tcon
    if bench.pulse and constrained_start < related_start + trel:
        raise PulseTooShort(f"{bench.name}: a pulse of {offset_ns:.4g} ns ends before its first edge has ramped")

    delay, transition = estimate(_reference_point(condition), output_drive(bench.cell))
    latest = max(related_start + trel, constrained_start + tcon)
    stop = latest + 2 * delay + 6 * transition + 0.5 * NS
    return starts + [related_start, constrained_start], stop, related_cross, constrained_cross


def params(bench, condition, offset_ns, header, shifted=False):
    starts, _, _, _ = schedule(bench, condition, offset_ns, header, shifted)
    values = {
        "vdd": condition.vdd,
        "tramp": full_ramp(condition.constrained_slew, header),
        "tfix": full_ramp(FIXED_SLEW_NS, header),
        "cl": LOAD_PF * 1e-12,
    }
    values.update({f"e{k}": start for k, start in enumerate(starts)})
    values["tcon"] = full_ramp(condition.constrained_slew, header)
    values["trel"] = full_ramp(condition.related_slew, header)
    return values


def time_step(bench, condition, shifted=False):
    """The cell benches' step at the bench's reference point, within the constraint benches' own cap."""
    step = min(measure.time_step(_reference_point(condition), output_drive(bench.cell)), MAX_STEP_PS * 1e-12)
    return step * RETRY_STEP if shifted else step


# one run

def crossing(time, wave, level, direction, after):
    """First time after `after` at which wave crosses level in the direction; None if it never does."""
    inside = time >= after
    t, v = time[inside], wave[inside]
    if len(t) < 2:
        return None
    above = v >= level
    if direction == "rise":
        hits = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        hits = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(hits) == 0:
        return None
    k = hits[0]
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def judge_run(bench, waves, condition, offset_ns, header, shifted=False):
    """What one run gives its rule.

    switch: the output's delay in ns (None when it never switches), and its largest excursion in V from
    the new rail from the time it first comes within HOLD_SHARE of it until the cycle ends (None when it
    never comes that close). stay: the output's largest excursion in V from its rail.
    """
    th = thresholds(header)
    starts, stop, related_cross, constrained_cross = schedule(bench, condition, offset_ns, header, shifted)
    time, out = waves["time"], waves[bench.output]
    cycle = min(starts[bench.related_index], starts[bench.constrained_index])

    before = float(np.interp(cycle - SETTLE_LEAD, time, out))
    rail = settled(before, condition.vdd)
    if rail is None:
        raise ConstraintError(f"{bench.name}: {bench.output} is at {before:.3g} V before the test cycle")

    if bench.rule == "switch":
        if rail != (0 if bench.expect == "rise" else 1):
            raise ConstraintError(f"{bench.name}: {bench.output} already sits at the rail it must switch to")
        origin = related_cross if bench.timed_from == "related" else constrained_cross
        level = th["output"][bench.expect] * condition.vdd
        reached = crossing(time, out, level, bench.expect, cycle)
        if reached is None:
            return {"delay_ns": None, "away_v": None}
        return {"delay_ns": (reached - origin) / NS, "away_v": away_from_rail(bench, time, out, condition.vdd, reached,
                                                                            constrained_cross)}

    if rail != bench.expect:
        raise ConstraintError(f"{bench.name}: {bench.output} is not at the rail it must hold")
    inside = time >= min(related_cross, constrained_cross)
    excursion = float(np.max(np.abs(out[inside] - bench.expect * condition.vdd)))
    return {"excursion_v": excursion}


def away_from_rail(bench, time, out, vdd, reached, constrained_cross):
    """The output's largest excursion in V from its new rail, from the time it first comes within
    HOLD_SHARE of the swing of that rail after its delay crossing until the cycle ends; None when it
    never comes that close before the end.

    The cycle ends with the run, or at the constrained edge's delay threshold where the output
    follows that edge back, as GCLK follows the end of a CLK high pulse.
    """
    rail = vdd if bench.expect == "rise" else 0.0
    near = crossing(time, out, (1 - HOLD_SHARE) * vdd if bench.expect == "rise" else HOLD_SHARE * vdd,
                    bench.expect, reached)
    if near is None:
        return None
    end = time[-1] if bench.stays_until == "end" else constrained_cross
    if end <= near:
        return 0.0
    inside = (time > near) & (time <= end)
    return float(np.max(np.abs(out[inside] - rail), initial=0.0))


def outputs_settled(bench, waves, condition, stop):
    """Every output at a rail at the end of the run."""
    return all(settled(float(waves[pin][-1]), condition.vdd) is not None for pin in (bench.outputs or (bench.output,)))


def margin(bench, result, reference_ns, vdd):
    from oltherm.search import stay_margin, switch_margin

    if bench.rule == "switch":
        delay, away = result["delay_ns"], result["away_v"]
        if delay is None or away is None or away > HOLD_SHARE * vdd:
            return math.inf
        return switch_margin(delay, reference_ns)
    return stay_margin(result["excursion_v"], vdd)


# the benches of each cell

FLOP = "sg13g2_dfrbp_1"
FLOP_2 = "sg13g2_dfrbpq_2"
SCAN = "sg13g2_sdfbbp_1"
LATCH = "sg13g2_dlhq_1"
LOW_LATCH = "sg13g2_dllrq_1"
GATE = "sg13g2_lgcp_1"
FLOP_START = {"CLK": 0, "D": 0, "RESET_B": 0}
FLOP_OUTPUTS = ("Q", "Q_N")
RELEASE = Edge("RESET_B", 1)


def _constraint(cell, pin, related, timing_type, side, output, rule, expect, initial, prelude, related_edge, outputs,
                timed_from="related", order=None):
    kind = timing_type.rsplit("_", 1)[0]
    return ConstraintBench(
        name=f"{cell}.{kind}.{pin.lower()}_{side}" + (f".{order}" if order else ""),
        cell=cell,
        pin=pin,
        related=related,
        timing_type=timing_type,
        side=side,
        output=output,
        rule=rule,
        expect=expect,
        initial=initial,
        prelude=tuple(prelude),
        related_edge=related_edge,
        constrained_edge=(pin, 1 if side == "rise" else 0),
        before=kind in ("setup", "recovery", "non_seq_setup"),
        timed_from=timed_from,
        outputs=outputs,
        order=order,
    )


def _pulse(cell, pin, side, output, expect, initial, prelude, outputs, timed_from, stays_until="end", order=None):
    """A pulse on pin, high for side "rise" (the Liberty rise_constraint) and low for "fall"."""
    start = 1 if side == "rise" else 0
    return ConstraintBench(
        name=f"{cell}.mpw.{pin.lower()}_{'high' if side == 'rise' else 'low'}" + (f".{order}" if order else ""),
        cell=cell,
        pin=pin,
        related=pin,
        timing_type="min_pulse_width",
        side=side,
        output=output,
        rule="switch",
        expect=expect,
        initial=initial,
        prelude=tuple(prelude),
        related_edge=(pin, start),
        constrained_edge=(pin, 1 - start),
        before=False,
        timed_from=timed_from,
        outputs=outputs,
        pulse=True,
        stays_until=stays_until,
        order=order,
    )


def _flop_benches(cell, outputs, data="D", held=None, release=True):
    """Setup and hold of a data pin to CLK, recovery and removal of RESET_B, and the pulse widths of a flip-flop.

    held gives the other inputs' levels (the scan flip-flop's SCE, SCD and SET_B). With release False the
    recovery, removal and pulse-width benches are left out, for a second data pin of the same cell.
    """
    start = {**FLOP_START, data: 0, **(held or {})}
    # Q stored high by one clock edge, and the clock low again
    high = (RELEASE, Edge(data, 1), Edge("CLK", 1, settle=True), Edge("CLK", 0))
    benches = [
        # the flip-flop captures the data pin: Q switches to the new value
        _constraint(cell, data, "CLK", "setup_rising", "rise", "Q", "switch", "rise", start, (RELEASE,), ("CLK", 1), outputs),
        _constraint(cell, data, "CLK", "setup_rising", "fall", "Q", "switch", "fall", start, high, ("CLK", 1), outputs),
        # a late change of the data pin: Q must still take the old value
        _constraint(cell, data, "CLK", "hold_rising", "rise", "Q", "switch", "fall", start, high + (Edge(data, 0),),
                    ("CLK", 1), outputs),
        _constraint(cell, data, "CLK", "hold_rising", "fall", "Q", "switch", "rise", start, (RELEASE, Edge(data, 1)),
                    ("CLK", 1), outputs),
    ]
    if not release:
        return tuple(benches)
    benches += [
        # the reset released before the clock: Q takes D; released after it: Q stays low
        _constraint(cell, "RESET_B", "CLK", "recovery_rising", "rise", "Q", "switch", "rise", start, (Edge(data, 1),),
                    ("CLK", 1), outputs),
        _constraint(cell, "RESET_B", "CLK", "removal_rising", "rise", "Q", "stay", 0, start, (Edge(data, 1),),
                    ("CLK", 1), outputs),
        # pulses: the flip-flop must still capture D or clear Q; the clear with the clock at either level,
        # since signoff found the scan flip-flop's clear slower with CLK low and D high
        _pulse(cell, "CLK", "rise", "Q", "rise", start, (RELEASE, Edge(data, 1)), outputs, "related"),
        _pulse(cell, "CLK", "fall", "Q", "rise", start, (RELEASE, Edge("CLK", 1, settle=True), Edge(data, 1)), outputs,
               "constrained"),
        _pulse(cell, "RESET_B", "fall", "Q", "fall", start, high + (Edge("CLK", 1, settle=True),), outputs, "related",
               order="clk1"),
        _pulse(cell, "RESET_B", "fall", "Q", "fall", start, high, outputs, "related", order="clk0"),
    ]
    return tuple(benches)


# sg13g2_sdfbbp_1: D with SCE low, SCD with SCE high, SET_B held high except in its own benches
SCAN_THROUGH_D = {"SCD": 0, "SCE": 0, "SET_B": 1}
SCAN_THROUGH_SCD = {"D": 0, "SCE": 1, "SET_B": 1}
# both asynchronous pins low from time zero: Q is high (clear_preset_var1)
SCAN_BOTH_LOW = {"CLK": 0, "D": 0, "RESET_B": 0, "SCD": 0, "SCE": 0, "SET_B": 0}


def _scan_select_benches():
    """SCE's setup and hold to CLK, with D and SCD at opposite levels in both orders.

    SCE rising hands the next state from D to SCD, and falling hands it back. Each edge's bench wants
    Q to switch to the level that the edge must (setup) or must not yet (hold) select, from the other
    level stored before. The two orders are benches of one table, which takes the slower of them.
    """
    benches = []
    for d, scd in ((1, 0), (0, 1)):
        order = f"d{d}_scd{scd}"
        for side in ("rise", "fall"):
            before = 0 if side == "rise" else 1
            for timing_type in ("setup_rising", "hold_rising"):
                # setup: Q takes the level that SCE selects after its edge; hold: the one before it
                selected_after = scd if side == "rise" else d
                selected_before = d if side == "rise" else scd
                target = selected_after if timing_type == "setup_rising" else selected_before
                start = {"CLK": 0, "D": d, "RESET_B": 0, "SCD": scd, "SCE": before, "SET_B": 1}
                # the reset leaves Q low; Q high is stored through the pin that selects a 1
                if target == 1:
                    prelude = (RELEASE,)
                elif (d if before == 0 else scd) == 1:
                    prelude = (RELEASE, Edge("CLK", 1, settle=True), Edge("CLK", 0))
                else:
                    flip = Edge("SCE", 1 - before)
                    prelude = (RELEASE, flip, Edge("CLK", 1, settle=True), Edge("CLK", 0), Edge("SCE", before))
                benches.append(_constraint(SCAN, "SCE", "CLK", timing_type, side, "Q", "switch", "rise" if target else "fall",
                                           start, prelude, ("CLK", 1), FLOP_OUTPUTS, order=order))
    return tuple(benches)


def _scan_benches():
    set_start = {**SCAN_BOTH_LOW, "RESET_B": 1}
    return (
        _flop_benches(SCAN, FLOP_OUTPUTS, "D", SCAN_THROUGH_D)
        + _flop_benches(SCAN, FLOP_OUTPUTS, "SCD", SCAN_THROUGH_SCD, release=False)
        + _scan_select_benches()
        + (
            # the preset released before the clock: Q takes the low D; released after it: Q stays high
            _constraint(SCAN, "SET_B", "CLK", "recovery_rising", "rise", "Q", "switch", "fall", set_start, (), ("CLK", 1),
                        FLOP_OUTPUTS),
            _constraint(SCAN, "SET_B", "CLK", "removal_rising", "rise", "Q", "stay", 1, set_start, (), ("CLK", 1),
                        FLOP_OUTPUTS),
            # both low, Q high: SET_B rising first lets the clear win, and Q must fall and stay low after
            # RESET_B rises, timed from SET_B; RESET_B rising first lets the preset win, and Q must stay high
            _constraint(SCAN, "SET_B", "RESET_B", "non_seq_setup_rising", "rise", "Q", "switch", "fall", SCAN_BOTH_LOW, (),
                        ("RESET_B", 1), FLOP_OUTPUTS, timed_from="constrained"),
            _constraint(SCAN, "SET_B", "RESET_B", "non_seq_hold_rising", "rise", "Q", "stay", 1, SCAN_BOTH_LOW, (),
                        ("RESET_B", 1), FLOP_OUTPUTS),
            # a SET_B low pulse after a stored 0, with the clock at either level: Q must be preset
            _pulse(SCAN, "SET_B", "fall", "Q", "rise", {**SCAN_BOTH_LOW, "SET_B": 1},
                   (RELEASE, Edge("CLK", 1, settle=True)), FLOP_OUTPUTS, "related", order="clk1"),
            _pulse(SCAN, "SET_B", "fall", "Q", "rise", {**SCAN_BOTH_LOW, "SET_B": 1}, (RELEASE,), FLOP_OUTPUTS, "related",
                   order="clk0"),
        )
    )


# sg13g2_dllrq_1 is open while GATE_N is low and closes on its rising edge; its reset clears it from time zero
LOW_LATCH_START = {"D": 0, "GATE_N": 1, "RESET_B": 0}
LOW_LATCH_OPEN = (RELEASE, Edge("GATE_N", 0, settle=True))


def _low_latch_benches():
    cell, start, outputs = LOW_LATCH, LOW_LATCH_START, ("Q",)
    high = LOW_LATCH_OPEN + (Edge("D", 1, settle=True),)
    return (
        # D before GATE_N rises: Q follows D, timed from D
        _constraint(cell, "D", "GATE_N", "setup_rising", "rise", "Q", "switch", "rise", start, LOW_LATCH_OPEN, ("GATE_N", 1),
                    outputs, timed_from="constrained"),
        _constraint(cell, "D", "GATE_N", "setup_rising", "fall", "Q", "switch", "fall", start, high, ("GATE_N", 1), outputs,
                    timed_from="constrained"),
        # D after GATE_N rises: Q holds
        _constraint(cell, "D", "GATE_N", "hold_rising", "rise", "Q", "stay", 0, start, LOW_LATCH_OPEN, ("GATE_N", 1), outputs),
        _constraint(cell, "D", "GATE_N", "hold_rising", "fall", "Q", "stay", 1, start, high, ("GATE_N", 1), outputs),
        # the reset released while the latch is open with D high: Q rises from RESET_B, since nothing
        # moves at GATE_N (design review row 35); released after the latch closes: Q stays low
        _constraint(cell, "RESET_B", "GATE_N", "recovery_rising", "rise", "Q", "switch", "rise", start,
                    (Edge("D", 1), Edge("GATE_N", 0, settle=True)), ("GATE_N", 1), outputs, timed_from="constrained"),
        _constraint(cell, "RESET_B", "GATE_N", "removal_rising", "rise", "Q", "stay", 0, start,
                    (Edge("D", 1), Edge("GATE_N", 0, settle=True)), ("GATE_N", 1), outputs),
        # pulses: the latch must pass D after storing 0, and the reset must clear a stored 1
        _pulse(cell, "GATE_N", "fall", "Q", "rise", start,
               LOW_LATCH_OPEN + (Edge("GATE_N", 1), Edge("D", 1)), outputs, "related"),
        _pulse(cell, "RESET_B", "fall", "Q", "fall", start, high + (Edge("GATE_N", 1), Edge("D", 0)), outputs, "related"),
    )


BENCHES = (
    _flop_benches(FLOP, FLOP_OUTPUTS)
    + _flop_benches(FLOP_2, ("Q",))
    + _scan_benches()
    + (
        # the latch closes on GATE falling: before it Q follows D, after it Q holds
        _constraint(LATCH, "D", "GATE", "setup_falling", "rise", "Q", "switch", "rise", {"D": 0, "GATE": 0},
                    (Edge("GATE", 1, settle=True),), ("GATE", 0), ("Q",), timed_from="constrained"),
        _constraint(LATCH, "D", "GATE", "setup_falling", "fall", "Q", "switch", "fall", {"D": 0, "GATE": 0},
                    (Edge("GATE", 1, settle=True), Edge("D", 1, settle=True)), ("GATE", 0), ("Q",), timed_from="constrained"),
        _constraint(LATCH, "D", "GATE", "hold_falling", "rise", "Q", "stay", 0, {"D": 0, "GATE": 0},
                    (Edge("GATE", 1, settle=True),), ("GATE", 0), ("Q",)),
        _constraint(LATCH, "D", "GATE", "hold_falling", "fall", "Q", "stay", 1, {"D": 0, "GATE": 0},
                    (Edge("GATE", 1, settle=True), Edge("D", 1, settle=True)), ("GATE", 0), ("Q",)),
        _pulse(LATCH, "GATE", "rise", "Q", "rise", {"D": 0, "GATE": 0},
               (Edge("GATE", 1, settle=True), Edge("GATE", 0), Edge("D", 1)), ("Q",), "related"),
    )
    + _low_latch_benches()
    + (
        # the clock gate: GATE rising lets GCLK pulse, GATE falling stops it; each edge takes what GCLK must do
        _constraint(GATE, "GATE", "CLK", "setup_rising", "rise", "GCLK", "switch", "rise", {"CLK": 0, "GATE": 0},
                    (), ("CLK", 1), ("GCLK",)),
        _constraint(GATE, "GATE", "CLK", "setup_rising", "fall", "GCLK", "stay", 0, {"CLK": 0, "GATE": 0},
                    (Edge("GATE", 1),), ("CLK", 1), ("GCLK",)),
        _constraint(GATE, "GATE", "CLK", "hold_rising", "rise", "GCLK", "stay", 0, {"CLK": 0, "GATE": 0},
                    (), ("CLK", 1), ("GCLK",)),
        _constraint(GATE, "GATE", "CLK", "hold_rising", "fall", "GCLK", "switch", "rise", {"CLK": 0, "GATE": 0},
                    (Edge("GATE", 1),), ("CLK", 1), ("GCLK",)),
        # GCLK must pulse; it follows the end of a CLK high pulse back down
        _pulse(GATE, "CLK", "rise", "GCLK", "rise", {"CLK": 0, "GATE": 0}, (Edge("GATE", 1),), ("GCLK",), "related",
               stays_until="constrained"),
        _pulse(GATE, "CLK", "fall", "GCLK", "rise", {"CLK": 0, "GATE": 0},
               (Edge("CLK", 1, settle=True), Edge("GATE", 1)), ("GCLK",), "constrained"),
    )
)
CONSTRAINT_BENCHES = {bench.name: bench for bench in BENCHES}


def table_benches(bench):
    """Every bench of the table that bench fills: itself, or each order of a table that takes the slower."""
    return [other for other in BENCHES if other.table == bench.table]


# runs through a worker's session, each cached by its deck

def entry_fault(entry, bench):
    """What is wrong with a cache entry of one constraint run, or None."""
    keys = ("delay_ns", "away_v") if bench.rule == "switch" else ("excursion_v",)
    if not isinstance(entry, dict) or set(entry) != set(keys):
        return f"fields {sorted(entry) if isinstance(entry, dict) else type(entry).__name__}, expected {sorted(keys)}"
    if bench.rule == "switch":
        if entry["delay_ns"] is None:
            return None if entry["away_v"] is None else f"away_v is {entry['away_v']!r} with no delay"
        if entry["away_v"] is None:
            keys = ("delay_ns",)
    for key in keys:
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            return f"{key} is {value!r}"
    return None


def run_rules(header):
    """The rules text of a constraint run's key: the header's numbers, the measurement's and the judging's versions."""
    return rules_text(header, {"measure": measure.RULES_VERSION, "constraint": RULES_VERSION})


def bench_text(bench, kit, header):
    nominal = Condition(1.2, 25.0, 0.1, 0.1)
    return render(bench, kit, params(bench, nominal, FAR_NS, header), options=BENCH_OPTIONS)


class Runner:
    """One bench at one condition in a worker's session: the offset's result from the cache or from a run."""

    def __init__(self, session, bench, condition, header, cache_dir):
        self.session, self.bench, self.condition, self.header = session, bench, condition, header
        self.cache_dir = cache_dir
        self.loaded = session.load(bench.name, bench_text(bench, session.kit, header))
        self.runs = 0

    def _script(self, offset_ns, shifted):
        bench, condition = self.bench, self.condition
        values = params(bench, condition, offset_ns, self.header, shifted)
        _, stop, _, _ = schedule(bench, condition, offset_ns, self.header, shifted)
        return control_script(values, condition.temp, time_step(bench, condition, shifted), stop), stop

    def result(self, offset_ns):
        """The run's result; a run that ngspice aborts is repeated once with shifted edges, as a table point is.

        The cache keeps the result under the first attempt's deck.
        """
        bench, condition = self.bench, self.condition
        script, stop = self._script(offset_ns, False)
        key = point_key(self.loaded["key"], point_deck(self.loaded["text"], script), run_rules(self.header))
        cached = cache_get(self.cache_dir, key, lambda entry: entry_fault(entry, bench))
        if cached is not None:
            return cached

        failed = self.session.folder / "failed"
        vectors = list(dict.fromkeys((bench.output,) + tuple(bench.outputs)))
        for shifted in (False, True):
            script, stop = self._script(offset_ns, shifted)
            deck = point_deck(self.loaded["text"], script)
            deck_path = failed / f"{bench.name}.{hashlib.sha1(deck.encode()).hexdigest()[:12]}.sp"
            self.runs += 1
            try:
                _, waves, _ = self.session.run({"name": bench.name, "text": self.loaded["text"]}, script, stop, vectors, deck_path)
                self.session.drop_plots()
                if not outputs_settled(bench, waves, condition, stop):
                    raise ConstraintError(f"{bench.name}: an output has not settled at the end of the run")
                result = judge_run(bench, waves, condition, offset_ns, self.header, shifted)
                break
            except (SpiceError, ConstraintError) as error:
                failed.mkdir(parents=True, exist_ok=True)
                deck_path.write_text(deck)
                retry = isinstance(error, SpiceError) and error.timestep_abort and not isinstance(error, SessionDead)
                if retry and not shifted:
                    continue
                first = str(error).splitlines()[0]
                raise ConstraintError(first if "(deck " in first else f"{first} (deck {deck_path})") from None
        cache_put(self.cache_dir, key, result)
        return result

    def margin(self, offset_ns, reference_ns):
        try:
            result = self.result(offset_ns)
        except PulseTooShort:
            return math.inf
        return margin(self.bench, result, reference_ns, self.condition.vdd)


def far_offset(condition, header):
    """An offset that keeps the two edges' ramps apart by FAR_NS, ns."""
    return FAR_NS + (full_ramp(condition.constrained_slew, header) + full_ramp(condition.related_slew, header)) / NS


def reference_delay(runner):
    """The switch delay with the constrained edge far on the safe side, ns."""
    if runner.bench.rule != "switch":
        return None
    far = far_offset(runner.condition, runner.header)
    result = runner.result(far)
    return checked_reference(runner.bench, result, far, runner.condition.vdd, ConstraintError)


def checked_reference(bench, result, far, vdd, error):
    """The reference run's delay in ns, refused unless the output switched and stayed at its new rail."""
    delay, away = result["delay_ns"], result["away_v"]
    if delay is None or not delay > 0:
        raise error(f"{bench.name}: no switch with the constrained edge {far:g} ns away")
    if away is None or away > HOLD_SHARE * vdd:
        raise error(f"{bench.name}: with the constrained edge {far:g} ns away the output switched and left its new rail")
    return delay


def cold_window(bench, condition, header):
    """Guess and half-width of the first search of a table, ns."""
    if bench.pulse:
        ramp = full_ramp(condition.constrained_slew, header) / NS
        return ramp + 0.1, 0.1
    return 0.0, 0.2


def condition_of(bench, vdd, temp, constrained, related):
    """A table entry's condition; both edges of a pulse are the one pin's, at its own slew."""
    return Condition(vdd, temp, constrained, constrained if bench.pulse else related)


def table_job(bench_name, vdd, temp, constrained_slews, related_slews, cache_dir, starts=None):
    """Job: every entry of one bench's table, each from its committed value or off its solved neighbours.

    starts holds the committed sample's value of each entry in ns by [constrained][related] index, None
    where there is none. Returns the values in ns by the same index, and each entry's transients.
    """
    from oltherm.kit import liberty_header
    from oltherm.runs import worker_session
    from oltherm.search import search_from, warm_guess

    if not Path(cache_dir).is_absolute():
        raise ValueError(f"cache folder {cache_dir} must be absolute: workers run in their own folders")
    bench = CONSTRAINT_BENCHES[bench_name]
    session = worker_session()
    header = liberty_header(session.kit.liberty)
    values = [[None] * len(related_slews) for _ in constrained_slews]
    transients = [[0] * len(related_slews) for _ in constrained_slews]
    solved = {}
    for i, constrained in enumerate(constrained_slews):
        for j, related in enumerate(related_slews):
            condition = condition_of(bench, vdd, temp, constrained, related)
            runner = Runner(session, bench, condition, header, cache_dir)
            reference = reference_delay(runner)

            def fallback():
                guess = warm_guess(solved, (i, j))
                if guess is None:
                    return cold_window(bench, condition, header)
                return guess, WARM_WIDTH_NS

            committed = None if starts is None else starts[i][j]
            found = search_from(lambda x: runner.margin(x, reference), bench.rule, committed, fallback)
            values[i][j] = found.value
            solved[(i, j)] = found.value
            transients[i][j] = runner.runs
    return {"bench": bench_name, "values": values, "transients": transients}


# the constraint file of a cell at a corner

def constraint_path(build, cell, corner):
    return build / "cells" / cell / f"{corner}.constraints.json"


CONSTRAINT_FIELDS = ("cell", "corner", "conditions", "constraints", "pulse_widths", "transients")


def constraint_conditions(corner):
    """What a constraint file records of how it was made: the corner's conditions and the rules' versions."""
    return {**corner.conditions(), "rules": {"measure": measure.RULES_VERSION, "constraint": RULES_VERSION}}


def read_constraint_file(path, name, corner, error):
    """A cell's constraint file for a corner: refused when missing, garbled, of another cell or conditions."""
    stage = f"oltherm constraints for {corner.name}"
    data = read_record(path, stage, CONSTRAINT_FIELDS, error)
    if data["cell"] != name or data["corner"] != corner.name:
        raise error(f"{path} holds {data['cell']} at {data['corner']}, not {name} at {corner.name}")
    check_conditions(path, data["conditions"], constraint_conditions(corner), f"corner {corner.name}", stage, error)
    for key in ("constraints", "pulse_widths"):
        if not isinstance(data[key], list) or not all(isinstance(entry, dict) for entry in data[key]):
            raise error(f"{path}: {key} is not a list of entries; run {stage} again")
    return data
