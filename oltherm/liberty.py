"""The Liberty writer: one file a corner from the cell tables and the kit's header."""

from oltherm.kit import HEADER_NUMBERS, HEADER_UNITS
from oltherm.tables import ArcTable


def number(value):
    return f"{value:.6g}"


def _values(array):
    rows = [", ".join(number(v) for v in row) for row in array]
    return ", \\\n".join(f'"{row}"' for row in rows)


def _index(values):
    return '"' + ", ".join(number(v) for v in values) + '"'


def template_name(index):
    """A delay template is named by its largest load in fF, which tells the drives' indices apart."""
    return f"oltherm_delay_{1e3 * index[1][-1]:.0f}ff"


def header_lines(corner, header, indices):
    """The library's attributes, operating conditions and one delay template for each index."""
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
        lines += [
            f"lu_table_template ({template_name(index)}) {{",
            "  variable_1 : input_net_transition;",
            "  variable_2 : total_output_net_capacitance;",
            f"  index_1 ({_index(index[0])});",
            f"  index_2 ({_index(index[1])});",
            "}",
        ]
    return lines


def index_of(data):
    return tuple(data["index_1"]), tuple(data["index_2"])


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
            "  }",
        ]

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
    names = [template_name(index) for index in indices]
    if len(set(names)) != len(names):
        raise ValueError(f"two indices of {path} share a template name: {names}")
    lines = [
        "/* Generated by oltherm (oltherm liberty) from its own ngspice runs of the kit's plain",
        "   sg13g2_stdcell netlists; thresholds, slew derate and units from the kit's typical header. */",
        f"library (oltherm_{corner.name}) {{",
    ]
    lines += ["  " + line for line in header_lines(corner, header, indices)]
    for cell, data in cells:
        lines += ["  " + line for line in cell_lines(cell, data)]
    lines.append("}")
    text = "\n".join(line.rstrip() for line in lines) + "\n"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return text
