"""The oltherm command."""

import argparse
import json
import math
import shlex
import sys
from pathlib import Path

from oltherm.cells import CELLS, SAMPLES
from oltherm.corners import FOUND_NAMES, CornerError, all_corners, plain_corners, sample_corners
from oltherm.devices import RELTOL, VGS_STEP, Settings
from oltherm.extract import ExtractError
from oltherm.files import DataError, StageFailed
from oltherm.kit import KitError, extrapolated
from oltherm.runs import JobFailed
from oltherm.stages import (
    BUILD,
    cell_supply_stage,
    cells_stage,
    default_jobs,
    device_supply_stage,
    devices_stage,
    fits_stage,
    liberty_stage,
    sweep_stage,
    swept_cells,
    timed,
)


# signoff writes its reports here, whatever build folder oltherm uses
SIGNOFF_OUT = Path("build/signoff")


class Parser(argparse.ArgumentParser):
    """Refuses a bad command line in one line, with exit 2."""

    def error(self, message):
        self.exit(2, f"{self.prog}: error: {message}\n")


class Refused(ValueError):
    """A name on the command line that no cell, sample, corner, check or bench has."""


# values of the command line

def _number(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text!r} is not a finite number")
    return value


def _above_zero(text, what):
    value = _number(text)
    if not value > 0:
        raise argparse.ArgumentTypeError(f"{what} is not above zero")
    return value


def supply(text):
    return _above_zero(text, f"a supply of {text} V")


def temperature(text):
    return _number(text)


def slew(text):
    return _above_zero(text, f"a slew of {text} ns")


def load(text):
    value = _number(text)
    if value < 0:
        raise argparse.ArgumentTypeError(f"a load of {text} pF is negative")
    return value


def positive(text):
    return _above_zero(text, text)


def _whole(text, least):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < least:
        raise argparse.ArgumentTypeError(f"{text} is below {least}")
    return value


def count(text):
    return _whole(text, 1)


def doublings(text):
    return _whole(text, 0)


# names of the command line, resolved before any stage runs

def _known(what, names, known, among=""):
    """Refuse the names that are not among known, in one line that lists the known ones."""
    unknown = [name for name in names if name not in known]
    if unknown:
        raise Refused(f"no {what} {', '.join(unknown)}{among}; known: {', '.join(known) or 'none'}")


def _sample(args):
    sample = getattr(args, "sample", None)
    if sample is not None:
        _known("sample", [sample], list(SAMPLES))
    return sample


def _cells(args):
    """The named cells, or a sample's, or every cell."""
    sample = _sample(args)
    if args.cell:
        _known("cell", args.cell, list(CELLS))
        return list(dict.fromkeys(args.cell))
    return list(SAMPLES[sample]) if sample else list(CELLS)


def _full(args):
    """A run over every built cell, as opposed to a sample or chosen cells."""
    return not args.sample and not args.cell


def _supply_cells(args):
    """The named or sample cells, or in a full run every built cell (one with a sweep table), in table order."""
    if not _full(args):
        return _cells(args)
    built = set(swept_cells(args.build))
    return [name for name in CELLS if name in built]


def _corners(args):
    """The named corners, or a sample's, or every corner."""
    corners = all_corners()
    if args.corner:
        known = {c.name: c for c in corners}
        _known("corner", args.corner, list(known))
        return [known[name] for name in dict.fromkeys(args.corner)]
    return sample_corners(_sample(args), corners)


def check_names(args):
    """Resolve every cell, sample, corner, check and bench name of the command line, or refuse it.

    Runs straight after the command line is read, so that a misspelt name stops the command before
    any stage has run or written anything.
    """
    if hasattr(args, "cell"):
        _cells(args)
    else:
        _sample(args)
    if hasattr(args, "corner"):
        _corners(args)
    if hasattr(args, "constraint_corner"):
        constraint_corners(args)
    if args.command == "check":
        from oltherm.checks import CHECKS

        _known("check", args.names, list(CHECKS))
    if args.command == "point":
        _known("bench", [args.bench], [b.name for b in CELLS[args.cell_name].benches()], f" of {args.cell_name}")


# stages


def cmd_devices(args):
    with timed("devices"):
        for path in devices_stage(args.jobs, Settings(args.vgs_step, args.reltol), args.build):
            print(path)


def cmd_fits(args):
    with timed("fits"):
        result = fits_stage(args.build)
    for device, fit in result["devices"].items():
        print(
            f"{fit['model']}: vt0 {fit['vt0']:+.4f} V, KT1 {fit['kt1']:+.4f} V, Ute {fit['ute']:+.3f}, "
            f"supply from the model {fit['predicted_supply_v']:.4f} V"
        )


def cmd_extract(args):
    from oltherm.extract import extract_stage
    from oltherm.kit import kit_from_env

    with timed("extract"):
        for path in extract_stage(_cells(args), args.build, args.jobs, kit_from_env()):
            print(path)


def cmd_ztc(args):
    if args.devices:
        device_supply(args)
    if args.cells:
        cell_supply(args)


def device_supply(args):
    with timed("ztc-devices"):
        result = device_supply_stage(args.jobs, args.build)
    for device, found in result["devices"].items():
        print(f"{device}: {found['supply_v']:.4f} V, change {found['change_pct']:+.4f} %, {len(found['probes'])} probes")


def cell_supply(args):
    netlists = getattr(args, "netlists", None)
    extracted = None if netlists is None else netlists == "both"
    with timed("ztc-cells"):
        result = cell_supply_stage(_supply_cells(args), args.jobs, args.build, full=_full(args), extracted=extracted)
    for name, entry in result["cells"].items():
        if "no_crossing" in entry:
            low, high = entry["no_crossing"]["low"], entry["no_crossing"]["high"]
            print(f"{name}: no found supply, {low['change_pct']:+.3f} % at {low['vdd_v']:.2f} V and {high['change_pct']:+.3f} % at {high['vdd_v']:.2f} V")
        else:
            print(f"{name}: {entry['supply_v']:.4f} V, change {entry['change_pct']:+.4f} %, {len(entry['probes'])} probes")
    for name, entry in result.get("extracted", {}).items():
        if "no_crossing" in entry:
            print(f"{name} (extracted): no found supply")
        else:
            print(f"{name} (extracted): {entry['supply_v']:.4f} V, change {entry['change_pct']:+.4f} %, {len(entry['probes'])} probes")
    print(f"shared supply {result['shared_v']:.2f} V")


def cmd_sweep(args):
    with timed("sweep"):
        for path in sweep_stage(_cells(args), args.jobs, args.build, progress=not args.quiet, extra=getattr(args, "temp", None) or ()):
            print(path)


def cmd_check(args):
    from oltherm.checks import CHECKS, DEFAULT, CheckFailed

    names = args.names or DEFAULT
    if (args.corner or args.arcs) and "convergence" not in names:
        raise SystemExit("oltherm check: --corner and --arcs choose the convergence check's list, and that check is not run")
    failed = []
    for name in names:
        options = {}
        if name == "convergence":
            options = {"corner_names": args.corner, "arcs": args.arcs or "all"}
        with timed(f"check {name}"):
            try:
                CHECKS[name](args.build, args.jobs, **options)
            except (CheckFailed, DataError, KitError) as error:
                print(f"oltherm: {error}", file=sys.stderr)
                failed.append(name)
    if failed:
        raise SystemExit(f"oltherm check: FAIL in {', '.join(failed)}")


def cmd_report(args):
    from oltherm.provenance import run_name
    from oltherm.report import ReportError, cell_report, device_report, publish
    from oltherm.supply import extra_temperatures

    # named before the first report is written, which would make the tree look changed
    run = run_name()
    if args.kit:
        kit_stage(args, run)
        return
    extra = extra_temperatures(args.temp or ())
    if extra:
        with timed("sweep"):
            sweep_stage(swept_cells(args.build), args.jobs, args.build, progress=not args.quiet, extra=extra, grid=False)
    with timed("report"):
        try:
            paths = device_report(args.build, run=run) + cell_report(args.build, run=run, command=shlex.join(["oltherm", *args.argv]))
        except ReportError as error:
            raise StageFailed(str(error)) from None
    if args.publish:
        paths += publish(paths)
    for path in paths:
        print(path)


def kit_stage(args, run):
    from oltherm.kit_report import KitReportError, kit_report
    from oltherm.report import publish

    with timed("report --kit"):
        try:
            paths = kit_report(
                [SIGNOFF_OUT / name for name in args.signoff or ["oltherm_ci"]], args.build / "reports",
                [c.name for c in sample_corners(_sample(args), all_corners())], run=run,
                command=shlex.join(["oltherm", *args.argv]),
            )
        except KitReportError as error:
            raise StageFailed(str(error)) from None
    if args.publish:
        paths += publish(paths)
    for path in paths:
        print(path)


def cmd_cells(args):
    with timed("cells"):
        cells_stage(_cells(args), _corners(args), args.jobs, args.build, progress=not args.quiet)


def cmd_liberty(args):
    cells, constrained = constraint_corners(args)
    with timed("liberty"):
        for path in liberty_stage(_cells(args), _corners(args), args.build, cells, constrained):
            print(path)


def constraint_corners(args):
    """The cells with constraint benches and the plain corners of their tables.

    `all` and `liberty` take constraint corners among the run's own corners only: by default the
    found-supply corners among them, so that a run with --corner measures or writes no constraint
    table at a corner it did not name. `constraints` takes both found-supply corners by default.
    A named corner outside those is refused; `all` names every one of them.
    """
    from oltherm.constraint_stage import cell_benches

    plain = plain_corners()
    if args.command == "constraints":
        among, where = plain, "plain corners"
    else:
        run = {c.name for c in _corners(args)}
        among, where = [c for c in plain if c.name in run], "plain corners of the run"
    known = {c.name: c for c in among}
    names = getattr(args, "constraint_corner", None)
    if not names:
        corners = [c for c in among if c.name in FOUND_NAMES.values()]
    elif names == ["all"]:
        corners = among
    else:
        _known("constraint corner", names, list(known), f" among the {where}")
        corners = [known[name] for name in dict.fromkeys(names)]
    cells = [name for name in _cells(args) if cell_benches(name)]
    return cells, corners


def cmd_constraints(args):
    from oltherm.constraint_stage import constraints_stage

    cells, corners = constraint_corners(args)
    if not corners:
        print("constraints: the run names no found-supply corner and no --constraint-corner; none measured", file=sys.stderr)
        return
    if not cells:
        print("constraints: no cell of the run has constraint benches yet; none measured", file=sys.stderr)
        return
    with timed("constraints"):
        for path in constraints_stage(cells, corners, args.jobs, args.build, progress=not args.quiet):
            print(path)


def cmd_map(args):
    from oltherm.synth import map_stage

    with timed("map"):
        for result in map_stage(args.build, args.jobs):
            print(result["netlist"])


def cmd_spef(args):
    from oltherm.timing import spef_stage

    with timed("spef"):
        for path in spef_stage(args.build):
            print(path)


def cmd_sta(args):
    from oltherm.timing import sta_stage

    with timed("sta"):
        sta_stage(args.build, args.jobs)


def cmd_all(args):
    cells, corners = _cells(args), _corners(args)
    print(f"oltherm all: {len(cells)} cells ({', '.join(cells)}) at {len(corners)} corners "
          f"({', '.join(c.name for c in corners)})", file=sys.stderr, flush=True)
    cmd_devices(args)
    cmd_fits(args)
    device_supply(args)
    cmd_sweep(args)
    cmd_extract(args)
    cell_supply(args)
    cmd_cells(args)
    cmd_constraints(args)
    cmd_liberty(args)
    cmd_map(args)
    cmd_spef(args)
    cmd_sta(args)


def cmd_point(args):
    """Measure one point of one bench in a pool of one, bypassing no check."""
    from oltherm.measure import Point
    from oltherm.runs import Pool, measure_points

    cell = CELLS[args.cell_name]
    benches = {b.name: b for b in cell.benches()}
    point = Point(args.vdd, args.temp, args.slew, args.load)
    note = extrapolated(args.temp)
    if note:
        print(f"oltherm point: {note}", file=sys.stderr)
    with Pool(1, args.build / "runs") as pool:
        job = (measure_points, benches[args.bench], [point], str((args.build / "cache").resolve()), args.doublings)
        (result,) = pool.submit(*job).result()
    if note:
        result["model_extrapolation"] = note
    print(json.dumps(result, indent=1, sort_keys=True))


def cmd_pending(args):
    from oltherm.pending import PendingError, check, release_check, report

    try:
        report((release_check if args.release else check)(args.path), args.path)
    except PendingError as error:
        raise SystemExit(f"oltherm pending: {error}") from None


def parser():
    top = Parser(prog="oltherm", description=__doc__)
    sub = top.add_subparsers(dest="command", required=True)

    def common(name, fn, help_text):
        p = sub.add_parser(name, help=help_text)
        p.add_argument("--build", type=Path, default=BUILD, help="build folder (default: build)")
        p.add_argument("--jobs", type=count, default=default_jobs(), help="worker processes (default: one a core)")
        p.set_defaults(fn=fn)
        return p

    def sweeps(p):
        p.add_argument("--vgs-step", type=positive, default=VGS_STEP, help="gate step of the linear sweeps, V")
        p.add_argument("--reltol", type=positive, default=RELTOL, help="ngspice reltol of the device benches")
        return p

    def cell_choice(p):
        p.add_argument("--sample", help="a fixed sample of cells (ci)")
        p.add_argument("--cell", action="append", help="a cell by name; repeat for more")
        p.add_argument("--quiet", action="store_true", help="no progress bar")
        return p

    def stage(name, fn, help_text):
        p = cell_choice(common(name, fn, help_text))
        p.add_argument("--corner", action="append", help="a corner by name, fixed or found-supply; repeat for more")
        return p

    sweeps(common("devices", cmd_devices, "the Id table and the linear sweeps of every device entry"))
    common("fits", cmd_fits, "thresholds, KT1, Ute and the model's supply from the device sweeps")
    p = cell_choice(common("sweep", cmd_sweep, "the reference-point delay of each cell over VDD and temperature"))
    p.add_argument("--temp", type=temperature, action="append", help="C, a temperature beside the grid's; repeat for more")
    p = cell_choice(common("ztc", cmd_ztc, "the supply at which |Id| or the mean delay is equal at 25 C and 125 C"))
    group = p.add_argument_group("what to bisect (one at least)")
    group.add_argument("--devices", action="store_true", help="each device's |Id|")
    group.add_argument("--cells", action="store_true", help="each cell's mean clock-to-Q delay; with no --sample or --cell, every built cell")
    p.add_argument("--netlists", choices=("plain", "both"),
                   help="bisect the cells on the plain netlists, or on the extracted ones as well "
                        "(default: both in a run over every built cell, else plain)")
    p = common("check", cmd_check, "own checks against fresh ngspice -b runs (default: all)")
    p.add_argument("names", nargs="*", help="unseen, device-supply, found-supply, mapping, paths, constraints, convergence, "
                   "direction (after oltherm report); unseen-devices, the device half of unseen, runs only when named")
    p.add_argument("--corner", action="append",
                   help="a fixed corner of the convergence check in place of each cell's slowest and fastest; repeat for more")
    p.add_argument("--arcs", choices=("all", "reference"),
                   help="the convergence check's arcs: every arc (default) or each cell's reference arc alone")
    p = common("report", cmd_report, "devices.md, cells.md and their plots under build/reports")
    p.add_argument("--temp", type=temperature, action="append", help="C, sweep every swept cell at this temperature too; repeat for more")
    p.add_argument("--publish", action="store_true", help="copy the Markdown reports to reports/, where they are committed")
    p.add_argument("--kit", action="store_true", help="only kit.md and the kit histograms, from signoff's reference CSV files")
    p.add_argument("--sample", help="with --kit: the sample whose corners the configurations cover (ci)")
    p.add_argument("--signoff", action="append",
                   help="signoff configuration whose build/signoff/NAME to read; repeat for more (default: oltherm_ci)")
    p.add_argument("--quiet", action="store_true", help="no progress bar")
    stage("cells", cmd_cells, "measure the cell tables at the fixed, found-supply and extracted corners")
    p = cell_choice(common("constraints", cmd_constraints, "measure the constraint and pulse-width tables"))
    p.add_argument("--constraint-corner", action="append", help="a corner by name, or all (default: the found-supply pair)")
    p = stage("liberty", cmd_liberty, "write one Liberty file a corner")
    p.add_argument("--constraint-corner", action="append", help="a corner whose constraint tables to write, or all (default: the found-supply pair)")
    cell_choice(common("extract", cmd_extract, "signoff extract of each cell into build/extracted, checked against the kit's netlist"))
    common("map", cmd_map, "map the path design with Yosys to each written library, into build/synth")
    common("spef", cmd_spef, "one SPEF a mapped corner from synth/wires.toml and the kit's technology LEF")
    common("sta", cmd_sta, "OpenSTA on each mapped corner from its SPEF, then from the SDF that it wrote")
    p = sweeps(stage("all", cmd_all, "every built stage in order"))
    p.add_argument("--constraint-corner", action="append", help="a corner of the constraint tables, or all (default: the found-supply pair)")

    p = sub.add_parser("point", help="measure one point of one bench")
    p.add_argument("cell_name", choices=sorted(CELLS))
    p.add_argument("bench")
    p.add_argument("--vdd", type=supply, required=True, help="V")
    p.add_argument("--temp", type=temperature, required=True, help="C; outside -40 C to 125 C the models extrapolate")
    p.add_argument("--slew", type=slew, required=True, help="ns")
    p.add_argument("--load", type=load, required=True, help="pF")
    p.add_argument("--doublings", type=doublings, default=0, help="start with the gaps doubled this often")
    p.add_argument("--build", type=Path, default=BUILD, help="build folder (default: build)")
    p.set_defaults(fn=cmd_point)

    p = sub.add_parser("pending", help="fail when signoff/pending is unreadable, names an accuracy check or misses a strict xfail")
    p.add_argument("path", nargs="?", default="signoff/pending")
    p.add_argument("--release", action="store_true", help="fail also when the file holds any row")
    p.set_defaults(fn=cmd_pending)
    return top


def main(argv=None):
    top = parser()
    args = top.parse_args(argv)
    args.argv = list(sys.argv[1:] if argv is None else argv)
    if args.command == "ztc" and not (args.devices or args.cells):
        top.error("ztc needs --devices, --cells or both")
    try:
        check_names(args)
        args.fn(args)
    except Refused as error:
        top.error(str(error))
    except (StageFailed, JobFailed, KitError, DataError, CornerError, ExtractError, KeyError) as error:
        text = str(error).strip().splitlines()
        print(f"oltherm: {text[0] if text else type(error).__name__}", file=sys.stderr)
        return 1
    except OSError as error:
        # a file where a folder should be, an unreadable or unwritable file: its name and the reason
        where = f"{error.filename}: " if error.filename else ""
        print(f"oltherm: {where}{error.strerror or str(error).strip().splitlines()[0]}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
