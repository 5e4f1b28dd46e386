"""The mapped netlists under build/synth against their libraries, the design variant and the Yosys log."""

import sys
from pathlib import Path

from oltherm import synth
from oltherm.checks.common import parallel, verdict
from oltherm.netlist import NetlistError, read_netlist
from oltherm.files import StageFailed


def judge_corner(build, corner, design, nets):
    """The record and the failures of one corner's map."""
    library = build / "lib" / f"{synth.LIBRARY_PREFIX}{corner}.lib"
    netlist_path = build / "synth" / f"{corner}.v"
    log = build / "synth" / f"{corner}.log"
    record = {"library": str(library), "netlist": str(netlist_path), "log": str(log)}
    failures = []

    try:
        cells = synth.read_cells(library)
        variant = synth.pick_variant(cells, design, str(library))
    except StageFailed as error:
        return record, [f"{corner}: {error}"]
    record["variant"] = variant.name

    # Yosys log
    if not log.is_file():
        failures.append(f"{corner}: the Yosys log {log} is missing")
    else:
        text = log.read_text()
        if "End of script." not in text:
            failures.append(f"{corner}: the Yosys log {log} does not end its script")
        warnings = synth.yosys_warnings(text)
        latched = [synth.latch_warning(message, design.module) for message in warnings]
        record["warnings"] = warnings
        for message, signal in zip(warnings, latched):
            if signal not in variant.latch_warnings:
                failures.append(f"{corner}: unexpected Yosys warning: {message}")
        for signal in variant.latch_warnings:
            if signal not in latched:
                failures.append(f"{corner}: no latch warning for {signal}, which {variant.name} infers")

    # netlist
    try:
        netlist = read_netlist(netlist_path)
        connections = netlist.connections()
        for target in netlist.aliases:
            netlist.net(target)
    except NetlistError as error:
        failures.append(f"{corner}: {error}")
        return record, failures
    if netlist.module != design.module:
        failures.append(f"{corner}: the netlist's module is {netlist.module}, not {design.module}")
    ports = {**dict.fromkeys(variant.inputs, "input"), **dict.fromkeys(variant.outputs, "output")}
    if netlist.ports != ports:
        failures.append(f"{corner}: ports {netlist.ports}, where {variant.name} has {ports}")

    for instance in netlist.instances:
        if instance.cell not in cells:
            failures.append(f"{corner}: {instance.name} is a {instance.cell}, which {library.name} does not hold")
    for expression in netlist.expressions:
        failures.append(f"{corner}: an assign of an expression: {expression}")
    for target, source in sorted(netlist.aliases.items()):
        if netlist.ports.get(target) != "output":
            failures.append(f"{corner}: assign {target} = {source} does not drive an output port")

    counts = synth.group_counts(netlist, cells)
    record["counts"] = counts
    for key, count in counts.items():
        if count != variant.counts[key]:
            failures.append(f"{corner}: {count} {synth.COUNT_NAMES[key]}, where {variant.name} maps {variant.counts[key]}")

    # wires and the latch enable
    for net in nets:
        if net in variant.nets:
            pins = connections.get(netlist.net(net), {}).get("pins", [])
            if net not in netlist.wires or len(pins) < 2:
                failures.append(f"{corner}: the wire {net} of {variant.name} is not a net between two pins")
        elif net in netlist.wires:
            failures.append(f"{corner}: the wire {net} is in the netlist, but {variant.name} has none")
    for net in variant.nets:
        if net not in nets:
            failures.append(f"{corner}: {variant.name} names {net}, which {synth.WIRES} does not")
    if variant.latch_port is not None:
        pins = connections.get(netlist.net(variant.latch_port), {}).get("pins", [])
        groups = {instance.name: getattr(cells.get(instance.cell), "group", None) for instance in netlist.instances}
        if not any(groups[name] == "latch" for name, _ in pins):
            failures.append(f"{corner}: the latch port {variant.latch_port} reaches no latch")
    return record, failures


def mapping_check(build, jobs):
    """Every written library's mapped netlist: its cells, assigns, register counts, wires and Yosys warnings."""
    build = Path(build)
    corners, failures = [], []
    for library in sorted((build / "lib").glob(f"{synth.LIBRARY_PREFIX}*.lib")):
        try:
            corners.append(synth.corner_of(library))
        except StageFailed as error:
            failures.append(str(error))
    for netlist in sorted((build / "synth").glob("*.v")):
        if netlist.stem not in corners:
            failures.append(f"{netlist} has no library {build / 'lib' / (synth.LIBRARY_PREFIX + netlist.stem + '.lib')}")
    if not corners:
        failures.append(f"no {synth.LIBRARY_PREFIX}*.lib under {build / 'lib'}")

    try:
        design = synth.read_design()
        nets = synth.wire_nets()
    except StageFailed as error:
        return verdict(build, "mapping", {"corners": {}, "ngspice_runs": 0}, failures + [str(error)])

    judged = parallel(jobs, [(judge_corner, build, corner, design, nets) for corner in corners])
    result = {"corners": {}, "ngspice_runs": 0}
    for corner, (record, corner_failures) in zip(corners, judged):
        result["corners"][corner] = record
        failures += corner_failures
        if not corner_failures:
            print(f"check mapping: {corner} as {record['variant']}, {synth.counts_text(record['counts'])}", file=sys.stderr)
    return verdict(build, "mapping", result, failures)
