"""The mapped design's OpenSTA reports, their reading, and whole paths judged against direct arrivals."""

import copy
import shutil
from pathlib import Path

import pytest

from oltherm import spef as spf
from oltherm import sta
from oltherm.checks import paths as chk
from oltherm.checks.common import CheckFailed
from oltherm.corners import EXTRACTED, Corner
from oltherm.extract import extracted_path
from oltherm.kit import kit_from_env, liberty_header
from oltherm.netlist import read_netlist
from oltherm.synth import map_stage
from oltherm.timing import check_sta_library, read_variant, spef_stage, sta_corner, sta_stage

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
CORNER = "tt_1p20V_25C"
LIBRARY = ROOT / "lib" / f"oltherm_{CORNER}.lib"

# 1 mm of Metal2 by hand: 515 Ohm, 93.0 fF, half of it and the latch's D pin at the far end
ELMORE_PS = 515 * (93.0 / 2 + 2.8) * 1e-3


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    """The CI sample's library at one corner, mapped, with its SPEF, SDF and both OpenSTA runs."""
    build = tmp_path_factory.mktemp("build")
    (build / "lib").mkdir()
    shutil.copy(LIBRARY, build / "lib")
    map_stage(build, 1)
    spef_stage(build)
    sta_stage(build, 1)
    return build


@pytest.fixture(scope="module")
def variant(build):
    return read_variant(build, CORNER)


@pytest.fixture(scope="module")
def paths(variant):
    return sta.design_paths(variant["nets"], variant["gated"])


@pytest.fixture(scope="module")
def report_lines(build):
    return (build / "synth" / f"{CORNER}.sta_spef.log").read_text().splitlines()


def load_pin(build, net):
    """The OpenSTA name of the one load pin of a net."""
    netlist = read_netlist(build / "synth" / f"{CORNER}.v")
    cells = {i.name: i.cell for i in netlist.instances}
    from oltherm.cells import CELLS

    (pin,) = [f"{i}/{p}" for i, p in netlist.connections()[net]["pins"] if p in CELLS[cells[i]].inputs]
    return pin


# reading the reports

def test_every_path_is_read_with_its_clock_network(report_lines, paths):
    reports = sta.parse_paths(report_lines, paths)
    assert sorted(reports) == [("gated", "fall"), ("gated", "rise"), ("launch", "fall"), ("launch", "rise")]
    gated = [s["pin"] for s in reports[("gated", "rise")]["stages"]]
    assert gated[:3] == ["clk", "clock_gate/CLK", "clock_gate/GCLK"]
    launch = reports[("launch", "fall")]["stages"]
    assert [s["cell"] for s in launch] == ["in", "sg13g2_dfrbp_1", "sg13g2_dfrbp_1", "sg13g2_dlhq_1", "sg13g2_dlhq_1", "sg13g2_dfrbp_1"]
    assert [s["edge"] for s in launch] == ["rise", "rise", "fall", "fall", "fall", "fall"]
    assert launch[-1]["edge"] == "fall" and launch[0]["edge"] == "rise"
    assert reports[("launch", "fall")]["arrival_ns"] == launch[-1]["arrival_ns"] > 0


def _section(lines, name, edge):
    start = next(k for k, line in enumerate(lines) if line.startswith(f"oltherm path {name} {edge} "))
    end = next(k for k in range(start + 1, len(lines)) if lines[k].startswith("oltherm "))
    return start, end


def test_a_missing_section_fails(report_lines, paths):
    start, end = _section(report_lines, "gated", "fall")
    with pytest.raises(sta.StaError, match="no path gated with fall data"):
        sta.parse_paths(report_lines[:start] + report_lines[end:], paths)


@pytest.mark.parametrize(
    "row_text, change, fault",
    [
        ("sg13g2_dlhq_1", lambda line: line.replace(".", ",", 2), "cannot read"),
        ("data arrival time", lambda line: line.replace("0.", "1.", 1), "is not the last pin's"),
    ],
    ids=["garbled-arrival", "arrival-not-the-last-pins"],
)
def test_a_garbled_or_inconsistent_arrival_line_fails(report_lines, paths, row_text, change, fault):
    lines = list(report_lines)
    start, end = _section(lines, "launch", "rise")
    row = next(k for k in range(start, end) if row_text in lines[k])
    lines[row] = change(lines[row])
    with pytest.raises(sta.StaError, match=fault):
        sta.parse_paths(lines, paths)


def test_swapped_rise_and_fall_at_a_path_end_fail(report_lines, paths):
    lines = list(report_lines)
    rise, fall = _section(lines, "launch", "rise"), _section(lines, "launch", "fall")
    rise_body, fall_body = lines[rise[0] + 1:rise[1]], lines[fall[0] + 1:fall[1]]
    lines[rise[0] + 1:rise[1]] = fall_body
    fall = _section(lines, "launch", "fall")
    lines[fall[0] + 1:fall[1]] = rise_body
    with pytest.raises(sta.StaError, match="ends at fall"):
        sta.parse_paths(lines, paths)


def test_a_warning_from_opensta_fails_the_run(build, variant, tmp_path):
    netlist = build / "synth" / f"{CORNER}.v"
    script = sta.script_text(LIBRARY, netlist, "oltherm_paths", variant, 0.1).replace("source", "puts {Warning: planted}\nsource")
    with pytest.raises(sta.StaError, match="planted"):
        sta.run_sta(script, tmp_path, "warned")


def test_a_run_that_stops_early_fails(build, variant, tmp_path):
    netlist = build / "synth" / f"{CORNER}.v"
    script = sta.script_text(LIBRARY, netlist, "oltherm_paths", variant, 0.1).replace("source", "exit\nsource")
    with pytest.raises(sta.StaError, match="before the end"):
        sta.run_sta(script, tmp_path, "short")


def test_a_design_without_the_launch_net_has_no_paths():
    with pytest.raises(sta.StaError):
        sta.design_paths(["latch_q"], False)


# judging a path

def _report(arrivals):
    pins = ["clk", "a/CLK", "a/Q", "b/D"]
    return {"stages": [{"pin": p, "edge": "rise", "cell": "x", "arrival_ns": t} for p, t in zip(pins, arrivals)],
            "arrival_ns": arrivals[-1]}


@pytest.mark.parametrize("sta_ns, within", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_a_path_end_just_past_the_bound_fails_and_just_inside_passes(sta_ns, within):
    # 10 % of a 1 ns direct arrival
    record = chk.judge_path(_report([0.0, 0.0, 0.5, sta_ns]), [0.0, 0.0, 0.5, 1.0])
    assert record["within"] is within
    assert record["error_pct"] == pytest.approx(100 * (sta_ns - 1.0))


def test_stage_errors_stand_beside_the_path_error():
    record = chk.judge_path(_report([0.0, 0.0, 0.55, 1.0]), [0.0, 0.0, 0.5, 1.0])
    assert [s["error_pct"] for s in record["stages"]] == [None, pytest.approx(10.0), pytest.approx(-10.0)]
    assert record["error_pct"] == pytest.approx(0.0)


def test_a_direct_arrival_that_is_not_positive_fails():
    with pytest.raises(CheckFailed):
        chk.judge_path(_report([0.0, 0.0, 0.5, 1.0]), [0.0, 0.0, 0.5, 0.0])


@pytest.mark.parametrize("order", [1, -1], ids=["negative-first", "positive-first"])
def test_the_worst_path_is_picked_in_either_order(order):
    records = [{"at": "a", "error_pct": -4.0, "stages": []}, {"at": "b", "error_pct": 3.0, "stages": []}][::order]
    assert chk.worst_path(records)["at"] == "a"
    records = [{"at": "a", "error_pct": 1.0, "stages": []}, {"at": "b", "error_pct": -2.0, "stages": []}][::order]
    assert chk.worst_path(records)["at"] == "b"


@pytest.mark.parametrize("order", [1, -1], ids=["first-larger", "second-larger"])
def test_the_worst_stage_is_picked_in_either_order(order):
    stages = [{"to": "a", "error_pct": -3.0}, {"to": "b", "error_pct": 2.0}, {"to": "c", "error_pct": None}]
    records = [{"path": "p", "source": "spef", "stages": stages[::order]}]
    assert chk.worst_stage(records)["to"] == "a"


def test_a_missing_meas_of_the_direct_run_fails(report_lines, paths):
    reports = sta.parse_paths(report_lines, paths)
    meas = {f"{n}_{e}_{k}": 1e-9 * k for (n, e), r in reports.items() for k in range(len(r["stages"]))}
    assert chk.direct_arrivals(meas, reports)[("launch", "rise")][0] == 0.0
    broken = copy.copy(meas)
    del broken["gated_fall_3"]
    with pytest.raises(CheckFailed, match="gated_fall_3"):
        chk.direct_arrivals(broken, reports)


# the wires as OpenSTA reads them

def test_the_long_wire_stage_is_the_hand_elmore_delay(build, report_lines, paths):
    reports = sta.parse_paths(report_lines, paths)
    stages = reports[("launch", "rise")]["stages"]
    end = load_pin(build, "launch_q")
    at = [s["pin"] for s in stages].index(end)
    wire_ps = 1e3 * (stages[at]["arrival_ns"] - stages[at - 1]["arrival_ns"])
    # OpenSTA reduces the ladder to a pi model and an Elmore delay; a lumped or missing wire is far off
    assert wire_ps == pytest.approx(ELMORE_PS, rel=0.05)


def test_the_sdf_run_gives_the_spef_runs_arrivals(build, paths):
    spef_run = sta.parse_paths((build / "synth" / f"{CORNER}.sta_spef.log").read_text().splitlines(), paths)
    sdf_run = sta.parse_paths((build / "synth" / f"{CORNER}.sta_sdf.log").read_text().splitlines(), paths)
    for key, report in spef_run.items():
        assert sdf_run[key]["arrival_ns"] == pytest.approx(report["arrival_ns"], abs=2e-4)


def _caps(build, variant, kit):
    lines = (build / "synth" / f"{CORNER}.sta_spef.log").read_text().splitlines()
    wires = [w for w in spf.read_wires(spf.WIRES) if w.net in variant["nets"]]
    model = spf.wire_totals(wires, {w.layer: spf.layer_rc(kit.tech_lef, w.layer) for w in wires})
    totals = spf.read_spef_totals(build / "synth" / f"{CORNER}.spef")
    return chk.judge_caps(sta.parse_nets(lines, variant["nets"]), model, totals)


def test_opensta_reads_the_wires_that_the_model_means(build, variant, kit):
    records, failures = _caps(build, variant, kit)
    assert failures == []
    assert {r["net"]: round(r["sta_pf"] * 1e3, 2) for r in records} == {"launch_q": 93.02, "latch_q": 46.51, "gated_q": 46.51}


def test_a_spef_whose_header_says_pf_for_ff_fails_the_read_back(build, variant, kit, tmp_path):
    copy_of = tmp_path / "build"
    shutil.copytree(build, copy_of)
    spef = copy_of / "synth" / f"{CORNER}.spef"
    spef.write_text(spef.read_text().replace("*C_UNIT 1 FF", "*C_UNIT 1 PF"))
    sta_corner(copy_of, CORNER)
    _, failures = _caps(copy_of, variant, kit)
    assert len(failures) == 2 * len(variant["nets"])
    assert all("fF of wire" in f for f in failures)


def test_opensta_logs_of_another_library_are_refused(build, tmp_path):
    copy_of = tmp_path / "build"
    shutil.copytree(build, copy_of)
    check_sta_library(copy_of, CORNER, CheckFailed)
    lib = copy_of / "lib" / f"oltherm_{CORNER}.lib"
    lib.write_text(lib.read_text().replace("oltherm liberty", "oltherm liberty, written again", 1))
    with pytest.raises(CheckFailed, match=f"OpenSTA logs of {CORNER} were made from another {lib}; run oltherm sta again"):
        check_sta_library(copy_of, CORNER, CheckFailed)
    (copy_of / "synth" / f"{CORNER}.sta.json").unlink()
    with pytest.raises(CheckFailed, match="sta.json is missing; run oltherm sta first"):
        check_sta_library(copy_of, CORNER, CheckFailed)


# the direct run

@pytest.mark.spice
def test_a_failed_ngspice_run_fails_the_check(build, variant, monkeypatch):
    kit = kit_from_env()
    garbled = (CASES / "garbled.sp").read_text()
    monkeypatch.setattr(chk, "render_deck", lambda *args: garbled)
    with pytest.raises(CheckFailed, match="the direct run failed"):
        chk.corner_check(build, Corner(CORNER, "tt", 1.2, 25.0), variant, kit, liberty_header(kit.liberty), build / "runs")


def _includes(deck):
    return [line.split(None, 1)[1] for line in deck.splitlines() if line.lower().startswith(".include")]


def test_an_extracted_corner_includes_each_cells_extracted_netlist(build, variant, report_lines, paths, kit, header, tmp_path):
    netlist = read_netlist(build / "synth" / f"{CORNER}.v")
    spef_nets = spf.read_spef(build / "synth" / f"{CORNER}.spef")
    reports = sta.parse_paths(report_lines, paths)
    cells = sorted({instance.cell for instance in netlist.instances})
    # the deck only names the files, so stand-ins serve
    for cell in cells:
        extracted_path(tmp_path, cell).parent.mkdir(exist_ok=True)
        extracted_path(tmp_path, cell).write_text(f".subckt {cell}\n.ends {cell}\n")

    plain = chk.render_deck(Corner(CORNER, "tt", 1.2, 25.0), netlist, spef_nets, variant, reports, kit, header, tmp_path)
    extracted = chk.render_deck(
        Corner(f"{CORNER}_pex", "tt", 1.2, 25.0, EXTRACTED), netlist, spef_nets, variant, reports, kit, header, tmp_path
    )
    assert _includes(plain) == [kit.netlist.name]
    assert _includes(extracted) == [str(extracted_path(tmp_path, cell).resolve()) for cell in cells]
    assert kit.netlist.name not in extracted

    # the rest of the deck is the same
    def body(deck):
        return [line for line in deck.splitlines()[1:] if not line.lower().startswith(".include")]

    assert body(plain) == body(extracted)


def test_a_missing_extracted_netlist_fails_the_check(build, variant, kit, header):
    corner = Corner(CORNER, "tt", 1.2, 25.0, EXTRACTED)
    with pytest.raises(CheckFailed, match="oltherm extract"):
        chk.corner_check(build, corner, variant, kit, header, build / "runs")


def test_a_deck_for_inputs_the_netlist_lacks_is_refused(build, variant):
    netlist = read_netlist(build / "synth" / f"{CORNER}.v")
    with pytest.raises(chk.PathDeckError, match="missing"):
        chk.port_sources(netlist, dict(variant, gated=False), 1.2, 0.125)


def test_a_constrained_path_is_read_up_to_its_arrival():
    # with setup tables in the library a path has a capture clock and a required time after its arrival
    lines = """oltherm path launch rise c/D
-----------------------------------------------------------------------------------
                         0.00000    0.00000   clock clk (rise edge)
                         0.00000    0.00000   clock source latency
   0.01670    0.10000    0.00000    0.00000 ^ clk (in)
              0.10000    0.00000    0.00000 ^ a/CLK (sg13g2_dfrbp_1)
   0.09581    0.40910    0.49525    0.49525 ^ a/Q (sg13g2_dfrbp_1)
              0.41149    0.02520    0.52045 ^ c/D (sg13g2_dfrbp_1)
                                    0.52045   data arrival time

                        20.00000   20.00000   clock clk (rise edge)
   0.01670    0.10000    0.00000   20.00000 ^ clk (in)
              0.10000    0.00000   20.00000 ^ c/CLK (sg13g2_dfrbp_1)
                        -0.17988   19.82012   library setup time
                                   19.82012   data required time
-----------------------------------------------------------------------------------
                                   18.87058   slack (MET)
""".splitlines()
    path = sta.parse_path(lines[1:], "constrained")
    assert [s["pin"] for s in path["stages"]] == ["clk", "a/CLK", "a/Q", "c/D"]
    assert path["arrival_ns"] == 0.52045
    garbled = [line.replace("clock source latency", "clock source lateness") for line in lines[1:]]
    with pytest.raises(sta.StaError, match="cannot read"):
        sta.parse_path(garbled, "constrained")
