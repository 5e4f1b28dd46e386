"""The constraint stage: every constraint and pulse-width table of the cells at the chosen corners."""

import math
import sys
from pathlib import Path

from oltherm.constraints import BENCHES, constraint_conditions, constraint_path, table_job
from oltherm.files import StageFailed, write_json
from oltherm.kit import constraint_index, kit_from_env
from oltherm.liberty.reader import read_library
from oltherm.runs import Pool
from oltherm.stages import BUILD, failed_jobs, run_jobs

# the committed Liberty sample, whose constraint values start the searches where they match
SAMPLE_LIB = Path("lib")


class NoStart(ValueError):
    pass


def _numbers(where, text):
    try:
        values = [float(v) for v in text.split(",")]
    except ValueError:
        raise NoStart(f"{where} is not a list of numbers") from None
    return values


def _same(axis, index):
    return len(axis) == len(index) and all(math.isclose(a, b, rel_tol=1e-5) for a, b in zip(axis, index))


def _templates(library, path):
    """{template name: (index_1, index_2, ...)} of the library's lu_table_template groups."""
    templates = {}
    for group in library.groups:
        if group.name != "lu_table_template" or len(group.args) != 1:
            continue
        axes = []
        for n in (1, 2):
            where = f"{path}: index_{n} of {group.args[0]}"
            if f"index_{n}" in group.attributes:
                if len(group.attributes[f"index_{n}"]) != 1:
                    raise NoStart(f"{where} is not one quoted list")
                axes.append(tuple(_numbers(where, group.attributes[f"index_{n}"][0])))
        templates[group.args[0]] = tuple(axes)
    return templates


def _table(path, cell, timing, side, templates, index):
    """The values of one rise_constraint or fall_constraint group, on the run's index, by [constrained][related]."""
    group_name = "rise_constraint" if side == "rise" else "fall_constraint"
    where = f"{path}: {cell} {timing.attributes.get('timing_type')} of {timing.attributes.get('related_pin')}, {group_name}"
    groups = [g for g in timing.groups if g.name == group_name]
    if len(groups) != 1:
        raise NoStart(f"{where} is given {len(groups)} times")
    (group,) = groups
    axes = templates.get(group.args[0] if len(group.args) == 1 else None)
    if axes is None or len(axes) != len(index) or not all(_same(a, i) for a, i in zip(axes, index)):
        raise NoStart(f"{where} lies on another index")
    rows = [_numbers(where, row) for row in group.attributes.get("values", [])]
    shape = (len(index[0]), len(index[1]) if len(index) > 1 else 1)
    if len(rows) == 1 and shape[1] == 1 and len(rows[0]) == shape[0]:
        rows = [[v] for v in rows[0]]
    if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
        raise NoStart(f"{where} does not have the index's {shape[0]} by {shape[1]} values")
    if not all(math.isfinite(v) for row in rows for v in row):
        raise NoStart(f"{where} holds a value that is not a finite number")
    return rows


def committed_starts(path, corner, name, benches, index, pulse_index):
    """The committed value of every entry of the cell's benches at the corner, and a note on what lacks one.

    Returns ({bench name: values by [constrained][related]}, note or None). A table that the sample
    does not hold, or holds at other conditions or on another index, has no start.
    """
    try:
        library = read_library(Path(path), corner, NoStart)
        templates = _templates(library, path)
    except NoStart as error:
        return {}, str(error)
    cells = [g for g in library.groups if g.name == "cell" and g.args == [name]]
    if len(cells) != 1:
        return {}, f"{path} holds no cell {name}" if not cells else f"{path} holds {name} twice"

    starts, lacking = {}, []
    for bench in benches:
        timing_type = "min_pulse_width" if bench.pulse else bench.timing_type
        timings = [
            timing
            for pin in cells[0].groups if pin.name == "pin" and pin.args == [bench.pin]
            for timing in pin.groups
            if timing.name == "timing"
            and timing.attributes.get("related_pin") == bench.related
            and timing.attributes.get("timing_type") == timing_type
        ]
        try:
            if len(timings) != 1:
                raise NoStart(f"{bench.name} is given {len(timings)} times")
            table_index = (pulse_index,) if bench.pulse else index
            starts[bench.name] = _table(path, name, timings[0], bench.side, templates, table_index)
        except NoStart:
            lacking.append(bench.name)
    if not starts:
        return {}, f"{path} holds no constraint table of {name} on the run's index"
    return starts, f"{path} gives no start for {', '.join(lacking)}" if lacking else None


def cell_benches(name):
    return [bench for bench in BENCHES if bench.cell == name]


def slower(first, second):
    """Entry by entry the larger of two tables by [constrained][related], the safer of two orders."""
    if len(first) != len(second) or any(len(a) != len(b) for a, b in zip(first, second)):
        raise ValueError("two orders of one table are of different shapes")
    return [[max(a, b) for a, b in zip(row_a, row_b)] for row_a, row_b in zip(first, second)]


def liberty_entries(benches, results, index, pulse_index):
    """The cell's constraint and pulse-width entries in the Liberty writer's shape.

    Where several benches fill one table (the orders of the scan flip-flop's SCE, a clear or preset pulse
    with the clock at either level), each entry takes the slower of them, the larger value, since every
    kind counts towards the safe side.
    """
    constraints, pulses = {}, {}
    for bench in benches:
        values = results[bench.name]["values"]
        if bench.pulse:
            entry = pulses.setdefault(bench.pin, {"pin": bench.pin, "index_1": list(pulse_index)})
            side = "high" if bench.side == "rise" else "low"
            column = [row[0] for row in values]
            entry[side] = [row[0] for row in slower([[v] for v in entry[side]], [[v] for v in column])] if side in entry else column
        else:
            key = (bench.pin, bench.related, bench.timing_type)
            entry = constraints.setdefault(key, {
                "pin": bench.pin,
                "related_pin": bench.related,
                "timing_type": bench.timing_type,
                "index_1": list(index[0]),
                "index_2": list(index[1]),
            })
            entry[bench.side] = slower(entry[bench.side], values) if bench.side in entry else values
    return list(constraints.values()), list(pulses.values())


def constraints_stage(cells, corners, jobs, build=BUILD, progress=True, sample_lib=SAMPLE_LIB):
    """One job a table; each cell and corner gets build/cells/CELL/CORNER.constraints.json.

    Each search starts from the value that the committed sample in sample_lib holds for its entry,
    where the cell, corner, supply and arc match, and otherwise off its table's solved entries.
    """
    kit = kit_from_env()
    index, pulse_index = constraint_index(kit.liberty)
    cache = (build / "cache").resolve()
    work, started, entries = [], 0, 0
    for name in cells:
        for corner in corners:
            benches = cell_benches(name)
            starts, note = committed_starts(Path(sample_lib) / f"oltherm_{corner.name}.lib", corner, name, benches,
                                            index, pulse_index)
            if note:
                print(f"constraints: {note}; those tables start off their own solved entries", file=sys.stderr)
            for bench in benches:
                related = index[1] if not bench.pulse else (pulse_index[0],)
                constrained = index[0] if not bench.pulse else pulse_index
                start = starts.get(bench.name)
                entries += len(constrained) * len(related)
                started += sum(v is not None for row in start or () for v in row)
                args = (bench.name, corner.vdd, corner.temp, list(constrained), list(related), str(cache), start)
                work.append(((name, corner.name, bench.name), table_job, args))
    print(f"constraints: {started} of {entries} entries start from the committed sample in {sample_lib}", file=sys.stderr)

    with Pool(jobs, build / "runs") as pool:
        results, failures = run_jobs(pool, work, "constraints", progress)
    if failures:
        raise StageFailed(failed_jobs(failures))

    written, transients, points = [], 0, 0
    for name in cells:
        benches = cell_benches(name)
        for corner in corners:
            mine = {bench.name: results[(name, corner.name, bench.name)] for bench in benches}
            constraints, pulses = liberty_entries(benches, mine, index, pulse_index)
            runs = {bench: [n for row in result["transients"] for n in row] for bench, result in mine.items()}
            transients += sum(sum(counts) for counts in runs.values())
            points += sum(len(counts) for counts in runs.values())
            path = constraint_path(build, name, corner.name)
            data = {"cell": name, "corner": corner.name, "conditions": constraint_conditions(corner),
                    "constraints": constraints, "pulse_widths": pulses, "transients": runs}
            write_json(path, data)
            written.append(path)
    if points:
        print(f"constraints: {transients} transients for {points} entries, {transients / points:.1f} a point", file=sys.stderr)
    return written
