"""One arc at one point, and input pin capacitance.

A point is a supply, a temperature, an input slew and a load. Its deck places the bench's edges one
after another, each after the previous ramp and a gap taken from an estimate of the point's own delay
and output transition. After the run every output must sit within 1 % of a rail before each edge and
at the end; if one does not, the point is run again with every gap doubled, at most three times. A
run that ngspice aborts with "timestep too small" is repeated once with every edge shifted by a fixed
few picoseconds and a slightly shorter step.
"""

import hashlib
import json
import math
from dataclasses import dataclass

import numpy as np

from oltherm.kit import HEADER_NUMBERS
from oltherm.spice import SessionDead, SpiceError

# The version of the rules in this module by which a run becomes a table value: the edges placed and
# measured, the thresholds read, the settle check, the doublings and the retry. Raise it with any
# change of them; it enters every point's cache key and every cell table, so that old values are
# measured again and old tables refused.
RULES_VERSION = 2

NS = 1e-9
PF = 1e-12

SETTLE_FRACTION = 0.01
MAX_DOUBLINGS = 3
SHIFT = 3e-12
# The aborts came where ngspice's time points fell a hair short of a ramp's end corner, which a
# shift of the edges alone did not always move; a shorter step on the retry did in every case seen.
RETRY_STEP = 0.9
# time of the first edge; off round times so that no PWL corner falls on one
TOFF = 0.10317e-9
# ramp of every edge that is not measured: the reference slew
FIXED_SLEW_NS = 0.1
# outputs are checked this long before an edge starts
SETTLE_LEAD = 1e-12
# bounds of the time step
MIN_STEP = 1.5e-12
MAX_STEP = 50e-12
# Error control of every bench deck. Gear, because trapezoidal integration aborted more often at the
# end corners of slow ramps under small steps. Gear's default error control let the step grow towards
# its cap at heavy loads while the internal clock and latch nodes still switched in tens of
# picoseconds, and clock-to-Q fall delays came out up to 3.8 % long. trtol=1 with reltol=1e-4 brings
# them within 0.5 % of a run at a quarter of the step, for about a fifth more CPU.
BENCH_OPTIONS = "method=gear trtol=1 reltol=1e-4"


class MeasureError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    vdd: float
    temp: float
    slew: float  # ns, the table's input transition
    load: float  # pF


# thresholds and ramps

def thresholds(header):
    """Input and output delay thresholds and slew thresholds as fractions of the swing."""
    return {
        "input": {e: header[f"input_threshold_pct_{e}"] / 100 for e in ("rise", "fall")},
        "output": {e: header[f"output_threshold_pct_{e}"] / 100 for e in ("rise", "fall")},
        "lower": {e: header[f"slew_lower_threshold_pct_{e}"] / 100 for e in ("rise", "fall")},
        "upper": {e: header[f"slew_upper_threshold_pct_{e}"] / 100 for e in ("rise", "fall")},
        "derate": header["slew_derate_from_library"],
    }


def full_ramp(slew_ns, header):
    """Rail-to-rail time of a straight ramp whose library slew is slew_ns, in seconds."""
    th = thresholds(header)
    spans = {e: th["upper"][e] - th["lower"][e] for e in ("rise", "fall")}
    if abs(spans["rise"] - spans["fall"]) > 1e-12:
        raise MeasureError("rise and fall slew thresholds differ; one ramp cannot serve both")
    return slew_ns * NS * th["derate"] / spans["rise"]


def estimate(point, drive):
    """Rough delay and 20-80 output transition of a point in seconds, to place edges and pick the step.

    The load terms are those of a drive-1 output stage, divided by the cell's drive.
    """
    scale = (1.2 / point.vdd) ** 2 * (1.0 + 0.002 * abs(point.temp - 25))
    delay = scale * (0.2 * NS + 0.35 * point.slew * NS + 3e3 * point.load * PF / drive)
    transition = scale * (0.012 * NS + 4e3 * point.load * PF / drive)
    return delay, transition


def schedule(bench, point, header, doublings=0, shifted=False):
    """Start time of each edge and the stop time, in seconds.

    Each edge starts once the previous one has ramped, plus a settle gap where an output switches or
    a short gap that covers set-up and hold. A doubling doubles every gap.
    """
    tramp = full_ramp(point.slew, header)
    tfix = full_ramp(FIXED_SLEW_NS, header)
    delay, transition = estimate(point, bench.drive)
    scale = (1.2 / point.vdd) ** 2
    settle_gap = (delay + 3 * transition + 0.1 * NS) * 2**doublings
    short_gap = 0.6 * NS * scale * 2**doublings

    t = TOFF + (SHIFT if shifted else 0.0)
    starts = []
    for index in range(len(bench.edges)):
        starts.append(t)
        ramp = tramp if bench.ramp_of(index) == "tramp" else tfix
        t += ramp + (settle_gap if bench.settles_after(index) else short_gap)
    return starts, t


def deck_params(bench, point, header, doublings=0, shifted=False):
    starts, _ = schedule(bench, point, header, doublings, shifted)
    params = {
        "vdd": point.vdd,
        "tramp": full_ramp(point.slew, header),
        "tfix": full_ramp(FIXED_SLEW_NS, header),
        "cl": point.load * PF,
    }
    params.update({f"e{k}": start for k, start in enumerate(starts)})
    return params


def time_step(point, drive, shifted=False):
    """A tenth of the expected output transition, so that linear interpolation of crossings holds."""
    _, transition = estimate(point, drive)
    step = float(np.clip(transition / 10, MIN_STEP, MAX_STEP))
    return step * RETRY_STEP if shifted else step


def fmt(value):
    return f"{value:.6g}"


def control_script(params, temp, step, stop):
    """Every parameter and the temperature, set after reset, then the transient."""
    lines = [f"alterparam {name}={fmt(value)}" for name, value in params.items()]
    lines += ["reset", f"option temp={fmt(temp)}", f"tran {fmt(step)} {fmt(stop)}"]
    return lines


# waveform measurement

def crossing(time, wave, level, direction, after=0.0):
    """First time after `after` at which the wave crosses level going up (rise) or down (fall)."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or len(time) < 2:
        raise MeasureError("waveform is empty or its time and values differ in length")
    if not np.all(np.isfinite(wave)):
        raise MeasureError("waveform holds a value that is not finite")
    if direction == "rise":
        hits = np.nonzero((wave[:-1] < level) & (wave[1:] >= level) & (time[1:] > after))[0]
    elif direction == "fall":
        hits = np.nonzero((wave[:-1] > level) & (wave[1:] <= level) & (time[1:] > after))[0]
    else:
        raise ValueError(f"direction must be rise or fall, not {direction!r}")
    for i in hits:
        t0, t1, v0, v1 = time[i], time[i + 1], wave[i], wave[i + 1]
        t = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if t > after:
            return float(t)
    raise MeasureError(f"no {direction} crossing of {level:.4g} V after {after:.4g} s")


def value_at(time, wave, at):
    # the stop time is printed to six digits in the script, so the run may end a hair early
    if time[-1] < at <= time[-1] * (1 + 1e-5):
        at = time[-1]
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"time {at:.4g} s lies outside the run")
    return float(np.interp(at, time, wave))


def settled(value, vdd, fraction=SETTLE_FRACTION):
    """The rail a value sits at (0 or 1), or None when it is further than fraction of vdd from both."""
    if abs(value) <= fraction * vdd:
        return 0
    if abs(value - vdd) <= fraction * vdd:
        return 1
    return None


def settle_times(bench, starts, stop):
    return [t - SETTLE_LEAD for t in starts[bench.check_from:]] + [stop]


def unsettled(bench, waves, starts, stop, vdd):
    """Every (output, time, value) that is not at a rail when an edge starts or at the end."""
    misses = []
    for pin in bench.outputs:
        for at in settle_times(bench, starts, stop):
            value = value_at(waves["time"], waves[pin], at)
            if settled(value, vdd) is None:
                misses.append((pin, at, value))
    return misses


def measure_delays(bench, waves, starts, vdd, header):
    """Delay and library transition, in ns, for each measured edge of a delay bench."""
    th = thresholds(header)
    time = waves["time"]
    result = {"delay": {}, "transition": {}}
    for index, out_dir in bench.measured:
        edge = bench.edges[index]
        in_dir = "rise" if edge.level else "fall"
        start = starts[index]
        before = value_at(time, waves[bench.output], start - SETTLE_LEAD)
        if settled(before, vdd) != (0 if out_dir == "rise" else 1):
            raise MeasureError(f"{bench.name}: {bench.output} is at {before:.3g} V before edge {index}")

        t_in = crossing(time, waves[bench.related], th["input"][in_dir] * vdd, in_dir, start - SETTLE_LEAD)
        t_out = crossing(time, waves[bench.output], th["output"][out_dir] * vdd, out_dir, start)
        first, second = ("lower", "upper") if out_dir == "rise" else ("upper", "lower")
        t_first = crossing(time, waves[bench.output], th[first][out_dir] * vdd, out_dir, start)
        t_second = crossing(time, waves[bench.output], th[second][out_dir] * vdd, out_dir, t_first)
        result["delay"][out_dir] = (t_out - t_in) / NS
        result["transition"][out_dir] = (t_second - t_first) / th["derate"] / NS
    return result


def measure_capacitance(bench, waves, starts, stop, vdd):
    """Charge that the pin's own source delivers over each edge, over the swing, in pF."""
    time = waves["time"]
    current = waves[f"vin_{bench.related.lower()}#branch"]
    result = {}
    for index, direction in bench.measured:
        start = starts[index]
        end = starts[index + 1] if index + 1 < len(starts) else stop
        inside = (time >= start) & (time <= end)
        t = np.concatenate(([start], time[inside], [end]))
        i = np.interp(t, time, current)
        charge = float(np.sum((i[1:] + i[:-1]) * np.diff(t)) / 2)

        # the source's branch current flows into its positive node, so a rising pin draws a negative one
        delivered = -charge if direction == "rise" else charge
        if not delivered > 0:
            raise MeasureError(f"{bench.name}: the {direction} edge drew a charge of {delivered:.3g} C")
        result[direction] = delivered / vdd / PF
    return result


# one point through a session

def rules_text(header, rules):
    """The part of a cache key that the deck does not hold: the header's numbers and the rules' versions.

    The output thresholds, for one, are read by the measurement and never reach the deck.
    """
    numbers = {name: header[name] for name in HEADER_NUMBERS}
    return json.dumps({"header": numbers, "rules": rules}, sort_keys=True)


def point_key(bench_key, deck, rules):
    """Key of one run: the bench key (session, include closure), the rules text and the deck."""
    return hashlib.sha256((bench_key + "\0" + rules + "\0" + deck).encode()).hexdigest()


def point_deck(bench_text, script):
    """The bench text with its point script appended, as the cache key and a failed point's deck."""
    return bench_text.rstrip("\n").removesuffix(".end").rstrip("\n") + "\n.control\n" + "\n".join(script) + "\n.endc\n.end\n"


def measured_directions(bench):
    return {direction for _, direction in bench.measured}


def positive_values(table, directions, what):
    """The fault of a dict of direction to a finite value above zero, or None."""
    if not isinstance(table, dict) or set(table) != directions:
        return f"{what} holds {sorted(table) if isinstance(table, dict) else type(table).__name__}, expected {sorted(directions)}"
    for direction, value in table.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            return f"{what} {direction} is {value!r}"
    return None


def point_entry_fault(entry, bench, point, header, first_doublings=0):
    """What is wrong with a cache entry of a point, against the shape run_point returns, or None."""
    fields = {"values", "doublings", "shifted", "stop", "runs"}
    if not isinstance(entry, dict) or set(entry) != fields:
        return f"fields {sorted(entry) if isinstance(entry, dict) else type(entry).__name__}, expected {sorted(fields)}"

    doublings, shifted, runs = entry["doublings"], entry["shifted"], entry["runs"]
    if isinstance(doublings, bool) or not isinstance(doublings, int):
        return f"doublings is {doublings!r}"
    if not first_doublings <= doublings <= first_doublings + MAX_DOUBLINGS:
        return f"doublings is {doublings}, outside {first_doublings} to {first_doublings + MAX_DOUBLINGS}"
    if not isinstance(shifted, bool):
        return f"shifted is {shifted!r}"
    if isinstance(runs, bool) or not isinstance(runs, int) or runs < 1:
        return f"runs is {runs!r}"

    # the stop time follows from the doublings and the retry, so it must be the schedule's own
    _, stop = schedule(bench, point, header, doublings, shifted)
    if isinstance(entry["stop"], bool) or not isinstance(entry["stop"], (int, float)):
        return f"stop is {entry['stop']!r}"
    if not math.isclose(entry["stop"], stop, rel_tol=1e-9):
        return f"stop is {entry['stop']!r}, the schedule gives {stop!r}"

    directions = measured_directions(bench)
    values = entry["values"]
    if bench.output is None:
        return positive_values(values, directions, "capacitance")
    if not isinstance(values, dict) or set(values) != {"delay", "transition"}:
        return f"values hold {sorted(values) if isinstance(values, dict) else type(values).__name__}, expected delay and transition"
    return positive_values(values["delay"], directions, "delay") or positive_values(
        values["transition"], directions, "transition"
    )


def vectors_of(bench):
    names = [bench.related] + list(bench.outputs)
    if bench.output is None:
        names.append(f"vin_{bench.related.lower()}#branch")
    return names


def run_point(session, bench, bench_text, point, header, failed_dir, first_doublings=0):
    """Measure one point, doubling the gaps until the outputs settle, with one shifted retry.

    first_doublings starts from wider gaps, to show that wider ones no longer move the result.
    """
    doublings = first_doublings
    shifted = False
    runs = 0
    while True:
        runs += 1
        params = deck_params(bench, point, header, doublings, shifted)
        starts, stop = schedule(bench, point, header, doublings, shifted)
        script = control_script(params, point.temp, time_step(point, bench.drive, shifted), stop)
        deck = point_deck(bench_text, script)
        deck_path = failed_dir / f"{bench.name}.{hashlib.sha1(deck.encode()).hexdigest()[:12]}.sp"
        try:
            _, waves, _ = session.run({"name": bench.name, "text": bench_text}, script, stop, vectors_of(bench), deck_path)
        except SpiceError as error:
            failed_dir.mkdir(parents=True, exist_ok=True)
            deck_path.write_text(deck)
            if error.timestep_abort and not shifted and not isinstance(error, SessionDead):
                shifted = True
                continue
            raise
        session.drop_plots()

        misses = unsettled(bench, waves, starts, stop, point.vdd)
        if misses:
            if doublings - first_doublings == MAX_DOUBLINGS:
                failed_dir.mkdir(parents=True, exist_ok=True)
                deck_path.write_text(deck)
                pin, at, value = misses[0]
                raise MeasureError(
                    f"{bench.name}: {pin} at {value:.4g} V at {at:.4g} s has not settled after "
                    f"{MAX_DOUBLINGS} doublings (deck {deck_path})"
                )
            doublings += 1
            continue

        try:
            if bench.output is None:
                values = measure_capacitance(bench, waves, starts, stop, point.vdd)
            else:
                values = measure_delays(bench, waves, starts, point.vdd, header)
        except MeasureError as error:
            failed_dir.mkdir(parents=True, exist_ok=True)
            deck_path.write_text(deck)
            raise MeasureError(f"{error} (deck {deck_path})") from None
        return {"values": values, "doublings": doublings, "shifted": shifted, "stop": stop, "runs": runs}
