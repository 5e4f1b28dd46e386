"""The bench's time step and error control against a quarter of its step, at a fixed list of points.

Each cell's list holds the four corners of its table, its fastest slew at the first grid load where
the bench's step reaches NEAR_CAP of its cap, and its middle slew at its middle load. Every delay
bench of the cell runs at each point in two fresh ngspice -b decks, one at the bench's own step and
options and one at a quarter of that step with the same options, and every delay and transition of
the two must agree within 1 % or 1 ps. The points are taken at the slowest and the fastest fixed
corner by the cell's reference-point delay in its sweep, or at the fixed corners named, and the
CI sample takes one corner and each cell's reference arc alone, to hold its cost under a minute.
"""

import math

from oltherm import measure
from oltherm import supply as sup
from oltherm.cells import CELLS, output_drive
from oltherm.checks.common import CheckFailed, delay_error, parallel, run_folder, verdict, worst
from oltherm.checks.direct import direct_edges
from oltherm.corners import fixed_corners
from oltherm.files import DataError, grid_index
from oltherm.kit import kit_from_env, liberty_header
from oltherm.measure import Point, positive_values
from oltherm.spice import SpiceError
from oltherm.stages import cell_index, swept_cells

LIMIT_PCT = 1.0
LIMIT_PS = 1.0
# the fine run's step against the bench's
FINE_STEP = 0.25
# the load of the list's heavy point is the first whose step reaches this share of the cap
NEAR_CAP = 0.8
QUANTITIES = ("delay", "transition")
ARC_CHOICES = ("all", "reference")


def near_cap_load(index, drive, vdd, temp):
    """The first load of the index at which the fastest slew's step reaches NEAR_CAP of the cap, else the largest."""
    slews, loads = index
    for load in loads:
        if measure.time_step(Point(vdd, temp, slews[0], load), drive) >= NEAR_CAP * measure.MAX_STEP:
            return load
    return loads[-1]


def point_list(index, drive, vdd, temp):
    """(label, point) of the list at one supply and temperature, without repeats."""
    slews, loads = index
    chosen = [
        ("fastest slew, least load", slews[0], loads[0]),
        ("fastest slew, largest load", slews[0], loads[-1]),
        ("slowest slew, least load", slews[-1], loads[0]),
        ("slowest slew, largest load", slews[-1], loads[-1]),
        ("fastest slew, step near its cap", slews[0], near_cap_load(index, drive, vdd, temp)),
        ("middle slew, middle load", slews[len(slews) // 2], loads[len(loads) // 2]),
    ]
    points, seen = [], set()
    for label, slew, load in chosen:
        if (slew, load) not in seen:
            seen.add((slew, load))
            points.append((label, Point(vdd, temp, slew, load)))
    return points


def extreme_corners(sweep, corners):
    """The slowest and the fastest of the corners by the mean reference-point delay of a sweep table.

    Of equal delays the first corner given is taken. A corner off the sweep's grid fails.
    """
    delays = []
    for corner in corners:
        t, v = grid_index(sup.SWEEP_TEMPS, corner.temp), grid_index(sup.SWEEP_VDD, corner.vdd)
        if t is None or v is None:
            raise CheckFailed(f"corner {corner.name} ({corner.vdd:g} V, {corner.temp:g} C) is not on the sweep's grid")
        delay = float(sweep["mean_ns"][t][v])
        if not (math.isfinite(delay) and delay > 0):
            raise CheckFailed(f"the sweep's delay at corner {corner.name} is {delay!r}")
        delays.append((delay, corner))
    if not delays:
        raise CheckFailed("no fixed corner to take the slowest and fastest of")
    slowest = max(delays, key=lambda item: item[0])[1]
    fastest = min(delays, key=lambda item: item[0])[1]
    return [slowest] if slowest == fastest else [slowest, fastest]


def _values_fault(values, edges):
    if not isinstance(values, dict) or set(values) != set(QUANTITIES):
        return f"holds {sorted(values) if isinstance(values, dict) else type(values).__name__}, not delay and transition"
    return next((fault for q in QUANTITIES if (fault := positive_values(values[q], set(edges), q))), None)


def compare(where, edges, bench_values, fine_values):
    """A record of each delay and transition of the bench's run against the fine one.

    A missing or garbled run fails, never a pass.
    """
    for name, values in (("bench run", bench_values), ("fine run", fine_values)):
        fault = _values_fault(values, edges)
        if fault:
            raise CheckFailed(f"{where}: the {name} {fault}")
    return [
        {"where": where, "quantity": f"{quantity} {edge}", "bench_ns": bench_values[quantity][edge],
         "fine_ns": fine_values[quantity][edge],
         **delay_error(bench_values[quantity][edge], fine_values[quantity][edge], LIMIT_PCT, LIMIT_PS)}
        for quantity in QUANTITIES
        for edge in edges
    ]


def failures_of(records):
    return [
        f"{r['where']}: {r['quantity']} {1e3 * r['bench_ns']:.2f} ps at the bench's step against "
        f"{1e3 * r['fine_ns']:.2f} ps at a quarter of it ({r['error_pct']:+.2f} %, {r['error_ps']:+.2f} ps), "
        f"past {LIMIT_PCT:g} % and {LIMIT_PS:g} ps"
        for r in records if not r["within"]
    ]


def _pair(bench, point, folder, kit, header):
    step = measure.time_step(point, bench.drive)
    coarse = direct_edges(bench, point, folder / "bench", kit, header, step=step, options=measure.BENCH_OPTIONS)
    fine = direct_edges(bench, point, folder / "fine", kit, header, step=FINE_STEP * step, options=measure.BENCH_OPTIONS)
    return coarse, fine


def listed_benches(cell, arcs):
    """The delay benches of every arc of the cell, or of its reference arc alone."""
    if arcs not in ARC_CHOICES:
        raise CheckFailed(f"arcs must be one of {', '.join(ARC_CHOICES)}, not {arcs!r}")
    chosen = cell.arcs if arcs == "all" else (cell.reference_arc(),)
    return [bench for arc in chosen for bench in arc.benches]


def convergence_check(build, jobs, corner_names=None, arcs="all"):
    """Every listed point of every swept cell at the bench's settings against a quarter of its step."""
    kit = kit_from_env()
    header = liberty_header(kit.liberty)
    cells = swept_cells(build)
    fixed = fixed_corners()
    if corner_names:
        unknown = [name for name in corner_names if name not in {c.name for c in fixed}]
        if unknown:
            raise CheckFailed(f"not a fixed corner: {', '.join(unknown)}")
        chosen = {name: [c for c in fixed if c.name in corner_names] for name in cells}
    else:
        try:
            chosen = {name: extreme_corners(sup.read_sweep(sup.sweep_path(build, name)), fixed) for name in cells}
        except DataError as error:
            raise CheckFailed(str(error)) from None

    runs = run_folder(build / "checks" / "runs", "convergence")
    calls, keys = [], []
    for name in cells:
        cell = CELLS[name]
        index = cell_index(kit, name)
        benches = listed_benches(cell, arcs)
        for corner in chosen[name]:
            for label, point in point_list(index, output_drive(name), corner.vdd, corner.temp):
                for bench in benches:
                    where = f"{bench.name} at {corner.name}, {point.slew:g} ns, {1e3 * point.load:g} fF ({label})"
                    folder = runs / name / corner.name / f"{bench.name}_{point.slew:g}ns_{1e3 * point.load:g}fF"
                    calls.append((_pair, bench, point, folder, kit, header))
                    keys.append((name, bench, where))
    try:
        pairs = parallel(jobs, calls)
    except SpiceError as error:
        raise CheckFailed(f"a direct run failed: {str(error).splitlines()[0]}") from None

    records = {name: [] for name in cells}
    for (name, bench, where), (coarse, fine) in zip(keys, pairs):
        records[name] += compare(where, tuple(d for _, d in bench.measured), coarse, fine)
    failures = [line for name in cells for line in failures_of(records[name])]
    result = {
        "limits": {"error_pct": LIMIT_PCT, "error_ps": LIMIT_PS, "fine_step": FINE_STEP, "near_cap": NEAR_CAP},
        "settings": {"options": measure.BENCH_OPTIONS, "max_step_s": measure.MAX_STEP, "min_step_s": measure.MIN_STEP},
        "corners": {name: [c.name for c in chosen[name]] for name in cells},
        "arcs": arcs,
        "cells": {
            name: {"compared": len(records[name]), "worst": worst(records[name], "share"),
                   "worst_pct": worst(records[name], "error_pct"), "worst_ps": worst(records[name], "error_ps"),
                   "misses": sum(not r["within"] for r in records[name])}
            for name in cells
        },
        # each deck of direct_edges has a folder of its own, one a doubling
        "ngspice_runs": len(list(runs.glob("*/*/*/*/*_d*"))),
    }
    return verdict(build, "convergence", result, failures)
