"""Device sweeps, threshold extraction and the fits to the paper's equations 3 to 5.

Both devices sit in one bench. The Id table is one DC sweep of the supply a temperature, with each
device diode-connected so that |VGS| = |VDS| = VDD, and the linear sweeps step the gate by 1 mV at
|VDS| = 50 mV. Thresholds come from linear extrapolation at the transconductance peak (ELR). Their
slope over T/T0 - 1, in kelvin, gives KT1, and the current at a fixed overdrive gives Ute.
"""

import hashlib
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from oltherm import files
from oltherm.bisect import bisect_supply, change_pct
from oltherm.decks import render_device
from oltherm.files import DataError, grid_index, read_rows, write_rows
from oltherm.measure import point_deck, point_key
from oltherm.runs import cache_get, cache_put, worker_session
from oltherm.spice import SpiceError

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
# sign of VGS, VDS and Vt
POLARITY = {"nmos": 1, "pmos": -1}
# sign in front of KT1 in equation 3 (nMOS) and equation 4 (pMOS)
EQUATION_SIGN = {"nmos": 1, "pmos": -1}
# the vector that carries each device's current in the two benches, and the sign that makes it |Id|
ID_VECTORS = {"nmos": ("vmn#branch", 1), "pmos": ("vmp#branch", 1)}
LINEAR_VECTORS = {"nmos": ("vdn#branch", -1), "pmos": ("vdp#branch", 1)}

W_UM = 1.0
L_UM = 0.13
FINGERS = 1

ID_VDD = tuple(round(0.30 + 0.025 * k, 4) for k in range(49))
ID_STEP = 0.025
TEMPS = (-40.0, -15.0, 0.0, 25.0, 50.0, 75.0, 100.0, 125.0)
UNSEEN_VDD = (0.4375, 0.7875, 1.1375, 1.4875)
UNSEEN_TEMPS = (-30.0, 40.0, 90.0, 115.0)

LINEAR_VDS = 0.05
VGS_STOP = 1.5
VGS_STEP = 0.001
# ngspice's default, written into the benches so that each says what it ran with
RELTOL = 1e-3

KELVIN = 273.15
T0_C = 25.0
T0 = T0_C + KELVIN
COLD_C = -40.0
HOT_C = 125.0
OVERDRIVE = 0.3
# constant-current threshold: 100 nA times W/L
CC_CURRENT = 100e-9 * W_UM / L_UM
# the alpha-power fit takes the 25 C curve from this far above the threshold up
ALPHA_FROM = 0.2
BRACKET = (0.5, 1.5)

ID_COLUMNS = ("device", "temp_c", "vdd_v", "id_a")
LINEAR_COLUMNS = ("device", "temp_c", "vgs_v", "vds_v", "id_a")


class DeviceDataError(DataError):
    """A device file that is missing, garbled or incomplete, or an extraction that cannot be made."""


def num(value):
    return f"{value:.10g}"


# benches and sweeps

@dataclass(frozen=True)
class Settings:
    vgs_step: float = VGS_STEP
    reltol: float = RELTOL

    def to_json(self):
        return {"vgs_step_v": self.vgs_step, "reltol": self.reltol}


def bench_text(bench, settings, direct=False, temp=None, vdd=1.2, control=()):
    values = {
        "name": f"oltherm device {bench}",
        "w": f"{W_UM:g}u",
        "l": f"{L_UM:g}u",
        "ng": FINGERS,
        "reltol": f"{settings.reltol:g}",
        "vdd": num(vdd),
        "vds": num(LINEAR_VDS),
    }
    return render_device(bench, values, direct=direct, temp=None if temp is None else num(temp), control=control)


@dataclass(frozen=True)
class Sweep:
    temp: float
    source: str
    start: float
    stop: float
    step: float

    def script(self):
        """Reset, then the temperature, then the sweep; the temperature is lost if set before reset."""
        return [
            "reset",
            f"option temp={num(self.temp)}",
            f"dc {self.source} {num(self.start)} {num(self.stop)} {num(self.step)}",
        ]

    def grid(self):
        count = round((self.stop - self.start) / self.step) + 1
        return self.start + self.step * np.arange(count)


def bench_vectors(bench):
    """Every current vector of a bench; a cache entry holds them all, since its key is the deck alone."""
    return [name for name, _ in (ID_VECTORS if bench == "id" else LINEAR_VECTORS).values()]


def sweep_entry_fault(entry, bench, sweep):
    """What is wrong with a cache entry of a sweep, against the vectors run_sweeps puts, or None."""
    vectors = set(bench_vectors(bench))
    if not isinstance(entry, dict) or set(entry) != vectors:
        return f"vectors {sorted(entry) if isinstance(entry, dict) else type(entry).__name__}, expected {sorted(vectors)}"
    count = len(sweep.grid())
    for name, values in entry.items():
        if not isinstance(values, list) or len(values) != count:
            return f"{name} is not a list of {count} values"
        if not all(isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) for v in values):
            return f"{name} holds a value that is not a finite number"
    return None


def run_sweeps(session, bench, text, sweeps, cache_dir):
    """Each sweep from the cache or from the session, as a dict of vector name to values."""
    vectors = bench_vectors(bench)
    loaded = session.load(f"device_{bench}", text)
    results = []
    for sweep in sweeps:
        script = sweep.script()
        deck = point_deck(loaded["text"], script)
        key = point_key(loaded["key"], deck)
        result = cache_get(cache_dir, key, lambda entry: sweep_entry_fault(entry, bench, sweep))
        if result is None:
            deck_path = session.folder / "failed" / f"device_{bench}.{hashlib.sha1(deck.encode()).hexdigest()[:12]}.sp"
            try:
                bench_ref = {"name": f"device_{bench}", "text": loaded["text"]}
                _, waves, _ = session.run(bench_ref, script, sweep.stop, vectors, deck_path, scale="v-sweep")
                grid = sweep.grid()
                scale = waves["v-sweep"]
                if len(scale) != len(grid) or not np.allclose(scale, grid, rtol=0, atol=1e-9):
                    raise SpiceError(f"the sweep holds {len(scale)} points, expected {len(grid)} from {sweep}", deck=deck_path)
            except SpiceError:
                deck_path.parent.mkdir(parents=True, exist_ok=True)
                deck_path.write_text(deck)
                raise
            session.drop_plots()
            result = {name: waves[name].tolist() for name in vectors}
            cache_put(cache_dir, key, result)
            result["cached"] = False
        else:
            result["cached"] = True
        results.append(result)
    return results


def sweep_job(bench, settings, sweeps, cache_dir):
    """Job: DC sweeps of one device bench, each at its own temperature."""
    if not Path(cache_dir).is_absolute():
        raise ValueError(f"cache folder {cache_dir} must be absolute: workers run in their own folders")
    return run_sweeps(worker_session(), bench, bench_text(bench, settings), sweeps, cache_dir)


def id_sweeps():
    return [Sweep(temp, "vvdd", ID_VDD[0], ID_VDD[-1], ID_STEP) for temp in TEMPS]


def linear_sweeps(settings):
    return [Sweep(temp, "vg", 0.0, VGS_STOP, settings.vgs_step) for temp in TEMPS]


def magnitudes(result, vectors, device):
    name, sign = vectors[device]
    current = sign * np.asarray(result[name], dtype=float)
    if not np.all(np.isfinite(current)) or np.any(current <= 0):
        raise DeviceDataError(f"{DEVICES[device]}: the current is not positive over the whole sweep")
    return current


# files

def _rows(path, columns):
    for number, (device,), values in read_rows(path, columns, "oltherm devices", DeviceDataError, labels=1):
        if device not in DEVICES:
            raise DeviceDataError(f"{path} line {number}: {device!r} is no device")
        yield number, device, values


def write_id_table(path, table):
    rows = (
        [device, num(temp), num(vdd), num(table[device][t][v])]
        for device in DEVICES
        for t, temp in enumerate(TEMPS)
        for v, vdd in enumerate(ID_VDD)
    )
    write_rows(path, ID_COLUMNS, rows)


def read_id_table(path):
    """|Id| of each device as an array [temperature][VDD] on the table's grid."""
    table = {device: np.full((len(TEMPS), len(ID_VDD)), np.nan) for device in DEVICES}
    for number, device, (temp, vdd, current) in _rows(path, ID_COLUMNS):
        t, v = grid_index(TEMPS, temp), grid_index(ID_VDD, vdd)
        if t is None or v is None:
            raise DeviceDataError(f"{path} line {number}: {temp} C, {vdd} V is not on the table's grid")
        if not np.isnan(table[device][t][v]):
            raise DeviceDataError(f"{path} line {number}: {device} at {temp} C, {vdd} V is given twice")
        if not current > 0:
            raise DeviceDataError(f"{path} line {number}: |Id| {current} is not positive")
        table[device][t][v] = current
    for device, values in table.items():
        if np.isnan(values).any():
            raise DeviceDataError(f"{path}: {device} lacks {int(np.isnan(values).sum())} points of the grid")
    return table


def write_linear(path, sweeps):
    rows = (
        [device, num(temp), num(gate), num(LINEAR_VDS), num(value)]
        for device in DEVICES
        for temp in TEMPS
        for gate, value in zip(*sweeps[device][temp])
    )
    write_rows(path, LINEAR_COLUMNS, rows)


def read_linear(path):
    """The linear sweeps of each device and table temperature as (|VGS|, |Id|) arrays."""
    found = {device: {} for device in DEVICES}
    for number, device, (temp, vgs, vds, current) in _rows(path, LINEAR_COLUMNS):
        if grid_index(TEMPS, temp) is None:
            raise DeviceDataError(f"{path} line {number}: {temp} C is not a table temperature")
        if abs(vds - LINEAR_VDS) > 1e-9 or not current > 0:
            raise DeviceDataError(f"{path} line {number}: |VDS| {vds} V or |Id| {current} A is wrong")
        found[device].setdefault(temp, []).append((vgs, current))
    sweeps = {}
    for device in DEVICES:
        sweeps[device] = {}
        for temp in TEMPS:
            points = found[device].get(temp)
            if not points:
                raise DeviceDataError(f"{path}: no linear sweep of {device} at {temp:g} C")
            vgs, current = (np.array(column) for column in zip(*points))
            steps = np.diff(vgs)
            if len(vgs) < 5 or np.any(steps <= 0) or np.ptp(steps) > 1e-9:
                raise DeviceDataError(f"{path}: the gate steps of {device} at {temp:g} C are not even")
            sweeps[device][temp] = (vgs, current)
    return sweeps


def read_json(path, stage):
    return files.read_json(path, stage, DeviceDataError)


def read_settings(path):
    data = read_json(path, "oltherm devices")
    try:
        return Settings(float(data["vgs_step_v"]), float(data["reltol"]))
    except (KeyError, TypeError, ValueError):
        raise DeviceDataError(f"{path}: no readable vgs_step_v and reltol") from None


def number(data, key, where):
    return files.number(data, key, where, DeviceDataError)


def read_fits(path):
    """The stored vt0, KT1 and Ute of each device; anything missing or not a number raises."""
    data = read_json(path, "oltherm fits")
    devices = data.get("devices") if isinstance(data, dict) else None
    if not isinstance(devices, dict):
        raise DeviceDataError(f"{path}: no devices")
    fits = {}
    for device in DEVICES:
        entry = devices.get(device)
        fits[device] = {key: number(entry, key, f"{path} {device}") for key in ("vt0", "kt1", "ute")}
    return fits


# threshold extraction

def elr_threshold(vgs, current, vds=LINEAR_VDS):
    """Threshold magnitude by linear extrapolation at the transconductance peak.

    gm comes from central differences. A parabola through the five points around its largest value
    gives the peak's gate voltage and gm, and the tangent of Id there meets zero current at Vt + VDS/2.
    """
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    if vgs.shape != current.shape or len(vgs) < 5 or not np.all(np.isfinite(current)):
        raise DeviceDataError("the sweep is too short or holds a value that is not finite")
    gm = np.gradient(current, vgs)
    k = int(np.argmax(gm))
    if k < 2 or k > len(gm) - 3:
        raise DeviceDataError(f"the transconductance peak at {vgs[k]:.4f} V lies at the end of the sweep")
    window = slice(k - 2, k + 3)
    a, b, c = np.polyfit(vgs[window] - vgs[k], gm[window], 2)
    offset = -b / (2 * a) if a < 0 else math.inf
    if abs(offset) > vgs[k + 2] - vgs[k]:
        raise DeviceDataError(f"no transconductance maximum within the five points around {vgs[k]:.4f} V")
    peak = vgs[k] + offset
    gm_peak = c - b * b / (4 * a)
    return float(peak - np.interp(peak, vgs, current) / gm_peak - vds / 2)


def cc_threshold(vgs, current, level=CC_CURRENT):
    """Gate voltage magnitude at which |Id| first reaches level, log-linear between sweep points."""
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    above = np.nonzero(current >= level)[0]
    if len(above) == 0 or above[0] == 0:
        raise DeviceDataError(f"the sweep does not cross {level:.4g} A from below")
    k = above[0]
    low, high = math.log(current[k - 1]), math.log(current[k])
    return float(vgs[k - 1] + (math.log(level) - low) / (high - low) * (vgs[k] - vgs[k - 1]))


# fits to equations 3 to 5

def kelvin(temp_c):
    return temp_c + KELVIN


def reduced(temp_c):
    """T/T0 - 1 with both temperatures in kelvin."""
    return kelvin(temp_c) / T0 - 1


def fit_threshold(device, temps, thresholds):
    """Regression of the signed threshold on T/T0 - 1; KT1 carries the sign of equation 3 or 4."""
    slope, intercept = np.polyfit([reduced(t) for t in temps], thresholds, 1)
    return {"vt0": float(intercept), "kt1": float(EQUATION_SIGN[device] * slope)}


def threshold(fit, device, temp_c):
    """Signed threshold at temp_c by equation 3 (nMOS) or equation 4 (pMOS) from the stored fit."""
    sign = EQUATION_SIGN[device]
    return fit["vt0"] + sign * fit["kt1"] * reduced(temp_c)


def current_at_overdrive(vgs, current, vt, overdrive=OVERDRIVE):
    """|Id| at |VGS| = |Vt| + overdrive, linear between the 1 mV points."""
    target = vt + overdrive
    if not vgs[0] <= target <= vgs[-1]:
        raise DeviceDataError(f"|VGS| {target:.4f} V lies outside the sweep")
    return float(np.interp(target, vgs, current))


def fit_mobility(temps, ratios):
    """Ute of equation 5: the slope of ln(mu/mu0) against ln(T/T0)."""
    slope, intercept = np.polyfit([math.log(kelvin(t) / T0) for t in temps], np.log(ratios), 1)
    return {"ute": float(slope), "intercept": float(intercept)}


def hand_kt1(device, vt_cold, vt_hot, cold=COLD_C, hot=HOT_C):
    """KT1 as T0 times dVt/dT from two signed thresholds, with the sign of equation 3 or 4."""
    return EQUATION_SIGN[device] * T0 * (vt_hot - vt_cold) / (hot - cold)


def hand_ute(current_cold, current_hot, cold=COLD_C, hot=HOT_C):
    """Ute from the currents at the same overdrive at two temperatures."""
    return math.log(current_hot / current_cold) / math.log(kelvin(hot) / kelvin(cold))


def fit_alpha_power(vdd, current, vt):
    """ln|Id| = ln K + alpha ln(VDD - Va) on the curve from ALPHA_FROM above the threshold up."""
    vdd = np.asarray(vdd, dtype=float)
    current = np.asarray(current, dtype=float)
    used = vdd >= vt + ALPHA_FROM
    if used.sum() < 4:
        raise DeviceDataError(f"fewer than 4 points lie {ALPHA_FROM} V above the threshold {vt:.3f} V")
    x, y = vdd[used], np.log(current[used])

    def residual(p):
        return p[0] + p[2] * np.log(x - p[1]) - y

    start = (math.log(current[used][-1]), 0.5 * vt, 1.5)
    fit = least_squares(residual, start, bounds=([-np.inf, 0.0, 0.5], [np.inf, x[0] - 1e-3, 3.0]))
    if not fit.success:
        raise DeviceDataError(f"the alpha-power fit did not converge: {fit.message}")
    ln_k, va, alpha = fit.x
    return {
        "ln_k": float(ln_k),
        "va": float(va),
        "alpha": float(alpha),
        "from_v": float(x[0]),
        "rms_ln": float(np.sqrt(np.mean(residual(fit.x) ** 2))),
    }


def predicted_supply(device, fit, alpha_fit, ute, hot=HOT_C):
    """Supply at which Id(T0) = Id(hot) for Id = K (T/T0)^Ute (VDD - Va - dVt(T))^alpha.

    dVt is the change of |Vt| from T0 by the fitted equation 3 or 4. Equal currents give
    VDD - Va - dVt = r (VDD - Va) with r = (T/T0)^(-Ute/alpha), so VDD = Va + dVt / (1 - r).
    """
    shift = POLARITY[device] * (threshold(fit, device, hot) - threshold(fit, device, T0_C))
    ratio = (kelvin(hot) / T0) ** (-ute / alpha_fit["alpha"])
    if abs(1 - ratio) < 1e-9:
        raise DeviceDataError("the mobility term does not change with temperature, so no supply balances it")
    return alpha_fit["va"] + shift / (1 - ratio)


def field_term_change(vt_cold, vt_hot, overdrive=OVERDRIVE):
    """Change of (Vgsteff + 2 Vt) of equation 5 from the hot to the cold end at fixed overdrive, in %."""
    return 100 * ((overdrive + 2 * abs(vt_cold)) / (overdrive + 2 * abs(vt_hot)) - 1)


def device_fits(device, linear, table):
    """Thresholds at every table temperature, their fit, Ute and the model's supply of one device."""
    polarity = POLARITY[device]
    elr = {t: polarity * elr_threshold(*linear[t]) for t in TEMPS}
    cc = {t: polarity * cc_threshold(*linear[t]) for t in TEMPS}
    fit = fit_threshold(device, TEMPS, [elr[t] for t in TEMPS])
    cc_fit = fit_threshold(device, TEMPS, [cc[t] for t in TEMPS])
    currents = {t: current_at_overdrive(*linear[t], abs(elr[t])) for t in TEMPS}
    ratios = [currents[t] / currents[T0_C] for t in TEMPS]
    mobility = fit_mobility(TEMPS, ratios)
    alpha = fit_alpha_power(ID_VDD, table[TEMPS.index(T0_C)], abs(elr[T0_C]))
    return {
        "model": DEVICES[device],
        "vt0": fit["vt0"],
        "kt1": fit["kt1"],
        "ute": mobility["ute"],
        "ute_intercept": mobility["intercept"],
        "thresholds": [
            {"temp_c": t, "elr_v": elr[t], "cc_v": cc[t], "residual_mv": 1e3 * (threshold(fit, device, t) - elr[t])}
            for t in TEMPS
        ],
        "cc_fit": cc_fit,
        "mobility_ratio": [{"temp_c": t, "ratio": r} for t, r in zip(TEMPS, ratios)],
        "field_term_change_pct": field_term_change(elr[COLD_C], elr[HOT_C]),
        "alpha_power": alpha,
        "predicted_supply_v": predicted_supply(device, fit, alpha, mobility["ute"]),
    }


# the device supply by bisection

def supply_job(device, settings, cache_dir, bracket=BRACKET):
    """Job: bisect the change of |Id| from 25 C to 125 C at |VGS| = |VDS| = VDD for its zero."""
    session = worker_session()
    text = bench_text("id", settings)
    runs = []

    def change(vdd):
        sweeps = [Sweep(t, "vvdd", vdd, vdd, ID_STEP) for t in (T0_C, HOT_C)]
        results = run_sweeps(session, "id", text, sweeps, cache_dir)
        runs.extend(not r["cached"] for r in results)
        cold, hot = (magnitudes(r, ID_VECTORS, device)[0] for r in results)
        return change_pct(cold, hot)

    crossing = bisect_supply(change, *bracket)
    return {
        "ngspice_runs": sum(runs),
        "supply_v": crossing.supply,
        "change_pct": crossing.change,
        "probes": [{"vdd_v": v, "change_pct": c} for v, c in crossing.probes],
        "halvings": crossing.halvings,
        "bracket_v": list(bracket),
    }
