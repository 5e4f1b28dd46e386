"""Fresh ngspice -b runs of the device and cell benches, with their own .temp and .param lines."""

from oltherm import devices as dev
from oltherm import supply as sup
from oltherm.cells import CELLS
from oltherm.checks.common import CheckFailed, parallel
from oltherm.decks import render
from oltherm.measure import MAX_DOUBLINGS, NS, RETRY_STEP, SETTLE_LEAD, deck_params, fmt, schedule, settled, thresholds
from oltherm.spice import SpiceError, batch_run, read_wrdata

# The direct runs' step and error control are the checks' own and never the bench's, so that a
# fault in the bench's settings cannot reach the reference that is meant to catch it.
CHECK_STEP = 2e-12
CHECK_OPTIONS = "method=gear trtol=1 reltol=1e-4"


def direct_currents(oxide, settings, temp, vdd, folder):
    """|Id| of every device of an oxide at one supply and temperature from a fresh ngspice -b operating point."""
    devices = dev.device_map([oxide])
    control = ["op"] + [f"let id_{m} = i({d.id_source})" for m, d in devices.items()]
    control.append("print " + " ".join(f"id_{m}" for m in devices))
    deck = dev.bench_text(oxide, "id", settings, direct=True, temp=temp, vdd=vdd, control=control)
    meas = batch_run(deck, folder)
    currents = {}
    for model, device in devices.items():
        value = meas.get(f"id_{model}")
        if value is None:
            raise CheckFailed(f"{folder}: ngspice printed no id_{model}")
        sign = device.id_vector[1]
        if not sign * value > 0:
            raise CheckFailed(f"{folder}: |Id| of {model} is {sign * value}, not positive")
        currents[model] = sign * value
    return currents


def direct_sweeps(oxide, settings, temp, folder):
    """The linear sweeps of every device of an oxide at one temperature from a fresh ngspice -b."""
    devices = dev.device_map([oxide])
    vectors = {m: f"i({d.linear_source})" for m, d in devices.items()}
    control = [
        f"dc vg 0 {dev.num(oxide.vgs_stop_v)} {dev.num(settings.vgs_step)}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata linear.txt " + " ".join(vectors.values()),
    ]
    deck = dev.bench_text(oxide, "linear", settings, direct=True, temp=temp, control=control)
    batch_run(deck, folder)
    columns = read_wrdata(folder / "linear.txt", ["v-sweep"] + list(vectors.values()))
    sweeps = {}
    for model, device in devices.items():
        current = device.linear_vector[1] * columns[vectors[model]]
        if not all(value > 0 for value in current):
            raise CheckFailed(f"{folder}: |Id| of {model} is not positive over the sweep")
        sweeps[model] = (columns["v-sweep"], current)
    return sweeps


def direct_edges(bench, point, folder, kit, header, netlist=None, step=CHECK_STEP, options=CHECK_OPTIONS, shifted=False):
    """Delay and library transition in ns of each measured output edge of a delay bench at one point,
    from a fresh ngspice -b deck.

    The deck carries its own .temp line and meas lines, and by default the checks' own step and error
    control. It includes netlist, the absolute path of the cell's extracted netlist, or the kit's
    plain one for None. A run that ngspice aborts with "timestep too small" is repeated once with
    every edge shifted and the step shortened, as a table point's is. The output must sit at the other
    rail before each measured edge; if it does not, the gaps are doubled, at most three times.
    """
    th = thresholds(header)
    output, related = bench.output.lower(), bench.related.lower()
    edges = [out_dir for _, out_dir in bench.measured]
    if not edges or len(set(edges)) != len(edges):
        raise CheckFailed(f"{bench.name}: a direct run names each measured edge by its direction, so it takes one of each, not {edges}")
    for doublings in range(MAX_DOUBLINGS + 1):
        starts, stop = schedule(bench, point, header, doublings, shifted)
        meas = []
        for index, out_dir in bench.measured:
            in_dir = "rise" if bench.edges[index].level else "fall"
            before = starts[index] - SETTLE_LEAD
            # the transition runs from the first slew threshold that the edge passes to the second
            first, second = ("lower", "upper") if out_dir == "rise" else ("upper", "lower")
            meas += [
                f"meas tran before_{out_dir} find v({output}) at={fmt(before)}",
                f"meas tran delay_{out_dir} trig v({related}) val={fmt(th['input'][in_dir] * point.vdd)} td={fmt(before)} "
                f"{in_dir}=1 targ v({output}) val={fmt(th['output'][out_dir] * point.vdd)} td={fmt(starts[index])} {out_dir}=1",
                f"meas tran slew_{out_dir} trig v({output}) val={fmt(th[first][out_dir] * point.vdd)} td={fmt(starts[index])} "
                f"{out_dir}=1 targ v({output}) val={fmt(th[second][out_dir] * point.vdd)} td={fmt(starts[index])} {out_dir}=1",
            ]
        deck = render(
            bench, kit, deck_params(bench, point, header, doublings, shifted), options=options, direct=True, temp=point.temp,
            step=step, stop=stop, meas=meas, netlist=netlist,
        )
        try:
            values = batch_run(deck, folder / f"{bench.name}_d{doublings}{'_shifted' if shifted else ''}", kit)
        except SpiceError as error:
            if shifted or not error.timestep_abort:
                raise
            return direct_edges(bench, point, folder, kit, header, netlist, step * RETRY_STEP, options, shifted=True)
        missing = [f"{kind}_{edge}" for edge in edges for kind in ("before", "delay", "slew") if f"{kind}_{edge}" not in values]
        if missing:
            raise CheckFailed(f"{folder}: ngspice printed no {', '.join(missing)}")
        # a rising output leaves the low rail, a falling one the high rail
        at_rail = all(settled(values[f"before_{edge}"], point.vdd) == (0 if edge == "rise" else 1) for edge in edges)
        if at_rail:
            found = {
                "delay": {edge: values[f"delay_{edge}"] / NS for edge in edges},
                "transition": {edge: values[f"slew_{edge}"] / th["derate"] / NS for edge in edges},
            }
            for kind, measured in found.items():
                if not all(value > 0 for value in measured.values()):
                    raise CheckFailed(f"{folder}: a {kind} of {bench.name} is not positive: {measured}")
            return found
    raise CheckFailed(f"{folder}: {bench.output} of {bench.name} is not at the other rail before an edge after {MAX_DOUBLINGS} doublings")


def direct_delays(bench, point, folder, kit, header, netlist=None):
    """Delay in ns of each measured output edge of a delay bench at one point, from direct_edges."""
    return direct_edges(bench, point, folder, kit, header, netlist)["delay"]


def reference_delays(cases, folder, jobs, kit, header, netlists=None):
    """Slowest rise and fall over the side states, and their mean, for each (cell, temp, vdd) by direct runs.

    netlists gives each cell's netlist as direct_delays takes it; without it every cell runs on the
    kit's plain netlist. A cell that netlists leaves out fails rather than falling back to the plain one.
    Returns the delays by case and the number of ngspice -b runs.
    """
    calls, keys = [], []
    for name, temp, vdd in cases:
        if netlists is not None and name not in netlists:
            raise CheckFailed(f"{name}: no netlist is given for its direct runs")
        netlist = netlists[name] if netlists is not None else None
        for bench in CELLS[name].reference_arc().benches:
            where = folder / f"{name}_{temp:g}C_{vdd:.4f}V"
            calls.append((direct_delays, bench, sup.reference_point(vdd, temp), where, kit, header, netlist))
            keys.append((name, temp, vdd))
    try:
        delays = parallel(jobs, calls)
    except SpiceError as error:
        raise CheckFailed(f"a direct run failed: {str(error).splitlines()[0]}") from None
    grouped = {}
    for key, value in zip(keys, delays):
        grouped.setdefault(key, []).append({"values": {"delay": value}})
    return {key: sup.slowest_edges(results) for key, results in grouped.items()}, len(calls)
