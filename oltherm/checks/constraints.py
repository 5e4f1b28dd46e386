"""Constraint and pulse-width tables against a direct search of their own in fresh ngspice -b runs.

One entry of each constraint kind of every cell, of each of the clock gate's four tables and of a
pulse width is searched again with decks that carry their own .temp line and the checks' own step and
error control. A table that takes the slower of several orders is searched in each of them. Each
stay-put table's entry is also run once at its written value with a 1 ps step, where the output must
stay put, because a step boundary moves with the time step.
"""

import math
import sys

from oltherm import constraints as con
from oltherm.checks.common import DELAY_ERROR_PCT, DELAY_ERROR_PS, CheckFailed, parallel, run_folder, verdict
from oltherm.checks.direct import CHECK_OPTIONS, CHECK_STEP
from oltherm.constraints import constraint_path, read_constraint_file
from oltherm.corners import CornerError, all_corners
from oltherm.decks import render
from oltherm.kit import constraint_index, kit_from_env, liberty_header
from oltherm.search import SearchError, find_boundary, stay_margin
from oltherm.spice import SpiceError, batch_run, read_wrdata

# the entry of each table that is searched again, by its position in the constrained and related index
ENTRY = (1, 2)
# Above the index's first slew every pulse width is the pin's full ramp, so the first entry is searched.
PULSE_ENTRY = 0
# the stay-put rerun's step
FINE_STEP_S = 1e-12
# Attempts of a direct run that ngspice aborts with "timestep too small": (edges shifted, share of
# the step). The abort comes from a time point that falls within about 1e-24 s of a ramp's corner or
# of the stop, so it follows the grid and not the error control, and a third step breaks the grid.
ATTEMPTS = ((False, 1.0), (True, con.RETRY_STEP), (False, con.RETRY_STEP ** 2))
# The tables searched again, each by one of its benches: every kind of each cell, every stay table of
# the cells added after the first three, the clock gate's four tables, the non-sequential arcs and
# two of SCE's four tables in both orders, and a pulse width of each cell.
CHECKED = (
    "sg13g2_dfrbp_1.setup.d_rise",
    "sg13g2_dfrbp_1.hold.d_fall",
    "sg13g2_dfrbp_1.recovery.reset_b_rise",
    "sg13g2_dfrbp_1.removal.reset_b_rise",
    "sg13g2_dfrbp_1.mpw.clk_high",
    "sg13g2_dfrbp_1.mpw.reset_b_low.clk1",
    "sg13g2_dfrbpq_2.setup.d_rise",
    "sg13g2_dfrbpq_2.hold.d_fall",
    "sg13g2_dfrbpq_2.recovery.reset_b_rise",
    "sg13g2_dfrbpq_2.removal.reset_b_rise",
    "sg13g2_dfrbpq_2.mpw.reset_b_low.clk1",
    "sg13g2_sdfbbp_1.setup.d_rise",
    "sg13g2_sdfbbp_1.setup.scd_rise",
    "sg13g2_sdfbbp_1.hold.scd_fall",
    "sg13g2_sdfbbp_1.setup.sce_rise.d1_scd0",
    "sg13g2_sdfbbp_1.hold.sce_fall.d1_scd0",
    "sg13g2_sdfbbp_1.recovery.reset_b_rise",
    "sg13g2_sdfbbp_1.removal.reset_b_rise",
    "sg13g2_sdfbbp_1.recovery.set_b_rise",
    "sg13g2_sdfbbp_1.removal.set_b_rise",
    "sg13g2_sdfbbp_1.non_seq_setup.set_b_rise",
    "sg13g2_sdfbbp_1.non_seq_hold.set_b_rise",
    "sg13g2_sdfbbp_1.mpw.reset_b_low.clk1",
    "sg13g2_sdfbbp_1.mpw.set_b_low.clk1",
    "sg13g2_dlhq_1.setup.d_rise",
    "sg13g2_dlhq_1.hold.d_fall",
    "sg13g2_dllrq_1.setup.d_rise",
    "sg13g2_dllrq_1.hold.d_rise",
    "sg13g2_dllrq_1.hold.d_fall",
    "sg13g2_dllrq_1.recovery.reset_b_rise",
    "sg13g2_dllrq_1.removal.reset_b_rise",
    "sg13g2_dllrq_1.mpw.gate_n_low",
    "sg13g2_lgcp_1.setup.gate_rise",
    "sg13g2_lgcp_1.setup.gate_fall",
    "sg13g2_lgcp_1.hold.gate_rise",
    "sg13g2_lgcp_1.hold.gate_fall",
    "sg13g2_lgcp_1.mpw.clk_high",
)


class DirectRunner:
    """One bench at one condition in fresh ngspice -b decks; counts its runs."""

    def __init__(self, bench, condition, kit, header, folder, step=None):
        self.bench, self.condition, self.kit, self.header, self.folder = bench, condition, kit, header, folder
        self.step = step or CHECK_STEP
        self.runs = 0

    def result(self, offset_ns):
        """The run's result; a run that ngspice aborts is repeated as ATTEMPTS gives, and fails after the last."""
        for attempt, (shifted, share) in enumerate(ATTEMPTS):
            try:
                return self._run(offset_ns, shifted, share)
            except SpiceError as error:
                if not error.timestep_abort or attempt == len(ATTEMPTS) - 1:
                    raise

    def _run(self, offset_ns, shifted, share=1.0):
        bench, condition = self.bench, self.condition
        _, stop, _, _ = con.schedule(bench, condition, offset_ns, self.header, shifted)
        vectors = list(dict.fromkeys((bench.output,) + tuple(bench.outputs)))
        control = ["set wr_singlescale", "set wr_vecnames", "wrdata out.txt " + " ".join(f"v({v.lower()})" for v in vectors)]
        deck = render(bench, self.kit, con.params(bench, condition, offset_ns, self.header, shifted), options=CHECK_OPTIONS, direct=True,
                      temp=condition.temp, step=self.step * share, stop=stop, meas=control)
        self.runs += 1
        folder = self.folder / f"run{self.runs}"
        batch_run(deck, folder, self.kit)
        columns = read_wrdata(folder / "out.txt", ["time"] + [f"v({v.lower()})" for v in vectors])
        waves = {"time": columns["time"], **{v: columns[f"v({v.lower()})"] for v in vectors}}
        if not con.outputs_settled(bench, waves, condition, stop):
            raise CheckFailed(f"{folder}: an output of {bench.name} has not settled at the end of the run")
        return con.judge_run(bench, waves, condition, offset_ns, self.header, shifted)

    def margin(self, offset_ns, reference_ns):
        try:
            result = self.result(offset_ns)
        except con.PulseTooShort:
            return math.inf
        return con.margin(self.bench, result, reference_ns, self.condition.vdd)


def direct_search(bench, condition, written, kit, header, folder):
    """One bench's boundary searched from a window around the written value; (value in ns, runs)."""
    runner = DirectRunner(bench, condition, kit, header, folder)
    reference = None
    if bench.rule == "switch":
        far = con.far_offset(condition, header)
        reference = con.checked_reference(bench, runner.result(far), far, condition.vdd, CheckFailed)
    found = find_boundary(lambda x: runner.margin(x, reference), bench.rule, written, con.WARM_WIDTH_NS)
    return found.value, runner.runs


def direct_entry(bench, condition, written, kit, header, folder):
    """The entry searched again in each bench of its table, the slower taken, and a 1 ps run of a stay-put table."""
    benches = con.table_benches(bench)
    record = {"bench": bench.name, "written_ns": written, "ngspice_runs": 0}
    orders = {}
    for each in benches:
        value, runs = direct_search(each, condition, written, kit, header, folder / (each.order or "run"))
        orders[each.order or each.name] = value
        record["ngspice_runs"] += runs
    record["direct_ns"] = max(orders.values())
    if len(benches) > 1:
        record["orders_ns"] = orders

    if bench.rule == "stay":
        fine = DirectRunner(bench, condition, kit, header, folder / "fine", step=FINE_STEP_S)
        excursion = fine.result(written)["excursion_v"]
        record["fine_excursion_v"] = excursion
        record["fine_stays"] = stay_margin(excursion, condition.vdd) <= 0
        record["ngspice_runs"] += fine.runs
    return record


def judge_entry(record, limit_pct=DELAY_ERROR_PCT, limit_ps=DELAY_ERROR_PS):
    """Failures of one entry: the written value against the direct search, and the 1 ps run."""
    failures = []
    error_ps = 1e3 * (record["written_ns"] - record["direct_ns"])
    bound_ps = max(limit_pct / 100 * 1e3 * abs(record["direct_ns"]), limit_ps)
    record["error_ps"] = error_ps
    record["within"] = abs(error_ps) <= bound_ps
    if not record["within"]:
        failures.append(
            f"{record['bench']}: written {record['written_ns'] * 1e3:.2f} ps, direct search {record['direct_ns'] * 1e3:.2f} ps "
            f"({error_ps:+.2f} ps, more than {bound_ps:.2f} ps)"
        )
    if record.get("fine_stays") is False:
        failures.append(
            f"{record['bench']}: at the written {record['written_ns'] * 1e3:.2f} ps a 1 ps step moves the output by "
            f"{record['fine_excursion_v']:.3g} V, more than a tenth of the swing"
        )
    return failures


def written_value(build, bench, corner):
    """The written entry of a bench's table at a corner, from the constraint stage's file made at its conditions."""
    path = constraint_path(build, bench.cell, corner.name)
    data = read_constraint_file(path, bench.cell, corner, CheckFailed)
    try:
        if bench.pulse:
            (entry,) = [e for e in data["pulse_widths"] if e["pin"] == bench.pin]
            value = entry["high" if bench.side == "rise" else "low"][PULSE_ENTRY]
        else:
            (entry,) = [e for e in data["constraints"] if (e["pin"], e["related_pin"], e["timing_type"]) ==
                        (bench.pin, bench.related, bench.timing_type)]
            value = entry[bench.side][ENTRY[0]][ENTRY[1]]
    except (ValueError, KeyError, TypeError, IndexError) as error:
        raise CheckFailed(f"{path}: no usable entry for {bench.name} ({error!r})") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CheckFailed(f"{path}: the entry of {bench.name} is {value!r}")
    return float(value)


def constraints_check(build, jobs):
    """The checked entries of every corner that has constraint tables."""
    kit = kit_from_env()
    header = liberty_header(kit.liberty)
    index, pulse_index = constraint_index(kit.liberty)
    try:
        corners = {c.name: c for c in all_corners()}
    except (CornerError, FileNotFoundError) as error:
        raise CheckFailed(str(error)) from None
    files = sorted((build / "cells").glob("*/*.constraints.json")) if (build / "cells").is_dir() else []
    if not files:
        raise CheckFailed(f"{build / 'cells'} holds no constraint tables; run oltherm constraints first")
    unknown = [path for path in files if path.name.split(".")[0] not in corners]
    if unknown:
        raise CheckFailed(f"{unknown[0]} is of a corner that no limits file or found_supply.toml names")
    present = sorted({path.name.split(".")[0] for path in files})

    folder = run_folder(build / "checks" / "runs", "constraints")
    calls, absent = [], set()
    for name in present:
        corner = corners[name]
        for bench_name in CHECKED:
            bench = con.CONSTRAINT_BENCHES[bench_name]
            if not constraint_path(build, bench.cell, name).is_file():
                absent.add(bench.cell)
                continue
            if bench.pulse:
                condition = con.condition_of(bench, corner.vdd, corner.temp, pulse_index[PULSE_ENTRY], None)
            else:
                condition = con.condition_of(bench, corner.vdd, corner.temp, index[0][ENTRY[0]], index[1][ENTRY[1]])
            written = written_value(build, bench, corner)
            calls.append((direct_entry, bench, condition, written, kit, header, folder / name / bench.name))
    if absent:
        print(f"check constraints: {', '.join(sorted(absent))} have no constraint tables in {build} at one or more "
              f"of {', '.join(present)}, so their entries there are not searched", file=sys.stderr)
    try:
        records = parallel(jobs, calls)
    except (SpiceError, SearchError, con.ConstraintError) as error:
        raise CheckFailed(f"a direct search failed: {str(error).splitlines()[0]}") from None

    failures = []
    for record in records:
        failures += judge_entry(record)
        print(
            f"check constraints: {record['bench']} written {record['written_ns'] * 1e3:+.2f} ps, "
            f"direct {record['direct_ns'] * 1e3:+.2f} ps"
            + "".join(f", {order} {value * 1e3:+.2f} ps" for order, value in record.get("orders_ns", {}).items())
            + (f", 1 ps step excursion {record['fine_excursion_v']:.3g} V" if "fine_excursion_v" in record else ""),
            file=sys.stderr,
        )
    result = {"limits": {"error_pct": DELAY_ERROR_PCT, "error_ps": DELAY_ERROR_PS}, "entries": records,
              "ngspice_runs": sum(r["ngspice_runs"] for r in records), "cells_without_tables": sorted(absent)}
    return verdict(build, "constraints", result, failures)
