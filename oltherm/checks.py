"""Own checks that hold the device models against fresh ngspice -b runs.

Every direct run renders a bench with its own .temp and .param lines and runs it in a fresh
ngspice -b with num_threads=1 and no cache, so that a fault in the session, the point scripts or the
cache cannot reach the reference. Each check writes its result under build/checks/ and fails on a
miss, a missing input, an unparsed value or a failed run.
"""

import json
import math
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor

from oltherm import devices as dev
from oltherm.spice import SpiceError, batch_run, read_wrdata
from oltherm.tables import GridCubic

ID_ERROR_PCT = 5.0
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


def change_pct(cold, hot):
    return 100 * (hot - cold) / cold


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
    return _verdict(build, "unseen", result, failures)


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


CHECKS = {"unseen": unseen_check, "device-supply": device_supply_check}
