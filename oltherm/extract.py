"""The extracted netlists: `signoff extract` from the kit's layouts, and their check against the plain netlists.

`signoff extract` writes one flat netlist a cell with the capacitance of every wire. Before a bench
includes it, the file must hold the kit's subcircuit name and port order, and the same total gate
width for each device model and gate net as the kit's plain netlist. Transistors are not counted,
because the extraction writes each finger of a multi-finger device as a device of its own.
"""

import re
import subprocess
import sys
from pathlib import Path

from oltherm.corners import EXTRACTED
from oltherm.files import make_folder, write_json

SIGNOFF_CONFIG = Path("signoff/oltherm_pex_full.toml")
# total gate widths may differ by this much, for rounding of the layout's widths
WIDTH_TOLERANCE = 0.01
MOS_MODELS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


class ExtractError(RuntimeError):
    pass


def extracted_path(build, cell):
    return Path(build) / "extracted" / f"{cell}.spice"


def netlist_file(build, cell, netlist):
    """The file that a bench on the netlist (plain or extracted) includes: None for the kit's plain one,
    else the absolute path of the cell's extracted netlist."""
    if netlist != EXTRACTED:
        return None
    path = extracted_path(build, cell).resolve()
    if not path.is_file():
        raise ExtractError(f"{cell}: {path} is missing; run oltherm extract first")
    return str(path)


# reading a subcircuit

def spice_number(word):
    """A SPICE number with its scale suffix (0.42u, 420.00n, 1e-6)."""
    match = NUMBER.match(word.strip())
    if not match:
        raise ValueError(f"{word!r} is not a number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def _lines(text):
    """Logical lines: continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subckt(text, cell, where):
    """Ports and MOS devices (model, gate net, width in m, multiplier) of one subcircuit of a netlist."""
    inside, ports, devices = False, None, []
    for line in _lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) > 1 and words[1] == cell:
                if ports is not None:
                    raise ExtractError(f"{cell}: {where} holds the subcircuit twice")
                inside, ports = True, tuple(w for w in words[2:] if "=" not in w)
            continue
        if not inside:
            continue
        if keyword == ".ends":
            inside = False
            continue
        if keyword[0] not in "xm":
            continue
        nodes = [w for w in words[1:] if "=" not in w]
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        params = {k.lower(): v for k, v in params.items()}
        if len(nodes) < 5 or not MOS_MODELS.match(nodes[4]):
            continue
        try:
            width = spice_number(params["w"])
            multiplier = spice_number(params.get("m", "1"))
        except (KeyError, ValueError) as error:
            raise ExtractError(f"{cell}: {where}: device {words[0]} has no readable w or m ({error})") from None
        devices.append((nodes[4].lower(), nodes[1].lower(), width, multiplier))
    if ports is None:
        raise ExtractError(f"{cell}: {where} holds no .subckt {cell}")
    if inside:
        raise ExtractError(f"{cell}: {where}: .subckt {cell} has no .ends")
    if not devices:
        raise ExtractError(f"{cell}: {where}: .subckt {cell} holds no transistor")
    return ports, devices


def gate_widths(devices):
    """Total gate width in um for each (model, gate net).

    The kit's w is the width of all fingers together (its models give each of ng fingers w/ng), so a
    two-finger device of w=1.48u and the two one-finger devices of w=0.74u that the extraction writes
    for it have the same total.
    """
    totals = {}
    for model, gate, width, multiplier in devices:
        totals[(model, gate)] = totals.get((model, gate), 0.0) + 1e6 * width * multiplier
    return totals


def compare(cell, plain_text, extracted_text, where="the extracted netlist"):
    """Fail in one line naming the cell where the extracted subcircuit differs from the plain one."""
    plain_ports, plain_devices = read_subckt(plain_text, cell, "the kit's netlist")
    if not re.search(rf"^\s*\.subckt\s+{re.escape(cell)}(\s|$)", extracted_text, flags=re.M | re.I):
        names = re.findall(r"^\s*\.subckt\s+(\S+)", extracted_text, flags=re.M | re.I)
        raise ExtractError(f"{cell}: {where} holds .subckt {', '.join(names) or 'none'}, not {cell}")
    ports, devices = read_subckt(extracted_text, cell, where)
    if [p.lower() for p in ports] != [p.lower() for p in plain_ports]:
        raise ExtractError(f"{cell}: {where} has ports {' '.join(ports)}, the kit's netlist {' '.join(plain_ports)}")
    plain, extracted = gate_widths(plain_devices), gate_widths(devices)
    for key in sorted(set(plain) | set(extracted)):
        want, got = plain.get(key, 0.0), extracted.get(key, 0.0)
        if not abs(got - want) <= WIDTH_TOLERANCE * want:
            model, gate = key
            raise ExtractError(
                f"{cell}: {where} has {got:.4g} um of {model} gate on net {gate}, the kit's netlist {want:.4g} um"
            )
    return {
        "ports": list(ports),
        "devices": len(devices),
        "plain_devices": len(plain_devices),
        "gate_width_um": round(sum(extracted.values()), 6),
        "plain_gate_width_um": round(sum(plain.values()), 6),
    }


def check_file(cell, plain_text, path):
    """The comparison record of a cell's extracted file; a missing file fails like a wrong one."""
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"{cell}: the extracted netlist {path} is missing")
    return compare(cell, plain_text, path.read_text(), str(path))


# the stage

def run_signoff_extract(cells, folder, jobs, config=SIGNOFF_CONFIG):
    """`signoff extract` of the cells into folder; its logs go to folder/signoff."""
    command = ["signoff", "extract", str(config), *cells, "--to", str(folder), "--out", str(folder / "signoff"), "-j", str(jobs)]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise ExtractError("signoff is not on PATH") from None
    if done.returncode != 0:
        lines = (done.stderr + done.stdout).strip().splitlines()
        raise ExtractError(f"signoff extract exited {done.returncode}: {lines[-1] if lines else 'no output'}")


def extract_stage(cells, build, jobs, kit):
    """Extract the cells and check each file against the kit's netlist; writes extracted/extract.json."""
    folder = Path(build) / "extracted"
    make_folder(folder)
    for cell in cells:
        path = extracted_path(build, cell)
        if path.exists():
            path.unlink()
    run_signoff_extract(cells, folder, jobs)

    plain_text = kit.netlist.read_text()
    records = {}
    for cell in cells:
        records[cell] = check_file(cell, plain_text, extracted_path(build, cell))
        print(
            f"extract: {cell} {records[cell]['devices']} devices against {records[cell]['plain_devices']} in the kit's netlist, "
            f"{records[cell]['gate_width_um']:.3f} um of gate",
            file=sys.stderr,
        )
    summary = folder / "extract.json"
    write_json(summary, {"generated": "by oltherm extract", "cells": records})
    return [extracted_path(build, cell) for cell in cells]
