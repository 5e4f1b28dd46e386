"""The device supplies by direct runs either side of each, and the direction of |Id| at 1.2 V and 3.3 V."""

import sys

from oltherm import devices as dev
from oltherm.bisect import change_pct
from oltherm.checks.common import CHANGE_POINTS, CheckFailed, parallel, run_folder, verdict
from oltherm.checks.direct import direct_currents
from oltherm.files import grid_index
from oltherm.spice import SpiceError

# the direct runs either side of a found device supply
SUPPLY_STEP = 0.01
# the supplies at which the report states the change of |Id|, where an oxide's table holds them
STATED_V = (1.2, 3.3)


def direction(change):
    """Whether |Id| rises or falls from 25 C to 125 C."""
    return "rises" if change > 0 else "falls"


def stated_supplies(oxide):
    return [v for v in STATED_V if grid_index(oxide.id_vdd, v) is not None]


def table_change(table, oxide, vdd):
    """The change of |Id| from 25 C to 125 C that a device's table row gives at one of its supplies."""
    column = grid_index(oxide.id_vdd, vdd)
    return change_pct(table[dev.TEMPS.index(dev.T0_C)][column], table[dev.TEMPS.index(dev.HOT_C)][column])


def device_supply_check(build, jobs):
    """Direct runs either side of each found supply, and the change at the stated supplies."""
    folder = build / "devices"
    settings = dev.read_settings(folder / "sweeps.json")
    table = dev.read_id_table(folder / "id.csv")
    found = dev.read_json(folder / "ztc.json", "oltherm ztc --devices").get("devices")
    if not isinstance(found, dict):
        raise CheckFailed(f"{folder / 'ztc.json'}: no devices")
    runs = run_folder(build / "checks" / "runs", "device_supply")

    supplies = {m: dev.number(found.get(m), "supply_v", f"ztc.json {m}") for m in dev.DEVICES}
    probes = {}
    for model in dev.DEVICES:
        entry = found[model].get("probes")
        if not isinstance(entry, list) or len(entry) < 2:
            raise CheckFailed(f"ztc.json: {model} has no probes of its bracket")
        probes[model] = [dev.number(p, "change_pct", f"ztc.json {model} probe") for p in entry[:2]]

    # each point runs every device of its oxide at 25 C and 125 C
    points = []
    for model, device in dev.DEVICES.items():
        points += [(device.oxide, supplies[model] - SUPPLY_STEP), (device.oxide, supplies[model] + SUPPLY_STEP)]
    for oxide in dev.OXIDES:
        points += [(oxide, v) for v in stated_supplies(oxide)]
    calls = [
        (direct_currents, oxide, settings, t, v, runs / oxide.name / f"id_{t:g}C_{v:.4f}V")
        for oxide, v in points for t in (dev.T0_C, dev.HOT_C)
    ]
    try:
        currents = parallel(jobs, calls)
    except SpiceError as error:
        raise CheckFailed(f"a direct run failed: {error}") from None
    changes = {}
    for index, (oxide, vdd) in enumerate(points):
        cold, hot = currents[2 * index], currents[2 * index + 1]
        changes[(oxide.name, vdd)] = {m: change_pct(cold[m], hot[m]) for m in oxide.models}

    result = {"limits": {"change_points": CHANGE_POINTS, "supply_step_v": SUPPLY_STEP}}
    failures = []
    for model, device in dev.DEVICES.items():
        oxide, supply = device.oxide, supplies[model]
        below = changes[(oxide.name, supply - SUPPLY_STEP)][model]
        above = changes[(oxide.name, supply + SUPPLY_STEP)][model]
        low_end, high_end = probes[model]
        stated = []
        for vdd in stated_supplies(oxide):
            in_table, direct = table_change(table[model], oxide, vdd), changes[(oxide.name, vdd)][model]
            stated.append({
                "vdd_v": vdd,
                "table_change_pct": in_table,
                "direct_change_pct": direct,
                "table_direction": direction(in_table),
                "direct_direction": direction(direct),
            })
            if abs(in_table - direct) > CHANGE_POINTS:
                failures.append(f"{model}: the table's change at {vdd} V is {in_table:+.3f} %, the direct one {direct:+.3f} %")
            if abs(direct) > CHANGE_POINTS and direction(in_table) != direction(direct):
                failures.append(f"{model}: the table says |Id| {direction(in_table)} at {vdd} V, the direct run that it {direction(direct)}")
        result[model] = {
            "oxide": oxide.name,
            "supply_v": supply,
            "direct_below_pct": below,
            "direct_above_pct": above,
            "stated": stated,
        }
        # the crossing lies between the two direct runs, with the bracket's sense
        if not (below * low_end > 0 and above * high_end > 0):
            failures.append(
                f"{model}: direct changes {below:+.3f} % at {supply - SUPPLY_STEP:.4f} V and {above:+.3f} % at "
                f"{supply + SUPPLY_STEP:.4f} V do not bracket the found supply as the bisection's ends do"
            )
        print(
            f"check device-supply: {model} {below:+.3f} % at -10 mV, {above:+.3f} % at +10 mV of {supply:.4f} V; "
            + "; ".join(f"at {s['vdd_v']:g} V table {s['table_change_pct']:+.3f} %, direct {s['direct_change_pct']:+.3f} %" for s in stated),
            file=sys.stderr,
        )
    result["ngspice_runs"] = len(calls)
    return verdict(build, "device_supply", result, failures)
