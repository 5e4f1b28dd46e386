import re

import pytest

from oltherm.cells import CELLS
from oltherm.corners import Corner
from oltherm.kit import HEADER_NUMBERS, HEADER_UNITS, KitError, liberty_header
from oltherm.liberty import write_library
from oltherm.tables import QUANTITIES, ArcTable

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
