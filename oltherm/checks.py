"""Own checks that hold the device and delay tables and the found supplies against fresh ngspice -b runs.

Every direct run renders a bench with its own .temp and .param lines and runs it in a fresh
ngspice -b with num_threads=1 and no cache, so that a fault in the session, the point scripts or the
cache cannot reach the reference. Each check writes its result under build/checks/ and fails on a
miss, a missing input, an unparsed value or a failed run.
"""

import json
import math
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor

from oltherm import devices as dev
from oltherm import supply as sup
from oltherm.bisect import change_pct
from oltherm.cells import CELLS
from oltherm.corners import CornerError, found_corners
from oltherm.decks import render
from oltherm.files import DataError, number, read_json
from oltherm.kit import kit_from_env, liberty_header
from oltherm.markdown import TableError, read_tables
from oltherm.measure import MAX_DOUBLINGS, NS, SETTLE_LEAD, deck_params, fmt, schedule, settled, thresholds, time_step
from oltherm.pending import PENDING, parse
from oltherm import report as rep
from oltherm.spice import SpiceError, batch_run, read_wrdata
from oltherm.stages import StageFailed, swept_cells
from oltherm.tables import GridCubic

ID_ERROR_PCT = 5.0
DELAY_ERROR_PCT = 5.0
DELAY_ERROR_PS = 2.0
FOUND_CHANGE_PCT = 1.0
# The direct cell runs take half the session's time step, so that a fault in the step that the
# tables use cannot reach their reference unchanged.
DIRECT_STEP = 0.5
RESIDUAL_MV = 3.0
HAND_PCT = 5.0
# a stated change and a direct one may differ by this many percentage points
CHANGE_POINTS = 0.2
# the direct runs either side of a found device supply
SUPPLY_STEP = 0.01


class CheckFailed(RuntimeError):
    pass


# judging

def worst(records, key):
    """The record with the largest |key|; of equal ones, the first."""
    if not records:
        raise CheckFailed("nothing to judge")
    return max(records, key=lambda record: abs(record[key]))


def misses(records, key, limit):
    return [record for record in records if not abs(record[key]) <= limit]


def deviation_pct(value, reference):
    return 100 * (value - reference) / reference


def direction(change):
    """Whether |Id| rises or falls from 25 C to 125 C."""
    return "rises" if change > 0 else "falls"


# direct runs

def _folder(root, name):
    folder = root / name
    if folder.exists():
        shutil.rmtree(folder)
    return folder


def direct_currents(settings, temp, vdd, folder):
    """|Id| of both devices at one supply and temperature from a fresh ngspice -b operating point."""
    control = ["op"] + [f"let id_{d} = i({vector.split('#')[0]})" for d, (vector, _) in dev.ID_VECTORS.items()]
    control.append("print " + " ".join(f"id_{d}" for d in dev.DEVICES))
    deck = dev.bench_text("id", settings, direct=True, temp=temp, vdd=vdd, control=control)
    meas = batch_run(deck, folder)
    currents = {}
    for device, (_, sign) in dev.ID_VECTORS.items():
        value = meas.get(f"id_{device}")
        if value is None:
            raise CheckFailed(f"{folder}: ngspice printed no id_{device}")
        if not sign * value > 0:
            raise CheckFailed(f"{folder}: |Id| of {device} is {sign * value}, not positive")
        currents[device] = sign * value
    return currents


def direct_sweeps(settings, temp, folder):
    """The linear sweeps of both devices at one temperature from a fresh ngspice -b."""
    vectors = [f"i({vector.split('#')[0]})" for vector, _ in dev.LINEAR_VECTORS.values()]
    control = [
        f"dc vg 0 {dev.num(dev.VGS_STOP)} {dev.num(settings.vgs_step)}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata linear.txt " + " ".join(vectors),
    ]
    deck = dev.bench_text("linear", settings, direct=True, temp=temp, control=control)
    batch_run(deck, folder)
    columns = read_wrdata(folder / "linear.txt", ["v-sweep"] + vectors)
    sweeps = {}
    for (device, (_, sign)), name in zip(dev.LINEAR_VECTORS.items(), vectors):
        current = sign * columns[name]
        if not all(value > 0 for value in current):
            raise CheckFailed(f"{folder}: |Id| of {device} is not positive over the sweep")
        sweeps[device] = (columns["v-sweep"], current)
    return sweeps


def _parallel(jobs, calls):
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(fn, *args) for fn, *args in calls]
        return [future.result() for future in futures]


# unseen points

def unseen_check(build, jobs):
    """The Id and delay tables and the threshold fits at the unseen points against direct runs."""
    result, failures = unseen_devices(build, jobs)
    delays, delay_failures = unseen_delays(build, jobs)
    result["cells"] = delays
    result["limits"].update(delay_error_pct=DELAY_ERROR_PCT, delay_error_ps=DELAY_ERROR_PS)
    result["ngspice_runs"] += delays["ngspice_runs"]
    return _verdict(build, "unseen", result, failures + delay_failures)


def unseen_devices(build, jobs):
    """Id table and threshold fit at the unseen points against direct runs; KT1 and Ute by hand."""
    folder = build / "devices"
    settings = dev.read_settings(folder / "sweeps.json")
    table = dev.read_id_table(folder / "id.csv")
    fits = dev.read_fits(folder / "fits.json")
    runs = _folder(build / "checks" / "runs", "unseen")

    points = [(t, v) for t in dev.UNSEEN_TEMPS for v in dev.UNSEEN_VDD]
    sweep_temps = dev.UNSEEN_TEMPS + (dev.COLD_C, dev.HOT_C)
    try:
        currents = _parallel(jobs, [(direct_currents, settings, t, v, runs / f"id_{t:g}C_{v:g}V") for t, v in points])
        sweeps = _parallel(jobs, [(direct_sweeps, settings, t, runs / f"linear_{t:g}C") for t in sweep_temps])
    except SpiceError as error:
        raise CheckFailed(f"a direct run failed: {error}") from None
    sweeps = dict(zip(sweep_temps, sweeps))

    result = {"limits": {"id_error_pct": ID_ERROR_PCT, "residual_mv": RESIDUAL_MV, "hand_pct": HAND_PCT}}
    failures = []
    for device in dev.DEVICES:
        cubic = GridCubic(dev.TEMPS, dev.ID_VDD, [[math.log(i) for i in row] for row in table[device]])
        id_records = []
        for (temp, vdd), direct in zip(points, currents):
            interpolated = math.exp(cubic(temp, vdd))
            id_records.append(
                {"temp_c": temp, "vdd_v": vdd, "table_a": interpolated, "direct_a": direct[device],
                 "error_pct": deviation_pct(interpolated, direct[device])}
            )

        polarity = dev.POLARITY[device]
        extracted = {t: polarity * dev.elr_threshold(*sweeps[t][device]) for t in sweep_temps}
        vt_records = [
            {"temp_c": t, "fit_v": dev.threshold(fits[device], device, t), "direct_v": extracted[t],
             "residual_mv": 1e3 * (dev.threshold(fits[device], device, t) - extracted[t])}
            for t in dev.UNSEEN_TEMPS
        ]

        cold, hot = (dev.current_at_overdrive(*sweeps[t][device], abs(extracted[t])) for t in (dev.COLD_C, dev.HOT_C))
        hand = {"kt1": dev.hand_kt1(device, extracted[dev.COLD_C], extracted[dev.HOT_C]), "ute": dev.hand_ute(cold, hot)}
        hand_records = [
            {"figure": name, "fit": fits[device][name], "hand": hand[name],
             "deviation_pct": deviation_pct(fits[device][name], hand[name])}
            for name in ("kt1", "ute")
        ]

        worst_id = worst(id_records, "error_pct")
        worst_vt = worst(vt_records, "residual_mv")
        result[device] = {
            "id": id_records,
            "threshold": vt_records,
            "hand": hand_records,
            "worst_id_error_pct": worst_id,
            "worst_residual_mv": worst_vt,
        }
        for record in misses(id_records, "error_pct", ID_ERROR_PCT):
            failures.append(f"{device} Id at {record['vdd_v']:g} V, {record['temp_c']:g} C is {record['error_pct']:+.2f} % off")
        for record in misses(vt_records, "residual_mv", RESIDUAL_MV):
            failures.append(f"{device} threshold at {record['temp_c']:g} C is {record['residual_mv']:+.2f} mV off")
        for record in misses(hand_records, "deviation_pct", HAND_PCT):
            failures.append(f"{device} {record['figure']} {record['fit']:.4g} is {record['deviation_pct']:+.1f} % from its hand value {record['hand']:.4g}")
        print(
            f"check unseen: {device} worst Id error {worst_id['error_pct']:+.2f} % at {worst_id['vdd_v']:g} V, "
            f"{worst_id['temp_c']:g} C; worst threshold residual {worst_vt['residual_mv']:+.2f} mV at {worst_vt['temp_c']:g} C",
            file=sys.stderr,
        )
    result["ngspice_runs"] = len(points) + len(sweep_temps)
    return result, failures


def delay_error(table_ns, direct_ns):
    """Error of a table delay against a direct one: percent, picoseconds, and whether it is in bound."""
    error_ps = 1e3 * (table_ns - direct_ns)
    bound_ps = max(DELAY_ERROR_PCT / 100 * 1e3 * direct_ns, DELAY_ERROR_PS)
    return {"error_pct": deviation_pct(table_ns, direct_ns), "error_ps": error_ps, "within": abs(error_ps) <= bound_ps}


def table_cells(build):
    """The cells that have a delay table under build/cells; none is an error."""
    try:
        return swept_cells(build)
    except StageFailed as error:
        raise CheckFailed(str(error)) from None


def unseen_delays(build, jobs):
    """The delay tables, cubic in VDD and temperature, at the unseen points against direct runs."""
    kit = kit_from_env()
    header = liberty_header(kit.liberty)
    cells = table_cells(build)
    tables = {}
    for name in cells:
        try:
            tables[name] = sup.read_sweep(sup.sweep_path(build, name))
        except sup.CellDataError as error:
            raise CheckFailed(str(error)) from None
    runs = _folder(build / "checks" / "runs", "unseen_delay")
    points = [(t, v) for t in sup.UNSEEN_TEMPS for v in sup.UNSEEN_VDD]
    direct, ran = reference_delays([(n, t, v) for n in cells for t, v in points], runs, jobs, kit, header)

    result = {"ngspice_runs": ran}
    failures = []
    for name in cells:
        cubic = {q: GridCubic(sup.SWEEP_TEMPS, sup.SWEEP_VDD, tables[name][f"{q}_ns"]) for q in ("rise", "fall", "mean")}
        records = []
        for temp, vdd in points:
            for quantity in ("rise", "fall", "mean"):
                table_ns, direct_ns = cubic[quantity](temp, vdd), direct[(name, temp, vdd)][f"{quantity}_ns"]
                records.append(
                    {"temp_c": temp, "vdd_v": vdd, "delay": quantity, "table_ns": table_ns, "direct_ns": direct_ns,
                     **delay_error(table_ns, direct_ns)}
                )
        worst_record = worst(records, "error_pct")
        result[name] = {"points": records, "worst": worst_record}
        for record in records:
            if not record["within"]:
                failures.append(
                    f"{name} {record['delay']} delay at {record['vdd_v']:g} V, {record['temp_c']:g} C is "
                    f"{record['error_pct']:+.2f} % ({record['error_ps']:+.2f} ps) off"
                )
        print(
            f"check unseen: {name} worst delay error {worst_record['error_pct']:+.3f} % ({worst_record['error_ps']:+.3f} ps, "
            f"{worst_record['delay']}) at {worst_record['vdd_v']:g} V, {worst_record['temp_c']:g} C",
            file=sys.stderr,
        )
    return result, failures


# direct runs of the cells

def direct_delays(bench, point, folder, kit, header):
    """Delay in ns of each measured output edge of a delay bench at one point, from a fresh ngspice -b deck.

    The deck carries its own .temp line and meas lines, and half the session's time step. The output
    must sit at the other rail before each measured edge; if it does not, the gaps are doubled, at
    most three times.
    """
    th = thresholds(header)
    output, related = bench.output.lower(), bench.related.lower()
    edges = [out_dir for _, out_dir in bench.measured]
    if not edges or len(set(edges)) != len(edges):
        raise CheckFailed(f"{bench.name}: a direct run names each measured edge by its direction, so it takes one of each, not {edges}")
    for doublings in range(MAX_DOUBLINGS + 1):
        starts, stop = schedule(bench, point, header, doublings)
        meas = []
        for index, out_dir in bench.measured:
            in_dir = "rise" if bench.edges[index].level else "fall"
            before = starts[index] - SETTLE_LEAD
            meas += [
                f"meas tran before_{out_dir} find v({output}) at={fmt(before)}",
                f"meas tran delay_{out_dir} trig v({related}) val={fmt(th['input'][in_dir] * point.vdd)} td={fmt(before)} "
                f"{in_dir}=1 targ v({output}) val={fmt(th['output'][out_dir] * point.vdd)} td={fmt(starts[index])} {out_dir}=1",
            ]
        deck = render(
            bench, kit, deck_params(bench, point, header, doublings), direct=True, temp=point.temp,
            step=DIRECT_STEP * time_step(point), stop=stop, meas=meas,
        )
        values = batch_run(deck, folder / f"{bench.name}_d{doublings}", kit)
        missing = [f"{kind}_{edge}" for edge in edges for kind in ("before", "delay") if f"{kind}_{edge}" not in values]
        if missing:
            raise CheckFailed(f"{folder}: ngspice printed no {', '.join(missing)}")
        # a rising output leaves the low rail, a falling one the high rail
        at_rail = all(settled(values[f"before_{edge}"], point.vdd) == (0 if edge == "rise" else 1) for edge in edges)
        if at_rail:
            delays = {edge: values[f"delay_{edge}"] / NS for edge in edges}
            if not all(value > 0 for value in delays.values()):
                raise CheckFailed(f"{folder}: a delay of {bench.name} is not positive: {delays}")
            return delays
    raise CheckFailed(f"{folder}: {bench.output} of {bench.name} is not at the other rail before an edge after {MAX_DOUBLINGS} doublings")


def reference_delays(cases, folder, jobs, kit, header):
    """Slowest rise and fall over the side states, and their mean, for each (cell, temp, vdd) by direct runs.

    Returns the delays by case and the number of ngspice -b runs.
    """
    calls, keys = [], []
    for name, temp, vdd in cases:
        for bench in CELLS[name].reference_arc().benches:
            where = folder / f"{name}_{temp:g}C_{vdd:.4f}V"
            calls.append((direct_delays, bench, sup.reference_point(vdd, temp), where, kit, header))
            keys.append((name, temp, vdd))
    try:
        delays = _parallel(jobs, calls)
    except SpiceError as error:
        raise CheckFailed(f"a direct run failed: {str(error).splitlines()[0]}") from None
    grouped = {}
    for key, value in zip(keys, delays):
        grouped.setdefault(key, []).append({"values": {"delay": value}})
    return {key: sup.slowest_edges(results) for key, results in grouped.items()}, len(calls)


# the device supply and the direction at 1.2 V

def device_supply_check(build, jobs, nominal=1.2):
    """Direct runs either side of each found supply, and the change at the nominal supply."""
    folder = build / "devices"
    settings = dev.read_settings(folder / "sweeps.json")
    table = dev.read_id_table(folder / "id.csv")
    found = dev.read_json(folder / "ztc.json", "oltherm ztc --devices").get("devices")
    if not isinstance(found, dict):
        raise CheckFailed(f"{folder / 'ztc.json'}: no devices")
    runs = _folder(build / "checks" / "runs", "device_supply")

    supplies = {d: dev.number(found.get(d), "supply_v", f"ztc.json {d}") for d in dev.DEVICES}
    probes = {}
    for device in dev.DEVICES:
        entry = found[device].get("probes")
        if not isinstance(entry, list) or len(entry) < 2:
            raise CheckFailed(f"ztc.json: {device} has no probes of its bracket")
        probes[device] = [dev.number(p, "change_pct", f"ztc.json {device} probe") for p in entry[:2]]

    points = [(d, v) for d in dev.DEVICES for v in (supplies[d] - SUPPLY_STEP, supplies[d] + SUPPLY_STEP)]
    points += [(None, nominal)]
    calls = [(direct_currents, settings, t, v, runs / f"id_{t:g}C_{v:.4f}V") for _, v in points for t in (dev.T0_C, dev.HOT_C)]
    try:
        currents = _parallel(jobs, calls)
    except SpiceError as error:
        raise CheckFailed(f"a direct run failed: {error}") from None
    changes = {}
    for index, (owner, vdd) in enumerate(points):
        cold, hot = currents[2 * index], currents[2 * index + 1]
        changes[(owner, vdd)] = {d: change_pct(cold[d], hot[d]) for d in dev.DEVICES}

    result = {"limits": {"change_points": CHANGE_POINTS, "supply_step_v": SUPPLY_STEP}}
    failures = []
    nominal_index = dev.ID_VDD.index(nominal)
    for device in dev.DEVICES:
        below = changes[(device, supplies[device] - SUPPLY_STEP)][device]
        above = changes[(device, supplies[device] + SUPPLY_STEP)][device]
        low_end, high_end = probes[device]
        stated = change_pct(
            table[device][dev.TEMPS.index(dev.T0_C)][nominal_index], table[device][dev.TEMPS.index(dev.HOT_C)][nominal_index]
        )
        direct = changes[(None, nominal)][device]
        result[device] = {
            "supply_v": supplies[device],
            "direct_below_pct": below,
            "direct_above_pct": above,
            "nominal_v": nominal,
            "table_change_pct": stated,
            "direct_change_pct": direct,
            "table_direction": direction(stated),
            "direct_direction": direction(direct),
        }
        # the crossing lies between the two direct runs, with the bracket's sense
        if not (below * low_end > 0 and above * high_end > 0):
            failures.append(
                f"{device}: direct changes {below:+.3f} % at {supplies[device] - SUPPLY_STEP:.4f} V and {above:+.3f} % at "
                f"{supplies[device] + SUPPLY_STEP:.4f} V do not bracket the found supply as the bisection's ends do"
            )
        if abs(stated - direct) > CHANGE_POINTS:
            failures.append(f"{device}: the table's change at {nominal} V is {stated:+.3f} %, the direct one {direct:+.3f} %")
        if abs(direct) > CHANGE_POINTS and direction(stated) != direction(direct):
            failures.append(f"{device}: the table says |Id| {direction(stated)} at {nominal} V, the direct run that it {direction(direct)}")
        print(
            f"check device-supply: {device} {below:+.3f} % at -10 mV, {above:+.3f} % at +10 mV of {supplies[device]:.4f} V; "
            f"at {nominal} V table {stated:+.3f} %, direct {direct:+.3f} %",
            file=sys.stderr,
        )
    result["ngspice_runs"] = len(calls)
    return _verdict(build, "device_supply", result, failures)


# the 1 % check at the found supplies

def read_cell_ztc(path):
    """Each cell's entry of ztc.json: a found supply with its change, or the ends of a bracket with none."""
    try:
        data = read_json(path, "oltherm ztc --cells")
    except DataError as error:
        raise CheckFailed(str(error)) from None
    cells = data.get("cells") if isinstance(data, dict) else None
    if not isinstance(cells, dict) or not cells:
        raise CheckFailed(f"{path}: no cells")
    entries = {}
    for name, entry in cells.items():
        if name not in CELLS or not isinstance(entry, dict):
            raise CheckFailed(f"{path}: {name} is no cell of the table, or its entry is not an object")
        try:
            if "no_crossing" in entry:
                ends = entry["no_crossing"]
                entries[name] = {"no_crossing": {end: number(ends.get(end), "change_pct", f"{path} {name} {end}") for end in ("low", "high")}}
            else:
                entries[name] = {key: number(entry, key, f"{path} {name}") for key in ("supply_v", "change_pct")}
        except (DataError, AttributeError) as error:
            raise CheckFailed(f"{path}: {name}: {error}") from None
    return entries


def figure(change):
    return f"{change:+.2f} %"


def pending_rows(path):
    """Row key and reason of every row of the pending file; a missing or unreadable file fails."""
    if not path.is_file():
        raise CheckFailed(f"{path} is missing")
    rows, problems = parse(path.read_text())
    if problems:
        raise CheckFailed(f"{path} line {problems[0][0]}: {problems[0][1]}")
    return {row.key: row.reason for row in rows}


def judge_found_supply(records, no_crossing, rows, limit=FOUND_CHANGE_PCT):
    """Failures of the 1 % check, given the direct changes and the pending rows.

    A cell over the limit at its own supply, or at the shared supply, must stand in the pending list
    under its own key with its figure; a cell with no found supply must stand there with both ends'
    changes. A row of a cell that is within the limit must go.
    """
    failures = []

    def listed(key, figures, what):
        reason = rows.get(key)
        if reason is None:
            failures.append(f"{what}, and {key} is not in signoff/pending")
        elif not all(f in reason for f in figures):
            failures.append(f"{what}, and the row {key} does not give {' and '.join(figures)}")

    for record in records:
        name = record["cell"]
        for scope, key in (("own", f"oltherm_plan:found-supply:{name}"), ("shared", f"oltherm_plan:found-supply-shared:{name}")):
            change = record[f"{scope}_change_pct"]
            if not math.isfinite(change):
                failures.append(f"{name}: the change at the {scope} supply is {change}")
            elif abs(change) <= limit:
                if key in rows:
                    failures.append(f"{name}: {figure(change)} at the {scope} supply is within {limit:g} %, so {key} must go")
            else:
                listed(key, [figure(change)], f"{name}: {figure(change)} at the {scope} supply {record[f'{scope}_v']:.4f} V exceeds {limit:g} %")
    for name, ends in no_crossing.items():
        listed(
            f"oltherm_plan:found-supply:{name}",
            [figure(ends["low"]), figure(ends["high"])],
            f"{name} has no found supply ({figure(ends['low'])} and {figure(ends['high'])} at the bracket's ends)",
        )
    return failures


def found_supply_check(build, jobs, pending=PENDING, found_toml=sup.FOUND_SUPPLY_TOML):
    """The change from 25 C to 125 C by direct runs at each cell's own found supply and at the shared one."""
    entries = read_cell_ztc(build / "cells" / "ztc.json")
    try:
        shared = found_corners(found_toml)[0].vdd
    except (CornerError, FileNotFoundError) as error:
        raise CheckFailed(str(error)) from None
    rows = pending_rows(pending)
    found = {name: e for name, e in entries.items() if "no_crossing" not in e}
    no_crossing = {name: e["no_crossing"] for name, e in entries.items() if "no_crossing" in e}

    kit = kit_from_env()
    header = liberty_header(kit.liberty)
    runs = _folder(build / "checks" / "runs", "found_supply")
    cases = [(n, t, v) for n, e in found.items() for v in sorted({e["supply_v"], shared}) for t in (sup.COLD_C, sup.HOT_C)]
    direct, ran = reference_delays(cases, runs, jobs, kit, header)

    records = []
    for name, entry in sorted(found.items()):
        record = {"cell": name, "own_v": entry["supply_v"], "bisection_change_pct": entry["change_pct"], "shared_v": shared}
        for scope, vdd in (("own", entry["supply_v"]), ("shared", shared)):
            cold, hot = direct[(name, sup.COLD_C, vdd)], direct[(name, sup.HOT_C, vdd)]
            record[f"{scope}_change_pct"] = change_pct(cold["mean_ns"], hot["mean_ns"])
            record[f"{scope}_delay_25c"] = cold
            record[f"{scope}_delay_125c"] = hot
        records.append(record)
        print(
            f"check found-supply: {name} own supply {record['own_v']:.4f} V change {figure(record['own_change_pct'])}, "
            f"shared supply {shared:.2f} V change {figure(record['shared_change_pct'])}",
            file=sys.stderr,
        )
    for name, ends in no_crossing.items():
        print(f"check found-supply: {name} has no found supply ({figure(ends['low'])} and {figure(ends['high'])} at the ends)", file=sys.stderr)

    result = {
        "limits": {"change_pct": FOUND_CHANGE_PCT},
        "shared_v": shared,
        "cells": records,
        "no_crossing": no_crossing,
        "ngspice_runs": ran,
    }
    return _verdict(build, "found_supply", result, judge_found_supply(records, no_crossing, rows))


# the direction and the slowest temperature that the cell report states

CHANGE_TEXT = re.compile(r"([+-]\d+\.\d+) (normal|reversed|none)")
DECIMAL_TEXT = re.compile(r"\d+\.\d+")
TEMPERATURE_TEXT = re.compile(r"(-?\d+(?:\.\d+)?)( \(model extrapolation\))?")


def label(change):
    """The specification's label of a change.

    The check keeps its own rule rather than the report's, so that a wrong label in the report cannot
    reach the label it is compared with.
    """
    if change > 0:
        return "normal"
    if change < 0:
        return "reversed"
    return "none"


def _match(pattern, text, what):
    found = pattern.fullmatch(text)
    if not found:
        raise CheckFailed(f"cell report: cannot read {what} from {text!r}")
    return found


def _cell_columns(header, skip, title):
    names = header[skip:]
    unknown = [n for n in names if n not in CELLS]
    if not names or unknown or len(set(names)) != len(names):
        raise CheckFailed(f"cell report: {title!r} has the cell columns {names}")
    return names


def _rows_by(rows, width, title):
    keyed = {}
    for row in rows:
        key = tuple(row[:width])
        if key in keyed:
            raise CheckFailed(f"cell report: {title!r} gives the row {' '.join(key)} twice")
        keyed[key] = row
    return keyed


def _stated_change(title, name, vdd, text):
    found = _match(CHANGE_TEXT, text, f"the change of {name}")
    return {"table": title, "cell": name, "vdd_v": vdd, "stated_pct": float(found[1]), "stated_label": found[2]}


def report_statements(text):
    """The changes with their labels, the average delays and the slowest temperatures that the cell report states.

    Each is a list of records naming the table, the cell and the supply. A missing table, row or cell
    entry, or one that cannot be read, fails.
    """
    try:
        tables = read_tables(text)
    except TableError as error:
        raise CheckFailed(f"cell report: {error}") from None

    def get(title):
        if title not in tables:
            raise CheckFailed(f"cell report: no table {title!r}")
        return tables[title]

    def row(keyed, key, title):
        if key not in keyed:
            raise CheckFailed(f"cell report: {title!r} has no row {' '.join(key).strip()}")
        return keyed[key]

    changes, delays, slowest = [], [], []
    cold, hot = f"{sup.COLD_C:g}", f"{sup.HOT_C:g}"
    for title in (rep.TITLE_NOMINAL, rep.TITLE_FOUND):
        header, rows = get(title)
        names = _cell_columns(header, 2, title)
        keyed = _rows_by(rows, 2, title)
        wanted = [(rep.ROW_SUPPLY, ""), (rep.ROW_DELAY, cold), (rep.ROW_DELAY, hot), (rep.ROW_CHANGE, "")]
        columns = [row(keyed, key, title)[2:] for key in wanted]
        for k, name in enumerate(names):
            words = [column[k] for column in columns]
            if title == rep.TITLE_FOUND and words == ["none"] * 4:
                continue
            vdd, cold_ns, hot_ns = (float(_match(DECIMAL_TEXT, w, f"a number of {name}").group()) for w in words[:3])
            changes.append(_stated_change(title, name, vdd, words[3]))
            for temp, value in ((sup.COLD_C, cold_ns), (sup.HOT_C, hot_ns)):
                delays.append({"table": title, "cell": name, "vdd_v": vdd, "temp_c": temp, "stated_ns": value})

    header, rows = get(rep.TITLE_SPREAD)
    names = _cell_columns(header, 2, rep.TITLE_SPREAD)
    keyed = _rows_by(rows, 1, rep.TITLE_SPREAD)
    for name_of_row in rep.SPREAD_ROWS:
        words = row(keyed, (name_of_row,), rep.TITLE_SPREAD)
        vdd = float(_match(DECIMAL_TEXT, words[1], f"the supply of {name_of_row}").group())
        changes += [_stated_change(rep.TITLE_SPREAD, name, vdd, text) for name, text in zip(names, words[2:])]

    for title, supplies in ((rep.TITLE_CURVE, rep.CHECKED_V), (rep.TITLE_SLOWEST, rep.SLOWEST_CHECKED_V)):
        header, rows = get(title)
        names = _cell_columns(header, 1, title)
        keyed = _rows_by(rows, 1, title)
        for vdd in supplies:
            words = row(keyed, (f"{vdd:.2f}",), title)
            for name, text in zip(names, words[1:]):
                if title == rep.TITLE_CURVE:
                    changes.append(_stated_change(title, name, vdd, text))
                else:
                    found = _match(TEMPERATURE_TEXT, text, f"the slowest temperature of {name}")
                    slowest.append({"cell": name, "vdd_v": vdd, "stated_c": float(found[1])})
    return changes, delays, slowest


def direct_mean(direct, key):
    """The direct mean delay of (cell, temp, vdd); a missing or unusable result fails."""
    entry = direct.get(key)
    value = entry.get("mean_ns") if isinstance(entry, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not (math.isfinite(value) and value > 0):
        raise CheckFailed(f"no usable direct delay of {key[0]} at {key[1]:g} C, {key[2]:.4f} V: {direct.get(key)!r}")
    return float(value)


def judge_change(statement, direct_pct, limit=CHANGE_POINTS):
    """Failures of one stated change against the direct one.

    The values must agree within the limit everywhere. The labels are compared only where the direct
    change lies farther than the limit from zero, because nearer zero the time step alone can flip
    the sign.
    """
    where = f"{statement['cell']} at {statement['vdd_v']:.4f} V ({statement['table']})"
    failures = []
    if not abs(statement["stated_pct"] - direct_pct) <= limit:
        failures.append(f"{where}: stated {statement['stated_pct']:+.2f} %, direct {direct_pct:+.3f} %, more than {limit:g} points apart")
    if abs(direct_pct) > limit and statement["stated_label"] != label(direct_pct):
        failures.append(f"{where}: stated {statement['stated_label']}, but the direct change {direct_pct:+.3f} % is {label(direct_pct)}")
    return failures


def judge_direction(changes, delays, slowest, direct, temps):
    """Records and failures of the report's statements against the direct runs, keyed (cell, temp, vdd)."""
    failures = []
    records = {"changes": [], "delays": [], "slowest": []}
    for statement in changes:
        cell, vdd = statement["cell"], statement["vdd_v"]
        cold, hot = direct_mean(direct, (cell, sup.COLD_C, vdd)), direct_mean(direct, (cell, sup.HOT_C, vdd))
        direct_pct = change_pct(cold, hot)
        failures += judge_change(statement, direct_pct)
        records["changes"].append({**statement, "direct_pct": direct_pct, "direct_label": label(direct_pct),
                                   "labels_compared": abs(direct_pct) > CHANGE_POINTS})
    for statement in delays:
        direct_ns = direct_mean(direct, (statement["cell"], statement["temp_c"], statement["vdd_v"]))
        record = {**statement, "direct_ns": direct_ns, **delay_error(statement["stated_ns"], direct_ns)}
        records["delays"].append(record)
        if not record["within"]:
            failures.append(
                f"{statement['cell']} average delay at {statement['vdd_v']:.4f} V, {statement['temp_c']:g} C ({statement['table']}): "
                f"stated {statement['stated_ns']:.4f} ns, direct {direct_ns:.4f} ns, {record['error_pct']:+.2f} %"
            )
    for statement in slowest:
        cell, vdd = statement["cell"], statement["vdd_v"]
        means = [direct_mean(direct, (cell, t, vdd)) for t in temps[cell]]
        slowest_c = sup.slowest_temperature(list(temps[cell]), means)
        records["slowest"].append({**statement, "direct_c": slowest_c, "temps_c": list(temps[cell]), "direct_ns": means})
        if abs(slowest_c - statement["stated_c"]) > 1e-9:
            failures.append(f"{cell} at {vdd:.2f} V: the report says slowest at {statement['stated_c']:g} C, the direct runs at {slowest_c:g} C")
    return records, failures


def direction_check(build, jobs, report=None):
    """The changes, labels, average delays and slowest temperatures of the cell report against direct runs."""
    path = report or build / "reports" / "cells.md"
    if not path.is_file():
        raise CheckFailed(f"{path} is missing; run oltherm report first")
    changes, delays, slowest = report_statements(path.read_text())
    temps = {}
    for name in {s["cell"] for s in slowest}:
        try:
            temps[name] = tuple(sup.SWEEP_TEMPS) + tuple(sup.read_extras(build, name))
        except sup.CellDataError as error:
            raise CheckFailed(str(error)) from None

    cases = set()
    for s in changes:
        cases |= {(s["cell"], sup.COLD_C, s["vdd_v"]), (s["cell"], sup.HOT_C, s["vdd_v"])}
    cases |= {(s["cell"], s["temp_c"], s["vdd_v"]) for s in delays}
    cases |= {(s["cell"], t, s["vdd_v"]) for s in slowest for t in temps[s["cell"]]}
    kit = kit_from_env()
    header = liberty_header(kit.liberty)
    runs = _folder(build / "checks" / "runs", "direction")
    direct, ran = reference_delays(sorted(cases), runs, jobs, kit, header)
    records, failures = judge_direction(changes, delays, slowest, direct, temps)

    for name in sorted({s["cell"] for s in changes}):
        mine = [r for r in records["changes"] if r["cell"] == name]
        far = max(mine, key=lambda r: abs(r["stated_pct"] - r["direct_pct"]))
        print(
            f"check direction: {name} {len(mine)} changes, farthest {far['stated_pct']:+.2f} % stated against "
            f"{far['direct_pct']:+.3f} % direct at {far['vdd_v']:.4f} V; slowest at "
            + ", ".join(f"{r['vdd_v']:.2f} V {r['direct_c']:g} C" for r in records["slowest"] if r["cell"] == name),
            file=sys.stderr,
        )
    result = {"limits": {"change_points": CHANGE_POINTS, "delay_error_pct": DELAY_ERROR_PCT, "delay_error_ps": DELAY_ERROR_PS},
              "report": str(path), **records, "ngspice_runs": ran}
    return _verdict(build, "direction", result, failures)


def _verdict(build, name, result, failures):
    result["verdict"] = "fail" if failures else "pass"
    result["failures"] = failures
    path = build / "checks" / f"{name}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1, sort_keys=True) + "\n")
    if failures:
        raise CheckFailed(f"check {name.replace('_', '-')}: FAIL\n" + "\n".join(failures))
    print(f"check {name.replace('_', '-')}: pass, {result['ngspice_runs']} ngspice -b runs ({path})", file=sys.stderr)
    return result


CHECKS = {
    "unseen": unseen_check,
    "device-supply": device_supply_check,
    "found-supply": found_supply_check,
    "direction": direction_check,
}
