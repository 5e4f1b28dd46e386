"""OpenSTA runs of the mapped design and the reading of their path and net reports.

sta/paths.tcl reports each path for rising and for falling data with the clock network expanded,
and the capacitance of each wired net. A run is read only whole: a warning or error line from
OpenSTA, a missing section, or a row that cannot be read fails it.
"""

import re
import shutil
import subprocess
from pathlib import Path

from oltherm.files import make_folder, write_text

SCRIPT = Path(__file__).resolve().parent.parent / "sta" / "paths.tcl"
SDC = Path(__file__).resolve().parent.parent / "sta" / "paths.sdc"
# a run of the small design takes about a second
TIMEOUT_S = 300
EDGES = ("rise", "fall")

# every path is named by the RTL nets it passes, in order
LAUNCH_NETS = ("launch_q", "latch_q")
GATED_NETS = ("gated_q",)

ROW = re.compile(r"\s*((?:-?\d+\.\d+\s+){3,4})([\^v])\s+(\S+)\s+\(([^)]*)\)\s*")
ARRIVAL = re.compile(r"\s*(-?\d+\.\d+)\s+data arrival time\s*")
# the launch clock's own rows, which name no pin
CLOCK_ROW = re.compile(
    r"\s*(?:-?\d+\.\d+\s+){2}(?:clock \S+ \((?:rise|fall) edge\)|clock source latency|clock network delay \(\w+\))\s*"
)
NET_FIGURE = re.compile(r"\s*(Pin|Wire|Total) capacitance:\s+(\S+)\s*")
TROUBLE = re.compile(r"\b(warning|error)\b", re.I)


class StaError(RuntimeError):
    pass


def design_paths(nets, gated):
    """Name and nets of each path that a design variant has."""
    paths = {"launch": [n for n in LAUNCH_NETS if n in nets]}
    if gated:
        paths["gated"] = list(GATED_NETS)
    if not paths["launch"] or paths["launch"][0] != LAUNCH_NETS[0]:
        raise StaError(f"the design has no {LAUNCH_NETS[0]}, so it has no launch path")
    return paths


def _tcl_list(items):
    return "{" + " ".join(items) + "}"


def script_text(lib, netlist, top, variant, clock_slew, spef=None, sdf_in=None, sdf_out=None):
    """The variables that paths.tcl and paths.sdc read, then the script itself."""
    paths = design_paths(variant["nets"], variant["gated"])
    values = {
        "lib": str(lib),
        "netlist": str(netlist),
        "top": top,
        "sdc": str(SDC),
        "spef": str(spef or ""),
        "sdf_in": str(sdf_in or ""),
        "sdf_out": str(sdf_out or ""),
        "clock_slew": f"{clock_slew:g}",
        "latch_port": variant.get("latch_port") or "",
        "latch_level": str(variant.get("latch_level", "")),
        "gated": "1" if variant["gated"] else "0",
    }
    lines = [f"set {name} {{{value}}}" for name, value in values.items()]
    lines.append("set paths {" + " ".join(f"{{{name} {_tcl_list(nets)}}}" for name, nets in paths.items()) + "}")
    lines.append(f"source {{{SCRIPT}}}")
    return "\n".join(lines) + "\n"


def run_sta(script, folder, name):
    """Run OpenSTA on a script in folder; the log is kept as NAME.log. Returns the printed lines."""
    if shutil.which("sta") is None:
        raise StaError("OpenSTA (sta) is not on PATH")
    folder = Path(folder)
    make_folder(folder)
    tcl = folder / f"{name}.tcl"
    write_text(tcl, script)
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(
            ["sta", "-no_init", "-no_splash", "-exit", tcl.name], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S
        )
    except subprocess.TimeoutExpired:
        raise StaError(f"OpenSTA did not finish {tcl} within {TIMEOUT_S} s") from None
    lines = (done.stdout + done.stderr).splitlines()
    write_text(log, "\n".join(lines) + "\n")
    trouble = [line for line in lines if TROUBLE.search(line)]
    if done.returncode != 0 or trouble:
        first = trouble[0].strip() if trouble else f"exit status {done.returncode}"
        raise StaError(f"OpenSTA: {first} ({log})")
    if "oltherm end" not in lines:
        raise StaError(f"OpenSTA stopped before the end of its script ({log})")
    return lines


def _sections(lines, marker):
    """Lines of each section that starts with a marker line, keyed by the marker's words."""
    sections, current = {}, None
    for line in lines:
        if line.startswith("oltherm "):
            words = line.split()
            current = tuple(words[2:]) if words[1] == marker else None
            if current is not None:
                if current in sections:
                    raise StaError(f"the report gives {marker} {' '.join(current)} twice")
                sections[current] = []
            continue
        if current is not None:
            sections[current].append(line)
    return sections


def parse_path(lines, where):
    """Pins of one full_clock_expanded path with their edge, cell, delay and arrival in ns.

    Only the data arrival part is read. A constrained path goes on with the capture clock and the
    required time, which the path check does not use.
    """
    body, inside, rules = [], False, 0
    for line in lines:
        if line.startswith("-----"):
            rules += 1
            inside = rules == 1
            continue
        if inside:
            body.append(line)
            if ARRIVAL.fullmatch(line):
                inside = False
    if rules < 2:
        raise StaError(f"{where}: no path table")

    stages, arrival = [], None
    for line in body:
        if not line.strip() or CLOCK_ROW.fullmatch(line):
            continue
        if found := ARRIVAL.fullmatch(line):
            arrival = float(found[1])
            continue
        found = ROW.fullmatch(line)
        if not found:
            raise StaError(f"{where}: cannot read {line.strip()!r}")
        numbers = [float(n) for n in found[1].split()]
        slew, delay, time = numbers[-3:]
        stages.append({
            "pin": found[3],
            "edge": "rise" if found[2] == "^" else "fall",
            "cell": found[4],
            "slew_ns": slew,
            "delay_ns": delay,
            "arrival_ns": time,
        })
    if arrival is None or not stages:
        raise StaError(f"{where}: no data arrival time")
    if abs(stages[-1]["arrival_ns"] - arrival) > 1e-9:
        raise StaError(f"{where}: the arrival {arrival} is not the last pin's {stages[-1]['arrival_ns']}")
    return {"stages": stages, "arrival_ns": arrival}


def parse_paths(lines, paths):
    """Each (path, edge) of the run; a missing one, or an end other than the data's edge, fails."""
    sections = _sections(lines, "path")
    result = {}
    for name in paths:
        for edge in EDGES:
            found = [key for key in sections if key[:2] == (name, edge)]
            if len(found) != 1:
                raise StaError(f"the report has no path {name} with {edge} data")
            end = found[0][2] if len(found[0]) > 2 else None
            path = parse_path(sections[found[0]], f"path {name} {edge}")
            last = path["stages"][-1]
            if last["pin"] != end or last["edge"] != edge:
                raise StaError(f"path {name} {edge} ends at {last['edge']} {last['pin']}, not {edge} {end}")
            result[(name, edge)] = path
    return result


def parse_nets(lines, nets=None):
    """Pin, wire and total capacitance in pF of each net as OpenSTA reads them; nets names those that must be there."""
    sections = _sections(lines, "net")
    if nets is None:
        nets = [key[0] for key in sections]
    result = {}
    for net in nets:
        if (net,) not in sections:
            raise StaError(f"the report has no net {net}")
        figures = {}
        for line in sections[(net,)]:
            if found := NET_FIGURE.fullmatch(line):
                # a range min-max; the two are equal with one library
                low, _, high = found[2].partition("-")
                try:
                    values = [float(low), float(high or low)]
                except ValueError:
                    raise StaError(f"net {net}: cannot read {line.strip()!r}") from None
                figures[found[1].lower() + "_pf"] = max(values)
        missing = {"pin_pf", "wire_pf", "total_pf"} - set(figures)
        if missing:
            raise StaError(f"net {net}: no {', '.join(sorted(missing))}")
        result[net] = figures
    return result
