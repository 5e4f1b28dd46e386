"""The device and cell reports in Markdown, with their plots, under build/reports.

The cell report holds the delay changes in the layout of the paper's Tables I to V, the change and
the slowest temperature against VDD, and the delay curves. `oltherm check direction` reads it back and
reruns what it states, so its tables are written through oltherm.markdown and its labels here.
"""

import math
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from oltherm import devices as dev  # noqa: E402
from oltherm import supply as sup  # noqa: E402
from oltherm.bisect import change_pct  # noqa: E402
from oltherm.corners import EXTRACTED  # noqa: E402
from oltherm.files import make_folder, read_json, write_text  # noqa: E402
from oltherm.kit import extrapolated  # noqa: E402
from oltherm.markdown import table  # noqa: E402
from oltherm.provenance import run_name  # noqa: E402
from oltherm.tables import GridCubic  # noqa: E402

REPORTS = Path("reports")
NOMINAL_V = 1.2
# the supplies at which the direction check reruns the change against VDD, and the slowest temperature
CHECKED_V = (0.90, 1.20, 1.50)
SLOWEST_CHECKED_V = (0.90, 1.50)

TITLE_NOMINAL = "Tables I and II: delay change at the nominal supply"
TITLE_FOUND = "Tables III and IV: delay change at each cell's found supply"
TITLE_SPREAD = "Table V: delay change at the lowest, highest and midpoint found supply"
TITLE_CURVE = "Delay change against VDD"
TITLE_SLOWEST = "Slowest temperature against VDD"
TITLE_DIRECT = "Found supply by direct runs"
TITLE_LAYOUT = "Found supply on the plain and extracted netlists"
ROW_SUPPLY = "supply (V)"
ROW_DELAY = "average delay (ns)"
ROW_CHANGE = "delay change (%)"
SPREAD_ROWS = ("lowest found supply", "highest found supply", "midpoint, rounded to 10 mV")
STAGES = ("oltherm devices", "oltherm fits", "oltherm ztc --devices", "oltherm check unseen", "oltherm check device-supply")
CELL_STAGES = ("oltherm sweep", "oltherm ztc --cells", "oltherm check unseen", "oltherm check found-supply")


class ReportError(RuntimeError):
    pass


def _checked(data, path):
    if data.get("verdict") not in ("pass", "fail"):
        raise ReportError(f"{path} has no verdict")
    return data


def plot_device(path, device, table, supply):
    oxide = device.oxide
    figure, axes = plt.subplots(1, 2, figsize=(10, 4))
    colours = plt.cm.coolwarm([k / (len(dev.TEMPS) - 1) for k in range(len(dev.TEMPS))])
    for row, temp, colour in zip(table, dev.TEMPS, colours):
        for axis in axes:
            axis.plot(oxide.id_vdd, [1e6 * i for i in row], color=colour, label=f"{temp:g} C")
    for axis in axes:
        axis.axvline(supply, color="black", linestyle=":", linewidth=1)
        axis.set_xlabel("VDD = |VGS| = |VDS| (V)")
        axis.set_ylabel("|Id| (uA)")
        axis.grid(alpha=0.3)
    axes[1].set_yscale("log")
    axes[0].legend(fontsize=7)
    figure.suptitle(
        f"{device.model} ({oxide.name} oxide), W = {oxide.w_um:g} um, L = {oxide.l_um:g} um; "
        "dotted: supply of equal Id at 25 C and 125 C"
    )
    figure.tight_layout()
    make_folder(path.parent)
    figure.savefig(path, dpi=110)
    plt.close(figure)


def table_change_at(table, oxide, vdd):
    """Change of |Id| from 25 C to 125 C at vdd, cubic in ln|Id| along the table's supply axis."""
    cubic = GridCubic(dev.TEMPS, oxide.id_vdd, [[math.log(i) for i in row] for row in table])
    return change_pct(math.exp(cubic(dev.T0_C, vdd)), math.exp(cubic(dev.HOT_C, vdd)))


def device_rows(table, fits, found, unseen, supply):
    """The rows of the device table, each a function of the device's model name."""

    def stated(model, vdd):
        for entry in supply[model]["stated"]:
            if entry["vdd_v"] == vdd:
                return f"{entry['table_change_pct']:+.2f}, {entry['table_direction']}"
        return "outside the table"

    def at_supply_of(kind):
        def cell(model):
            oxide = dev.DEVICES[model].oxide
            other = dict(oxide.devices).get(kind)
            if other is None:
                return "no such device"
            vdd = found[other]["supply_v"]
            return f"{table_change_at(table[model], oxide, vdd):+.2f} at {vdd:.4f} V"
        return cell

    def worst(model, key, unit_key):
        record = unseen[model][key]
        return f"{record[unit_key]:+.2f} at {record['temp_c']:g} C"

    def hand(model, figure):
        record = next(r for r in unseen[model]["hand"] if r["figure"] == figure)
        return f"{record['hand']:+.4g} ({record['deviation_pct']:+.1f} %)"

    return {
        "oxide": lambda m: f"{dev.DEVICES[m].oxide.name}, {dev.DEVICES[m].oxide.model_file}",
        "W / L (um)": lambda m: f"{dev.DEVICES[m].oxide.w_um:g} / {dev.DEVICES[m].oxide.l_um:g}",
        "supply by bisection (V)": lambda m: f"{found[m]['supply_v']:.4f}",
        "change there, 25 C to 125 C (%)": lambda m: f"{found[m]['change_pct']:+.3f}",
        "supply from the alpha-power model (V)": lambda m: f"{fits[m]['predicted_supply_v']:.4f}",
        "Vt(T0) of the fit, T0 = 25 C (V)": lambda m: f"{fits[m]['vt0']:+.4f}",
        "KT1 (V)": lambda m: f"{fits[m]['kt1']:+.4f}",
        "KT1 hand value from -40 C and 125 C (V), deviation of the fit": lambda m: hand(m, "kt1"),
        "Ute": lambda m: f"{fits[m]['ute']:+.3f}",
        "Ute hand value from -40 C and 125 C, deviation of the fit": lambda m: hand(m, "ute"),
        "worst unseen Id error (%)": lambda m: "{:+.2f} at {:g} V, {:g} C".format(
            unseen[m]["worst_id_error_pct"]["error_pct"], unseen[m]["worst_id_error_pct"]["vdd_v"], unseen[m]["worst_id_error_pct"]["temp_c"]
        ),
        "worst threshold residual, unseen temperatures (mV)": lambda m: worst(m, "worst_residual_mv", "residual_mv"),
        "bound of the residual (mV)": lambda m: f"{unseen[m]['residual_bound_mv']:g}",
        "worst residual of the second-order fit (mV)": lambda m: worst(m, "worst_quadratic_residual_mv", "quadratic_residual_mv"),
        "threshold bend from the -40 C to 125 C chord (mV)": lambda m: "{:+.2f} at {:g} C".format(
            fits[m]["bend"]["bend_mv"], fits[m]["bend"]["temp_c"]
        ),
        "Id change 25 C to 125 C at 1.2 V (%)": lambda m: stated(m, 1.2),
        "Id change 25 C to 125 C at 3.3 V (%)": lambda m: stated(m, 3.3),
        "Id change at its oxide's nMOS supply (%)": at_supply_of("nmos"),
        "Id change at its oxide's pMOS supply (%)": at_supply_of("pmos"),
    }


def device_report(build, out=None, run=None):
    folder = build / "devices"
    table = dev.read_id_table(folder / "id.csv")
    fits = read_json(folder / "fits.json", "oltherm fits")["devices"]
    found = read_json(folder / "ztc.json", "oltherm ztc --devices")["devices"]
    unseen = _checked(read_json(build / "checks" / "unseen.json", "oltherm check unseen"), "unseen.json")
    supply = _checked(read_json(build / "checks" / "device_supply.json", "oltherm check device-supply"), "device_supply.json")

    pictures = []
    for model, device in dev.DEVICES.items():
        picture = build / "reports" / f"id_{model}.png"
        plot_device(picture, device, table[model], found[model]["supply_v"])
        pictures.append(picture)

    commit, date = run or run_name()
    rows = device_rows(table, fits, found, unseen, supply)
    lines = [
        "# Devices",
        "",
        "Generated by `oltherm report`; edit the generator, not this file.",
        f"The figures come from {', '.join(f'`{s}`' for s in STAGES)}, run at commit {commit} on {date}.",
        "",
        f"| figure | {' | '.join(dev.DEVICES)} |",
        "|---|" + "---|" * len(dev.DEVICES),
    ]
    lines += [f"| {name} | {' | '.join(cell(m) for m in dev.DEVICES)} |" for name, cell in rows.items()]
    lines += [
        "",
        "Every device has one finger and section mos_tt of its model file. The Id table is |Id| at |VGS| = |VDS| = VDD. "
        "The thresholds are extracted by ELR at |VDS| = 50 mV, and KT1 and Ute are fitted over the Id table's "
        "temperatures with T0 = 25 C in kelvin. The second-order fit is in the same variable, T/T0 - 1, and is "
        "reported beside the paper's straight line, not used.",
        f"`oltherm check unseen` compared the tables and the fits with fresh ngspice runs at the unseen points and gave "
        f"{unseen['verdict']}. `oltherm check device-supply` ran each found supply plus and minus 10 mV, and 1.2 V and "
        f"3.3 V where an oxide's table holds them, directly and gave {supply['verdict']}.",
        f"The plots of Id against VDD at each temperature are {', '.join(f'`{p.as_posix()}`' for p in pictures)}.",
        "",
    ]
    out = out or build / "reports"
    make_folder(out)
    path = out / "devices.md"
    write_text(path, "\n".join(lines))
    return [path] + pictures


# labels and temperatures as the cell report states them

def direction_label(change):
    """Normal for a positive change from 25 C to 125 C, reversed for a negative one."""
    if change > 0:
        return "normal"
    if change < 0:
        return "reversed"
    return "none"


def change_text(change):
    return f"{change:+.2f} {direction_label(change)}"


def temperature_text(temp):
    """A temperature in C, flagged where the models extrapolate."""
    return f"{temp:g} (model extrapolation)" if extrapolated(temp) else f"{temp:g}"


def temperature_label(temp):
    return f"{temp:g} C, model extrapolation" if extrapolated(temp) else f"{temp:g} C"


# what the cell report is made of

def mean_at(sweep, vdd, temp):
    return float(sweep["mean_ns"][sup.SWEEP_TEMPS.index(temp)][sup.SWEEP_VDD.index(vdd)])


def curve_changes(sweep):
    """The change from 25 C to 125 C at each supply of the sweep."""
    return [change_pct(mean_at(sweep, v, sup.COLD_C), mean_at(sweep, v, sup.HOT_C)) for v in sup.SWEEP_VDD]


def interpolated_change(sweep, vdd):
    """The change at a supply between the sweep's, cubic in VDD along the 25 C and 125 C rows."""
    cubic = GridCubic(sup.SWEEP_TEMPS, sup.SWEEP_VDD, sweep["mean_ns"])
    return change_pct(cubic(sup.COLD_C, vdd), cubic(sup.HOT_C, vdd))


def slowest_temperatures(sweep, extra):
    """The temperature of the largest mean delay at each supply of the sweep, extra temperatures included."""
    temps = list(sup.SWEEP_TEMPS) + list(extra)
    slowest = []
    for v in range(len(sup.SWEEP_VDD)):
        delays = [float(row[v]) for row in sweep["mean_ns"]] + [float(extra[t]["mean_ns"][v]) for t in extra]
        slowest.append(sup.slowest_temperature(temps, delays))
    return slowest


def found_entry(ztc, name, netlist="cells"):
    """Supply, delays at 25 C and 125 C and change of a cell's found supply from its probe, or None.

    netlist is the key of ztc.json that holds the bisection: cells for the plain netlists, extracted
    for the extracted ones.
    """
    entries = ztc.get(netlist)
    entry = entries.get(name) if isinstance(entries, dict) else None
    if not isinstance(entry, dict):
        raise ReportError(f"build/cells/ztc.json has no {netlist} entry for {name}")
    if "no_crossing" in entry:
        return None
    probes = [p for p in entry.get("probes", []) if p.get("vdd_v") == entry.get("supply_v")]
    if len(probes) != 1:
        raise ReportError(f"build/cells/ztc.json: {name} has no probe at its found supply ({netlist})")
    probe = probes[0]
    return {
        "supply_v": entry["supply_v"],
        "cold_ns": probe["delay_25c"]["mean_ns"],
        "hot_ns": probe["delay_125c"]["mean_ns"],
        "change_pct": entry["change_pct"],
    }


# plots

def plot_delays(path, name, sweep, extra, found):
    figure, axis = plt.subplots(figsize=(7, 4.5))
    temps = list(sup.SWEEP_TEMPS)
    colours = plt.cm.coolwarm([k / (len(temps) - 1) for k in range(len(temps))])
    for row, temp, colour in zip(sweep["mean_ns"], temps, colours):
        axis.plot(sup.SWEEP_VDD, [1e3 * d for d in row], color=colour, label=temperature_label(temp))
    # off the grid: dashed, dark blue below the grid's temperatures and dark red above them
    for temp, rows in extra.items():
        colour = "navy" if temp < temps[0] else "darkred" if temp > temps[-1] else "black"
        axis.plot(sup.SWEEP_VDD, [1e3 * d for d in rows["mean_ns"]], color=colour, linestyle="--", label=temperature_label(temp))
    if found:
        axis.axvline(found["supply_v"], color="black", linestyle=":", linewidth=1, label=f"found supply {found['supply_v']:.4f} V")
    axis.set_xlabel("VDD (V)")
    axis.set_ylabel("average clock-to-Q delay (ps)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title(f"{name}, {sup.REFERENCE_SLEW_NS:g} ns clock slew, {1e3 * sup.REFERENCE_LOAD_PF:g} fF", fontsize=9)
    _save(figure, path)


def plot_changes(path, curves, founds, shared_v):
    figure, axis = plt.subplots(figsize=(7, 4.5))
    for name, changes in curves.items():
        line = axis.plot(sup.SWEEP_VDD, changes, marker=".", label=name)[0]
        if founds[name]:
            axis.plot([founds[name]["supply_v"]], [founds[name]["change_pct"]], marker="o", color=line.get_color(), fillstyle="none")
    axis.axhline(0, color="grey", linewidth=0.8)
    axis.axvline(shared_v, color="black", linestyle=":", linewidth=1, label=f"shared found supply {shared_v:.2f} V")
    axis.text(0.02, 0.96, "normal (slower when hot)", transform=axis.transAxes, fontsize=7, va="top")
    axis.text(0.98, 0.04, "reversed (slower when cold)", transform=axis.transAxes, fontsize=7, ha="right")
    axis.set_xlabel("VDD (V)")
    axis.set_ylabel("delay change from 25 C to 125 C (%)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="center right")
    axis.set_title("circles: each cell's own found supply", fontsize=9)
    _save(figure, path)


def _save(figure, path):
    figure.tight_layout()
    make_folder(path.parent)
    figure.savefig(path, dpi=110)
    plt.close(figure)


# the cell report

def cell_report(build, out=None, run=None, command="oltherm report", found_json=sup.FOUND_SUPPLY_JSON):
    """reports/cells.md under build/: the paper's tables, the curves against VDD and the found-supply checks."""
    found = _checked(read_json(build / "checks" / "found_supply.json", "oltherm check found-supply"), "found_supply.json")
    unseen = _checked(read_json(build / "checks" / "unseen.json", "oltherm check unseen"), "unseen.json")
    ztc = read_json(build / "cells" / "ztc.json", "oltherm ztc --cells")
    library = sup.read_found_supply_json(found_json)
    records = {r["cell"]: r for r in found["cells"]}
    names = sorted(set(records) | set(found["no_crossing"]))
    if not names or any(name not in unseen.get("cells", {}) for name in names):
        raise ReportError("the found-supply and unseen checks do not cover the same cells")
    on_layout = EXTRACTED in ztc
    checked = found.get(EXTRACTED)
    if on_layout != (isinstance(checked, dict) and checked.get("checked") is True):
        raise ReportError(
            "build/cells/ztc.json and the found-supply check disagree on whether the extracted supplies were bisected; "
            "rerun oltherm check found-supply"
        )
    sweeps = {n: sup.read_sweep(sup.sweep_path(build, n)) for n in names}
    extras = {n: sup.read_extras(build, n) for n in names}
    founds = {n: found_entry(ztc, n) for n in names}
    curves = {n: curve_changes(sweeps[n]) for n in names}
    out = out or build / "reports"

    lines = ["# Cells", "", "Generated by `oltherm report`; edit the generator, not this file."]
    commit, date = run or run_name()
    scope = "every built cell" if "every built cell" in str(ztc.get("generated")) else "a sample"
    lines += [
        f"Written by `{command}` at commit {commit} on {date}, from the build that `oltherm sweep`, "
        f"`oltherm ztc --cells` (over {scope}), `oltherm check unseen` and "
        f"`oltherm check found-supply` left. The supplies of Table V are the full run's in {found_json.as_posix()}, "
        f"generated {library.get('generated', 'with no origin recorded')}.",
        "",
        f"The delay is the paper's average delay, the mean of the rising and falling clock-to-Q delay at 50 % of the "
        f"swing, with a {sup.REFERENCE_SLEW_NS:g} ns clock ramp and {1e3 * sup.REFERENCE_LOAD_PF:g} fF on the output. "
        "The change is 100 (d(125 C) - d(25 C)) / d(25 C). A positive change is labelled normal and a negative one "
        "reversed, as in the specification.",
        "",
    ]

    nominal = [
        [ROW_SUPPLY, ""] + [f"{NOMINAL_V:.2f}" for _ in names],
        [ROW_DELAY, f"{sup.COLD_C:g}"] + [f"{mean_at(sweeps[n], NOMINAL_V, sup.COLD_C):.4f}" for n in names],
        [ROW_DELAY, f"{sup.HOT_C:g}"] + [f"{mean_at(sweeps[n], NOMINAL_V, sup.HOT_C):.4f}" for n in names],
        [ROW_CHANGE, ""] + [change_text(curves[n][sup.SWEEP_VDD.index(NOMINAL_V)]) for n in names],
    ]
    lines += table(TITLE_NOMINAL, ["figure", "temp (C)"] + names, nominal)

    def own(name, text):
        return text(founds[name]) if founds[name] else "none"

    at_found = [
        [ROW_SUPPLY, ""] + [own(n, lambda f: f"{f['supply_v']:.4f}") for n in names],
        [ROW_DELAY, f"{sup.COLD_C:g}"] + [own(n, lambda f: f"{f['cold_ns']:.4f}") for n in names],
        [ROW_DELAY, f"{sup.HOT_C:g}"] + [own(n, lambda f: f"{f['hot_ns']:.4f}") for n in names],
        [ROW_CHANGE, ""] + [own(n, lambda f: change_text(f["change_pct"])) for n in names],
    ]
    lines += table(TITLE_FOUND, ["figure", "temp (C)"] + names, at_found)

    spread = []
    for label, key, digits in zip(SPREAD_ROWS, ("lowest_v", "highest_v", "shared_v"), (4, 4, 2)):
        vdd = library[key]
        spread.append([label, f"{vdd:.{digits}f}"] + [change_text(interpolated_change(sweeps[n], vdd)) for n in names])
    lines += table(TITLE_SPREAD, [ROW_CHANGE, ROW_SUPPLY] + names, spread)

    lines += [
        "The 1.20 V figures come from the sweep table (build/cells/CELL/vdd_temp.csv), and the found-supply figures from "
        "the bisection's own runs at that supply (build/cells/ztc.json). Table V interpolates the sweep table cubically "
        "in VDD along its 25 C and 125 C rows. A cell with no found supply between "
        f"{sup.BRACKET[0]:.2f} V and {sup.BRACKET[1]:.2f} V shows none.",
        "",
    ]

    lines += table(TITLE_CURVE, ["VDD (V)"] + names, [[f"{v:.2f}"] + [change_text(curves[n][k]) for n in names] for k, v in enumerate(sup.SWEEP_VDD)])
    slowest = {n: slowest_temperatures(sweeps[n], extras[n]) for n in names}
    lines += table(TITLE_SLOWEST, ["VDD (V)"] + names, [[f"{v:.2f}"] + [temperature_text(slowest[n][k]) for n in names] for k, v in enumerate(sup.SWEEP_VDD)])
    temps = sorted(set(sup.SWEEP_TEMPS) | {t for n in names for t in extras[n]})
    lines += [
        "The slowest temperature is the one of the largest average delay among "
        f"{', '.join(f'{t:g} C' + (' (model extrapolation)' if extrapolated(t) else '') for t in temps)}. "
        "Where the dependence is reversed the slowest temperature can lie inside the range, so corners of independent "
        "supply and temperature extremes do not bound the delay. A temperature outside the models' -40 C to 125 C is "
        "model extrapolation and is flagged wherever it appears.",
        "",
    ]

    def worst(name):
        w = unseen["cells"][name]["worst"]
        return f"{w['error_pct']:+.3f} ({w['delay']}) at {w['vdd_v']:g} V, {w['temp_c']:g} C"

    def record(name, key, text):
        return text.format(records[name][key]) if name in records else "none"

    direct = [
        ["own found supply, by bisection (V)"] + [record(n, "own_v", "{:.4f}") for n in names],
        ["change there, bisection (%)"] + [own(n, lambda f: f"{f['change_pct']:+.3f}") for n in names],
        ["change there, direct runs (%)"] + [record(n, "own_change_pct", "{:+.3f}") for n in names],
        [f"change at the shared {found['shared_v']:.2f} V, direct runs (%)"] + [record(n, "shared_change_pct", "{:+.3f}") for n in names],
        ["worst unseen delay error (%)"] + [worst(n) for n in names],
    ]
    lines += table(TITLE_DIRECT, ["figure"] + names, direct)

    if on_layout:
        layout = {n: found_entry(ztc, n, EXTRACTED) for n in names}

        def shift(name):
            if not (founds[name] and layout[name]):
                return "none"
            return f"{1e3 * (layout[name]['supply_v'] - founds[name]['supply_v']):+.1f}"

        side = [
            ["found supply, plain netlist (V)"] + [own(n, lambda f: f"{f['supply_v']:.4f}") for n in names],
            ["change there, plain netlist (%)"] + [own(n, lambda f: f"{f['change_pct']:+.3f}") for n in names],
            ["found supply, extracted netlist (V)"] + [f"{layout[n]['supply_v']:.4f}" if layout[n] else "none" for n in names],
            ["change there, extracted netlist (%)"] + [f"{layout[n]['change_pct']:+.3f}" if layout[n] else "none" for n in names],
            ["extracted minus plain (mV)"] + [shift(n) for n in names],
        ]
        lines += table(TITLE_LAYOUT, ["figure"] + names, side)
        lines += [
            "Both supplies and their changes come from the bisection (build/cells/ztc.json). The extracted netlists carry "
            "the capacitance of the layout's wires, and the last row shows how far that capacitance moves the supply of "
            "each cell. `oltherm check found-supply` reruns each extracted supply directly on its extracted netlist and "
            "holds the change there to 1 % as well. The shared supply and its corners stay on the plain netlists.",
            "",
        ]
    else:
        lines += [
            "This run bisected the plain netlists only, as the sample run does, so the report gives no supply on the "
            "extracted netlists.",
            "",
        ]

    pictures = [out / f"delay_{n}.png" for n in names] + [out / "delay_change.png"]
    for name, picture in zip(names, pictures):
        plot_delays(picture, name, sweeps[name], extras[name], founds[name])
    plot_changes(pictures[-1], curves, founds, library["shared_v"])

    lines += [
        f"`oltherm check found-supply` ran 25 C and 125 C directly at each own supply{' on both netlists' if on_layout else ''} "
        "and at the shared one and gave "
        f"{found['verdict']}. `oltherm check unseen` held the delay tables against direct runs at the unseen points and "
        f"gave {unseen['verdict']}.",
        "`oltherm check direction` reads this file. It reruns 25 C and 125 C as fresh ngspice -b runs for every change "
        "and average delay of Tables I to V and for the rows "
        f"{', '.join(f'{v:.2f}' for v in CHECKED_V)} V of the change against VDD, and every table temperature at "
        f"{' and '.join(f'{v:.2f}' for v in SLOWEST_CHECKED_V)} V for the slowest temperature. It runs after this file "
        "is written, so its verdict is in build/checks/direction.json and not here. The other rows of the two tables "
        "against VDD come from the sweep table alone.",
        f"The plots are {', '.join(f'`{p.as_posix()}`' for p in pictures)}.",
        "",
    ]
    make_folder(out)
    path = out / "cells.md"
    write_text(path, "\n".join(lines))
    return [path] + pictures


def publish(paths, folder=REPORTS):
    """Copy the Markdown reports into the committed reports folder."""
    make_folder(folder)
    copied = []
    for path in paths:
        if path.suffix == ".md":
            copied.append(folder / path.name)
            write_text(copied[-1], path.read_text())
    return copied
