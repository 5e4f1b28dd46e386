"""The Yosys map of the whole-path design and the map check, on libraries of chosen cells."""

import re
import shutil
from pathlib import Path

import pytest

from oltherm.cells import CELLS
from oltherm.checks.common import CheckFailed
from oltherm.checks.mapping import mapping_check
from oltherm.corners import Corner
from oltherm.kit import HEADER_NUMBERS
from oltherm.liberty.writer import write_library
from oltherm.netlist import read_netlist
from oltherm.files import StageFailed
from oltherm.synth import map_stage
from oltherm.tables import EDGE_QUANTITIES, ArcTable

CORNER = Corner("tt_1p20V_25C", "tt", 1.2, 25.0)
HEADER = {
    **dict.fromkeys(HEADER_NUMBERS, 50.0),
    "time_unit": "1ns",
    "voltage_unit": "1V",
    "current_unit": "1mA",
    "leakage_power_unit": "1nW",
    "pulling_resistance_unit": "1kohm",
    "capacitive_load_unit": (1, "pf"),
}
INDEX = ((0.1, 0.5), (0.01, 0.1))


def constant_tables(cell):
    """The same small table for every arc of the cell; the map reads no number."""
    arcs = []
    for arc in cell.arcs:
        values = {q: [[0.2, 0.3], [0.4, 0.5]] for edge in arc.edges() for q in EDGE_QUANTITIES[edge]}
        arcs += [
            {"pin": arc.pin, "related_pin": arc.related_pin, "timing_type": arc.timing_type,
             "timing_sense": arc.timing_sense, "when": bench.when, "bench": bench.name,
             "table": ArcTable(*INDEX, values).check().to_json()}
            for bench in arc.benches
        ]
    return {
        "area": 10.0,
        "index_1": list(INDEX[0]),
        "index_2": list(INDEX[1]),
        "arcs": arcs,
        "capacitance": {pin: {"rise": 0.002, "fall": 0.002} for pin in cell.inputs},
    }


def mapped(build, names):
    library = build / "lib" / f"oltherm_{CORNER.name}.lib"
    write_library(library, CORNER, HEADER, [(CELLS[name], constant_tables(CELLS[name])) for name in names])
    (result,) = map_stage(build, 1)
    return result


@pytest.fixture(scope="module")
def six_cell_build(tmp_path_factory):
    build = tmp_path_factory.mktemp("six") / "build"
    mapped(build, tuple(CELLS))
    return build


@pytest.fixture
def build(six_cell_build, tmp_path):
    return shutil.copytree(six_cell_build, tmp_path / "build")


def edit(path, change):
    text = path.read_text()
    path.write_text(change(text))
    assert path.read_text() != text


# variants

def test_library_without_a_latch_maps_the_no_latch_variant(tmp_path):
    result = mapped(tmp_path, ("sg13g2_dfrbp_1", "sg13g2_lgcp_1"))
    assert result["variant"]["name"] == "no_latch_gated"
    assert "latch_q" not in read_netlist(result["netlist"]).wires
    mapping_check(tmp_path, 1)


def test_only_latch_dllrq_1_maps_without_an_expression(tmp_path):
    result = mapped(tmp_path, ("sg13g2_dfrbp_1", "sg13g2_dllrq_1", "sg13g2_lgcp_1"))
    netlist = read_netlist(result["netlist"])
    assert result["variant"]["name"] == "low_latch_gated"
    assert netlist.expressions == []
    (latch,) = [instance for instance in netlist.instances if instance.cell == "sg13g2_dllrq_1"]
    assert (latch.pins["GATE_N"], latch.pins["RESET_B"]) == ("latch_en_n", "rst_n")
    mapping_check(tmp_path, 1)


def test_library_whose_only_flip_flop_is_the_scan_flop_is_refused_by_name(tmp_path):
    # dfflibmap passes over sg13g2_sdfbbp_1, whose next_state is an expression of D, SCD and SCE
    with pytest.raises(StageFailed, match="flip-flop"):
        mapped(tmp_path, ("sg13g2_sdfbbp_1", "sg13g2_dlhq_1"))


def test_a_build_folder_given_relative_to_the_working_folder_maps(tmp_path, monkeypatch):
    # make runs the stages with --build build, and Yosys runs in the netlist's own folder
    monkeypatch.chdir(tmp_path)
    result = mapped(Path("build"), ("sg13g2_dfrbp_1", "sg13g2_dlhq_1", "sg13g2_lgcp_1"))
    assert result["variant"]["name"] == "high_latch_gated"
    mapping_check(Path("build"), 1)


def test_six_cell_library_maps_every_state_group(build):
    record = mapping_check(build, 1)["corners"][CORNER.name]
    assert record["variant"] == "high_latch_gated"
    assert record["counts"] == {"flip_flops": 4, "latches": 1, "clock_gates": 1}


# the map check

def test_assign_of_an_expression_fails(build):
    edit(build / "synth" / f"{CORNER.name}.v", lambda text: text.replace("endmodule", "  wire spare;\n  assign spare = ~latch_en;\nendmodule"))
    with pytest.raises(CheckFailed, match="assign of an expression"):
        mapping_check(build, 1)


def test_removed_flip_flop_fails(build):
    edit(build / "synth" / f"{CORNER.name}.v", lambda text: re.sub(r"  sg13g2_dfrbpq_2 \S+ \(.*?\);\n", "", text, count=1, flags=re.S))
    with pytest.raises(CheckFailed, match="3 flip-flops"):
        mapping_check(build, 1)


@pytest.mark.parametrize(
    "warning",
    [
        "Warning: Latch inferred for signal `\\oltherm_paths.\\launch_q' from process `\\oltherm_paths.$proc$x.v:30$1'",
        "Warning: Found unsupported expression 'CLK ^ GATE' in pin attribute of cell sg13g2_lgcp_1",
    ],
    ids=["latch-of-another-signal", "library"],
)
def test_unexpected_yosys_warning_fails(build, warning):
    edit(build / "synth" / f"{CORNER.name}.log", lambda text: text + warning + "\n")
    with pytest.raises(CheckFailed, match="unexpected Yosys warning"):
        mapping_check(build, 1)


def test_missing_netlist_fails(build):
    (build / "synth" / f"{CORNER.name}.v").unlink()
    with pytest.raises(CheckFailed, match="is missing"):
        mapping_check(build, 1)


def test_liberty_without_cells_fails(tmp_path):
    library = tmp_path / "lib" / f"oltherm_{CORNER.name}.lib"
    library.parent.mkdir()
    library.write_text(f"library (oltherm_{CORNER.name}) {{\n  delay_model : table_lookup;\n}}\n")
    with pytest.raises(StageFailed, match="holds no cell"):
        map_stage(tmp_path, 1)
    with pytest.raises(CheckFailed, match="holds no cell"):
        mapping_check(tmp_path, 1)
