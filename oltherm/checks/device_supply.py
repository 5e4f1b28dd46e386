"""The device supplies by direct runs either side of each, and the direction of |Id| at 1.2 V."""

import sys

from oltherm import devices as dev
from oltherm.bisect import change_pct
from oltherm.checks.common import CHANGE_POINTS, CheckFailed, parallel, run_folder, verdict
from oltherm.checks.direct import direct_currents
from oltherm.spice import SpiceError

# the direct runs either side of a found device supply
SUPPLY_STEP = 0.01


def direction(change):
    """Whether |Id| rises or falls from 25 C to 125 C."""
    return "rises" if change > 0 else "falls"


def device_supply_check(build, jobs, nominal=1.2):
    """Direct runs either side of each found supply, and the change at the nominal supply."""
    folder = build / "devices"
    settings = dev.read_settings(folder / "sweeps.json")
    table = dev.read_id_table(folder / "id.csv")
    found = dev.read_json(folder / "ztc.json", "oltherm ztc --devices").get("devices")
    if not isinstance(found, dict):
        raise CheckFailed(f"{folder / 'ztc.json'}: no devices")
    runs = run_folder(build / "checks" / "runs", "device_supply")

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
        currents = parallel(jobs, calls)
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
    return verdict(build, "device_supply", result, failures)
