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
from oltherm.kit import kit_from_env, liberty_header
from oltherm.spice import SpiceError
from oltherm.stages import StageFailed, swept_cells
from oltherm.tables import GridCubic

ID_ERROR_PCT = 5.0
RESIDUAL_MV = 3.0
HAND_PCT = 5.0


def unseen_check(build, jobs):
    """The Id and delay tables and the threshold fits at the unseen points against direct runs."""
    result, failures = unseen_devices(build, jobs)
    delays, delay_failures = unseen_delays(build, jobs)
    result["cells"] = delays
    result["limits"].update(delay_error_pct=DELAY_ERROR_PCT, delay_error_ps=DELAY_ERROR_PS)
    result["ngspice_runs"] += delays["ngspice_runs"]
    return verdict(build, "unseen", result, failures + delay_failures)


def unseen_devices(build, jobs):
    """Id table and threshold fit at the unseen points against direct runs; KT1 and Ute by hand."""
    folder = build / "devices"
    settings = dev.read_settings(folder / "sweeps.json")
    table = dev.read_id_table(folder / "id.csv")
    fits = dev.read_fits(folder / "fits.json")
    runs = run_folder(build / "checks" / "runs", "unseen")

    points = [(t, v) for t in dev.UNSEEN_TEMPS for v in dev.UNSEEN_VDD]
    sweep_temps = dev.UNSEEN_TEMPS + (dev.COLD_C, dev.HOT_C)
    try:
        currents = parallel(jobs, [(direct_currents, settings, t, v, runs / f"id_{t:g}C_{v:g}V") for t, v in points])
        sweeps = parallel(jobs, [(direct_sweeps, settings, t, runs / f"linear_{t:g}C") for t in sweep_temps])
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
