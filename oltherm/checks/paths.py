"""Whole timed paths of the mapped design against one transistor-level ngspice -b run a corner.

The deck holds the kit's subcircuit for every instance of the mapped netlist, from the plain netlist
or at an extracted corner from each cell's extracted one, and the SPEF's own resistors and
capacitors, with the clock and data driven by ramps of the SDC's slew. Each path's arrival at every
pin is measured from the clock port's crossing of the launching edge, and the path-end arrival of
each OpenSTA report, from the SPEF and from the SDF, is held to the direct one.
"""

import re
import sys

from oltherm import spef as spf
from oltherm import sta
from oltherm.cells import CELLS
from oltherm.checks.common import CheckFailed, parallel, run_folder, verdict
from oltherm.corners import CornerError, all_corners
from oltherm.decks import _env
from oltherm.extract import ExtractError, netlist_file
from oltherm.files import StageFailed, write_text
from oltherm.kit import kit_from_env, liberty_header, subckt_ports
from oltherm.liberty.reader import read_library
from oltherm.markdown import table
from oltherm.measure import NS, PF, fmt, full_ramp, thresholds
from oltherm.netlist import NetlistError, read_netlist
from oltherm.provenance import run_name
from oltherm.spice import SpiceError, batch_run
from oltherm.timing import check_sta_library, read_variant

PATH_ERROR_PCT = 10.0
# OpenSTA's wire capacitance against the model's, to catch a slip in the SPEF's unit header
CAP_READBACK_PCT = 1.0
CLOCK_SLEW_NS = 0.1
# the first clock edge launches rising data and the second falling data
RESET_NS = 0.5
FIRST_EDGE_NS = 2.0
PERIOD_NS = 8.0
STEP_PS = 2.0
# stages shorter than this have no error in percent, only in picoseconds
SHORT_STAGE_NS = 1e-3

NODE = re.compile(r"[^A-Za-z0-9_]")


class PathDeckError(ValueError):
    pass


def node_name(name):
    """A SPICE node for a net or SPEF node; ':' and '/' and escapes become '_'."""
    return "n_" + NODE.sub("_", name)


def pin_nodes(netlist, wires):
    """The node of each (instance, pin) and each port: the SPEF node on a wired net, else the net's."""
    nodes = {}
    for net, entry in netlist.connections().items():
        wired = wires.get(net)
        for instance, pin in entry["pins"]:
            key = f"{instance}:{pin}"
            if wired is not None and key in wired["nodes"]:
                nodes[(instance, pin)] = node_name(key)
            elif wired is not None:
                raise PathDeckError(f"the SPEF of {net} has no node {key}")
            else:
                nodes[(instance, pin)] = node_name(net)
        for port in entry["ports"]:
            if wired is not None and port in wired["nodes"]:
                nodes[(None, port)] = node_name(port)
            else:
                nodes[(None, port)] = node_name(net)
    return nodes


def wires_of(spef_nets):
    """Nodes, resistors and capacitors of each SPEF net, with a node of its own for every internal point."""
    wires = {}
    for net, data in spef_nets.items():
        nodes = {node for node, _ in data["conns"]}
        nodes |= {node for node, _ in data["caps"]}
        nodes |= {a for a, _, _ in data["resistors"]} | {b for _, b, _ in data["resistors"]}
        wires[net] = {"nodes": nodes, **data}
    return wires


def port_sources(netlist, variant, vdd, ramp_ns):
    """PWL points of each input port: the clock, the data, the reset and the held enables."""
    e1, period = FIRST_EDGE_NS, PERIOD_NS
    high, low = fmt(vdd), "0"

    def ramp(points):
        return [(f"{t * NS:.6g}", level) for t, level in points]

    clock = [(0, low)]
    for start, level in ((e1, high), (e1 + period / 2, low), (e1 + period, high), (e1 + 1.5 * period, low)):
        clock += [(start, clock[-1][1]), (start + ramp_ns, level)]
    # data is high for the first edge and low for the second, changed while the clock is low
    change = e1 + 0.6 * period
    data = [(0, high), (change, high), (change + ramp_ns, low)]
    reset = [(0, low), (RESET_NS, low), (RESET_NS + ramp_ns, high)]
    sources = {"clk": ramp(clock), "din": ramp(data), "rst_n": ramp(reset)}
    if variant["gated"]:
        sources["gdin"] = ramp(data)
        sources["gate_en"] = ramp([(0, high)])
    if variant.get("latch_port"):
        sources[variant["latch_port"]] = ramp([(0, high if int(variant["latch_level"]) else low)])
    missing = [p for p, d in netlist.ports.items() if d == "input" and p not in sources]
    extra = [p for p in sources if p not in netlist.ports]
    if missing or extra:
        raise PathDeckError(f"the netlist's inputs do not match the deck's sources: missing {missing}, unknown {extra}")
    return sources


def launch_edge_ns(edge):
    """Start of the clock edge that launches rising or falling data."""
    return FIRST_EDGE_NS if edge == "rise" else FIRST_EDGE_NS + PERIOD_NS


def pin_node(nodes, pin):
    """The node of an OpenSTA pin name (instance/pin, or a port)."""
    instance, _, name = pin.rpartition("/")
    key = (instance or None, name)
    if key not in nodes:
        raise PathDeckError(f"no node for the pin {pin}")
    return nodes[key]


def meas_lines(reports, nodes, vdd, header):
    """One meas a pin of each path, named by the path, the edge and the pin's place in it."""
    th = thresholds(header)
    lines = []
    for (name, edge), report in reports.items():
        start = launch_edge_ns(edge) * NS
        for k, stage in enumerate(report["stages"]):
            node = pin_node(nodes, stage["pin"])
            side = "output" if stage["cell"] not in ("in", "out") and _is_output(stage) else "input"
            level = th[side][stage["edge"]] * vdd
            lines.append(
                f"meas tran {name}_{edge}_{k} when v({node})={fmt(level)} {stage['edge']}=1 td={fmt(start)}"
            )
    return lines


def _is_output(stage):
    cell = CELLS.get(stage["cell"])
    pin = stage["pin"].rpartition("/")[2]
    return cell is not None and pin in cell.outputs


def cell_netlists(build, corner, netlist, kit):
    """The files that the deck includes for the cells: the kit's plain netlist, or at an extracted
    corner the extracted file of each cell that the mapped netlist instantiates."""
    files = []
    for cell in sorted({instance.cell for instance in netlist.instances}):
        path = netlist_file(build, cell, corner.netlist) or kit.netlist.name
        if path not in files:
            files.append(path)
    return files


def render_deck(corner, netlist, spef_nets, variant, reports, kit, header, build):
    """The whole-design deck of one corner and the meas names of each path's pins."""
    includes = cell_netlists(build, corner, netlist, kit)
    wires = wires_of(spef_nets)
    nodes = pin_nodes(netlist, wires)
    ramp_ns = full_ramp(CLOCK_SLEW_NS, header) / NS
    sources = port_sources(netlist, variant, corner.vdd, ramp_ns)

    instances = []
    for instance in netlist.instances:
        ports = subckt_ports(kit.netlist, instance.cell)
        ordered = []
        for port in ports:
            if port in ("VDD", "VSS"):
                ordered.append(port)
            elif port in instance.pins:
                ordered.append(nodes[(instance.name, port)])
            else:
                ordered.append(node_name(f"{instance.name}:{port}"))
        unknown = set(instance.pins) - set(ports)
        if unknown:
            raise PathDeckError(f"{instance.name} ({instance.cell}) has pins {sorted(unknown)} that its subcircuit lacks")
        instances.append({"name": node_name(instance.name)[2:], "cell": instance.cell, "nodes": ordered})

    resistors, capacitors = [], []
    for net, wire in wires.items():
        for k, (a, b, ohm) in enumerate(wire["resistors"]):
            resistors.append((f"_{node_name(net)}_{k}", node_name(a), node_name(b), fmt(ohm)))
        for k, (node, pf) in enumerate(wire["caps"]):
            capacitors.append((f"_{node_name(net)}_{k}", node_name(node), fmt(pf * PF)))

    stop = (FIRST_EDGE_NS + 1.5 * PERIOD_NS + ramp_ns) * NS
    text = _env.get_template("paths.sp.j2").render(
        corner=corner.name,
        includes=includes,
        temp=fmt(corner.temp),
        vdd=fmt(corner.vdd),
        sources=sources,
        nodes={port: nodes[(None, port)] for port in sources},
        instances=instances,
        resistors=resistors,
        capacitors=capacitors,
        step=fmt(STEP_PS * 1e-12),
        stop=fmt(stop),
        meas=meas_lines(reports, nodes, corner.vdd, header),
    )
    return text


# judging

def direct_arrivals(meas, reports):
    """Arrival in ns of each path's pins from the direct run, from the clock port's crossing."""
    arrivals = {}
    for (name, edge), report in reports.items():
        times = []
        for k in range(len(report["stages"])):
            key = f"{name}_{edge}_{k}"
            if key not in meas:
                raise CheckFailed(f"ngspice printed no {key}")
            times.append(meas[key])
        arrivals[(name, edge)] = [(t - times[0]) / NS for t in times]
    return arrivals


def error_pct(value, reference):
    return 100 * (value - reference) / reference


def stage_name(before, after, nets):
    """A stage by what it is: a cell's arc by cell and pins, a wire by its net, since instance names move."""
    first, _, first_pin = before["pin"].rpartition("/")
    second, _, second_pin = after["pin"].rpartition("/")
    if first and first == second:
        return f"{after['cell']} {first_pin} to {second_pin}"
    return f"net {nets.get(after['pin'], after['pin'])}"


def judge_path(report, direct, nets=None, limit=PATH_ERROR_PCT):
    """Path-end error and every stage's error of one STA report against the direct arrivals.

    nets names the net at each pin, as instance/pin or port.
    """
    nets = nets or {}
    stages = report["stages"]
    if len(direct) != len(stages):
        raise CheckFailed(f"{len(stages)} pins in the report, {len(direct)} direct arrivals")
    end_sta, end_direct = stages[-1]["arrival_ns"], direct[-1]
    if not end_direct > 0:
        raise CheckFailed(f"the direct arrival at {stages[-1]['pin']} is {end_direct} ns")
    records = []
    for k in range(1, len(stages)):
        sta_ns = stages[k]["arrival_ns"] - stages[k - 1]["arrival_ns"]
        direct_ns = direct[k] - direct[k - 1]
        records.append({
            "from": stages[k - 1]["pin"],
            "to": stages[k]["pin"],
            "stage": stage_name(stages[k - 1], stages[k], nets),
            "edge": stages[k]["edge"],
            "sta_ns": sta_ns,
            "direct_ns": direct_ns,
            "error_ps": 1e3 * (sta_ns - direct_ns),
            "error_pct": error_pct(sta_ns, direct_ns) if abs(direct_ns) >= SHORT_STAGE_NS else None,
        })
    end_error = error_pct(end_sta, end_direct)
    return {
        "end": stages[-1]["pin"],
        "sta_ns": end_sta,
        "direct_ns": end_direct,
        "error_pct": end_error,
        "within": abs(end_error) <= limit,
        "stages": records,
    }


def worst_path(records):
    """The path record with the largest |error_pct|; of equal ones, the first."""
    if not records:
        raise CheckFailed("no path to judge")
    return max(records, key=lambda record: abs(record["error_pct"]))


def worst_stage(records):
    """The stage with the largest |error_pct| of all paths, stages without a percent left out."""
    stages = [dict(stage, path=r["path"], data=r.get("data"), source=r["source"])
              for r in records for stage in r["stages"] if stage["error_pct"] is not None]
    if not stages:
        raise CheckFailed("no stage to judge")
    return max(stages, key=lambda stage: abs(stage["error_pct"]))


def judge_caps(sta_nets, model, spef_totals, limit=CAP_READBACK_PCT):
    """OpenSTA's wire capacitance of each wired net against the model's and the SPEF's sum."""
    records, failures = [], []
    for net, intended in model.items():
        if net not in sta_nets or net not in spef_totals:
            failures.append(f"net {net}: no capacitance from OpenSTA or the SPEF")
            continue
        sta_pf, spef_pf, model_pf = sta_nets[net]["wire_pf"], spef_totals[net].capacitance_pf, intended.capacitance_pf
        record = {"net": net, "sta_pf": sta_pf, "spef_pf": spef_pf, "model_pf": model_pf,
                  "sta_error_pct": error_pct(sta_pf, model_pf), "spef_error_pct": error_pct(spef_pf, model_pf)}
        records.append(record)
        for what in ("sta", "spef"):
            if not abs(record[f"{what}_error_pct"]) <= limit:
                failures.append(
                    f"net {net}: {what.upper() if what == 'spef' else 'OpenSTA'} gives {record[f'{what}_pf'] * 1e3:.4g} fF "
                    f"of wire, the model {model_pf * 1e3:.4g} fF"
                )
    return records, failures


# one corner

def sta_reports(folder, corner, variant):
    """The path and net reports of the SPEF run and the paths of the SDF run of one corner."""
    paths = sta.design_paths(variant["nets"], variant["gated"])
    runs = {}
    for source in ("spef", "sdf"):
        log = folder / f"{corner}.sta_{source}.log"
        if not log.is_file():
            raise CheckFailed(f"{log} is missing; run oltherm sta first")
        lines = log.read_text().splitlines()
        try:
            runs[source] = {"paths": sta.parse_paths(lines, paths)}
            if source == "spef":
                runs[source]["nets"] = sta.parse_nets(lines)
                missing = set(variant["nets"]) - set(runs[source]["nets"])
                if missing:
                    raise sta.StaError(f"no capacitance of {sorted(missing)}")
        except sta.StaError as error:
            raise CheckFailed(f"{log}: {error}") from None
    return runs


def corner_check(build, corner, variant, kit, header, folder):
    """Records and failures of one corner: its paths from both reports and its wired nets."""
    synth = build / "synth"
    try:
        netlist = read_netlist(synth / f"{corner.name}.v")
        spef_nets = spf.read_spef(synth / f"{corner.name}.spef")
        spef_totals = spf.read_spef_totals(synth / f"{corner.name}.spef")
        wires = [w for w in spf.read_wires(spf.WIRES) if w.net in variant["nets"]]
        model = spf.wire_totals(wires, {w.layer: spf.layer_rc(kit.tech_lef, w.layer) for w in wires})
    except (NetlistError, spf.SpefError, OSError) as error:
        raise CheckFailed(str(error)) from None
    runs = sta_reports(synth, corner.name, variant)

    try:
        deck = render_deck(corner, netlist, spef_nets, variant, runs["spef"]["paths"], kit, header, build)
    except (PathDeckError, ExtractError) as error:
        raise CheckFailed(f"{corner.name}: {error}") from None
    try:
        meas = batch_run(deck, folder / corner.name, kit)
    except SpiceError as error:
        raise CheckFailed(f"{corner.name}: the direct run failed: {str(error).splitlines()[0]}") from None
    direct = direct_arrivals(meas, runs["spef"]["paths"])
    pin_nets = {f"{i}/{p}" if i else p: net for net, entry in netlist.connections().items()
                for i, p in entry["pins"] + [(None, port) for port in entry["ports"]]}

    records, failures = [], []
    for source, run in runs.items():
        for key, report in run["paths"].items():
            if [s["pin"] for s in report["stages"]] != [s["pin"] for s in runs["spef"]["paths"][key]["stages"]]:
                failures.append(f"{corner.name}: the {source} report of {key[0]} {key[1]} passes other pins than the SPEF one")
                continue
            record = {"corner": corner.name, "path": key[0], "data": key[1], "source": source,
                      **judge_path(report, direct[key], pin_nets)}
            records.append(record)
            if not record["within"]:
                failures.append(
                    f"{corner.name} {key[0]} {key[1]} data ({source}): OpenSTA {record['sta_ns']:.4f} ns at {record['end']}, "
                    f"direct {record['direct_ns']:.4f} ns, {record['error_pct']:+.2f} %"
                )
    caps, cap_failures = judge_caps(runs["spef"]["nets"], model, spef_totals)
    caps = [dict(c, corner=corner.name) for c in caps]
    totals = {net: figures["total_pf"] for net, figures in runs["spef"]["nets"].items()}
    return records, caps, totals, failures + [f"{corner.name}: {f}" for f in cap_failures]


def paths_check(build, jobs, corners=None):
    """Every mapped corner's paths against its direct run; writes build/checks/paths.json and the report."""
    kit = kit_from_env()
    header = liberty_header(kit.liberty)
    try:
        known = {c.name: c for c in all_corners()}
    except (CornerError, FileNotFoundError) as error:
        raise CheckFailed(str(error)) from None
    mapped = sorted(p.stem for p in (build / "synth").glob("*.v")) if (build / "synth").is_dir() else []
    names = corners or mapped
    if not names:
        raise CheckFailed(f"{build / 'synth'} holds no mapped netlist; run oltherm map first")
    unknown = [n for n in names if n not in known]
    if unknown:
        raise CheckFailed(f"no corner named {', '.join(unknown)}")

    folder = run_folder(build / "checks" / "runs", "paths")
    calls = []
    for name in names:
        try:
            variant = read_variant(build, name)
        except StageFailed as error:
            raise CheckFailed(str(error)) from None
        # the timed paths are the library's, so it must be the one written at the corner's supply and temperature
        read_library(build / "lib" / f"oltherm_{name}.lib", known[name], CheckFailed)
        check_sta_library(build, name, CheckFailed)
        calls.append((corner_check, build, known[name], variant, kit, header, folder))
    results = parallel(jobs, calls)

    records, caps, totals, failures = [], [], {}, []
    for name, (corner_records, corner_caps, corner_totals, corner_failures) in zip(names, results):
        records += corner_records
        caps += corner_caps
        totals[name] = corner_totals
        failures += corner_failures
    result = {
        "limits": {"path_error_pct": PATH_ERROR_PCT, "cap_readback_pct": CAP_READBACK_PCT},
        "paths": records,
        "nets": caps,
        "net_total_pf": totals,
        "worst": {name: worst_path([r for r in records if r["corner"] == name]) for name in names},
        "worst_stage": {name: worst_stage([r for r in records if r["corner"] == name]) for name in names},
        "ngspice_runs": len(names),
    }
    result["report"] = str(write_report(build / "reports" / "paths.md", result, names))
    for name in names:
        w, s = result["worst"][name], result["worst_stage"][name]
        print(
            f"check paths: {name} worst path end {w['error_pct']:+.2f} % ({w['path']} {w['data']} data, {w['source']}), "
            f"worst stage {s['error_pct']:+.2f} % ({s['stage']}, {s['path']} {s['data']} data, {s['source']})",
            file=sys.stderr,
        )
    return verdict(build, "paths", result, failures)


def _pct(value):
    return "n/a" if value is None else f"{value:+.2f}"


def write_report(path, result, corners, run=None):
    """reports/paths.md: the worst path-end and stage error of each corner and the wires' read-back."""
    commit, date = run or run_name()
    lines = [
        "# Timed paths against direct runs",
        "",
        f"Written by `oltherm check paths` at commit {commit} on {date}. Each corner's mapped netlist was timed "
        "by OpenSTA from its SPEF and, in a fresh run, from the SDF that the first run wrote. It was also run "
        "once at transistor level in a fresh `ngspice -b` with the same wires. An error is OpenSTA's arrival "
        f"against the direct one, both from the clock port's crossing. A path end may be off by at most {PATH_ERROR_PCT:g} %. "
        "The kit gives no temperature coefficient for its metals, so the wires are the same at every corner.",
        "",
    ]
    rows = []
    for name in corners:
        for source in ("spef", "sdf"):
            mine = [r for r in result["paths"] if r["corner"] == name and r["source"] == source]
            if mine:
                w = worst_path(mine)
                rows.append([name, source.upper(), f"{w['path']}, {w['data']} data", f"{w['sta_ns']:.4f}",
                             f"{w['direct_ns']:.4f}", _pct(w["error_pct"])])
    lines += table("Worst path end", ["corner", "report", "path", "OpenSTA (ns)", "direct (ns)", "error (%)"], rows)

    rows = []
    for name in corners:
        s = result["worst_stage"][name]
        rows.append([name, s["source"].upper(), f"{s['path']}, {s['data']} data: {s['stage']} ({s['edge']})",
                     f"{s['sta_ns']:.4f}", f"{s['direct_ns']:.4f}", _pct(s["error_pct"])])
    lines += table("Worst stage", ["corner", "report", "stage", "OpenSTA (ns)", "direct (ns)", "error (%)"], rows)

    rows = []
    for net in dict.fromkeys(c["net"] for c in result["nets"]):
        mine = [c for c in result["nets"] if c["net"] == net]
        read = sorted(c["sta_pf"] * 1e3 for c in mine)
        rows.append([net, f"{mine[0]['model_pf'] * 1e3:.3f}", f"{mine[0]['spef_pf'] * 1e3:.3f}",
                     f"{read[0]:.3f}" if read[0] == read[-1] else f"{read[0]:.3f} to {read[-1]:.3f}", str(len(mine))])
    lines += table("Wire capacitance", ["net", "model (fF)", "SPEF (fF)", "OpenSTA (fF)", "corners"], rows)
    write_text(path, "\n".join(lines) + "\n")
    return path
