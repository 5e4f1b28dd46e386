"""Device sweeps, threshold extraction and the fits to the paper's equations 3 to 5.

Each oxide is an entry of oltherm/devices.toml, and its devices share one Id bench and one linear
bench. The Id table is one DC sweep of the supply a temperature, with each device diode-connected so
that |VGS| = |VDS| = VDD, and the linear sweeps step the gate by 1 mV at |VDS| = 50 mV. Thresholds come
from linear extrapolation at the transconductance peak (ELR). Their slope over T/T0 - 1, in kelvin,
gives KT1, and the current at a fixed overdrive gives Ute.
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

ENTRIES = Path(__file__).with_name("devices.toml")
# sign of VGS, VDS and Vt
POLARITY = {"nmos": 1, "pmos": -1}
# sign in front of KT1 in equation 3 (nMOS) and equation 4 (pMOS)
EQUATION_SIGN = {"nmos": 1, "pmos": -1}

TEMPS = (-40.0, -15.0, 0.0, 25.0, 50.0, 75.0, 100.0, 125.0)
UNSEEN_TEMPS = (-30.0, 40.0, 90.0, 115.0)

LINEAR_VDS = 0.05
VGS_STEP = 0.001
# A DC sweep starts each point from the last one's solution. At ngspice's default of 1e-3 some
# points stopped up to 0.06 % from a fresh operating point, at 1e-5 within 1 ppm.
RELTOL = 1e-5
# A sweep's cache entry holds the raw vectors that its deck names, so no rule kept here shapes it;
# this version enters its key beside the deck, and is raised if one ever does.
SWEEP_RULES = "device DC sweep, raw vectors, version 1"

KELVIN = 273.15
T0_C = 25.0
T0 = T0_C + KELVIN
COLD_C = -40.0
HOT_C = 125.0
OVERDRIVE = 0.3
# constant-current threshold: this current times W/L
CC_CURRENT = 100e-9
# the alpha-power fit takes the 25 C curve from this far above the threshold up
ALPHA_FROM = 0.2
# the threshold fit residual of the specification, and the widest class bound it allows
RESIDUAL_MV = 3.0
RESIDUAL_CLASS_MV = 2 * RESIDUAL_MV

ID_COLUMNS = ("device", "temp_c", "vdd_v", "id_a")
LINEAR_COLUMNS = ("device", "temp_c", "vgs_v", "vds_v", "id_a")


class DeviceDataError(DataError):
    """A device file that is missing, garbled or incomplete, or an extraction that cannot be made."""


class DeviceEntryError(ValueError):
    """A device entry that is missing a field or holds a wrong one."""


def num(value):
    return f"{value:.10g}"


# device entries

@dataclass(frozen=True)
class Oxide:
    name: str
    model_file: str
    section: str
    devices: tuple  # (kind, model) pairs
    w_um: float
    l_um: float
    fingers: int
    id_vdd_v: tuple  # start, stop, step
    unseen_vdd_v: tuple
    vgs_stop_v: float
    bracket_v: tuple
    residual_mv: float
    residual_reason: str

    @property
    def id_vdd(self):
        start, stop, step = self.id_vdd_v
        return tuple(round(start + step * k, 9) for k in range(round((stop - start) / step) + 1))

    @property
    def id_step(self):
        return self.id_vdd_v[2]

    @property
    def cc_current(self):
        return CC_CURRENT * self.w_um / self.l_um

    @property
    def models(self):
        return tuple(model for _, model in self.devices)


@dataclass(frozen=True)
class Device:
    model: str
    kind: str
    oxide: Oxide

    @property
    def polarity(self):
        return POLARITY[self.kind]

    @property
    def id_source(self):
        """The Id bench's ammeter, whose current is +|Id| for either kind."""
        return f"vm_{self.model}"

    @property
    def linear_source(self):
        """The linear bench's drain source, whose current is -|Id| for an nMOS and +|Id| for a pMOS."""
        return f"vd_{self.model}"

    @property
    def id_vector(self):
        return f"{self.id_source}#branch", 1

    @property
    def linear_vector(self):
        return f"{self.linear_source}#branch", -self.polarity


def _text(value):
    return isinstance(value, str) and value != ""


def _positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0


def _volts(value, count=None):
    return (
        isinstance(value, list)
        and (count is None or len(value) == count)
        and len(value) > 0
        and all(_positive(v) for v in value)
    )


FIELDS = {
    "name": (_text, "a name"),
    "model_file": (_text, "a model file"),
    "section": (_text, "a section"),
    "devices": (lambda v: isinstance(v, dict) and v and set(v) <= set(POLARITY) and all(map(_text, v.values())),
                "a table of nmos and pmos model names"),
    "w_um": (_positive, "a width"),
    "l_um": (_positive, "a length"),
    "fingers": (lambda v: isinstance(v, int) and not isinstance(v, bool) and v > 0, "a finger count"),
    "id_vdd_v": (lambda v: _volts(v, 3), "start, stop and step"),
    "unseen_vdd_v": (_volts, "a list of supplies"),
    "vgs_stop_v": (_positive, "a gate voltage"),
    "bracket_v": (lambda v: _volts(v, 2), "two supplies"),
    "residual_mv": (_positive, "a bound in mV"),
    "residual_reason": (lambda v: isinstance(v, str), "a text, empty for the specification's bound"),
}


def make_oxide(entry, where):
    """An Oxide from one entry, which must hold exactly the fields; every fault raises in one line."""
    if not isinstance(entry, dict):
        raise DeviceEntryError(f"{where}: not a table")
    for field, (valid, what) in FIELDS.items():
        if field not in entry:
            raise DeviceEntryError(f"{where}: no {field}")
        if not valid(entry[field]):
            raise DeviceEntryError(f"{where}: {field} {entry[field]!r} is not {what}")
    unknown = sorted(set(entry) - set(FIELDS))
    if unknown:
        raise DeviceEntryError(f"{where}: unknown field {unknown[0]}")

    start, stop, step = entry["id_vdd_v"]
    intervals = (stop - start) / step
    if not stop > start or abs(intervals - round(intervals)) > 1e-6:
        raise DeviceEntryError(f"{where}: id_vdd_v {entry['id_vdd_v']} is no whole number of steps")
    low, high = entry["bracket_v"]
    if not start <= low < high <= stop:
        raise DeviceEntryError(f"{where}: bracket_v {entry['bracket_v']} is not inside the Id table's {start} V to {stop} V")
    if not all(start < v < stop for v in entry["unseen_vdd_v"]):
        raise DeviceEntryError(f"{where}: unseen_vdd_v {entry['unseen_vdd_v']} is not inside the Id table")
    if entry["residual_mv"] > RESIDUAL_CLASS_MV:
        raise DeviceEntryError(f"{where}: residual_mv {entry['residual_mv']} is past twice the specification's {RESIDUAL_MV} mV")
    if entry["residual_mv"] > RESIDUAL_MV and not entry["residual_reason"].strip():
        raise DeviceEntryError(f"{where}: residual_mv {entry['residual_mv']} is past {RESIDUAL_MV} mV and has no residual_reason")

    values = dict(entry)
    values["devices"] = tuple((kind, values["devices"][kind]) for kind in POLARITY if kind in values["devices"])
    for field in ("id_vdd_v", "unseen_vdd_v", "bracket_v"):
        values[field] = tuple(float(v) for v in values[field])
    for field in ("w_um", "l_um", "vgs_stop_v", "residual_mv"):
        values[field] = float(values[field])
    return Oxide(**values)


def load_entries(path=ENTRIES):
    """The device entries of a TOML file, each checked, with every device name used once."""
    path = Path(path)
    entries = files.read_toml(path, DeviceEntryError).get("oxide")
    if not isinstance(entries, list) or not entries:
        raise DeviceEntryError(f"{path}: no [[oxide]] entry")
    oxides = []
    for index, entry in enumerate(entries):
        name = entry.get("name") if isinstance(entry, dict) else None
        oxides.append(make_oxide(entry, f"{path} oxide {name if _text(name) else index + 1}"))
    names = [oxide.name for oxide in oxides]
    models = [model for oxide in oxides for model in oxide.models]
    for label, values in (("oxide name", names), ("device", models)):
        twice = sorted({v for v in values if values.count(v) > 1})
        if twice:
            raise DeviceEntryError(f"{path}: {label} {twice[0]} is given twice")
    return tuple(oxides)


def device_map(oxides):
    return {model: Device(model, kind, oxide) for oxide in oxides for kind, model in oxide.devices}


OXIDES = load_entries()
DEVICES = device_map(OXIDES)


# benches and sweeps

@dataclass(frozen=True)
class Settings:
    vgs_step: float = VGS_STEP
    reltol: float = RELTOL

    def to_json(self):
        return {"vgs_step_v": self.vgs_step, "reltol": self.reltol}


def bench_name(oxide, bench):
    return f"device_{oxide.name}_{bench}"


def bench_text(oxide, bench, settings, direct=False, temp=None, vdd=1.2, control=()):
    values = {
        "name": f"oltherm device {oxide.name} {bench}",
        "model_file": oxide.model_file,
        "section": oxide.section,
        "devices": [{"kind": kind, "model": model} for kind, model in oxide.devices],
        "w": f"{oxide.w_um:g}u",
        "l": f"{oxide.l_um:g}u",
        "ng": oxide.fingers,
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


def bench_vectors(oxide, bench):
    """Every current vector of a bench; a cache entry holds them all, since its key is the deck alone."""
    devices = device_map([oxide]).values()
    return [(d.id_vector if bench == "id" else d.linear_vector)[0] for d in devices]


def sweep_entry_fault(entry, vectors, sweep):
    """What is wrong with a cache entry of a sweep, against the vectors run_sweeps puts, or None."""
    vectors = set(vectors)
    if not isinstance(entry, dict) or set(entry) != vectors:
        return f"vectors {sorted(entry) if isinstance(entry, dict) else type(entry).__name__}, expected {sorted(vectors)}"
    count = len(sweep.grid())
    for name, values in entry.items():
        if not isinstance(values, list) or len(values) != count:
            return f"{name} is not a list of {count} values"
        if not all(isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) for v in values):
            return f"{name} holds a value that is not a finite number"
    return None


def run_sweeps(session, oxide, bench, text, sweeps, cache_dir):
    """Each sweep from the cache or from the session, as a dict of vector name to values."""
    vectors = bench_vectors(oxide, bench)
    name = bench_name(oxide, bench)
    loaded = session.load(name, text)
    results = []
    for sweep in sweeps:
        script = sweep.script()
        deck = point_deck(loaded["text"], script)
        key = point_key(loaded["key"], deck, SWEEP_RULES)
        result = cache_get(cache_dir, key, lambda entry: sweep_entry_fault(entry, vectors, sweep))
        if result is None:
            deck_path = session.folder / "failed" / f"{name}.{hashlib.sha1(deck.encode()).hexdigest()[:12]}.sp"
            try:
                bench_ref = {"name": name, "text": loaded["text"]}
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
            result = {vector: waves[vector].tolist() for vector in vectors}
            cache_put(cache_dir, key, result)
            result["cached"] = False
        else:
            result["cached"] = True
        results.append(result)
    return results


def sweep_job(oxide, bench, settings, sweeps, cache_dir):
    """Job: DC sweeps of one bench of an oxide, each at its own temperature."""
    if not Path(cache_dir).is_absolute():
        raise ValueError(f"cache folder {cache_dir} must be absolute: workers run in their own folders")
    return run_sweeps(worker_session(), oxide, bench, bench_text(oxide, bench, settings), sweeps, cache_dir)


def id_sweeps(oxide):
    start, stop, step = oxide.id_vdd_v
    return [Sweep(temp, "vvdd", start, stop, step) for temp in TEMPS]


def linear_sweeps(oxide, settings):
    return [Sweep(temp, "vg", 0.0, oxide.vgs_stop_v, settings.vgs_step) for temp in TEMPS]


def magnitude(result, device, vector):
    name, sign = vector
    current = sign * np.asarray(result[name], dtype=float)
    if not np.all(np.isfinite(current)) or np.any(current <= 0):
        raise DeviceDataError(f"{device.model}: the current is not positive over the whole sweep")
    return current


# files

def _rows(path, columns, devices):
    for number, (model,), values in read_rows(path, columns, "oltherm devices", DeviceDataError, labels=1):
        if model not in devices:
            raise DeviceDataError(f"{path} line {number}: {model!r} is no device")
        yield number, model, values


def write_id_table(path, table, devices=None):
    devices = DEVICES if devices is None else devices
    rows = (
        [model, num(temp), num(vdd), num(table[model][t][v])]
        for model, device in devices.items()
        for t, temp in enumerate(TEMPS)
        for v, vdd in enumerate(device.oxide.id_vdd)
    )
    write_rows(path, ID_COLUMNS, rows)


def read_id_table(path, devices=None):
    """|Id| of each device as an array [temperature][VDD] on its oxide's grid."""
    devices = DEVICES if devices is None else devices
    table = {model: np.full((len(TEMPS), len(d.oxide.id_vdd)), np.nan) for model, d in devices.items()}
    for number, model, (temp, vdd, current) in _rows(path, ID_COLUMNS, devices):
        t, v = grid_index(TEMPS, temp), grid_index(devices[model].oxide.id_vdd, vdd)
        if t is None or v is None:
            raise DeviceDataError(f"{path} line {number}: {temp} C, {vdd} V is not on the grid of {model}")
        if not np.isnan(table[model][t][v]):
            raise DeviceDataError(f"{path} line {number}: {model} at {temp} C, {vdd} V is given twice")
        if not current > 0:
            raise DeviceDataError(f"{path} line {number}: |Id| {current} is not positive")
        table[model][t][v] = current
    for model, values in table.items():
        if np.isnan(values).any():
            raise DeviceDataError(f"{path}: {model} lacks {int(np.isnan(values).sum())} points of its grid")
    return table


def write_linear(path, sweeps, devices=None):
    devices = DEVICES if devices is None else devices
    rows = (
        [model, num(temp), num(gate), num(LINEAR_VDS), num(value)]
        for model in devices
        for temp in TEMPS
        for gate, value in zip(*sweeps[model][temp])
    )
    write_rows(path, LINEAR_COLUMNS, rows)


def read_linear(path, devices=None):
    """The linear sweeps of each device and table temperature as (|VGS|, |Id|) arrays."""
    devices = DEVICES if devices is None else devices
    found = {model: {} for model in devices}
    for number, model, (temp, vgs, vds, current) in _rows(path, LINEAR_COLUMNS, devices):
        if grid_index(TEMPS, temp) is None:
            raise DeviceDataError(f"{path} line {number}: {temp} C is not a table temperature")
        if abs(vds - LINEAR_VDS) > 1e-9 or not current > 0:
            raise DeviceDataError(f"{path} line {number}: |VDS| {vds} V or |Id| {current} A is wrong")
        found[model].setdefault(temp, []).append((vgs, current))
    sweeps = {}
    for model, device in devices.items():
        sweeps[model] = {}
        for temp in TEMPS:
            points = found[model].get(temp)
            if not points:
                raise DeviceDataError(f"{path}: no linear sweep of {model} at {temp:g} C")
            vgs, current = (np.array(column) for column in zip(*points))
            steps = np.diff(vgs)
            if len(vgs) < 5 or np.any(steps <= 0) or np.ptp(steps) > 1e-9:
                raise DeviceDataError(f"{path}: the gate steps of {model} at {temp:g} C are not even")
            if abs(vgs[-1] - device.oxide.vgs_stop_v) > 1e-9:
                raise DeviceDataError(f"{path}: the sweep of {model} at {temp:g} C ends at {vgs[-1]:g} V, not {device.oxide.vgs_stop_v:g} V")
            sweeps[model][temp] = (vgs, current)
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


def read_fits(path, devices=None):
    """The stored vt0, KT1, Ute and second-order threshold fit of each device; anything missing or not a number raises."""
    devices = DEVICES if devices is None else devices
    data = read_json(path, "oltherm fits")
    stored = data.get("devices") if isinstance(data, dict) else None
    if not isinstance(stored, dict):
        raise DeviceDataError(f"{path}: no devices")
    fits = {}
    for model in devices:
        entry = stored.get(model)
        fits[model] = {key: number(entry, key, f"{path} {model}") for key in ("vt0", "kt1", "ute")}
        quadratic = entry.get("quadratic")
        if not isinstance(quadratic, list) or len(quadratic) != 3:
            raise DeviceDataError(f"{path} {model}: quadratic is {quadratic!r}, not three coefficients")
        fits[model]["quadratic"] = [number({"c": c}, "c", f"{path} {model} quadratic") for c in quadratic]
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


def cc_threshold(vgs, current, level):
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
    return {"vt0": float(intercept), "kt1": float(EQUATION_SIGN[device.kind] * slope)}


def threshold(fit, device, temp_c):
    """Signed threshold at temp_c by equation 3 (nMOS) or equation 4 (pMOS) from the stored fit."""
    sign = EQUATION_SIGN[device.kind]
    return fit["vt0"] + sign * fit["kt1"] * reduced(temp_c)


def fit_quadratic(temps, thresholds):
    """Second-order fit of the signed threshold in T/T0 - 1, highest power first."""
    return [float(c) for c in np.polyfit([reduced(t) for t in temps], thresholds, 2)]


def quadratic_threshold(coefficients, temp_c):
    return float(np.polyval(coefficients, reduced(temp_c)))


def chord_bend(temps, thresholds):
    """The largest departure of the thresholds from the chord between the first and last temperature."""
    t, v = np.asarray(temps, dtype=float), np.asarray(thresholds, dtype=float)
    chord = v[0] + (v[-1] - v[0]) * (t - t[0]) / (t[-1] - t[0])
    k = int(np.argmax(np.abs(v - chord)))
    return {"bend_mv": float(1e3 * (v[k] - chord[k])), "temp_c": float(t[k])}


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
    return EQUATION_SIGN[device.kind] * T0 * (vt_hot - vt_cold) / (hot - cold)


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
    shift = device.polarity * (threshold(fit, device, hot) - threshold(fit, device, T0_C))
    ratio = (kelvin(hot) / T0) ** (-ute / alpha_fit["alpha"])
    if abs(1 - ratio) < 1e-9:
        raise DeviceDataError("the mobility term does not change with temperature, so no supply balances it")
    return alpha_fit["va"] + shift / (1 - ratio)


def field_term_change(vt_cold, vt_hot, overdrive=OVERDRIVE):
    """Change of (Vgsteff + 2 Vt) of equation 5 from the hot to the cold end at fixed overdrive, in %."""
    return 100 * ((overdrive + 2 * abs(vt_cold)) / (overdrive + 2 * abs(vt_hot)) - 1)


def device_fits(device, linear, table):
    """Thresholds at every table temperature, their fits, Ute and the model's supply of one device."""
    polarity = device.polarity
    elr = {t: polarity * elr_threshold(*linear[t]) for t in TEMPS}
    cc = {t: polarity * cc_threshold(*linear[t], device.oxide.cc_current) for t in TEMPS}
    fit = fit_threshold(device, TEMPS, [elr[t] for t in TEMPS])
    cc_fit = fit_threshold(device, TEMPS, [cc[t] for t in TEMPS])
    quadratic = fit_quadratic(TEMPS, [elr[t] for t in TEMPS])
    currents = {t: current_at_overdrive(*linear[t], abs(elr[t])) for t in TEMPS}
    ratios = [currents[t] / currents[T0_C] for t in TEMPS]
    mobility = fit_mobility(TEMPS, ratios)
    alpha = fit_alpha_power(device.oxide.id_vdd, table[TEMPS.index(T0_C)], abs(elr[T0_C]))
    return {
        "model": device.model,
        "oxide": device.oxide.name,
        "vt0": fit["vt0"],
        "kt1": fit["kt1"],
        "ute": mobility["ute"],
        "ute_intercept": mobility["intercept"],
        "thresholds": [
            {"temp_c": t, "elr_v": elr[t], "cc_v": cc[t], "residual_mv": 1e3 * (threshold(fit, device, t) - elr[t]),
             "quadratic_residual_mv": 1e3 * (quadratic_threshold(quadratic, t) - elr[t])}
            for t in TEMPS
        ],
        "cc_fit": cc_fit,
        "quadratic": quadratic,
        "bend": chord_bend(TEMPS, [elr[t] for t in TEMPS]),
        "mobility_ratio": [{"temp_c": t, "ratio": r} for t, r in zip(TEMPS, ratios)],
        "field_term_change_pct": field_term_change(elr[COLD_C], elr[HOT_C]),
        "alpha_power": alpha,
        "predicted_supply_v": predicted_supply(device, fit, alpha, mobility["ute"]),
    }


# the device supply by bisection

def supply_job(device, settings, cache_dir, bracket=None):
    """Job: bisect the change of |Id| from 25 C to 125 C at |VGS| = |VDS| = VDD for its zero."""
    oxide = device.oxide
    bracket = oxide.bracket_v if bracket is None else tuple(bracket)
    session = worker_session()
    text = bench_text(oxide, "id", settings)
    runs = []

    def change(vdd):
        sweeps = [Sweep(t, "vvdd", vdd, vdd, oxide.id_step) for t in (T0_C, HOT_C)]
        results = run_sweeps(session, oxide, "id", text, sweeps, cache_dir)
        runs.extend(not r["cached"] for r in results)
        cold, hot = (magnitude(r, device, device.id_vector)[0] for r in results)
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
