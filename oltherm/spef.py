"""SPEF of the mapped design's long wires, from the metal's sheet values in the kit's technology LEF.

Each wire runs from its net's one driver to its one load as a chain of pi segments of at most 50 um.
The kit gives no temperature coefficient for its metals, so every corner gets the same wires and the
corner is named only in a comment. The reader gives each net's total R and C for the checks.
"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from oltherm.cells import CELLS
from oltherm.files import read_toml, write_text

WIRES = Path(__file__).resolve().parent.parent / "synth" / "wires.toml"
SEGMENT_UM = 50.0
PROGRAM = "oltherm"
VERSION = "1"

C_UNITS = {"PF": 1.0, "FF": 1e-3}
R_UNITS = {"OHM": 1.0, "KOHM": 1e3}
T_UNITS = {"NS": 1.0, "PS": 1e-3}
L_UNITS = {"HENRY": 1.0, "MH": 1e-3, "UH": 1e-6}
HEADER = (
    "*SPEF",
    "*DESIGN",
    "*DATE",
    "*VENDOR",
    "*PROGRAM",
    "*VERSION",
    "*DESIGN_FLOW",
    "*DIVIDER",
    "*DELIMITER",
    "*BUS_DELIMITER",
    "*T_UNIT",
    "*C_UNIT",
    "*R_UNIT",
    "*L_UNIT",
)
DIRECTIONS = ("I", "O", "B")
WIRE_KEYS = {"net", "layer", "length_um"}


class SpefError(ValueError):
    pass


@dataclass(frozen=True)
class LayerRC:
    ohm_per_um: float
    pf_per_um: float


@dataclass(frozen=True)
class Wire:
    net: str
    layer: str
    length_um: float


@dataclass(frozen=True)
class Totals:
    resistance_ohm: float
    capacitance_pf: float


# technology LEF

def _lef_value(statements, keywords, layer, path):
    found = [words[-1] for words in statements if words[:-1] == list(keywords)]
    name = " ".join(keywords)
    if not found:
        raise SpefError(f"{path}: LAYER {layer} has no {name}")
    if len(found) > 1:
        raise SpefError(f"{path}: LAYER {layer} has {len(found)} {name} statements")
    try:
        value = float(found[0])
    except ValueError:
        raise SpefError(f"{path}: LAYER {layer} {name} is not a number: {found[0]!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise SpefError(f"{path}: LAYER {layer} {name} must be positive, not {found[0]}")
    return value


def layer_rc(tech_lef_path, layer):
    """Resistance and capacitance per um of a routing layer at its WIDTH, with both edges' capacitance."""
    path = Path(tech_lef_path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpefError(f"{path}: cannot be read ({error.strerror})") from None
    text = re.sub(r"#[^\n]*", "", text)

    # a via's "LAYER Metal2 ;" has a semicolon, the layer's own block has none
    block = re.search(rf"^\s*LAYER\s+{re.escape(layer)}\s*$(.*?)^\s*END\s+{re.escape(layer)}\s*$", text, flags=re.M | re.S)
    if not block:
        raise SpefError(f"{path}: no LAYER {layer}")
    statements = [piece.split() for piece in block.group(1).split(";")]

    width = _lef_value(statements, ("WIDTH",), layer, path)
    rpersq = _lef_value(statements, ("RESISTANCE", "RPERSQ"), layer, path)
    cpersqdist = _lef_value(statements, ("CAPACITANCE", "CPERSQDIST"), layer, path)
    edge = _lef_value(statements, ("EDGECAPACITANCE",), layer, path)
    return LayerRC(ohm_per_um=rpersq / width, pf_per_um=cpersqdist * width + 2 * edge)


# wires file

def read_wires(path):
    """The [[wire]] entries of the wires file, each with a net, a layer and a positive length_um."""
    path = Path(path)
    data = read_toml(path, SpefError)
    unknown = set(data) - {"wire"}
    if unknown:
        raise SpefError(f"{path}: unknown keys {sorted(unknown)}")
    entries = data.get("wire", [])
    if not isinstance(entries, list):
        raise SpefError(f"{path}: wire must be a [[wire]] table array")

    wires = []
    for number, entry in enumerate(entries, 1):
        where = f"{path}: wire {number}"
        if not isinstance(entry, dict):
            raise SpefError(f"{where}: not a table")
        if set(entry) - WIRE_KEYS:
            raise SpefError(f"{where}: unknown keys {sorted(set(entry) - WIRE_KEYS)}")
        if WIRE_KEYS - set(entry):
            raise SpefError(f"{where}: missing keys {sorted(WIRE_KEYS - set(entry))}")
        net, layer, length = entry["net"], entry["layer"], entry["length_um"]
        if not isinstance(net, str) or not net or not isinstance(layer, str) or not layer:
            raise SpefError(f"{where}: net and layer must be names")
        if isinstance(length, bool) or not isinstance(length, (int, float)) or not math.isfinite(length) or length <= 0:
            raise SpefError(f"{where}: length_um must be a positive number, not {length!r}")
        if any(wire.net == net for wire in wires):
            raise SpefError(f"{where}: net {net} has a wire already")
        wires.append(Wire(net, layer, float(length)))
    return tuple(wires)


# writer

def _escape(name):
    return re.sub(r"([^A-Za-z0-9_])", r"\\\1", name)


def _number(value):
    return f"{value:.6g}"


def _ends(netlist, wire):
    """Driver and load of a wire's net, each as its SPEF node and *CONN line."""
    if wire.net not in netlist.wires and wire.net not in netlist.ports and wire.net not in netlist.aliases:
        raise SpefError(f"wire net {wire.net} is not in the netlist of {netlist.module}")
    connection = netlist.connections().get(netlist.net(wire.net), {"pins": [], "ports": []})
    cells = {instance.name: instance.cell for instance in netlist.instances}

    drivers, loads = [], []
    for instance, pin in connection["pins"]:
        cell = cells[instance]
        if cell not in CELLS:
            raise SpefError(f"net {wire.net}: {instance} is a {cell}, which oltherm does not know")
        node = f"{_escape(instance)}:{_escape(pin)}"
        if pin in CELLS[cell].outputs:
            drivers.append((node, f"*I {node} O *D {cell}"))
        elif pin in CELLS[cell].inputs:
            loads.append((node, f"*I {node} I *D {cell}"))
        else:
            raise SpefError(f"net {wire.net}: {cell} has no pin {pin}")

    # an input port drives its net, an output port loads it
    for port in connection["ports"]:
        node = _escape(port)
        if netlist.ports[port] == "input":
            drivers.append((node, f"*P {node} I"))
        else:
            loads.append((node, f"*P {node} O"))

    if len(drivers) != 1 or len(loads) != 1:
        raise SpefError(
            f"net {wire.net} needs one driver and one load for its wire, "
            f"has drivers {[node for node, _ in drivers]} and loads {[node for node, _ in loads]}"
        )
    return drivers[0], loads[0]


def _d_net(netlist, wire, rc):
    (driver, driver_line), (load, load_line) = _ends(netlist, wire)
    # OpenSTA finds a net by either name of an assign, so the RTL name is kept
    name = _escape(wire.net)
    count = math.ceil(round(wire.length_um / SEGMENT_UM, 9))
    length = wire.length_um / count
    resistance = rc.ohm_per_um * length
    # fF, the file's C_UNIT
    capacitance = rc.pf_per_um * length * 1e3
    lines = [f"*D_NET {name} {_number(capacitance * count)}", "", "*CONN", driver_line, load_line]

    # pi segments: half of each segment's C at either end
    nodes = [driver] + [f"{name}:{i}" for i in range(1, count)] + [load]
    lines += ["", "*CAP"]
    for i, node in enumerate(nodes):
        share = 0.5 if i in (0, count) else 1.0
        lines.append(f"{i + 1} {node} {_number(capacitance * share)}")
    lines += ["", "*RES"]
    for i in range(count):
        lines.append(f"{i + 1} {nodes[i]} {nodes[i + 1]} {_number(resistance)}")
    lines += ["*END", ""]
    return lines


def write_spef(path, netlist, wires, rc_by_layer, corner_name):
    """One corner's SPEF with a *D_NET for each wire; nets without a wire are left out."""
    if not wires:
        raise SpefError(f"{netlist.module}: no wires, and a SPEF without a net cannot be read")
    nets = {}
    for wire in wires:
        if wire.layer not in rc_by_layer:
            raise SpefError(f"wire {wire.net}: no resistance and capacitance for layer {wire.layer}")
        net = netlist.net(wire.net)
        if net in nets:
            raise SpefError(f"wires {nets[net]} and {wire.net} are one net of the netlist")
        nets[net] = wire.net

    # the date is left empty so that every run writes the same file
    lines = [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{netlist.module}"',
        '*DATE ""',
        f'*VENDOR "{PROGRAM}"',
        f'*PROGRAM "{PROGRAM}"',
        f'*VERSION "{VERSION}"',
        '*DESIGN_FLOW "PIN_CAP NONE"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 NS",
        "*C_UNIT 1 FF",
        "*R_UNIT 1 OHM",
        "*L_UNIT 1 HENRY",
        "",
        f"// corner {corner_name}: the kit's metals have no temperature coefficient, so every corner has these wires",
        "",
        "*PORTS",
    ]
    lines += [f"{_escape(port)} {'I' if direction == 'input' else 'O'}" for port, direction in netlist.ports.items()]
    lines.append("")
    for wire in wires:
        lines += _d_net(netlist, wire, rc_by_layer[wire.layer])
    write_text(path, "\n".join(lines))


# reader

def _value(text, where):
    try:
        value = float(text)
    except ValueError:
        raise SpefError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SpefError(f"{where}: {text!r} is not a number")
    return value


def _unit(words, units, where):
    if len(words) != 3 or words[2].upper() not in units:
        raise SpefError(f"{where}: cannot read {' '.join(words)!r}, units are {sorted(units)}")
    scale = _value(words[1], where)
    if scale <= 0:
        raise SpefError(f"{where}: {words[0]} must be positive")
    return scale * units[words[2].upper()]


def _unescape(name):
    return re.sub(r"\\(.)", r"\1", name)


def read_spef(path):
    """Each *D_NET's connections, ground capacitors in pF and resistors in Ohm, scaled by the unit header.

    Names are given without their escapes, a node as instance:pin, net:index or a port.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpefError(f"{path}: cannot be read ({error.strerror})") from None

    header, nets = {}, {}
    section, net = "header", None
    for number, raw in enumerate(text.splitlines(), 1):
        where = f"{path}, line {number}"
        words = re.sub(r"(?<!\\)//.*", "", raw).split()
        if not words:
            continue
        keyword = words[0].upper()

        # header
        if section == "header":
            if keyword in HEADER and keyword not in header:
                header[keyword] = words
                continue
            missing = [name for name in HEADER if name not in header]
            if missing:
                raise SpefError(f"{where}: header has no {' '.join(missing)} before {raw.strip()!r}")
            c_scale = _unit(header["*C_UNIT"], C_UNITS, path)
            r_scale = _unit(header["*R_UNIT"], R_UNITS, path)
            _unit(header["*T_UNIT"], T_UNITS, path)
            _unit(header["*L_UNIT"], L_UNITS, path)
            section = "body"

        # ports and the start of a net
        if net is None:
            if keyword == "*PORTS" and section == "body" and not nets:
                section = "ports"
            elif section == "ports" and not keyword.startswith("*") and len(words) >= 2 and words[1] in DIRECTIONS:
                pass
            elif keyword == "*D_NET" and len(words) == 3:
                net, stated = _unescape(words[1]), _value(words[2], where) * c_scale
                if net in nets:
                    raise SpefError(f"{where}: a second *D_NET {net}")
                current = {"conns": [], "caps": [], "resistors": []}
                section = "net"
            else:
                raise SpefError(f"{where}: cannot read {raw.strip()!r}")
            continue

        # one net
        if keyword in ("*CONN", "*CAP", "*RES") and len(words) == 1:
            section = keyword
        elif section == "*CONN" and keyword in ("*P", "*I") and len(words) >= 3 and words[2] in DIRECTIONS:
            current["conns"].append((_unescape(words[1]), words[2]))
        elif section == "*CAP" and len(words) == 3 and words[0].isdigit():
            current["caps"].append((_unescape(words[1]), _value(words[2], where) * c_scale))
        elif section == "*RES" and len(words) == 4 and words[0].isdigit():
            current["resistors"].append((_unescape(words[1]), _unescape(words[2]), _value(words[3], where) * r_scale))
        elif keyword == "*END" and len(words) == 1:
            capacitance = sum(value for _, value in current["caps"])
            if not math.isclose(capacitance, stated, rel_tol=1e-4, abs_tol=1e-9):
                raise SpefError(f"{where}: *D_NET {net} states {stated:g} pF, its *CAP lines sum to {capacitance:g} pF")
            nets[net] = current
            net, section = None, "body"
        else:
            raise SpefError(f"{where}: cannot read {raw.strip()!r}")

    if section == "header":
        missing = [name for name in HEADER if name not in header]
        raise SpefError(f"{path}: header has no {' '.join(missing) or 'nets after it'}")
    if net is not None:
        raise SpefError(f"{path}: *D_NET {net} has no *END")
    if not nets:
        raise SpefError(f"{path}: no *D_NET")
    return nets


def read_spef_totals(path):
    """Each *D_NET's summed resistance in Ohm and ground capacitance in pF, scaled by the unit header."""
    return {
        net: Totals(sum(r for _, _, r in data["resistors"]), sum(c for _, c in data["caps"]))
        for net, data in read_spef(path).items()
    }


def wire_totals(wires, rc_by_layer):
    """Each wire's resistance in Ohm and capacitance in pF from the layer model alone."""
    totals = {}
    for wire in wires:
        if wire.layer not in rc_by_layer:
            raise SpefError(f"wire {wire.net}: no resistance and capacitance for layer {wire.layer}")
        rc = rc_by_layer[wire.layer]
        totals[wire.net] = Totals(rc.ohm_per_um * wire.length_um, rc.pf_per_um * wire.length_um)
    return totals
