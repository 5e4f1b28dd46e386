"""The Id and delay tables and the threshold fits at points that no table holds, against direct runs."""

import math
import sys

from oltherm import devices as dev
from oltherm import supply as sup
from oltherm.checks.common import (
    DELAY_ERROR_PCT,
    DELAY_ERROR_PS,
    CheckFailed,
    delay_error,
    deviation_pct,
    misses,
    parallel,
    run_folder,
    verdict,
    worst,
)
from oltherm.checks.direct import direct_currents, direct_sweeps, reference_delays
from oltherm.files import StageFailed
from oltherm.kit import kit_from_env, liberty_header
from oltherm.spice import SpiceError
from oltherm.stages import swept_cells
from oltherm.tables import GridCubic

ID_ERROR_PCT = 5.0
HAND_PCT = 5.0


def unseen_check(build, jobs):
    """The Id and delay tables and the threshold fits at the unseen points against direct runs."""
    # every input is read before the first direct run, so that a missing one fails at once
    inputs = device_inputs(build)
    tables = delay_tables(build)
    result, failures = unseen_devices(build, jobs, inputs)
    delays, delay_failures = unseen_delays(build, jobs, tables)
    result["cells"] = delays
    result["limits"].update(delay_error_pct=DELAY_ERROR_PCT, delay_error_ps=DELAY_ERROR_PS)
    result["ngspice_runs"] += delays["ngspice_runs"]
    return verdict(build, "unseen", result, failures + delay_failures)


def unseen_devices_check(build, jobs):
    """The device half of the unseen check alone, for a fault that touches only the device stages."""
    result, failures = unseen_devices(build, jobs)
    return verdict(build, "unseen_devices", result, failures)


def residual_failures(device, records):
    """A line for each threshold residual past the bound of the device's oxide."""
    bound = device.oxide.residual_mv
    return [
        f"{device.model} threshold at {r['temp_c']:g} C is {r['residual_mv']:+.2f} mV off, past {bound:g} mV"
        for r in misses(records, "residual_mv", bound)
    ]


def device_inputs(build):
    """The settings, Id table and fits of the device stages."""
    folder = build / "devices"
    return dev.read_settings(folder / "sweeps.json"), dev.read_id_table(folder / "id.csv"), dev.read_fits(folder / "fits.json")


def unseen_devices(build, jobs, inputs=None):
    """Id table and threshold fit at the unseen points against direct runs; KT1 and Ute by hand."""
    settings, table, fits = device_inputs(build) if inputs is None else inputs
    runs = run_folder(build / "checks" / "runs", "unseen")

    sweep_temps = dev.UNSEEN_TEMPS + (dev.COLD_C, dev.HOT_C)
    points = {oxide.name: [(t, v) for t in dev.UNSEEN_TEMPS for v in oxide.unseen_vdd_v] for oxide in dev.OXIDES}
    id_calls = {
        (oxide.name, t, v): (direct_currents, oxide, settings, t, v, runs / oxide.name / f"id_{t:g}C_{v:g}V")
        for oxide in dev.OXIDES for t, v in points[oxide.name]
    }
    sweep_calls = {
        (oxide.name, t): (direct_sweeps, oxide, settings, t, runs / oxide.name / f"linear_{t:g}C")
        for oxide in dev.OXIDES for t in sweep_temps
    }
    try:
        direct_id = dict(zip(id_calls, parallel(jobs, list(id_calls.values()))))
        sweeps = dict(zip(sweep_calls, parallel(jobs, list(sweep_calls.values()))))
    except SpiceError as error:
        raise CheckFailed(f"a direct run failed: {error}") from None

    result = {"limits": {"id_error_pct": ID_ERROR_PCT, "hand_pct": HAND_PCT,
                         "residual_mv": {o.name: o.residual_mv for o in dev.OXIDES}}}
    failures = []
    for model, device in dev.DEVICES.items():
        oxide = device.oxide
        cubic = GridCubic(dev.TEMPS, oxide.id_vdd, [[math.log(i) for i in row] for row in table[model]])
        id_records = []
        for temp, vdd in points[oxide.name]:
            direct = direct_id[(oxide.name, temp, vdd)]
            interpolated = math.exp(cubic(temp, vdd))
            id_records.append(
                {"temp_c": temp, "vdd_v": vdd, "table_a": interpolated, "direct_a": direct[model],
                 "error_pct": deviation_pct(interpolated, direct[model])}
            )

        linear = {t: sweeps[(oxide.name, t)][model] for t in sweep_temps}
        extracted = {t: device.polarity * dev.elr_threshold(*linear[t]) for t in sweep_temps}
        fit = fits[model]
        vt_records = [
            {"temp_c": t, "fit_v": dev.threshold(fit, device, t), "direct_v": extracted[t],
             "residual_mv": 1e3 * (dev.threshold(fit, device, t) - extracted[t]),
             "quadratic_residual_mv": 1e3 * (dev.quadratic_threshold(fit["quadratic"], t) - extracted[t])}
            for t in dev.UNSEEN_TEMPS
        ]

        cold, hot = (dev.current_at_overdrive(*linear[t], abs(extracted[t])) for t in (dev.COLD_C, dev.HOT_C))
        hand = {"kt1": dev.hand_kt1(device, extracted[dev.COLD_C], extracted[dev.HOT_C]), "ute": dev.hand_ute(cold, hot)}
        hand_records = [
            {"figure": name, "fit": fit[name], "hand": hand[name], "deviation_pct": deviation_pct(fit[name], hand[name])}
            for name in ("kt1", "ute")
        ]

        worst_id = worst(id_records, "error_pct")
        worst_vt = worst(vt_records, "residual_mv")
        result[model] = {
            "oxide": oxide.name,
            "id": id_records,
            "threshold": vt_records,
            "hand": hand_records,
            "worst_id_error_pct": worst_id,
            "worst_residual_mv": worst_vt,
            "worst_quadratic_residual_mv": worst(vt_records, "quadratic_residual_mv"),
            "residual_bound_mv": oxide.residual_mv,
        }
        for record in misses(id_records, "error_pct", ID_ERROR_PCT):
            failures.append(f"{model} Id at {record['vdd_v']:g} V, {record['temp_c']:g} C is {record['error_pct']:+.2f} % off")
        failures += residual_failures(device, vt_records)
        for record in misses(hand_records, "deviation_pct", HAND_PCT):
            failures.append(f"{model} {record['figure']} {record['fit']:.4g} is {record['deviation_pct']:+.1f} % from its hand value {record['hand']:.4g}")
        print(
            f"check unseen: {model} worst Id error {worst_id['error_pct']:+.2f} % at {worst_id['vdd_v']:g} V, "
            f"{worst_id['temp_c']:g} C; worst threshold residual {worst_vt['residual_mv']:+.2f} mV at {worst_vt['temp_c']:g} C "
            f"(bound {oxide.residual_mv:g} mV)",
            file=sys.stderr,
        )
    result["ngspice_runs"] = len(id_calls) + len(sweep_calls)
    return result, failures


def table_cells(build):
    """The cells that have a delay table under build/cells; none is an error."""
    try:
        return swept_cells(build)
    except StageFailed as error:
        raise CheckFailed(str(error)) from None


def delay_tables(build):
    """The delay table of each cell under build/cells; a missing or garbled one fails."""
    tables = {}
    for name in table_cells(build):
        try:
            tables[name] = sup.read_sweep(sup.sweep_path(build, name))
        except sup.CellDataError as error:
            raise CheckFailed(str(error)) from None
    return tables


def unseen_delays(build, jobs, tables):
    """The delay tables, cubic in VDD and temperature, at the unseen points against direct runs."""
    kit = kit_from_env()
    header = liberty_header(kit.liberty)
    cells = list(tables)
    runs = run_folder(build / "checks" / "runs", "unseen_delay")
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
