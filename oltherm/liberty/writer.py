"""The Liberty writer: one file a corner from the cell tables and the kit's header."""

import numpy as np

from oltherm.files import write_text
from oltherm.kit import HEADER_NUMBERS, HEADER_UNITS
from oltherm.tables import ArcTable

CONSTRAINT_TYPES = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising", "setup_falling", "hold_falling",
                    "non_seq_setup_rising", "non_seq_hold_rising")
# each side of an entry and its group
CONSTRAINT_SIDES = (("rise", "rise_constraint"), ("fall", "fall_constraint"))
# A high pulse begins with a rising edge, so Liberty writes it as the rise_constraint of a min_pulse_width.
PULSE_SIDES = (("high", "rise_constraint"), ("low", "fall_constraint"))
CONSTRAINT_KEYS = {"pin", "related_pin", "timing_type", "index_1", "index_2", "rise", "fall"}
PULSE_KEYS = {"pin", "index_1", "high", "low"}


def number(value):
    return f"{value:.6g}"


def _values(array):
    rows = [", ".join(number(v) for v in row) for row in array]
    return ", \\\n".join(f'"{row}"' for row in rows)


def sdf_condition(when):
    """The SDF condition of a Liberty `when` that is a product of pins, each plain or inverted ("CLK&!D")."""
    terms = []
    for literal in when.split("&"):
        literal = literal.strip()
        pin = literal.removeprefix("!").strip()
        if not pin.isidentifier():
            raise ValueError(f"when {when!r} is not a product of pins")
        terms.append(f"{pin} == 1'b{0 if literal.startswith('!') else 1}")
    return " && ".join(terms)


def _index(values):
    return '"' + ", ".join(number(v) for v in values) + '"'


def template_name(index):
    """A delay template is named by its largest load in fF, which tells the drives' indices apart."""
    return f"oltherm_delay_{1e3 * index[1][-1]:.0f}ff"


def constraint_template_name(index):
    return f"oltherm_constraint_{len(index[0])}x{len(index[1])}"


def pulse_template_name(index):
    return f"oltherm_mpw_{len(index[0])}"


def _template_lines(name, variables, index):
    lines = [f"lu_table_template ({name}) {{"]
    lines += [f"  variable_{n} : {variable};" for n, variable in enumerate(variables, 1)]
    lines += [f"  index_{n} ({_index(values)});" for n, values in enumerate(index, 1)]
    lines.append("}")
    return lines


def header_lines(corner, header, indices, constraint_indices=(), pulse_indices=()):
    """The library's attributes, operating conditions and one template for each index."""
    lines = [
        "delay_model : table_lookup;",
        "technology (cmos);",
        'revision : "oltherm";',
    ]
    for name in HEADER_UNITS:
        lines.append(f'{name} : "{header[name]}";')
    scale, unit = header["capacitive_load_unit"]
    lines.append(f"capacitive_load_unit ({scale}, {unit});")
    for name in HEADER_NUMBERS:
        lines.append(f"{name} : {number(header[name])};")
    lines += [
        "nom_process : 1;",
        f"nom_voltage : {number(corner.vdd)};",
        f"nom_temperature : {number(corner.temp)};",
        f"voltage_map (VDD, {number(corner.vdd)});",
        "voltage_map (VSS, 0);",
        f"operating_conditions ({corner.name}) {{",
        "  process : 1;",
        f"  voltage : {number(corner.vdd)};",
        f"  temperature : {number(corner.temp)};",
        "}",
        f"default_operating_conditions : {corner.name};",
        f"default_max_transition : {number(max(index[0][-1] for index in indices))};",
    ]
    for index in indices:
        lines += _template_lines(template_name(index), ("input_net_transition", "total_output_net_capacitance"), index)
    for index in constraint_indices:
        variables = ("constrained_pin_transition", "related_pin_transition")
        lines += _template_lines(constraint_template_name(index), variables, index)
    for index in pulse_indices:
        lines += _template_lines(pulse_template_name(index), ("constrained_pin_transition",), index)
    return lines


def index_of(data):
    return tuple(data["index_1"]), tuple(data["index_2"])


def _table(where, index, values):
    """values as an array of the index's shape, every entry a finite number; a constraint may be negative."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{where} is not a table of numbers") from None
    shape = tuple(len(axis) for axis in index)
    if array.shape != shape:
        raise ValueError(f"{where} is {array.shape}, its index is {shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{where} holds a value that is not a finite number")
    return array


def _axis(where, values):
    try:
        axis = tuple(float(v) for v in values)
    except (TypeError, ValueError):
        raise ValueError(f"{where} is not a list of numbers") from None
    if not axis:
        raise ValueError(f"{where} is empty")
    return axis


def _check_input(cell, where, pin):
    if pin not in cell.inputs:
        raise ValueError(f"{cell.name}: {where} names {pin}, which is not an input of the cell")


def constraints_of(cell, data):
    """(entry, index, {group: table}) of each constraint of the cell, checked against its pins and index."""
    found = []
    seen = set()
    for entry in data.get("constraints", ()):
        arc = f"{entry.get('timing_type')} of {entry.get('pin')} to {entry.get('related_pin')}"
        where = f"{cell.name}: constraint {arc}"
        unknown = sorted(set(entry) - CONSTRAINT_KEYS)
        if unknown:
            raise ValueError(f"{where} has unknown keys {unknown}")
        _check_input(cell, "a constraint", entry.get("pin"))
        _check_input(cell, "a constraint's related pin", entry.get("related_pin"))
        if entry.get("timing_type") not in CONSTRAINT_TYPES:
            raise ValueError(f"{where}: timing type is not one of {', '.join(CONSTRAINT_TYPES)}")
        key = (entry["pin"], entry["related_pin"], entry["timing_type"])
        if key in seen:
            raise ValueError(f"{where} is given twice")
        seen.add(key)

        index = (_axis(f"{where}, index_1", entry.get("index_1")), _axis(f"{where}, index_2", entry.get("index_2")))
        tables = {
            group: _table(f"{where}, {side}", index, entry[side]) for side, group in CONSTRAINT_SIDES if side in entry
        }
        if not tables:
            raise ValueError(f"{where} has neither rise nor fall")
        found.append((entry, index, tables))
    return found


def pulse_widths_of(cell, data):
    """(entry, index, {group: table}) of each minimum pulse width of the cell, checked as the constraints are."""
    found = []
    seen = set()
    for entry in data.get("pulse_widths", ()):
        where = f"{cell.name}: pulse width of {entry.get('pin')}"
        unknown = sorted(set(entry) - PULSE_KEYS)
        if unknown:
            raise ValueError(f"{where} has unknown keys {unknown}")
        _check_input(cell, "a pulse width", entry.get("pin"))
        if entry["pin"] in seen:
            raise ValueError(f"{where} is given twice")
        seen.add(entry["pin"])

        index = (_axis(f"{where}, index_1", entry.get("index_1")),)
        tables = {group: _table(f"{where}, {side}", index, entry[side]) for side, group in PULSE_SIDES if side in entry}
        if not tables:
            raise ValueError(f"{where} has neither high nor low")
        found.append((entry, index, tables))
    return found


def _values_lines(group, template, array):
    rows = _values(np.atleast_2d(array)).split("\n")
    rows[-1] += ");"
    return [f"{group} ({template}) {{", "  values ( \\"] + ["    " + row for row in rows] + ["}"]


def input_timing_lines(cell, data, pin):
    """The pin's constraint and pulse-width timing groups, in the order of the cell's data."""
    lines = []
    for entry, index, tables in constraints_of(cell, data):
        if entry["pin"] != pin:
            continue
        lines += [
            "timing () {",
            f'  related_pin : "{entry["related_pin"]}";',
            f"  timing_type : {entry['timing_type']};",
        ]
        for group, array in tables.items():
            lines += ["  " + line for line in _values_lines(group, constraint_template_name(index), array)]
        lines.append("}")
    for entry, index, tables in pulse_widths_of(cell, data):
        if entry["pin"] != pin:
            continue
        lines += [
            "timing () {",
            f'  related_pin : "{pin}";',
            "  timing_type : min_pulse_width;",
        ]
        for group, array in tables.items():
            lines += ["  " + line for line in _values_lines(group, pulse_template_name(index), array)]
        lines.append("}")
    return lines


def cell_lines(cell, data):
    """One cell group from the cell's entry and its measured tables at this corner."""
    kind, names, attributes = cell.state
    template = template_name(index_of(data))
    lines = [
        f"cell ({cell.name}) {{",
        f"  area : {number(data['area'])};",
    ]
    lines += [f"  {key} : {value};" for key, value in cell.attributes.items()]
    lines += [
        "  pg_pin (VDD) {",
        "    voltage_name : VDD;",
        "    pg_type : primary_power;",
        "  }",
        "  pg_pin (VSS) {",
        "    voltage_name : VSS;",
        "    pg_type : primary_ground;",
        "  }",
        f"  {kind} ({', '.join(names)}) {{",
    ]
    lines += [f'    {key} : "{value}";' for key, value in attributes.items()]
    lines.append("  }")

    for pin in cell.internal_pins:
        lines += [
            f"  pin ({pin}) {{",
            "    direction : internal;",
            f'    internal_node : "{pin}";',
            "  }",
        ]

    for pin in cell.inputs:
        cap = data["capacitance"][pin]
        lines += [
            f"  pin ({pin}) {{",
            "    direction : input;",
        ]
        if pin in cell.clock_pins:
            lines.append("    clock : true;")
        lines += [f"    {key} : {value};" for key, value in cell.pin_attributes.get(pin, {}).items()]
        lines += [
            f"    capacitance : {number((cap['rise'] + cap['fall']) / 2)};",
            f"    rise_capacitance : {number(cap['rise'])};",
            f"    fall_capacitance : {number(cap['fall'])};",
            f"    max_transition : {number(data['index_1'][-1])};",
            "    related_power_pin : VDD;",
            "    related_ground_pin : VSS;",
        ]
        lines += ["    " + line for line in input_timing_lines(cell, data, pin)]
        lines.append("  }")

    for pin in cell.outputs:
        lines += [
            f"  pin ({pin}) {{",
            "    direction : output;",
        ]
        if pin in cell.functions:
            lines.append(f'    function : "{cell.functions[pin]}";')
        lines += [f"    {key} : {value};" for key, value in cell.pin_attributes.get(pin, {}).items()]
        lines += [
            f"    max_capacitance : {number(data['index_2'][-1])};",
            "    related_power_pin : VDD;",
            "    related_ground_pin : VSS;",
        ]
        for arc in data["arcs"]:
            if arc["pin"] != pin:
                continue
            table = ArcTable.from_json(arc["table"])
            if (table.index_1, table.index_2) != index_of(data):
                raise ValueError(f"{cell.name}: the table of {arc['related_pin']} to {pin} was measured on another index")
            lines += [
                "    timing () {",
                f'      related_pin : "{arc["related_pin"]}";',
                f"      timing_type : {arc['timing_type']};",
                f"      timing_sense : {arc['timing_sense']};",
            ]
            if arc.get("when") is not None:
                lines += [f'      when : "{arc["when"]}";', f'      sdf_cond : "{sdf_condition(arc["when"])}";']
            for quantity in table.quantities:
                lines += [
                    f"      {quantity} ({template}) {{",
                    "        values ( \\",
                    "          " + _values(table.values[quantity]).replace("\n", "\n          ") + ");",
                    "      }",
                ]
            lines.append("    }")
        lines.append("  }")
    lines.append("}")
    return lines


def write_library(path, corner, header, cells):
    """cells: (Cell, data) pairs in the order to write; data as the cells stage wrote it."""
    indices = list(dict.fromkeys(index_of(data) for _, data in cells))
    if not indices:
        raise ValueError(f"no cell to write into {path}")
    constraint_indices = list(dict.fromkeys(i for cell, data in cells for _, i, _ in constraints_of(cell, data)))
    pulse_indices = list(dict.fromkeys(i for cell, data in cells for _, i, _ in pulse_widths_of(cell, data)))
    for found, name_of in (
        (indices, template_name),
        (constraint_indices, constraint_template_name),
        (pulse_indices, pulse_template_name),
    ):
        names = [name_of(index) for index in found]
        if len(set(names)) != len(names):
            raise ValueError(f"two indices of {path} share a template name: {names}")
    netlist, source = ("extracted", " (signoff extract)") if corner.extracted else ("plain", "")
    lines = [
        f"/* Generated by oltherm (oltherm liberty) from its own ngspice runs of the kit's {netlist}",
        f"   sg13g2_stdcell netlists{source}; thresholds, slew derate and units from the kit's typical header. */",
        f"library (oltherm_{corner.name}) {{",
    ]
    lines += ["  " + line for line in header_lines(corner, header, indices, constraint_indices, pulse_indices)]
    for cell, data in cells:
        lines += ["  " + line for line in cell_lines(cell, data)]
    lines.append("}")
    text = "\n".join(line.rstrip() for line in lines) + "\n"
    write_text(path, text)
    return text
