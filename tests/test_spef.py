import re
import shutil
import subprocess
from pathlib import Path

import pytest

from oltherm.netlist import parse_netlist, read_netlist
from oltherm.spef import SpefError, Wire, layer_rc, read_spef_totals, read_wires, wire_totals, write_spef

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
DESIGN = CASES / "spef_paths.v"
LIBRARY = ROOT / "lib" / "oltherm_tt_1p20V_25C.lib"
MILLIMETRE = (Wire("launch_q", "Metal2", 1000.0),)
WIRE = '[[wire]]\nnet = "a"\nlayer = "Metal2"\nlength_um = {}\n'

# 1 mm of Metal2 by hand from the kit's LEF: 0.103 / 0.20 Ohm and 1.81E-05 * 0.20 + 2 * 4.47E-05 pF a um
METAL2_OHM = 515.0
METAL2_PF = 0.0930


def within(value, expected, tolerance):
    return abs(value - expected) <= tolerance * abs(expected)


@pytest.fixture(scope="module")
def rc(kit):
    return {"Metal2": layer_rc(kit.tech_lef, "Metal2")}


def spef(tmp_path, rc, wires=MILLIMETRE, text=None):
    path = tmp_path / "design.spef"
    netlist = parse_netlist(text, "case") if text else read_netlist(DESIGN)
    write_spef(path, netlist, wires, rc, "tt_1p20V_25C")
    return path


def cap_nodes(path, net):
    body = re.search(rf"^\*D_NET {net} .*?^\*CAP$(.*?)^\*RES$", path.read_text(), flags=re.M | re.S).group(1)
    return [line.split()[1] for line in body.splitlines() if line.strip()]


def edited_lef(kit, tmp_path, *edits):
    """The kit's technology LEF with each (old, new) edit made in the Metal2 block."""
    text = kit.tech_lef.read_text()
    block = re.search(r"^LAYER Metal2$.*?^END Metal2$", text, flags=re.M | re.S).group(0)
    edited = block
    for old, new in edits:
        assert old in edited
        edited = edited.replace(old, new)
    path = tmp_path / "tech.lef"
    path.write_text(text.replace(block, edited))
    return path


# the 1 mm Metal2 net against hand values

def test_millimetre_of_metal2_reads_back_as_hand_values(tmp_path, rc):
    path = spef(tmp_path, rc)
    totals = read_spef_totals(path)["launch_q"]
    assert within(totals.resistance_ohm, METAL2_OHM, 0.01), totals
    assert within(totals.capacitance_pf, METAL2_PF, 0.01), totals
    assert vars(totals) == pytest.approx(vars(wire_totals(MILLIMETRE, rc)["launch_q"]), rel=1e-5)

    nodes = cap_nodes(path, "launch_q")
    assert nodes[0] == "launch:Q" and nodes[-1] == "latch:D"
    assert 1000.0 / (len(nodes) - 1) <= 50.0


def test_one_percent_off_the_hand_values_is_caught(kit, tmp_path):
    path = edited_lef(kit, tmp_path, ("RPERSQ 0.103", "RPERSQ 0.1041"), ("EDGECAPACITANCE  4.47E-05", "EDGECAPACITANCE  4.52E-05"))
    totals = wire_totals(MILLIMETRE, {"Metal2": layer_rc(path, "Metal2")})["launch_q"]
    assert not within(totals.resistance_ohm, METAL2_OHM, 0.01)
    assert not within(totals.capacitance_pf, METAL2_PF, 0.01)


@pytest.mark.parametrize("length, segments", [(50.0, 1), (50.01, 2), (1000.0, 20), (1000.1, 21)])
def test_segments_are_at_most_50_um(tmp_path, rc, length, segments):
    path = spef(tmp_path, rc, (Wire("launch_q", "Metal2", length),))
    assert len(cap_nodes(path, "launch_q")) == segments + 1


# technology LEF and wires file

@pytest.mark.parametrize(
    "old, new, message",
    [
        ("EDGECAPACITANCE  4.47E-05 ;", "", "no EDGECAPACITANCE"),
        ("WIDTH\t\t0.20 ;", "", "no WIDTH"),
        ("RPERSQ 0.103", "RPERSQ 0.1o3", "not a number"),
        ("CPERSQDIST 1.81E-05", "CPERSQDIST -1.81E-05", "must be positive"),
    ],
)
def test_lef_without_a_readable_field_fails(kit, tmp_path, old, new, message):
    with pytest.raises(SpefError, match=message):
        layer_rc(edited_lef(kit, tmp_path, (old, new)), "Metal2")


def test_lef_without_the_layer_fails(kit, tmp_path):
    with pytest.raises(SpefError, match="no LAYER Metal9"):
        layer_rc(kit.tech_lef, "Metal9")
    with pytest.raises(SpefError, match="cannot be read"):
        layer_rc(tmp_path / "missing.lef", "Metal2")


def test_wires_file_of_the_design_reads():
    wires = read_wires(ROOT / "synth" / "wires.toml")
    assert {wire.net for wire in wires} >= {"launch_q"}


@pytest.mark.parametrize(
    "text, message",
    [
        (WIRE.format(1.0) + WIRE.format(2.0), "net a has a wire already"),
        (WIRE.format(1.0) + "width_um = 0.2\n", "unknown keys"),
        (WIRE.format(0.0), "positive"),
        (WIRE.format('"1.0"'), "positive"),
        (WIRE.format("").replace("length_um = \n", ""), "missing keys"),
        (WIRE.format(""), "line 4"),
    ],
)
def test_bad_wires_file_fails(tmp_path, text, message):
    path = tmp_path / "wires.toml"
    path.write_text(text)
    with pytest.raises(SpefError, match=message):
        read_wires(path)


def test_shortest_wire_reads(tmp_path):
    path = tmp_path / "wires.toml"
    path.write_text(WIRE.format(0.001))
    assert read_wires(path) == (Wire("a", "Metal2", 0.001),)


# nets the writer refuses

@pytest.mark.parametrize(
    "old, new, net, message",
    [
        (".D(latch_q)", ".D(launch_q)", "launch_q", "needs one driver and one load"),
        (".D(latch_q)", ".D(launch_q)", "latch_q", "needs one driver and one load"),
        ("sg13g2_dlhq_1 latch", "sg13g2_dlhq_2 latch", "launch_q", "does not know"),
    ],
)
def test_wire_on_an_unusable_net_fails(tmp_path, rc, old, new, net, message):
    text = DESIGN.read_text()
    assert old in text
    with pytest.raises(SpefError, match=rf"{net}.*{message}"):
        spef(tmp_path, rc, (Wire(net, "Metal2", 100.0),), text.replace(old, new))


@pytest.mark.parametrize(
    "nets, message",
    [(("nosuch_q",), "nosuch_q is not in the netlist"), (("capture_q", "dout"), "capture_q and dout are one net")],
)
def test_wire_off_the_netlist_or_twice_on_a_net_fails(tmp_path, rc, nets, message):
    with pytest.raises(SpefError, match=message):
        spef(tmp_path, rc, tuple(Wire(net, "Metal2", 100.0) for net in nets))


def test_wire_on_an_unknown_layer_fails(tmp_path, rc):
    with pytest.raises(SpefError, match="Metal7"):
        spef(tmp_path, rc, (Wire("launch_q", "Metal7", 100.0),))


def test_port_ends_and_an_assigned_net_are_written(tmp_path, rc):
    path = spef(tmp_path, rc, (Wire("dout", "Metal2", 100.0), Wire("din", "Metal2", 100.0)))
    assert cap_nodes(path, "dout")[::2] == ["capture:Q", "dout"]
    assert cap_nodes(path, "din")[::2] == ["din", "launch:D"]
    assert set(read_spef_totals(path)) == {"dout", "din"}


# unit header and garbled files

@pytest.mark.parametrize("unit, scale", [("1 FF", 1.0), ("1 PF", 1000.0), ("10 FF", 10.0)])
def test_capacitance_follows_the_unit_header(tmp_path, rc, unit, scale):
    path = spef(tmp_path, rc)
    path.write_text(path.read_text().replace("*C_UNIT 1 FF", f"*C_UNIT {unit}"))
    assert read_spef_totals(path)["launch_q"].capacitance_pf == pytest.approx(METAL2_PF * scale, rel=0.01)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("*C_UNIT 1 FF\n", "", "no \\*C_UNIT"),
        ("*C_UNIT 1 FF", "*C_UNIT 1 AF", "units are"),
        ("*R_UNIT 1 OHM", "*R_UNIT 1 MOHM", "units are"),
        ("2 launch_q:1 4.651", "2 launch_q:1 4.6x1", "not a number"),
        ("*RES\n1 ", "*RES\n1 launch_q:7 ", "cannot read"),
        ("*END", "", "no \\*END"),
        ("*D_NET launch_q 93.02", "*D_NET launch_q 48.1", "sum to"),
    ],
)
def test_garbled_spef_fails(tmp_path, rc, old, new, message):
    path = spef(tmp_path, rc)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(SpefError, match=message):
        read_spef_totals(path)


def test_missing_spef_fails(tmp_path):
    with pytest.raises(SpefError, match="cannot be read"):
        read_spef_totals(tmp_path / "missing.spef")


def test_every_run_writes_the_same_file(tmp_path, rc):
    first = spef(tmp_path, rc).read_text()
    assert spef(tmp_path, rc).read_text() == first


# OpenSTA

def opensta(tmp_path, path, nets):
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    script = tmp_path / "read.tcl"
    script.write_text(
        "\n".join(
            [
                f"read_liberty {LIBRARY}",
                f"read_verilog {DESIGN}",
                "link_design spef_paths",
                f"read_spef {path}",
                *(f"report_net -digits 6 {net}" for net in nets),
                "",
            ]
        )
    )
    run = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=60)
    output = run.stdout + run.stderr
    complaints = [line for line in output.splitlines() if re.search(r"\b(Warning|Error)\b", line)]
    return run.returncode, output, complaints


def test_opensta_reads_the_wires_as_written(tmp_path, rc):
    wires = read_wires(ROOT / "synth" / "wires.toml")
    path = spef(tmp_path, rc, wires)
    returncode, output, complaints = opensta(tmp_path, path, [wire.net for wire in wires])
    assert returncode == 0 and not complaints, output

    # "Wire capacitance: 0.093020-0.093020" gives a rise and a fall value, or one value
    found = dict(re.findall(r"^Net (\S+)\n(?:.*\n)*? Wire capacitance: ([\d.]+)", output, flags=re.M))
    model = wire_totals(wires, rc)
    assert set(found) == set(model), output
    for net, totals in model.items():
        assert within(float(found[net]), totals.capacitance_pf, 0.005), (net, found[net], totals)

        # a wire 0.6 % longer would be caught
        assert not within(float(found[net]), totals.capacitance_pf * 1.006, 0.005)


def test_opensta_warning_is_caught(tmp_path, rc):
    path = spef(tmp_path, rc)
    path.write_text(path.read_text().replace("*I latch:D", "*I latch:DX"))
    _, output, complaints = opensta(tmp_path, path, ["launch_q"])
    assert complaints, output
