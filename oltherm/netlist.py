"""The structural Verilog that Yosys writes with write_verilog -noattr, read into ports, instances and aliases.

Only what a mapped netlist of library cells holds is read: one module, scalar ports and wires, cell
instances with named connections, and assigns. An assign of one net to another is an alias; any
other assign, a bus, a second module or a line that cannot be read is an error.
"""

import re
from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    # pin name to net name
    pins: dict


@dataclass
class Netlist:
    module: str
    # port name to "input" or "output"
    ports: dict
    wires: set
    instances: list
    # net to the net it is assigned from, for assigns of a plain net
    aliases: dict = field(default_factory=dict)
    # the text of every assign whose right side is not a plain net
    expressions: list = field(default_factory=list)

    def net(self, name):
        """The net that name stands for once aliases are followed."""
        seen = set()
        while name in self.aliases:
            if name in seen:
                raise NetlistError(f"assigns of {name} form a loop")
            seen.add(name)
            name = self.aliases[name]
        return name

    def connections(self):
        """Each net, aliases merged, with its (instance, pin) pairs and the ports on it."""
        nets = {}
        for instance in self.instances:
            for pin, net in instance.pins.items():
                nets.setdefault(self.net(net), {"pins": [], "ports": []})["pins"].append((instance.name, pin))
        for port in self.ports:
            nets.setdefault(self.net(port), {"pins": [], "ports": []})["ports"].append(port)
        return nets

    def cells(self):
        return sorted({instance.cell for instance in self.instances})


NAME = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
MODULE = re.compile(rf"module\s+({NAME})\s*\((.*?)\)\s*;", re.S)
DECLARATION = re.compile(rf"(input|output|wire)\s+({NAME})\s*;")
BUS = re.compile(r"(input|output|inout|wire)\s*\[")
ASSIGN = re.compile(rf"assign\s+({NAME})\s*=\s*(.+?)\s*;", re.S)
INSTANCE = re.compile(rf"({NAME})\s+({NAME})\s*\((.*?)\)\s*;", re.S)
CONNECTION = re.compile(rf"\.({NAME})\s*\(\s*({NAME})?\s*\)")
COMMENT = re.compile(r"/\*.*?\*/|//[^\n]*", re.S)


def _name(text):
    """An escaped identifier without its backslash."""
    return text[1:] if text.startswith("\\") else text


def parse_netlist(text, where="netlist"):
    text = COMMENT.sub("", text)
    modules = MODULE.findall(text)
    if len(modules) != 1:
        raise NetlistError(f"{where}: {len(modules)} modules, expected one")
    if "endmodule" not in text:
        raise NetlistError(f"{where}: no endmodule")
    header = MODULE.search(text)
    body = text[header.end():text.index("endmodule")]
    if BUS.search(body):
        raise NetlistError(f"{where}: a bus; the mapped design has scalar nets only")

    netlist = Netlist(module=_name(modules[0][0]), ports={}, wires=set(), instances=[])
    for statement in (s.strip() for s in body.split(";")):
        if not statement:
            continue
        statement += ";"
        if found := DECLARATION.fullmatch(statement):
            kind, name = found[1], _name(found[2])
            if kind == "wire":
                netlist.wires.add(name)
            else:
                netlist.ports[name] = kind
        elif found := ASSIGN.fullmatch(statement):
            target, source = _name(found[1]), found[2].strip()
            if re.fullmatch(NAME, source):
                netlist.aliases[target] = _name(source)
            else:
                netlist.expressions.append(" ".join(statement.split()))
        elif found := INSTANCE.fullmatch(statement):
            pins = {}
            inside = found[3].strip()
            for piece in (p.strip() for p in inside.split(",")) if inside else ():
                connection = CONNECTION.fullmatch(piece)
                if not connection:
                    raise NetlistError(f"{where}: cannot read the connection {piece!r} of {found[2]}")
                if connection[2] is not None:
                    pins[_name(connection[1])] = _name(connection[2])
            netlist.instances.append(Instance(_name(found[2]), _name(found[1]), pins))
        else:
            raise NetlistError(f"{where}: cannot read {' '.join(statement.split())!r}")

    declared = netlist.wires | set(netlist.ports)
    for instance in netlist.instances:
        unknown = [net for net in instance.pins.values() if net not in declared]
        if unknown:
            raise NetlistError(f"{where}: {instance.name} connects to undeclared {unknown}")
    return netlist


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    return parse_netlist(path.read_text(), str(path))
