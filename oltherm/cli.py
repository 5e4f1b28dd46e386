"""The oltherm command."""

import argparse
import json
import sys
from pathlib import Path

from oltherm.cells import CELLS, sample_cells
from oltherm.corners import fixed_corners, select
from oltherm.devices import RELTOL, VGS_STEP, DeviceDataError, Settings
from oltherm.kit import KitError
from oltherm.stages import (
    BUILD,
    StageFailed,
    cells_stage,
    default_jobs,
    device_supply_stage,
    devices_stage,
    fits_stage,
    liberty_stage,
    timed,
)


def _cells(args):
    if args.cell:
        unknown = [c for c in args.cell if c not in CELLS]
        if unknown:
            raise SystemExit(f"oltherm: no entry for {', '.join(unknown)}")
        return args.cell
    return sample_cells(args.sample)


def _corners(args):
    return select(fixed_corners(), args.corner)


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


def cmd_ztc(args):
    if not args.devices:
        raise SystemExit("oltherm ztc: only --devices is built; the cell supply is on signoff/pending")
    device_supply(args)


def device_supply(args):
    with timed("ztc-devices"):
        result = device_supply_stage(args.jobs, args.build)
    for device, found in result["devices"].items():
        print(f"{device}: {found['supply_v']:.4f} V, change {found['change_pct']:+.4f} %, {len(found['probes'])} probes")


def cmd_check(args):
    from oltherm.checks import CHECKS, CheckFailed

    names = args.names or list(CHECKS)
    unknown = [n for n in names if n not in CHECKS]
    if unknown:
        raise SystemExit(f"oltherm check: no check {', '.join(unknown)}; known: {', '.join(CHECKS)}")
    failed = []
    for name in names:
        with timed(f"check {name}"):
            try:
                CHECKS[name](args.build, args.jobs)
            except (CheckFailed, DeviceDataError) as error:
                print(f"oltherm: {error}", file=sys.stderr)
                failed.append(name)
    if failed:
        raise SystemExit(f"oltherm check: FAIL in {', '.join(failed)}")


def cmd_report(args):
    from oltherm.report import device_report

    with timed("report"):
        for path in device_report(args.build):
            print(path)


def cmd_cells(args):
    with timed("cells"):
        cells_stage(_cells(args), _corners(args), args.jobs, args.build, progress=not args.quiet)


def cmd_liberty(args):
    with timed("liberty"):
        for path in liberty_stage(_cells(args), _corners(args), args.build):
            print(path)


def cmd_all(args):
    cmd_devices(args)
    cmd_fits(args)
    device_supply(args)
    cmd_cells(args)
    cmd_liberty(args)


def cmd_point(args):
    """Measure one point of one bench in a pool of one, bypassing no check."""
    from oltherm.measure import Point
    from oltherm.runs import Pool, measure_points

    cell = CELLS[args.cell_name]
    benches = {b.name: b for b in cell.benches()}
    if args.bench not in benches:
        raise SystemExit(f"oltherm: {args.cell_name} has benches {', '.join(benches)}")
    point = Point(args.vdd, args.temp, args.slew, args.load)
    with Pool(1, BUILD / "runs") as pool:
        job = (measure_points, benches[args.bench], [point], str((BUILD / "cache").resolve()), args.doublings)
        (result,) = pool.submit(*job).result()
    print(json.dumps(result, indent=1, sort_keys=True))


def cmd_pending(args):
    from oltherm.pending import PendingError, check, report

    try:
        report(check(args.path), args.path)
    except PendingError as error:
        raise SystemExit(f"oltherm pending: {error}") from None


def parser():
    top = argparse.ArgumentParser(prog="oltherm", description=__doc__)
    sub = top.add_subparsers(dest="command", required=True)

    def common(name, fn, help_text):
        p = sub.add_parser(name, help=help_text)
        p.add_argument("--build", type=Path, default=BUILD, help="build folder (default: build)")
        p.add_argument("--jobs", type=int, default=default_jobs(), help="worker processes (default: one a core)")
        p.set_defaults(fn=fn)
        return p

    def sweeps(p):
        p.add_argument("--vgs-step", type=float, default=VGS_STEP, help="gate step of the linear sweeps, V")
        p.add_argument("--reltol", type=float, default=RELTOL, help="ngspice reltol of the device benches")

    def stage(name, fn, help_text):
        p = common(name, fn, help_text)
        p.add_argument("--sample", help="a fixed sample of cells (ci)")
        p.add_argument("--cell", action="append", help="a cell by name; repeat for more")
        p.add_argument("--corner", action="append", help="a fixed corner by name; repeat for more")
        p.add_argument("--quiet", action="store_true", help="no progress bar")
        return p

    sweeps(common("devices", cmd_devices, "the Id table and the linear sweeps of both devices"))
    common("fits", cmd_fits, "thresholds, KT1, Ute and the model's supply from the device sweeps")
    p = common("ztc", cmd_ztc, "the supply at which |Id| is equal at 25 C and 125 C, by bisection")
    p.add_argument("--devices", action="store_true", help="of each device")
    p = common("check", cmd_check, "own checks against fresh ngspice -b runs (default: all)")
    p.add_argument("names", nargs="*", help="unseen, device-supply")
    common("report", cmd_report, "the device report: reports/devices.md and plots under build/reports")
    stage("cells", cmd_cells, "measure the cell tables at the fixed corners")
    stage("liberty", cmd_liberty, "write one Liberty file a corner")
    sweeps(stage("all", cmd_all, "every built stage in order"))

    p = sub.add_parser("point", help="measure one point of one bench")
    p.add_argument("cell_name")
    p.add_argument("bench")
    p.add_argument("--vdd", type=float, required=True)
    p.add_argument("--temp", type=float, required=True)
    p.add_argument("--slew", type=float, required=True, help="ns")
    p.add_argument("--load", type=float, required=True, help="pF")
    p.add_argument("--doublings", type=int, default=0, help="start with the gaps doubled this often")
    p.set_defaults(fn=cmd_point)

    p = sub.add_parser("pending", help="fail when signoff/pending is unreadable or names an accuracy check")
    p.add_argument("path", nargs="?", default="signoff/pending")
    p.set_defaults(fn=cmd_pending)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.fn(args)
    except (StageFailed, KitError, DeviceDataError, KeyError, FileNotFoundError) as error:
        print(f"oltherm: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
