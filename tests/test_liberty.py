import dataclasses
import json
import re
import shutil
import subprocess

import pytest

from oltherm.cells import CELLS
from oltherm.constraints import constraint_conditions
from oltherm.corners import Corner
from oltherm.kit import HEADER_NUMBERS, HEADER_UNITS, KitError, cell_delay_index, constraint_index, liberty_header
from oltherm.liberty.reader import read_library
from oltherm.liberty.writer import write_library
from oltherm.files import StageFailed
from oltherm.stages import arc_entry, cell_index, liberty_stage, table_conditions
from oltherm.tables import EDGE_QUANTITIES, QUANTITIES, ArcTable

NUMBERS = {
    "input_threshold_pct_rise": 50,
    "input_threshold_pct_fall": 50,
    "output_threshold_pct_rise": 50,
    "output_threshold_pct_fall": 50,
    "slew_lower_threshold_pct_rise": 20,
    "slew_lower_threshold_pct_fall": 20,
    "slew_upper_threshold_pct_rise": 80,
    "slew_upper_threshold_pct_fall": 80,
    "slew_derate_from_library": 1,
}


def head_of(text):
    """Library-level attributes up to the first group, parsed on their own."""
    body = text[re.search(r"\blibrary\s*\([^)]*\)\s*\{", text).end():]
    head = re.split(r"^\s*\w+\s*\([^)]*\)\s*\{", body, maxsplit=1, flags=re.M)[0]
    values = {}
    for name, value in re.findall(r"^\s*(\w+)\s*:\s*([^;]+);", head, flags=re.M):
        values[name] = value.strip().strip('"')
    cap = re.search(r"^\s*capacitive_load_unit\s*\(\s*(\d+)\s*,\s*(\w+)\s*\)\s*;", head, flags=re.M)
    values["capacitive_load_unit"] = (int(cap.group(1)), cap.group(2))
    return values


@pytest.fixture(scope="module")
def kit_head(kit):
    return head_of(kit.liberty.read_text())


# the kit's header

def test_kit_header_holds_the_planned_values(kit_head):
    for name, value in NUMBERS.items():
        assert float(kit_head[name]) == value, name
    assert kit_head["time_unit"] == "1ns"
    assert kit_head["capacitive_load_unit"] == (1, "pf")


def test_liberty_header_equals_the_kit_header(kit, kit_head):
    header = liberty_header(kit.liberty)
    for name in HEADER_NUMBERS:
        assert header[name] == float(kit_head[name]), name
    for name in HEADER_UNITS:
        assert header[name] == kit_head[name], name
    assert header["capacitive_load_unit"] == kit_head["capacitive_load_unit"]


def header_copy(kit, tmp_path, change):
    """The kit's header with one change, closed after the operating conditions."""
    text = kit.liberty.read_text()
    text = text[: text.index("  operating_conditions")] + "}\n"
    path = tmp_path / "header.lib"
    path.write_text(change(text))
    return path


def test_missing_liberty_file_raises_kit_error(tmp_path):
    with pytest.raises(KitError):
        liberty_header(tmp_path / "none.lib")


@pytest.mark.parametrize("name", HEADER_NUMBERS + HEADER_UNITS + ("capacitive_load_unit",))
def test_header_missing_an_attribute_raises(kit, tmp_path, name):
    path = header_copy(kit, tmp_path, lambda text: re.sub(rf"^\s*{name}\b.*\n", "", text, flags=re.M))
    assert name not in path.read_text()
    with pytest.raises(KitError):
        liberty_header(path)


@pytest.mark.parametrize(
    "line, garbled",
    [
        ("input_threshold_pct_rise : 50;", "input_threshold_pct_rise : 5O;"),
        ("slew_derate_from_library : 1;", "slew_derate_from_library : one;"),
        ("slew_upper_threshold_pct_fall : 80;", "slew_upper_threshold_pct_fall : 10;"),
        ('time_unit : "1ns";', 'time_unit : "1ps";'),
        ("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,);"),
    ],
)
def test_header_with_a_garbled_value_raises(kit, tmp_path, line, garbled):
    path = header_copy(kit, tmp_path, lambda text: text.replace(line, garbled))
    assert garbled in path.read_text()
    with pytest.raises(KitError):
        liberty_header(path)


# each cell's delay index

KIT_SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)


def test_drive_1_cell_has_the_kit_7x7_index(kit):
    slews, loads = cell_delay_index(kit.liberty, "sg13g2_dfrbp_1")
    assert slews == KIT_SLEWS
    assert loads == (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)


def test_drive_2_cell_has_the_same_slews_and_loads_up_to_0p6(kit):
    slews, loads = cell_delay_index(kit.liberty, "sg13g2_dfrbpq_2")
    assert slews == KIT_SLEWS
    assert len(loads) == 7
    assert loads[-1] == 0.6


MADE_UP_KIT = """library (made_up) {
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5");
    index_2 ("0.001, 0.3");
  }
  cell (own_loads) {
    pin (Q) {
      timing () {
        cell_rise (delay_2x2) {
          index_2 ("0.001, 0.6");
          values ("0.2, 0.3", "0.4, 0.5");
        }
      }
    }
  }
  cell (no_rise) {
    pin (Q) {
      timing () {
        cell_fall (delay_2x2) {
          values ("0.2, 0.3", "0.4, 0.5");
        }
      }
    }
  }
  cell (garbled) {
    pin (Q) {
      timing () {
        cell_rise (delay_2x2) {
          index_2 ("0.001, 0.6x");
          values ("0.2, 0.3", "0.4, 0.5");
        }
      }
    }
  }
  cell (unquoted) {
    pin (Q) {
      timing () {
        cell_rise (delay_2x2) {
          index_2 (0.001, 0.6);
          values ("0.2, 0.3", "0.4, 0.5");
        }
      }
    }
  }
}
"""


def test_inline_loads_replace_the_template_loads(tmp_path):
    path = tmp_path / "made_up.lib"
    path.write_text(MADE_UP_KIT)
    assert cell_delay_index(path, "own_loads") == ((0.1, 0.5), (0.001, 0.6))


@pytest.mark.parametrize("cell", ["no_rise", "missing", "garbled", "unquoted"])
def test_cell_without_a_readable_index_raises(tmp_path, cell):
    path = tmp_path / "made_up.lib"
    path.write_text(MADE_UP_KIT)
    with pytest.raises(KitError):
        cell_delay_index(path, cell)


# the writer

def tiny_latch(index):
    shape = (len(index[0]), len(index[1]))
    values = [[0.2 + 0.1 * i + 0.01 * j for j in range(shape[1])] for i in range(shape[0])]
    table = ArcTable(index[0], index[1], {quantity: values for quantity in QUANTITIES})
    arc = {
        "pin": "Q",
        "related_pin": "GATE",
        "timing_type": "rising_edge",
        "timing_sense": "non_unate",
        "table": table.check().to_json(),
    }
    return {
        "area": 12.7,
        "capacitance": {"D": {"rise": 0.0021, "fall": 0.0022}, "GATE": {"rise": 0.0018, "fall": 0.0019}},
        "index_1": list(index[0]),
        "index_2": list(index[1]),
        "arcs": [arc],
    }


def test_written_library_carries_the_kit_header(kit, kit_head, tmp_path):
    index = ((0.1, 0.5), (0.01, 0.1))
    corner = Corner("tt_1p20V_25C", "tt", 1.2, 25.0)
    path = tmp_path / "oltherm_tt_1p20V_25C.lib"
    cells = [(CELLS["sg13g2_dlhq_1"], tiny_latch(index))]
    text = write_library(path, corner, liberty_header(kit.liberty), cells)

    written = head_of(text)
    for name in HEADER_NUMBERS:
        assert float(written[name]) == float(kit_head[name]), name
        assert len(re.findall(rf"^\s*{name}\s*:", text, flags=re.M)) == 1, name
    for name in HEADER_UNITS:
        assert written[name] == kit_head[name], name
    assert written["capacitive_load_unit"] == kit_head["capacitive_load_unit"]
    assert path.read_text() == text


# reading the written text back

def groups(text, kind=r"\w+"):
    """(kind, name, body) of every group in text, nested ones included; bodies without braces."""
    found = []
    for match in re.finditer(rf"\b({kind})\s*\(([^)]*)\)\s*\{{", text):
        depth, end = 1, match.end()
        while depth:
            depth += {"{": 1, "}": -1}.get(text[end], 0)
            end += 1
        found.append((match.group(1), match.group(2).strip(), text[match.end(): end - 1]))
    return found


def attributes(body):
    """Simple attributes of a group body outside its nested groups, quotes stripped."""
    depth, outside = 0, []
    for char in body:
        depth += {"{": 1, "}": -1}.get(char, 0)
        if depth == 0 and char not in "{}":
            outside.append(char)
    pairs = re.findall(r"^\s*(\w+)\s*:\s*([^;]+);", "".join(outside), flags=re.M)
    return {name: value.strip().strip('"') for name, value in pairs}


def index_of(body, n):
    return tuple(float(v) for v in re.search(rf'index_{n}\s*\(\s*"([^"]*)"', body).group(1).split(","))


def values_of(body):
    inside = re.search(r"values\s*\((.*?)\);", body, flags=re.S).group(1)
    return [[float(v) for v in row.split(",")] for row in re.findall(r'"([^"]*)"', inside)]


def cell_group(text, name):
    (body,) = [body for _, found, body in groups(text, "cell") if found == name]
    return body


def pins(cell_body):
    return {name: body for _, name, body in groups(cell_body, "pin")}


def timing_groups(pin_body, related_pin, timing_type):
    """The pin's timing groups from one related pin of one type: attributes and (kind, template, values)."""
    found = []
    for _, _, body in groups(pin_body, "timing"):
        head = attributes(body)
        if (head["related_pin"], head["timing_type"]) == (related_pin, timing_type):
            found.append((head, [(kind, name, values_of(inner)) for kind, name, inner in groups(body)]))
    return found


# made-up tables of every cell

CORNER = Corner("tt_1p20V_25C", "tt", 1.2, 25.0)
SMALL = ((0.1, 0.5), (0.001, 0.012, 0.3))


def made_up(cell, index):
    """Entries for every side state of every arc of the cell, each entry unlike any other in the cell."""
    arcs = []
    for number, (arc, bench) in enumerate((arc, bench) for arc in cell.arcs for bench in arc.benches):
        names = [q for edge in arc.edges() for q in EDGE_QUANTITIES[edge]]
        values = {}
        for q in names:
            base = 10 * number + QUANTITIES.index(q) + 1
            values[q] = [[round(base + 0.1 * i + 0.01 * j, 3) for j in range(len(index[1]))] for i in range(len(index[0]))]
        arcs.append(arc_entry(arc, bench, ArcTable(index[0], index[1], values)))
    return {
        "area": 20.0,
        "capacitance": {pin: {"rise": 0.002, "fall": 0.0022} for pin in cell.inputs},
        "index_1": list(index[0]),
        "index_2": list(index[1]),
        "arcs": arcs,
    }


@pytest.fixture(scope="module")
def all_cells(header, tmp_path_factory):
    path = tmp_path_factory.mktemp("liberty") / "oltherm_tt_1p20V_25C.lib"
    cells = {name: made_up(cell, SMALL) for name, cell in CELLS.items()}
    text = write_library(path, CORNER, header, [(CELLS[name], data) for name, data in cells.items()])
    return path, text, cells


# state groups

def test_scan_flop_ff_group_holds_scan_clear_and_preset(all_cells):
    _, text, _ = all_cells
    (ff,) = groups(cell_group(text, "sg13g2_sdfbbp_1"), "ff")
    assert ff[1] == "IQ, IQN"
    assert attributes(ff[2]) == {
        "clocked_on": "CLK",
        "next_state": "(SCE*SCD)+(!SCE*D)",
        "clear": "!RESET_B",
        "preset": "!SET_B",
        "clear_preset_var1": "H",
        "clear_preset_var2": "L",
    }


def test_low_latch_is_enabled_by_gate_n_low(all_cells):
    _, text, _ = all_cells
    (latch,) = groups(cell_group(text, "sg13g2_dllrq_1"), "latch")
    assert latch[1] == "IQ, IQN"
    assert attributes(latch[2]) == {"enable": "!GATE_N", "data_in": "D", "clear": "!RESET_B"}


def test_clock_gate_has_statetable_internal_pin_and_gating_pins(all_cells):
    _, text, _ = all_cells
    cell = cell_group(text, "sg13g2_lgcp_1")
    assert attributes(cell)["clock_gating_integrated_cell"] == "latch_posedge"

    (table,) = groups(cell, "statetable")
    assert table[1] == '"CLK GATE", "int_GATE"'
    assert attributes(table[2]) == {"table": "L L : - : L, L H : - : H, H - : - : N"}

    found = {name: attributes(body) for name, body in pins(cell).items()}
    assert found["int_GATE"] == {"direction": "internal", "internal_node": "int_GATE"}
    assert found["GATE"]["clock_gate_enable_pin"] == "true"
    assert found["CLK"]["clock_gate_clock_pin"] == "true"
    assert found["GCLK"]["clock_gate_out_pin"] == "true"
    assert found["GCLK"]["state_function"] == "CLK * int_GATE"
    assert "function" not in found["GCLK"]
    assert "clock_gate_out_pin" not in found["CLK"]


# timing groups

FALL = ("cell_fall", "fall_transition")
RISE = ("cell_rise", "rise_transition")
BOTH = QUANTITIES


CLOCK_LEVELS = {"!CLK": "CLK == 1'b0", "CLK": "CLK == 1'b1"}
SCAN_ENABLE = {"!SCE": "SCE == 1'b0", "SCE": "SCE == 1'b1"}
GATE_N_LEVELS = {"!GATE_N": "GATE_N == 1'b0", "GATE_N": "GATE_N == 1'b1"}
ALONE = {None: None}


@pytest.mark.parametrize(
    "cell, pin, related_pin, timing_type, timing_sense, quantities, states",
    [
        ("sg13g2_dfrbp_1", "Q", "RESET_B", "clear", "positive_unate", FALL, CLOCK_LEVELS),
        ("sg13g2_dfrbp_1", "Q_N", "RESET_B", "preset", "negative_unate", RISE, CLOCK_LEVELS),
        ("sg13g2_dfrbpq_2", "Q", "RESET_B", "clear", "positive_unate", FALL, CLOCK_LEVELS),
        ("sg13g2_sdfbbp_1", "Q", "SET_B", "preset", "negative_unate", RISE, CLOCK_LEVELS),
        ("sg13g2_sdfbbp_1", "Q_N", "SET_B", "clear", "positive_unate", FALL, CLOCK_LEVELS),
        ("sg13g2_sdfbbp_1", "Q", "CLK", "rising_edge", "non_unate", BOTH, SCAN_ENABLE),
        ("sg13g2_dllrq_1", "Q", "RESET_B", "clear", "positive_unate", FALL, GATE_N_LEVELS),
        ("sg13g2_dllrq_1", "Q", "GATE_N", "falling_edge", "non_unate", BOTH, ALONE),
        ("sg13g2_lgcp_1", "GCLK", "CLK", "combinational", "positive_unate", BOTH, ALONE),
    ],
)
def test_each_side_state_is_a_timing_group_with_its_own_condition_and_table(
    all_cells, cell, pin, related_pin, timing_type, timing_sense, quantities, states
):
    _, text, cells = all_cells
    found = timing_groups(pins(cell_group(text, cell))[pin], related_pin, timing_type)
    assert [head.get("when") for head, _ in found] == list(states)

    key = (pin, related_pin, timing_type)
    for head, tables in found:
        assert head["timing_sense"] == timing_sense
        assert head.get("sdf_cond") == states[head.get("when")]
        assert sorted(kind for kind, _, _ in tables) == sorted(quantities)
        (arc,) = [a for a in cells[cell]["arcs"] if (a["pin"], a["related_pin"], a["timing_type"], a["when"]) == key + (head.get("when"),)]
        for kind, template, values in tables:
            assert template == "oltherm_delay_300ff"
            assert values == arc["table"][kind], kind


# each drive's own template

DRIVE_1 = ((0.1, 0.5), (0.001, 0.012, 0.3))
DRIVE_2 = ((0.1, 0.5), (0.001, 0.024, 0.6))


def test_each_drive_writes_and_names_its_own_template(header, tmp_path):
    cells = [("sg13g2_dfrbp_1", DRIVE_1, "oltherm_delay_300ff"), ("sg13g2_dfrbpq_2", DRIVE_2, "oltherm_delay_600ff")]
    entries = [(CELLS[name], made_up(CELLS[name], index)) for name, index, _ in cells]
    text = write_library(tmp_path / "two.lib", CORNER, header, entries)

    templates = {name: body for _, name, body in groups(text, "lu_table_template")}
    assert sorted(templates) == ["oltherm_delay_300ff", "oltherm_delay_600ff"]
    for name, index, template in cells:
        assert (index_of(templates[template], 1), index_of(templates[template], 2)) == index
        cell = cell_group(text, name)
        for pin in CELLS[name].outputs:
            body = pins(cell)[pin]
            assert float(attributes(body)["max_capacitance"]) == index[1][-1]
            named = {found for _, _, timing in groups(body, "timing") for _, found, _ in groups(timing)}
            assert named == {template}, pin


# OpenSTA

def test_opensta_reads_the_library_without_a_warning(all_cells, tmp_path):
    path, _, cells = all_cells
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs \"cells [llength [get_lib_cells */*]]\"\n")
    run = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=60)
    output = run.stdout + run.stderr

    assert run.returncode == 0, output
    assert not [line for line in output.splitlines() if "Warning" in line or "Error" in line], output
    assert f"cells {len(cells)}" in output, output


# what the writer refuses, and the rows of a table

def test_rows_of_a_table_are_separated_by_commas(all_cells):
    _, text, _ = all_cells
    body = re.search(r"values \( \\\n(.*?)\);", text, flags=re.S).group(1)
    rows = [line.strip() for line in body.splitlines()]
    assert len(rows) == len(SMALL[0])
    assert all(row.endswith('", \\') for row in rows[:-1]), rows
    assert rows[-1].endswith('"')


def test_two_indices_of_one_template_name_are_refused(header, tmp_path):
    other = ((0.1, 0.5), (0.001, 0.05, 0.3))
    entries = [(CELLS["sg13g2_dfrbp_1"], made_up(CELLS["sg13g2_dfrbp_1"], DRIVE_1)),
               (CELLS["sg13g2_dlhq_1"], made_up(CELLS["sg13g2_dlhq_1"], other))]
    with pytest.raises(ValueError, match="share a template name"):
        write_library(tmp_path / "clash.lib", CORNER, header, entries)


def test_an_arc_table_on_another_index_is_refused(header, tmp_path):
    data = made_up(CELLS["sg13g2_dlhq_1"], DRIVE_1)
    data["arcs"][1]["table"] = made_up(CELLS["sg13g2_dlhq_1"], DRIVE_2)["arcs"][1]["table"]
    with pytest.raises(ValueError, match="another index"):
        write_library(tmp_path / "mixed.lib", CORNER, header, [(CELLS["sg13g2_dlhq_1"], data)])


# constraint and pulse-width index of the kit

def test_kit_constraint_index_is_4x4_and_its_pulse_width_index_4(kit):
    (constrained, related), pulse = constraint_index(kit.liberty)
    for axis in (constrained, related, pulse):
        assert len(axis) == 4
        assert all(0 < a < b for a, b in zip(axis, axis[1:])), axis


CONSTRAINT_TEMPLATES = """library (made_up) {
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.1, 0.2, 0.4, 0.8");
    index_2 ("0.1, 0.3, 0.9, 2.7");
  }
  lu_table_template (mpw_CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.1, 0.2, 0.4, 0.8");
  }
}
"""


def test_constraint_index_reads_both_templates(tmp_path):
    path = tmp_path / "made_up.lib"
    path.write_text(CONSTRAINT_TEMPLATES)
    assert constraint_index(path) == (((0.1, 0.2, 0.4, 0.8), (0.1, 0.3, 0.9, 2.7)), (0.1, 0.2, 0.4, 0.8))


@pytest.mark.parametrize(
    "line, garbled",
    [
        ("lu_table_template (CONSTRAINT_4x4)", "lu_table_template (CONSTRAINT_5x5)"),
        ("lu_table_template (mpw_CONSTRAINT_4x4)", "lu_table_template (mpw_CONSTRAINT_5x5)"),
        ('index_2 ("0.1, 0.3, 0.9, 2.7");', 'index_2 ("0.1, 0.3, 0.9, 2.7x");'),
        ('index_2 ("0.1, 0.3, 0.9, 2.7");', ""),
        ('    index_1 ("0.1, 0.2, 0.4, 0.8");\n  }\n}', "  }\n}"),
        ("variable_2 : related_pin_transition;", "variable_2 : input_net_transition;"),
    ],
)
def test_missing_or_unreadable_constraint_template_raises(tmp_path, line, garbled):
    path = tmp_path / "made_up.lib"
    assert line in CONSTRAINT_TEMPLATES
    path.write_text(CONSTRAINT_TEMPLATES.replace(line, garbled))
    with pytest.raises(KitError):
        constraint_index(path)


def test_missing_constraint_file_raises_kit_error(tmp_path):
    with pytest.raises(KitError):
        constraint_index(tmp_path / "none.lib")


# made-up constraints and pulse widths of every cell

SLEWS = (0.02, 0.1, 0.4, 1.2)
RELATED_SLEWS = (0.03, 0.15, 0.6, 1.8)
BOTH_EDGES = ("rise", "fall")

# (pin, related pin, timing type, sides) of each cell's constraints
CONSTRAINTS = {
    "sg13g2_dfrbp_1": [
        ("D", "CLK", "setup_rising", BOTH_EDGES),
        ("D", "CLK", "hold_rising", BOTH_EDGES),
        ("RESET_B", "CLK", "recovery_rising", ("rise",)),
        ("RESET_B", "CLK", "removal_rising", ("rise",)),
    ],
    "sg13g2_dfrbpq_2": [
        ("D", "CLK", "setup_rising", BOTH_EDGES),
        ("D", "CLK", "hold_rising", BOTH_EDGES),
        ("RESET_B", "CLK", "recovery_rising", ("rise",)),
        ("RESET_B", "CLK", "removal_rising", ("rise",)),
    ],
    "sg13g2_sdfbbp_1": [
        (pin, "CLK", kind, BOTH_EDGES) for pin in ("D", "SCD", "SCE") for kind in ("setup_rising", "hold_rising")
    ]
    + [(pin, "CLK", kind, ("rise",)) for pin in ("RESET_B", "SET_B") for kind in ("recovery_rising", "removal_rising")],
    "sg13g2_dlhq_1": [
        ("D", "GATE", "setup_falling", BOTH_EDGES),
        ("D", "GATE", "hold_falling", BOTH_EDGES),
    ],
    "sg13g2_dllrq_1": [
        ("D", "GATE_N", "setup_rising", BOTH_EDGES),
        ("D", "GATE_N", "hold_rising", BOTH_EDGES),
        ("RESET_B", "GATE_N", "recovery_rising", ("rise",)),
        ("RESET_B", "GATE_N", "removal_rising", ("rise",)),
    ],
    "sg13g2_lgcp_1": [
        ("GATE", "CLK", "setup_rising", BOTH_EDGES),
        ("GATE", "CLK", "hold_rising", BOTH_EDGES),
    ],
}

# (pin, sides) of each cell's pulse widths
PULSE_WIDTHS = {
    "sg13g2_dfrbp_1": [("CLK", ("high", "low")), ("RESET_B", ("low",))],
    "sg13g2_dfrbpq_2": [("CLK", ("high", "low")), ("RESET_B", ("low",))],
    "sg13g2_sdfbbp_1": [("CLK", ("high", "low")), ("RESET_B", ("low",)), ("SET_B", ("low",))],
    "sg13g2_dlhq_1": [("GATE", ("high",))],
    "sg13g2_dllrq_1": [("GATE_N", ("low",)), ("RESET_B", ("low",))],
    "sg13g2_lgcp_1": [("CLK", ("high", "low"))],
}


def constraint_entry(pin, related_pin, timing_type, sides, base, index=(SLEWS, RELATED_SLEWS)):
    """Hold tables are negative, as a hold often is."""
    sign = -1 if timing_type.startswith("hold") else 1
    entry = {"pin": pin, "related_pin": related_pin, "timing_type": timing_type}
    entry.update(index_1=list(index[0]), index_2=list(index[1]))
    for number, side in enumerate(sides):
        entry[side] = [
            [round(sign * (base + 0.5 * number + 0.1 * i + 0.01 * j), 3) for j in range(len(index[1]))]
            for i in range(len(index[0]))
        ]
    return entry


def pulse_entry(pin, sides, base, index=SLEWS):
    entry = {"pin": pin, "index_1": list(index)}
    for number, side in enumerate(sides):
        entry[side] = [round(base + 0.5 * number + 0.01 * i, 3) for i in range(len(index))]
    return entry


def constrained(name, index=SMALL):
    data = made_up(CELLS[name], index)
    data["constraints"] = [constraint_entry(*plan, base=number + 1) for number, plan in enumerate(CONSTRAINTS[name])]
    data["pulse_widths"] = [pulse_entry(*plan, base=number + 1) for number, plan in enumerate(PULSE_WIDTHS[name])]
    return data


@pytest.fixture(scope="module")
def every_kind(header, tmp_path_factory):
    path = tmp_path_factory.mktemp("constraints") / "oltherm_tt_1p20V_25C.lib"
    cells = {name: constrained(name) for name in CELLS}
    text = write_library(path, CORNER, header, [(CELLS[name], data) for name, data in cells.items()])
    return path, text, cells


def entry_of(cells, cell, pin, related_pin, timing_type):
    key = (pin, related_pin, timing_type)
    (entry,) = [e for e in cells[cell]["constraints"] if (e["pin"], e["related_pin"], e["timing_type"]) == key]
    return entry


# constraint groups

@pytest.mark.parametrize("timing_type", ["setup_rising", "hold_rising"])
def test_setup_and_hold_hold_both_edges(every_kind, timing_type):
    _, text, cells = every_kind
    (found,) = timing_groups(pins(cell_group(text, "sg13g2_dfrbp_1"))["D"], "CLK", timing_type)
    head, tables = found
    assert head == {"related_pin": "CLK", "timing_type": timing_type}

    entry = entry_of(cells, "sg13g2_dfrbp_1", "D", "CLK", timing_type)
    assert [kind for kind, _, _ in tables] == ["rise_constraint", "fall_constraint"]
    for kind, template, values in tables:
        assert template == "oltherm_constraint_4x4"
        assert values == entry[kind.split("_")[0]], kind


def test_latch_setup_and_hold_are_on_the_falling_gate(every_kind):
    _, text, _ = every_kind
    body = pins(cell_group(text, "sg13g2_dlhq_1"))["D"]
    found = [attributes(inner)["timing_type"] for _, _, inner in groups(body, "timing")]
    assert found == ["setup_falling", "hold_falling"]


def test_recovery_carries_the_rising_side_alone(every_kind):
    _, text, cells = every_kind
    (found,) = timing_groups(pins(cell_group(text, "sg13g2_dfrbp_1"))["RESET_B"], "CLK", "recovery_rising")
    _, tables = found
    entry = entry_of(cells, "sg13g2_dfrbp_1", "RESET_B", "CLK", "recovery_rising")
    assert tables == [("rise_constraint", "oltherm_constraint_4x4", entry["rise"])]


def test_pulse_width_writes_high_as_rise_and_low_as_fall(every_kind):
    _, text, cells = every_kind
    (found,) = timing_groups(pins(cell_group(text, "sg13g2_dfrbp_1"))["CLK"], "CLK", "min_pulse_width")
    head, tables = found
    assert head == {"related_pin": "CLK", "timing_type": "min_pulse_width"}
    (entry,) = [e for e in cells["sg13g2_dfrbp_1"]["pulse_widths"] if e["pin"] == "CLK"]
    assert tables == [
        ("rise_constraint", "oltherm_mpw_4", [entry["high"]]),
        ("fall_constraint", "oltherm_mpw_4", [entry["low"]]),
    ]

    (found,) = timing_groups(pins(cell_group(text, "sg13g2_dfrbp_1"))["RESET_B"], "RESET_B", "min_pulse_width")
    assert [kind for kind, _, _ in found[1]] == ["fall_constraint"]


def test_constraint_tables_do_not_repeat_their_index(every_kind):
    _, text, _ = every_kind
    for _, _, timing in groups(pins(cell_group(text, "sg13g2_dfrbp_1"))["D"], "timing"):
        for _, _, inner in groups(timing):
            assert "index_" not in inner


def test_rows_of_a_constraint_table_line_up(every_kind):
    _, text, _ = every_kind
    body = pins(cell_group(text, "sg13g2_dfrbp_1"))["D"]
    rows = re.search(r"values \( \\\n(.*?)\);", body, flags=re.S).group(1).splitlines()
    assert len(rows) == len(SLEWS)
    assert len({len(row) - len(row.lstrip()) for row in rows}) == 1, rows
    assert all(row.endswith('", \\') for row in rows[:-1]), rows


def test_timing_groups_follow_the_capacitance_attributes(every_kind):
    _, text, _ = every_kind
    for name in CELLS:
        for pin, body in pins(cell_group(text, name)).items():
            if "timing ()" in body and pin in CELLS[name].inputs:
                assert body.index("fall_capacitance") < body.index("timing ()"), (name, pin)


def test_constraint_and_pulse_templates_are_written_once(every_kind):
    _, text, _ = every_kind
    templates = {name: body for _, name, body in groups(text, "lu_table_template")}
    assert sorted(templates) == ["oltherm_constraint_4x4", "oltherm_delay_300ff", "oltherm_mpw_4"]

    assert attributes(templates["oltherm_constraint_4x4"]) == {
        "variable_1": "constrained_pin_transition",
        "variable_2": "related_pin_transition",
    }
    constraint = templates["oltherm_constraint_4x4"]
    assert (index_of(constraint, 1), index_of(constraint, 2)) == (SLEWS, RELATED_SLEWS)
    assert attributes(templates["oltherm_mpw_4"]) == {"variable_1": "constrained_pin_transition"}
    assert index_of(templates["oltherm_mpw_4"], 1) == SLEWS
    assert "index_2" not in templates["oltherm_mpw_4"]


def test_data_without_constraints_writes_no_constraint_template(header, tmp_path):
    data = made_up(CELLS["sg13g2_dfrbp_1"], SMALL)
    plain = write_library(tmp_path / "plain.lib", CORNER, header, [(CELLS["sg13g2_dfrbp_1"], data)])
    empty_data = dict(data, constraints=[], pulse_widths=[])
    empty = write_library(tmp_path / "empty.lib", CORNER, header, [(CELLS["sg13g2_dfrbp_1"], empty_data)])
    assert plain == empty
    assert "constraint" not in plain


# what the writer refuses in constraints and pulse widths

def setup_of_d():
    return constraint_entry("D", "CLK", "setup_rising", BOTH_EDGES, base=1)


def changed(**change):
    entry = setup_of_d()
    for key, value in change.items():
        if value is None:
            del entry[key]
        else:
            entry[key] = value
    return entry


FOUR_BY_THREE = [[0.1, 0.2, 0.3]] * 4


@pytest.mark.parametrize(
    "entry, message",
    [
        (changed(pin="Q"), "not an input"),
        (changed(pin="SCD"), "not an input"),
        (changed(related_pin="Q_N"), "not an input"),
        (changed(timing_type="recovery_falling"), "timing type"),
        (changed(timing_type="min_pulse_width"), "timing type"),
        (changed(timing_type=None), "timing type"),
        (changed(rise=FOUR_BY_THREE), r"\(4, 3\), its index is \(4, 4\)"),
        (changed(fall=FOUR_BY_THREE[:3]), r"its index is \(4, 4\)"),
        (changed(index_2=list(RELATED_SLEWS[:3])), r"\(4, 4\), its index is \(4, 3\)"),
        (changed(fall=[[0.1, 0.2, 0.3, float("nan")]] * 4), "not a finite number"),
        (changed(rise=None, fall=None), "neither rise nor fall"),
        (changed(rise_constraint=FOUR_BY_THREE), "unknown keys"),
    ],
)
def test_a_bad_constraint_is_refused(header, tmp_path, entry, message):
    data = made_up(CELLS["sg13g2_dfrbp_1"], SMALL)
    data["constraints"] = [entry]
    with pytest.raises(ValueError, match=message):
        write_library(tmp_path / "bad.lib", CORNER, header, [(CELLS["sg13g2_dfrbp_1"], data)])


def test_a_constraint_given_twice_is_refused(header, tmp_path):
    data = made_up(CELLS["sg13g2_dfrbp_1"], SMALL)
    data["constraints"] = [setup_of_d(), setup_of_d()]
    with pytest.raises(ValueError, match="twice"):
        write_library(tmp_path / "twice.lib", CORNER, header, [(CELLS["sg13g2_dfrbp_1"], data)])


@pytest.mark.parametrize(
    "entry, message",
    [
        (pulse_entry("Q", ("high",), base=1), "not an input"),
        (pulse_entry("CLK", (), base=1), "neither high nor low"),
        (dict(pulse_entry("CLK", ("high",), base=1), low=[0.1, 0.2, 0.3]), r"\(3,\), its index is \(4,\)"),
        (dict(pulse_entry("CLK", ("high",), base=1), index_1=[]), "empty"),
    ],
)
def test_a_bad_pulse_width_is_refused(header, tmp_path, entry, message):
    data = made_up(CELLS["sg13g2_dfrbp_1"], SMALL)
    data["pulse_widths"] = [entry]
    with pytest.raises(ValueError, match=message):
        write_library(tmp_path / "bad.lib", CORNER, header, [(CELLS["sg13g2_dfrbp_1"], data)])


def test_two_constraint_indices_of_one_template_name_are_refused(header, tmp_path):
    first = constrained("sg13g2_dfrbp_1")
    second = constrained("sg13g2_dlhq_1")
    second["constraints"] = [
        constraint_entry(*plan, base=1, index=(SLEWS, (0.03, 0.15, 0.6, 2.0))) for plan in CONSTRAINTS["sg13g2_dlhq_1"]
    ]
    entries = [(CELLS["sg13g2_dfrbp_1"], first), (CELLS["sg13g2_dlhq_1"], second)]
    with pytest.raises(ValueError, match="share a template name"):
        write_library(tmp_path / "clash.lib", CORNER, header, entries)


def test_two_pulse_width_indices_of_one_template_name_are_refused(header, tmp_path):
    first = constrained("sg13g2_dfrbp_1")
    second = constrained("sg13g2_dlhq_1")
    second["pulse_widths"] = [pulse_entry("GATE", ("high",), base=1, index=(0.02, 0.1, 0.4, 2.0))]
    entries = [(CELLS["sg13g2_dfrbp_1"], first), (CELLS["sg13g2_dlhq_1"], second)]
    with pytest.raises(ValueError, match="share a template name"):
        write_library(tmp_path / "clash.lib", CORNER, header, entries)


# OpenSTA and Yosys read every kind

def warnings_in(output):
    return [line for line in output.splitlines() if "Warning" in line or "Error" in line or "ERROR" in line]


def arc_roles(report):
    """(from, to, role) -> edges of each timing arc that report_lib_cell lists."""
    found = {}
    for match in re.finditer(r"^ (\S+) -> (\S+)\n  ([a-zA-Z][\w /]*)\n((?:  [\^v] -> [\^v]\n)*)", report, flags=re.M):
        key = (match.group(1), match.group(2), match.group(3).strip())
        found.setdefault(key, []).append(sorted(line.strip() for line in match.group(4).splitlines()))
    return found


def test_opensta_reads_every_kind_and_lists_the_checks(every_kind, tmp_path):
    path, _, cells = every_kind
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nreport_lib_cell oltherm_tt_1p20V_25C/sg13g2_dfrbp_1\n")
    run = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=60)
    output = run.stdout + run.stderr

    assert run.returncode == 0, output
    assert not warnings_in(output), output
    roles = arc_roles(output)
    assert roles[("CLK", "D", "setup")] == [["^ -> ^", "^ -> v"]], output
    assert roles[("CLK", "D", "hold")] == [["^ -> ^", "^ -> v"]], output
    assert roles[("CLK", "RESET_B", "recovery")] == [["^ -> ^"]], output
    assert roles[("CLK", "RESET_B", "removal")] == [["^ -> ^"]], output
    assert roles[("CLK", "CLK", "width")] == [["^ -> v", "v -> ^"]], output
    assert roles[("RESET_B", "RESET_B", "width")] == [["v -> ^"]], output


def test_yosys_reads_every_kind_without_a_warning(every_kind, tmp_path):
    path, _, cells = every_kind
    assert shutil.which("yosys"), "Yosys is not on PATH"
    run = subprocess.run(
        ["yosys", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True, timeout=60, cwd=tmp_path
    )
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert not warnings_in(output), output
    assert f"Imported {len(cells)} cell types" in output, output


# what the Liberty stage reads

def _stage_folder(kit, tmp_path, corners, cell="sg13g2_dfrbp_1"):
    """Cell tables of one cell at the corners, and a constraint file at each, in a build folder."""
    index = cell_index(kit, cell)
    for corner in corners:
        folder = tmp_path / "cells" / cell
        folder.mkdir(parents=True, exist_ok=True)
        data = dict(made_up(CELLS[cell], index), cell=cell, corner=corner.name, conditions=table_conditions(corner), runs={})
        (folder / f"{corner.name}.json").write_text(json.dumps(data))
        tables = constrained(cell)
        (folder / f"{corner.name}.constraints.json").write_text(json.dumps({
            "cell": cell, "corner": corner.name, "conditions": constraint_conditions(corner),
            "constraints": tables["constraints"], "pulse_widths": tables["pulse_widths"], "transients": {},
        }))


FOUND = (Corner("tt_ztc_25C", "tt", 1.16, 25.0), Corner("tt_ztc_125C", "tt", 1.16, 125.0))


def test_a_constraint_file_of_a_corner_the_run_did_not_ask_for_is_left_out(kit, tmp_path):
    _stage_folder(kit, tmp_path, FOUND)
    cold, hot = (tmp_path / "lib" / f"oltherm_{c.name}.lib" for c in FOUND)
    liberty_stage(["sg13g2_dfrbp_1"], list(FOUND), tmp_path, ["sg13g2_dfrbp_1"], [FOUND[0]])
    assert "setup_rising" in cold.read_text() and "min_pulse_width" in cold.read_text()
    assert "setup_rising" not in hot.read_text() and "min_pulse_width" not in hot.read_text()
    liberty_stage(["sg13g2_dfrbp_1"], list(FOUND), tmp_path)
    assert "setup_rising" not in cold.read_text()


def test_a_constraint_file_the_run_names_must_be_there(kit, tmp_path):
    _stage_folder(kit, tmp_path, FOUND[:1])
    (tmp_path / "cells" / "sg13g2_dfrbp_1" / "tt_ztc_25C.constraints.json").unlink()
    with pytest.raises(StageFailed, match="tt_ztc_25C.constraints.json is missing"):
        liberty_stage(["sg13g2_dfrbp_1"], list(FOUND[:1]), tmp_path, ["sg13g2_dfrbp_1"], [FOUND[0]])


# files made at tt_ztc_25C at 1.16 V, read for a corner of the same name under other conditions
MADE = FOUND[0]
OTHER_CONDITIONS = [
    ({"vdd": 1.18}, "was made at vdd 1.16 V, corner tt_ztc_25C takes 1.18 V"),
    ({"temp": 40.0}, "was made at temp 25 C, corner tt_ztc_25C takes 40 C"),
    ({"netlist": "extracted"}, "was made at netlist plain, corner tt_ztc_25C takes extracted"),
    ({"process": "ss"}, "was made at process tt, corner tt_ztc_25C takes ss"),
]


@pytest.mark.parametrize("changed, says", OTHER_CONDITIONS, ids=["vdd", "temp", "netlist", "process"])
def test_a_cell_table_made_under_other_conditions_is_refused(kit, tmp_path, changed, says):
    _stage_folder(kit, tmp_path, [MADE])
    asked = dataclasses.replace(MADE, **changed)
    path = tmp_path / "cells" / "sg13g2_dfrbp_1" / "tt_ztc_25C.json"
    with pytest.raises(StageFailed) as refused:
        liberty_stage(["sg13g2_dfrbp_1"], [asked], tmp_path)
    assert str(refused.value).startswith(f"{path} {says}")
    assert "\n" not in str(refused.value)
    assert not (tmp_path / "lib").exists()


@pytest.mark.parametrize("changed, says", OTHER_CONDITIONS, ids=["vdd", "temp", "netlist", "process"])
def test_a_constraint_file_made_under_other_conditions_is_refused(kit, tmp_path, changed, says):
    asked = dataclasses.replace(MADE, **changed)
    _stage_folder(kit, tmp_path, [asked])
    path = tmp_path / "cells" / "sg13g2_dfrbp_1" / "tt_ztc_25C.constraints.json"
    data = json.loads(path.read_text())
    data["conditions"] = constraint_conditions(MADE)
    path.write_text(json.dumps(data))
    with pytest.raises(StageFailed) as refused:
        liberty_stage(["sg13g2_dfrbp_1"], [asked], tmp_path, ["sg13g2_dfrbp_1"], [asked])
    assert str(refused.value).startswith(f"{path} {says}")
    assert not (tmp_path / "lib").exists()


def test_a_table_made_under_other_rules_is_refused(kit, tmp_path):
    _stage_folder(kit, tmp_path, [MADE])
    path = tmp_path / "cells" / "sg13g2_dfrbp_1" / "tt_ztc_25C.json"
    data = json.loads(path.read_text())
    data["conditions"]["rules"] = {"measure": 0}
    path.write_text(json.dumps(data))
    with pytest.raises(StageFailed, match="was made at rules"):
        liberty_stage(["sg13g2_dfrbp_1"], [MADE], tmp_path)


def test_a_table_that_records_no_conditions_is_refused(kit, tmp_path):
    _stage_folder(kit, tmp_path, [MADE])
    path = tmp_path / "cells" / "sg13g2_dfrbp_1" / "tt_ztc_25C.json"
    data = json.loads(path.read_text())
    del data["conditions"]
    path.write_text(json.dumps(data))
    with pytest.raises(StageFailed, match="lacks conditions; run oltherm cells again"):
        liberty_stage(["sg13g2_dfrbp_1"], [MADE], tmp_path)


def test_tables_made_at_the_corners_conditions_are_written(kit, tmp_path):
    _stage_folder(kit, tmp_path, [MADE])
    (path,) = liberty_stage(["sg13g2_dfrbp_1"], [MADE], tmp_path, ["sg13g2_dfrbp_1"], [MADE])
    assert "nom_voltage : 1.16;" in path.read_text() and "setup_rising" in path.read_text()


# a written library read back by the path check

def test_the_path_check_refuses_a_library_of_another_supply_or_temperature(header, tmp_path):
    path = tmp_path / "oltherm_tt_ztc_25C.lib"
    write_library(path, MADE, header, [(CELLS["sg13g2_dlhq_1"], made_up(CELLS["sg13g2_dlhq_1"], SMALL))])
    read_library(path, MADE, StageFailed)
    for changed, says in ((dict(vdd=1.18), "vdd 1.16 V, corner tt_ztc_25C takes 1.18 V"),
                          (dict(temp=125.0), "temp 25 C, corner tt_ztc_25C takes 125 C")):
        with pytest.raises(StageFailed, match=f"^{path} was made at {says}"):
            read_library(path, dataclasses.replace(MADE, **changed), StageFailed)
    with pytest.raises(StageFailed, match="not oltherm_tt_ztc_125C"):
        read_library(path, FOUND[1], StageFailed)


@pytest.mark.parametrize("damage", ["missing", "no nom_voltage", "garbled nom_temperature"])
def test_the_path_check_refuses_a_missing_or_garbled_library(header, tmp_path, damage):
    path = tmp_path / "oltherm_tt_ztc_25C.lib"
    text = write_library(path, MADE, header, [(CELLS["sg13g2_dlhq_1"], made_up(CELLS["sg13g2_dlhq_1"], SMALL))])
    if damage == "missing":
        path.unlink()
    elif damage == "no nom_voltage":
        path.write_text(text.replace("nom_voltage", "nom_volts"))
    else:
        path.write_text(text.replace("nom_temperature : 25;", "nom_temperature : warm;"))
    with pytest.raises(StageFailed, match=str(path)):
        read_library(path, MADE, StageFailed)
