"""The Yosys mapping of the whole-path design onto each written library.

A library need not hold every cell, and Yosys maps the same RTL differently with each set of cells.
So we read the cells and their state groups from the library, pick the design variant that this set
can map without an inverter or a constant, and run Yosys with that variant's defines.
"""

import re
import shutil
import subprocess
import sys
import tomllib
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from oltherm.files import StageFailed, make_folder, write_json, write_text
from oltherm.liberty.reader import LibertyError, parse_liberty
from oltherm.netlist import NetlistError, read_netlist

SYNTH = Path(__file__).resolve().parent.parent / "synth"
VARIANTS = SYNTH / "variants.toml"
WIRES = SYNTH / "wires.toml"
YOSYS = "yosys"
YOSYS_TIMEOUT_S = 600
LIBRARY_PREFIX = "oltherm_"

# state groups as the map counts them, and as messages name them
GROUPS = {"ff": "flip_flops", "latch": "latches", "clock_gate": "clock_gates"}
COUNT_NAMES = {"flip_flops": "flip-flops", "latches": "latches", "clock_gates": "clock gates"}
LATCH_SENSES = ("high", "low", "none")


@dataclass(frozen=True)
class LibraryCell:
    name: str
    # "ff", "latch", "clock_gate", or None for a cell without state
    group: str | None
    # attributes of the ff or latch group
    state: dict


@dataclass(frozen=True)
class Variant:
    name: str
    latch: str
    gated: bool
    defines: tuple
    counts: dict
    nets: tuple
    inputs: tuple
    outputs: tuple
    # the input that holds the latch open, and the level that does it
    latch_port: str | None
    latch_level: int | None
    latch_warnings: tuple

    def record(self):
        """The variant as the path scripts read it."""
        return {"name": self.name, "defines": list(self.defines), "nets": list(self.nets), "gated": self.gated,
                "latch_port": self.latch_port, "latch_level": self.latch_level}


@dataclass(frozen=True)
class Design:
    module: str
    rtl: Path
    clock_gate_cell: str
    variants: tuple


def _cell(group, where):
    if len(group.args) != 1:
        raise StageFailed(f"{where}: a cell group with the names {group.args}")
    name = group.args[0]
    state = [g for g in group.groups if g.name in ("ff", "latch")]
    if len(state) > 1:
        raise StageFailed(f"{where}: {name} has {len(state)} ff or latch groups")
    if "clock_gating_integrated_cell" in group.attributes:
        kind = "clock_gate"
    else:
        kind = state[0].name if state else None
    return LibraryCell(name, kind, dict(state[0].attributes) if state else {})


def read_cells(path):
    """The cells of a Liberty file by name; a file that is missing, unreadable or holds no cell is an error."""
    path = Path(path)
    if not path.is_file():
        raise StageFailed(f"{path} is missing")
    try:
        library = parse_liberty(path.read_text(), str(path))
    except LibertyError as error:
        raise StageFailed(str(error)) from None
    cells = {}
    for group in library.groups:
        if group.name != "cell":
            continue
        cell = _cell(group, str(path))
        if cell.name in cells:
            raise StageFailed(f"{path}: {cell.name} twice")
        cells[cell.name] = cell
    if not cells:
        raise StageFailed(f"{path} holds no cell")
    return cells


# what the design maps onto

PIN = r"[A-Za-z_]\w*"


def _plain(text):
    return bool(text) and re.fullmatch(PIN, text.strip()) is not None


def _inverted(text):
    return bool(text) and re.fullmatch(rf"!\s*{PIN}", text.strip()) is not None


def takes_flip_flop(cell):
    """A rising-edge flip-flop with a plain D and an active-low clear, as the design's flip-flops are."""
    state = cell.state
    return (
        cell.group == "ff"
        and _plain(state.get("clocked_on"))
        and _plain(state.get("next_state"))
        and _inverted(state.get("clear"))
        and "preset" not in state
    )


def latch_sense(cell):
    """The latch's sense: "high" when open-high without reset, "low" when open-low with an active-low clear."""
    state = cell.state
    if cell.group != "latch" or not _plain(state.get("data_in")) or "preset" in state:
        return None
    if _plain(state.get("enable")) and "clear" not in state:
        return "high"
    if _inverted(state.get("enable")) and _inverted(state.get("clear")):
        return "low"
    return None


# variants

def _strings(entry, key, where):
    value = entry.get(key)
    if not isinstance(value, list) or not all(isinstance(v, str) for v in value):
        raise StageFailed(f"{where}: {key} is not a list of names")
    return tuple(value)


def _count(entry, key, where):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise StageFailed(f"{where}: {key} is not a count")
    return value


def _variant(entry, where):
    name = entry.get("name")
    if not isinstance(name, str):
        raise StageFailed(f"{where}: a variant without a name")
    where = f"{where} variant {name}"
    latch = entry.get("latch")
    if latch not in LATCH_SENSES:
        raise StageFailed(f"{where}: latch is {latch!r}, not one of {', '.join(LATCH_SENSES)}")
    if not isinstance(entry.get("gated"), bool):
        raise StageFailed(f"{where}: gated is not true or false")
    port, level = entry.get("latch_port"), entry.get("latch_level")
    if latch == "none":
        if port is not None or level is not None:
            raise StageFailed(f"{where}: a latch port without a latch")
    elif not isinstance(port, str) or level not in (0, 1) or isinstance(level, bool):
        raise StageFailed(f"{where}: the latch needs latch_port and a latch_level of 0 or 1")
    inputs = _strings(entry, "inputs", where)
    if port is not None and port not in inputs:
        raise StageFailed(f"{where}: the latch port {port} is no input")
    return Variant(
        name=name,
        latch=latch,
        gated=entry["gated"],
        defines=_strings(entry, "defines", where),
        counts={key: _count(entry, key, where) for key in GROUPS.values()},
        nets=_strings(entry, "nets", where),
        inputs=inputs,
        outputs=_strings(entry, "outputs", where),
        latch_port=port,
        latch_level=level,
        latch_warnings=_strings(entry, "latch_warnings", where),
    )


def read_design(path=VARIANTS):
    """The design and its variants; exactly one variant for each latch sense with and without the clock gate."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StageFailed(f"{path}: {error}") from None
    design = data.get("design")
    if not isinstance(design, dict) or not all(isinstance(design.get(k), str) for k in ("module", "rtl", "clock_gate_cell")):
        raise StageFailed(f"{path}: [design] needs module, rtl and clock_gate_cell")
    entries = data.get("variant")
    if not isinstance(entries, list):
        raise StageFailed(f"{path}: no [[variant]]")
    variants = tuple(_variant(entry, str(path)) for entry in entries)
    kinds = Counter((v.latch, v.gated) for v in variants)
    wanted = {(latch, gate) for latch in LATCH_SENSES for gate in (True, False)}
    if set(kinds) != wanted or any(n != 1 for n in kinds.values()) or len({v.name for v in variants}) != len(variants):
        raise StageFailed(f"{path}: the variants do not cover each latch sense with and without the clock gate once")
    return Design(design["module"], path.parent / design["rtl"], design["clock_gate_cell"], variants)


def wire_nets(path=WIRES):
    """The net names of wires.toml."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
        nets = [wire["net"] for wire in data["wire"]]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise StageFailed(f"{path}: cannot read its wires ({error})") from None
    if not nets or not all(isinstance(net, str) for net in nets) or len(set(nets)) != len(nets):
        raise StageFailed(f"{path}: the wires' nets {nets} are not distinct names")
    return nets


def pick_variant(cells, design, where="library"):
    """The variant that the library's cells can map; a library without a usable flip-flop is an error."""
    if not any(cell.group == "ff" for cell in cells.values()):
        raise StageFailed(f"{where} holds no flip-flop")
    if not any(takes_flip_flop(cell) for cell in cells.values()):
        raise StageFailed(f"{where} holds no rising-edge flip-flop with a plain D and an active-low clear")
    senses = {latch_sense(cell) for cell in cells.values()}
    latch = "high" if "high" in senses else "low" if "low" in senses else "none"
    gate = cells.get(design.clock_gate_cell)
    gated = gate is not None and gate.group == "clock_gate"
    (variant,) = [v for v in design.variants if (v.latch, v.gated) == (latch, gated)]
    return variant


def counts_text(counts):
    return ", ".join(f"{COUNT_NAMES[key]} {counts[key]}" for key in COUNT_NAMES)


def group_counts(netlist, cells):
    """Instances of the netlist by state group, named as the variants count them."""
    counts = dict.fromkeys(GROUPS.values(), 0)
    for instance in netlist.instances:
        cell = cells.get(instance.cell)
        if cell is not None and cell.group in GROUPS:
            counts[GROUPS[cell.group]] += 1
    return counts


# Yosys

LATCH_WARNING = re.compile(r"Latch inferred for signal `\\(\S+?)\.\\(\S+)' from process ")


def yosys_warnings(log_text):
    """Each distinct warning of a Yosys log, in order."""
    found = [line[len("Warning: "):].strip() for line in log_text.splitlines() if line.startswith("Warning: ")]
    return list(dict.fromkeys(found))


def latch_warning(message, module):
    """The signal that a latch warning of the module names, or None for any other warning."""
    found = LATCH_WARNING.match(message)
    return found[2] if found and found[1] == module else None


def _quoted(path):
    return '"' + str(Path(path).resolve()) + '"'


def yosys_script(design, variant, library, netlist):
    read = " ".join(["read_verilog", *(f"-D{name}" for name in variant.defines), _quoted(design.rtl)])
    return "\n".join(
        [
            f"read_liberty -lib {_quoted(library)}",
            read,
            f"hierarchy -top {design.module}",
            "proc",
            "techmap",
            "opt_clean",
            f"dfflibmap -liberty {_quoted(library)}",
            "opt_clean",
            f"write_verilog -noattr {_quoted(netlist)}",
        ]
    ) + "\n"


def _first_error(log):
    if not log.is_file():
        return "no log"
    errors = [line.strip() for line in log.read_text().splitlines() if line.startswith("ERROR")]
    return errors[0] if errors else "no ERROR line"


def run_yosys(script, log):
    """Runs a Yosys script with its log; a failure, a missing Yosys or a timeout raises with the log's path."""
    if shutil.which(YOSYS) is None:
        raise StageFailed(f"{YOSYS} is not on PATH")
    try:
        # Yosys runs in the script's folder, so every path it is given is absolute
        done = subprocess.run(
            [YOSYS, "-q", "-l", str(log.resolve()), "-s", str(script.resolve())],
            capture_output=True,
            text=True,
            timeout=YOSYS_TIMEOUT_S,
            cwd=script.parent,
        )
    except subprocess.TimeoutExpired:
        raise StageFailed(f"yosys ran over {YOSYS_TIMEOUT_S} s on {script}; log {log}") from None
    if done.returncode != 0:
        said = (done.stderr or done.stdout).strip().splitlines()
        reason = _first_error(log) if log.is_file() or not said else said[0]
        raise StageFailed(f"yosys failed on {script} ({reason}); log {log}")


def corner_of(library):
    name = Path(library).stem
    if not name.startswith(LIBRARY_PREFIX) or len(name) == len(LIBRARY_PREFIX):
        raise StageFailed(f"{library} is not named {LIBRARY_PREFIX}CORNER.lib")
    return name[len(LIBRARY_PREFIX):]


def map_library(lib_path, out_folder, corner_name, design=None):
    """Maps the design variant that the library can hold; writes CORNER.v, its script, log and result."""
    design = design or read_design()
    lib_path, out_folder = Path(lib_path), Path(out_folder)

    # Remove the last run's files first, so that a failed run leaves no netlist for the check.
    make_folder(out_folder)
    script, log, netlist_path, result_path = (out_folder / f"{corner_name}.{ext}" for ext in ("ys", "log", "v", "json"))
    for path in (script, log, netlist_path, result_path):
        path.unlink(missing_ok=True)

    cells = read_cells(lib_path)
    variant = pick_variant(cells, design, str(lib_path))
    write_text(script, yosys_script(design, variant, lib_path, netlist_path))
    run_yosys(script, log)

    try:
        netlist = read_netlist(netlist_path)
    except NetlistError as error:
        raise StageFailed(f"yosys wrote a netlist that cannot be read: {error}; log {log}") from None
    result = {
        "corner": corner_name,
        "library": str(lib_path),
        "variant": variant.record(),
        "counts": group_counts(netlist, cells),
        "cells": dict(sorted(Counter(instance.cell for instance in netlist.instances).items())),
        "warnings": yosys_warnings(log.read_text()),
        "netlist": str(netlist_path),
        "log": str(log),
        "script": str(script),
    }
    write_json(result_path, result)
    return result


def map_stage(build, jobs):
    """Maps every build/lib/oltherm_*.lib into build/synth/; every failed corner is listed."""
    build = Path(build)
    libraries = sorted((build / "lib").glob(f"{LIBRARY_PREFIX}*.lib"))
    if not libraries:
        raise StageFailed(f"no {LIBRARY_PREFIX}*.lib under {build / 'lib'}; run oltherm liberty first")
    design = read_design()
    corners = [corner_of(library) for library in libraries]

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [
            pool.submit(map_library, library, build / "synth", corner, design) for library, corner in zip(libraries, corners)
        ]
        results, failures = [], []
        for corner, future in zip(corners, futures):
            try:
                results.append(future.result())
            except StageFailed as error:
                failures.append(f"{corner}: {error}")
    if failures:
        raise StageFailed(f"map failed at {len(failures)} of {len(corners)} corners, first {failures[0]}\n" + "\n".join(failures[1:]))

    for result in results:
        print(
            f"map: {result['corner']} as {result['variant']['name']}, {counts_text(result['counts'])}, "
            f"Yosys warnings {len(result['warnings'])} ({result['netlist']})",
            file=sys.stderr,
        )
    return results
