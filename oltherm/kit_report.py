"""Our Liberty against the kit's, from the reference CSV files that `signoff run` writes.

Signoff compares a corner only where the kit ships a Liberty at its process, voltage and temperature,
and writes models/reference.CORNER.csv for those corners alone. We read the folders of several
configurations (plain and extracted netlists), take each compared corner from the reference items of
exactly one report.json, require a CSV for exactly those, draw an error histogram for each arc,
recompute signoff's median so that our figure and signoff's cannot drift apart unnoticed, and set
each plain corner beside its extracted twin.
"""

import csv
import math
import re
import statistics
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from oltherm.files import make_folder, number, read_json, write_text  # noqa: E402
from oltherm.markdown import table  # noqa: E402
from oltherm.provenance import run_name  # noqa: E402

COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
TABLES = DELAY_TABLES + CONSTRAINT_TABLES
COLOURS = {
    "cell_rise": "tab:red",
    "cell_fall": "tab:blue",
    "rise_transition": "tab:orange",
    "fall_transition": "tab:cyan",
    "rise_constraint": "tab:green",
    "fall_constraint": "tab:purple",
}
# signoff's two figures of a corner: delays and slews, named by the corner's netlist, and constraints
GROUPS = {"delays": DELAY_TABLES, "constraints": CONSTRAINT_TABLES}
PLAIN = "plain"
EXTRACTED = "extracted"
KINDS = (PLAIN, EXTRACTED)
# an extracted corner is named by its plain twin and this ending, as in tt_1p20V_25C_pex
TWIN = "_pex"
NOTE = re.compile(r"corner (\S+) was not compared: (.+)")
FIGURE = "kit_median_error_{corner}_{kind}_pct"
RELATIVE = 1e-6
BINS = 40
PICTURES = "kit"
TITLE_ARCS = "Arcs at {corner}"
TITLE_CONSTRAINTS = "Constraints at {corner}"
TITLE_NETLISTS = "Plain and extracted netlists at {corner}"
TITLE_NOT_COMPARED = "Corners not compared"
TITLE_CONFIGURATIONS = "Configurations read"
ALL_ARCS = "all arcs"
NOT_COMPARED = "not compared in this run"


class KitReportError(RuntimeError):
    pass


@dataclass(frozen=True)
class Entry:
    arc: tuple
    table: str
    index: str
    error_pct: float
    bound_pct: float


def error_pct(own, kit):
    """Positive where our value is larger; a negative constraint of the kit's is taken by its magnitude."""
    return 100 * (own - kit) / abs(kit)


def worst(entries):
    """The entry of the largest absolute error, the first of equal ones."""
    return max(entries, key=lambda entry: abs(entry.error_pct))


def median_error(entries):
    return statistics.median(entry.error_pct for entry in entries)


def median_absolute_error(entries):
    return statistics.median(abs(entry.error_pct) for entry in entries)


def half_unit(word):
    """Half a unit in the last printed place of a number."""
    return 0.5 * 10.0 ** Decimal(word).as_tuple().exponent


def rounding_bound(own_word, kit_word):
    """The largest change of an entry's error in % that rounding both values to their printed digits can make.

    A constraint may be negative, so the bound takes magnitudes.
    """
    own, kit = abs(float(own_word)), abs(float(kit_word))
    return 100 * ((own + half_unit(own_word)) / (kit - half_unit(kit_word)) - own / kit)


def median_interval(entries):
    """The range in which the median absolute error of the unrounded values lies."""
    low = statistics.median(max(abs(entry.error_pct) - entry.bound_pct, 0.0) for entry in entries)
    high = statistics.median(abs(entry.error_pct) + entry.bound_pct for entry in entries)
    return low, high


# report.json

def _reference(report, path):
    checks = report.get("checks") if isinstance(report, dict) else None
    reference = checks.get("reference") if isinstance(checks, dict) else None
    if not isinstance(reference, dict):
        raise KitReportError(f"{path} has no reference check")
    items = reference.get("items")
    if not isinstance(items, list) or not items:
        raise KitReportError(f"{path}: the reference check has no items, so no corner was compared")
    return reference, items


def compared_corners(report, path):
    """{corner: (kind, item)} of the reference items of report.json."""
    _, items = _reference(report, path)
    compared = {}
    for item in items:
        name = item.get("name") if isinstance(item, dict) else None
        if not isinstance(name, str) or name.count("/") != 1 or not all(name.split("/")):
            raise KitReportError(f"{path}: reference item {item!r} is not named CORNER/KIND")
        corner, kind = name.split("/")
        if kind not in KINDS:
            raise KitReportError(f"{path}: reference item {name} is of kind {kind}, not {' or '.join(KINDS)}")
        # the twin table pairs corners by name, so the name must say the netlist that signoff judged
        if (kind == EXTRACTED) != corner.endswith(TWIN):
            raise KitReportError(f"{path}: reference item {name} is {kind}, and the corner's name says otherwise")
        if corner in compared:
            raise KitReportError(f"{path}: corner {corner} has more than one reference item")
        compared[corner] = (kind, item)
    return compared


def noted_corners(report, path):
    """{corner: reason} of the reference check's notes on corners that were not compared."""
    reference, _ = _reference(report, path)
    noted = {}
    for note in reference.get("notes", []):
        match = NOTE.fullmatch(note) if isinstance(note, str) else None
        if match:
            noted[match.group(1)] = match.group(2)
    return noted


@dataclass(frozen=True)
class Configuration:
    """One signoff folder: its report.json and the corners that its reference check compared or noted."""

    folder: Path
    report: dict
    compared: dict
    noted: dict

    @property
    def path(self):
        return self.folder / "report.json"

    @property
    def name(self):
        return self.report.get("name") or self.folder.name


def read_configuration(folder):
    folder = Path(folder)
    path = folder / "report.json"
    report = read_json(path, "signoff run", error=KitReportError)
    compared, noted = compared_corners(report, path), noted_corners(report, path)
    both = sorted(set(compared) & set(noted))
    if both:
        raise KitReportError(f"{path} notes {', '.join(both)} as not compared and has a reference item for it")
    return Configuration(folder, report, compared, noted)


def owners(configurations, corners):
    """{corner: configuration} of the one configuration that compares or notes each corner of the run."""
    if not configurations:
        raise KitReportError("no signoff folder was given")
    if not corners or len(set(corners)) != len(corners):
        raise KitReportError(f"the corners of the run are empty or repeat a name: {corners}")
    owner = {}
    for configuration in configurations:
        named = list(configuration.compared) + list(configuration.noted)
        foreign = [c for c in named if c not in corners]
        if foreign:
            raise KitReportError(f"{configuration.path} names {', '.join(foreign)}, which is not a corner of this run")
        for corner in named:
            if corner in owner:
                raise KitReportError(
                    f"corner {corner} is in the reference checks of both {owner[corner].path} and {configuration.path}"
                )
            owner[corner] = configuration
    silent = [c for c in corners if c not in owner]
    if silent:
        paths = ", ".join(str(configuration.path) for configuration in configurations)
        raise KitReportError(f"the corner {', '.join(silent)} of this run is neither compared nor noted in {paths}")
    return owner


def _figure(report, corner, kind, path):
    key = FIGURE.format(corner=corner, kind=kind)
    figures = report.get("figures")
    if not isinstance(figures, dict) or key not in figures:
        raise KitReportError(f"{path} has no figure {key}")
    return key, number(figures, key, path, error=KitReportError)


# reference CSV

def read_reference(path):
    """{(cell, arc, timing_type): [Entry]} of one corner's reference CSV, in the file's order."""
    if not path.is_file():
        raise KitReportError(f"{path} is missing, and signoff compared its corner")
    rows = []
    seen = set()
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None:
            raise KitReportError(f"{path} is empty")
        if tuple(header) != COLUMNS:
            raise KitReportError(f"{path}: header is {header}, expected {list(COLUMNS)}")
        for line, row in enumerate(reader, start=2):
            if len(row) != len(COLUMNS):
                raise KitReportError(f"{path} line {line}: cannot read {row}")
            table_name, index, own_word, kit_word = row[3:]
            if table_name not in TABLES:
                raise KitReportError(f"{path} line {line}: table {table_name!r} is not one of {', '.join(TABLES)}")
            if not index.strip() or not all(word.isdigit() for word in index.split()):
                raise KitReportError(f"{path} line {line}: index {index!r} is not a list of table positions")
            try:
                own, kit = float(own_word), float(kit_word)
            except ValueError:
                raise KitReportError(f"{path} line {line}: not a number in {row}") from None
            # a setup or hold may be zero or negative, a delay or slew may not
            positive = table_name in DELAY_TABLES
            if not (math.isfinite(own) and math.isfinite(kit)) or (positive and not (own > 0 and kit > 0)):
                raise KitReportError(f"{path} line {line}: a value is not a positive number in {row}")
            if abs(kit) <= 2 * half_unit(kit_word):
                raise KitReportError(f"{path} line {line}: the kit's value {kit_word} is too near zero for a relative error")
            if tuple(row[:5]) in seen:
                raise KitReportError(f"{path} line {line}: {' '.join(row[:5])} is given twice")
            seen.add(tuple(row[:5]))
            rows.append(row)
    if not rows:
        raise KitReportError(f"{path} has a header and no entries")

    arcs = {}
    for cell, arc, timing_type, table_name, index, own_word, kit_word in rows:
        error = error_pct(float(own_word), float(kit_word))
        entry = Entry((cell, arc, timing_type), table_name, index, error, rounding_bound(own_word, kit_word))
        arcs.setdefault(entry.arc, []).append(entry)
    return arcs


# histograms

def _safe(word):
    return re.sub(r"[^A-Za-z0-9_-]", "_", word)


def picture_name(corner, arc):
    return ".".join(_safe(word) for word in (corner, *arc)) + ".png"


def plot_arc(path, corner, arc, entries):
    errors = [entry.error_pct for entry in entries]
    low, high = math.floor(min(min(errors), 0)), math.ceil(max(max(errors), 0))
    high = max(high, low + 1)
    tables = [t for t in TABLES if any(entry.table == t for entry in entries)]

    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    axis.hist(
        [[entry.error_pct for entry in entries if entry.table == t] for t in tables],
        bins=np.linspace(low, high, BINS + 1),
        stacked=True,
        color=[COLOURS[t] for t in tables],
        label=tables,
    )
    axis.axvline(0, color="grey", linewidth=0.8)
    median = median_error(entries)
    axis.axvline(median, color="black", linestyle="--", linewidth=1, label=f"median {median:+.2f} %")
    axis.set_xlabel("error (ours - kit) / kit (%)")
    axis.set_ylabel("table entries")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    cell, pins, timing_type = arc
    axis.set_title(f"{cell} {pins} ({timing_type}) at {corner}, {len(entries)} entries", fontsize=9)
    figure.tight_layout()

    # Leave out the Software key, because it names the matplotlib version and would change an unchanged histogram.
    make_folder(path.parent)
    figure.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(figure)


# the report

def _arc_row(label, entries, picture, named=False):
    top = worst(entries)
    place = f"{top.table} {top.index}"
    return label + [
        str(len(entries)),
        f"{median_error(entries):+.3f}",
        f"{median_absolute_error(entries):.3f}",
        f"{top.error_pct:+.3f}",
        f"{' '.join(top.arc)}, {place}" if named else place,
        picture,
    ]


def _side(entries):
    """Signed median and worst error of one netlist's entries, or words where it was not compared."""
    if not entries:
        return [NOT_COMPARED, NOT_COMPARED]
    return [f"{median_error(entries):+.3f}", f"{worst(entries).error_pct:+.3f}"]


def twin_rows(plain, extracted):
    """Rows of the side-by-side table: each arc of either netlist, then the whole corner.

    Each side is {arc: [Entry]} of the delay and slew entries, or None where its corner was not compared.
    """
    plain, extracted = plain or {}, extracted or {}
    arcs = list(plain) + [arc for arc in extracted if arc not in plain]
    rows = [list(arc) + _side(plain.get(arc)) + _side(extracted.get(arc)) for arc in arcs]
    everything = [[entry for entries in side.values() for entry in entries] for side in (plain, extracted)]
    return rows + [[ALL_ARCS, "", ""] + _side(everything[0]) + _side(everything[1])]


def _check_figure(configuration, corner, group, entries, csv_path):
    """(key, signoff's figure, our median, low, high) of one group, or None for a group that signoff left out."""
    kind = configuration.compared[corner][0] if group == "delays" else group
    key = FIGURE.format(corner=corner, kind=kind)
    if not entries:
        if group == "delays" or key in (configuration.report.get("figures") or {}):
            raise KitReportError(f"{csv_path} has no {group} for {key}")
        return None
    key, figure = _figure(configuration.report, corner, kind, configuration.path)
    ours = median_absolute_error(entries)
    low, high = median_interval(entries)
    slack = RELATIVE * abs(figure)
    if not low - slack <= figure <= high + slack:
        raise KitReportError(
            f"{corner}: the median absolute error of the {group} of {csv_path} is {ours:.6f} % "
            f"({low:.6f} % to {high:.6f} % before rounding), and {configuration.path} gives {key} = {figure:.6f} %"
        )
    return key, figure, ours, low, high


def kit_report(signoff_dirs, out_dir, corners, run=None, command="oltherm report --kit"):
    """kit.md and a histogram for each arc of each compared corner under out_dir; returns their paths.

    signoff_dirs are the build/signoff/NAME folders of the configurations, and corners are the run's.
    """
    out_dir, corners = Path(out_dir), list(corners)
    configurations = [read_configuration(folder) for folder in signoff_dirs]
    owner = owners(configurations, corners)
    compared = [c for c in corners if c in owner[c].compared]

    # exactly one CSV for each compared corner of each folder
    tables = {}
    for configuration in configurations:
        models = configuration.folder / "models"
        written = {path.name[len("reference."):-len(".csv")] for path in models.glob("reference.*.csv")}
        stray = sorted(written - set(configuration.compared))
        if stray:
            raise KitReportError(f"{models} holds a reference CSV for {', '.join(stray)}, which signoff did not compare")
        for corner in configuration.compared:
            tables[corner] = read_reference(models / f"reference.{corner}.csv")

    # our medians against signoff's, one for the delays and slews and one for the constraints
    figures, groups = {}, {}
    for corner in compared:
        configuration = owner[corner]
        csv_path = configuration.folder / "models" / f"reference.{corner}.csv"
        for group, group_tables in GROUPS.items():
            arcs = {arc: [e for e in entries if e.table in group_tables] for arc, entries in tables[corner].items()}
            groups[(corner, group)] = {arc: entries for arc, entries in arcs.items() if entries}
            everything = [entry for entries in groups[(corner, group)].values() for entry in entries]
            found = _check_figure(configuration, corner, group, everything, csv_path)
            if found:
                figures[(corner, group)] = found

    commit, date = run or run_name()
    read = [
        [
            configuration.name,
            str(configuration.report.get("version", "not recorded")),
            configuration.folder.as_posix(),
            ", ".join(c for c in corners if c in configuration.compared) or "none",
        ]
        for configuration in configurations
    ]
    lines = [
        "# Kit comparison",
        "",
        "Generated by `oltherm report --kit`; edit the generator, not this file.",
        f"Written by `{command}` at commit {commit} on {date}, from report.json and the reference CSV files that "
        "`signoff run` left for the configurations below.",
        "",
    ]
    lines += table(TITLE_CONFIGURATIONS, ["configuration", "signoff", "folder", "corners compared"], read)
    lines += [
        "Signoff compares our Liberty with the kit's wherever the kit ships a library at the same process, voltage "
        "and temperature. The error of a table entry is 100 (ours - kit) / kit, at the index points of our tables, "
        "where signoff interpolates the kit's. An arc is a cell, its pins and its timing type, and its side state where "
        "it has several, which signoff gives after an @ (RESET_B-Q@!CLK is the clear with CLK low). Its cell_rise, "
        "cell_fall, rise_transition and fall_transition tables, or its rise_constraint and fall_constraint tables, are "
        "taken together. Each histogram stacks the tables in their own colours, and a dashed line marks the signed "
        "median. A constraint's error is taken against the magnitude of the kit's value, as signoff takes it. The worst error is the entry of the "
        "largest magnitude, with its sign, and the first in the CSV where two are equal. The histograms are drawn "
        "under build/reports/kit/ and are not committed.",
        "",
        "Signoff's figures for a corner are the median of the absolute error over every delay and slew entry, and the "
        "same over every constraint entry, not of the signed error. "
        "Signoff computes it before it rounds the values of the CSV. We recompute the median from the CSV together "
        "with the range that rounding to the printed digits leaves open, and stop if signoff's figure lies outside it. "
        "The signed median is given beside it and shows the direction of the bias.",
        "",
        f"An extracted corner carries the name of its plain twin with {TWIN} appended (tt_1p20V_25C{TWIN} beside "
        "tt_1p20V_25C) and the same conditions, and its benches take the netlists that `oltherm extract` writes from "
        "the kit's layouts. Signoff names the figure of its delays and slews `extracted` where a plain corner's is "
        "named `plain`, and judges it against the tighter bound of an extracted library.",
        "",
    ]
    pictures = []
    for corner in compared:
        kind, item = owner[corner].compared[corner]
        for group in GROUPS:
            if (corner, group) not in figures:
                continue
            arcs = groups[(corner, group)]
            rows = []
            for arc, entries in arcs.items():
                picture = out_dir / PICTURES / picture_name(corner, arc)
                if picture in pictures:
                    raise KitReportError(f"two arcs of {corner} give the file name {picture.name}")
                plot_arc(picture, corner, arc, entries)
                pictures.append(picture)
                rows.append(_arc_row(list(arc), entries, f"`{picture.relative_to(out_dir).as_posix()}`"))
            everything = [entry for entries in arcs.values() for entry in entries]
            rows.append(_arc_row([ALL_ARCS, "", ""], everything, "", named=True))
            header = ["cell", "arc", "timing type", "entries", "median error (%)", "median absolute error (%)",
                      "worst error (%)", "worst entry", "histogram"]
            title = TITLE_ARCS if group == "delays" else TITLE_CONSTRAINTS
            lines += table(title.format(corner=corner), header, rows)

            key, figure, ours, low, high = figures[(corner, group)]
            said = f"and its item {corner}/{kind} gave {item.get('status', 'no status')}. " if group == "delays" else (
                "which signoff records and does not judge. ")
            lines += [
                f"Signoff ({owner[corner].name}) gives {key} = {figure:.6f} %, {said}"
                f"The CSV gives {ours:.6f} %, and {low:.6f} % to {high:.6f} % before its values were rounded.",
                "",
            ]

    # each plain corner beside its extracted twin, whichever of the two was compared
    twins = []
    for corner in compared:
        base = corner[:-len(TWIN)] if owner[corner].compared[corner][0] == EXTRACTED else corner
        if base not in twins:
            twins.append(base)
    for base in twins:
        plain, extracted = (groups.get((name, "delays")) for name in (base, base + TWIN))
        header = ["cell", "arc", "timing type", "plain median error (%)", "plain worst error (%)",
                  "extracted median error (%)", "extracted worst error (%)"]
        lines += table(TITLE_NETLISTS.format(corner=base), header, twin_rows(plain, extracted))
    if twins:
        lines += [
            "These tables set the delays and slews of each plain corner beside those of its extracted twin. The "
            "medians are signed, so that they show which way the extracted netlist moves each arc, and the medians "
            "of the absolute error that signoff judges stand in the sections above. The last row of each table takes "
            f'every arc of its side together. An arc or corner that one side lacks reads "{NOT_COMPARED}" on that side.',
            "",
        ]

    skipped = [[corner, owner[corner].name, owner[corner].noted[corner]] for corner in corners if corner in owner[corner].noted]
    if skipped:
        lines += table(TITLE_NOT_COMPARED, ["corner", "configuration", "signoff's note"], skipped)
        lines += [
            "Signoff writes no reference CSV for these corners, because the kit ships no library at their process, "
            "voltage and temperature, so they have no histogram.",
            "",
        ]

    make_folder(out_dir)
    path = out_dir / "kit.md"
    write_text(path, "\n".join(lines))
    return [path] + pictures
