import json
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from oltherm import supply as sup
from oltherm.checks import found_supply
from oltherm.checks.common import CheckFailed, delay_error
from oltherm.checks.direct import direct_delays, reference_delays
from oltherm.checks.found_supply import judge_found_supply, read_cell_ztc
from oltherm.runs import measure_points

from conftest import CLK_TO_Q, REFERENCE

ROOT = Path(__file__).resolve().parent.parent
FLIP_FLOP, LATCH = "sg13g2_dfrbp_1", "sg13g2_dlhq_1"


def _record(own, shared, name="sg13g2_dfrbp_1"):
    return {"cell": name, "own_v": 1.1869, "shared_v": 1.17, "own_change_pct": own, "shared_change_pct": shared}


# the 1 % check

@pytest.mark.parametrize("change", [1.01, -1.01])
def test_own_supply_change_just_over_1_pct_fails(change):
    failures = judge_found_supply([_record(change, 0.2)], {}, {})
    assert len(failures) == 1 and "own supply" in failures[0] and "exceeds 1 %" in failures[0]


@pytest.mark.parametrize("change", [0.99, -0.99, 1.0])
def test_own_supply_change_within_1_pct_passes(change):
    assert judge_found_supply([_record(change, 0.2)], {}, {}) == []


def test_cells_are_judged_each_whatever_their_order():
    good, bad = _record(0.5, 0.2, "sg13g2_dlhq_1"), _record(1.2, 0.2)
    for records in ([good, bad], [bad, good]):
        failures = judge_found_supply(records, {}, {})
        assert len(failures) == 1 and failures[0].startswith("sg13g2_dfrbp_1")


def test_a_cell_over_1_pct_passes_only_when_listed_with_its_figure():
    key = "oltherm_plan:found-supply:sg13g2_dfrbp_1"
    assert judge_found_supply([_record(1.23, 0.2)], {}, {key: "+1.23 % at its own supply 1.1869 V"}) == []
    failures = judge_found_supply([_record(1.23, 0.2)], {}, {key: "over 1 % at its own supply"})
    assert len(failures) == 1 and "does not give +1.23 %" in failures[0]


def test_a_row_of_a_cell_within_1_pct_must_go():
    failures = judge_found_supply([_record(0.4, 0.2)], {}, {"oltherm_plan:found-supply:sg13g2_dfrbp_1": "+1.23 %"})
    assert len(failures) == 1 and "must go" in failures[0]


def test_shared_supply_over_1_pct_needs_its_own_row():
    failures = judge_found_supply([_record(0.1, -1.01)], {}, {})
    assert len(failures) == 1 and "shared supply" in failures[0] and "found-supply-shared:sg13g2_dfrbp_1" in failures[0]
    listed = {"oltherm_plan:found-supply-shared:sg13g2_dfrbp_1": "-1.01 % at the shared 1.17 V"}
    assert judge_found_supply([_record(0.1, -1.01)], {}, listed) == []


def test_a_cell_with_no_found_supply_needs_its_row_with_both_ends():
    ends = {"sg13g2_dlhq_1": {"low": -3.0, "high": -0.5}}
    assert len(judge_found_supply([], ends, {})) == 1
    assert len(judge_found_supply([], ends, {"oltherm_plan:found-supply:sg13g2_dlhq_1": "-3.00 % at 0.80 V"})) == 1
    assert judge_found_supply([], ends, {"oltherm_plan:found-supply:sg13g2_dlhq_1": "-3.00 % at 0.80 V, -0.50 % at 1.50 V"}) == []


def test_a_change_that_is_not_a_number_fails():
    assert len(judge_found_supply([_record(float("nan"), 0.2)], {}, {})) == 1


@pytest.mark.parametrize(
    "text",
    [
        None,
        "",
        '{"cells": {"sg13g2_dfrbp_1": {"supply_v": 1.18',
        "{}",
        '{"cells": {}}',
        '{"cells": {"sg13g2_dfrbp_1": {"supply_v": "1.18", "change_pct": 0.1}}}',
        '{"cells": {"sg13g2_dfrbp_1": {"supply_v": 1.18}}}',
        '{"cells": {"nokit_dff": {"supply_v": 1.18, "change_pct": 0.1}}}',
        '{"cells": {"sg13g2_dfrbp_1": {"no_crossing": {"low": {"change_pct": -3}}}}}',
    ],
    ids=["missing", "empty", "cut-short", "no-cells", "empty-cells", "string-supply", "no-change", "unknown-cell", "one-end"],
)
def test_missing_or_garbled_ztc_json_fails(tmp_path, text):
    path = tmp_path / "ztc.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CheckFailed):
        read_cell_ztc(path)


def test_sound_ztc_json_reads(tmp_path):
    entry = {"supply_v": 1.1869, "change_pct": -0.008, "probes": []}
    ends = {"low": {"vdd_v": 0.8, "change_pct": -3.0}, "high": {"vdd_v": 1.5, "change_pct": -0.5}}
    path = tmp_path / "ztc.json"
    path.write_text(json.dumps({"cells": {"sg13g2_dfrbp_1": entry, "sg13g2_dlhq_1": {"no_crossing": ends}}}))
    entries, extracted = read_cell_ztc(path)
    assert entries["sg13g2_dfrbp_1"] == {"supply_v": 1.1869, "change_pct": -0.008}
    assert entries["sg13g2_dlhq_1"] == {"no_crossing": {"low": -3.0, "high": -0.5}}
    assert extracted is None


# the 1 % check on the extracted netlists

def _layout_record(change, name=FLIP_FLOP):
    return {"cell": name, "extracted_v": 1.1712, "extracted_change_pct": change}


def _judge_layout(records, no_crossing=None, rows=None):
    return judge_found_supply(records, no_crossing or {}, rows or {}, scopes=("extracted",))


@pytest.mark.parametrize("change", [1.01, -1.01])
def test_extracted_supply_change_just_over_1_pct_needs_its_own_row(change):
    failures = _judge_layout([_layout_record(change)])
    assert len(failures) == 1 and "extracted netlist" in failures[0] and "found-supply-extracted:sg13g2_dfrbp_1" in failures[0]
    # the plain rows do not excuse it
    plain = {f"oltherm_plan:found-supply:{FLIP_FLOP}": f"{change:+.2f} %", f"oltherm_plan:found-supply-shared:{FLIP_FLOP}": f"{change:+.2f} %"}
    assert len(_judge_layout([_layout_record(change)], rows=plain)) == 1
    assert _judge_layout([_layout_record(change)], rows={f"oltherm_plan:found-supply-extracted:{FLIP_FLOP}": f"{change:+.2f} % on the layout"}) == []


def test_extracted_row_must_give_the_figure_and_must_go_within_1_pct():
    key = f"oltherm_plan:found-supply-extracted:{FLIP_FLOP}"
    failures = _judge_layout([_layout_record(1.23)], rows={key: "over 1 % on the layout"})
    assert len(failures) == 1 and "does not give +1.23 %" in failures[0]
    failures = _judge_layout([_layout_record(0.99)], rows={key: "+1.23 %"})
    assert len(failures) == 1 and "must go" in failures[0]
    assert _judge_layout([_layout_record(1.0)]) == []


def test_extracted_cells_are_judged_each_whatever_their_order():
    good, bad = _layout_record(0.5, LATCH), _layout_record(-1.2)
    for records in ([good, bad], [bad, good]):
        failures = _judge_layout(records)
        assert len(failures) == 1 and failures[0].startswith(FLIP_FLOP)


def test_a_cell_with_no_extracted_supply_needs_its_own_row_with_both_ends():
    ends = {LATCH: {"low": -3.0, "high": -0.5}}
    both = "-3.00 % at 0.80 V, -0.50 % at 1.50 V"
    assert len(_judge_layout([], ends, {f"oltherm_plan:found-supply:{LATCH}": both})) == 1
    assert _judge_layout([], ends, {f"oltherm_plan:found-supply-extracted:{LATCH}": both}) == []


def _ztc(extracted):
    entry = {"supply_v": 1.1869, "change_pct": -0.008}
    return {"cells": {FLIP_FLOP: entry, LATCH: entry}, "extracted": extracted}


@pytest.mark.parametrize(
    "extracted",
    [
        {},
        None,
        [1.17],
        {FLIP_FLOP: {"supply_v": 1.17, "change_pct": 0.1}},
        {FLIP_FLOP: {"supply_v": "1.17", "change_pct": 0.1}, LATCH: {"supply_v": 1.17, "change_pct": 0.1}},
        {FLIP_FLOP: {"supply_v": 1.17}, LATCH: {"supply_v": 1.17, "change_pct": 0.1}},
        {FLIP_FLOP: {"no_crossing": {"low": {"change_pct": -3}}}, LATCH: {"supply_v": 1.17, "change_pct": 0.1}},
        {FLIP_FLOP: {"supply_v": 1.17, "change_pct": 0.1}, "nokit_dff": {"supply_v": 1.17, "change_pct": 0.1}},
    ],
    ids=["empty", "null", "list", "one-cell-short", "string-supply", "no-change", "one-end", "unknown-cell"],
)
def test_garbled_extracted_entries_fail(tmp_path, extracted):
    path = tmp_path / "ztc.json"
    path.write_text(json.dumps(_ztc(extracted)))
    with pytest.raises(CheckFailed):
        read_cell_ztc(path)


# the whole check, with the direct runs replaced

@pytest.fixture
def check_build(tmp_path, monkeypatch):
    """A build with a plain and an extracted supply of the flip-flop, the found-supply corners, an empty
    pending file, and direct runs that give 1.01 % on the extracted netlist and 0.1 % on the plain one."""
    build = tmp_path / "build"
    (build / "cells").mkdir(parents=True)
    (build / "extracted").mkdir()
    (build / "extracted" / f"{FLIP_FLOP}.spice").write_text(f".subckt {FLIP_FLOP}\n.ends\n")
    toml = tmp_path / "found_supply.toml"
    corners = (("tt_ztc_25C", 25), ("tt_ztc_125C", 125))
    toml.write_text("".join(f'[[corner]]\nname = "{name}"\nprocess = "tt"\nvdd = 1.17\ntemp = {temp}\n' for name, temp in corners))
    (tmp_path / "pending").write_text("# none\n")
    runs = []

    def delays(cases, folder, jobs, kit, header, netlists=None):
        runs.append(netlists)
        hot = 1.0101 if netlists else 1.001
        return {(n, t, v): {"mean_ns": hot if t == sup.HOT_C else 1.0} for n, t, v in cases}, len(cases)

    monkeypatch.setattr(found_supply, "reference_delays", delays)
    monkeypatch.setattr(found_supply, "kit_from_env", lambda: SimpleNamespace(liberty=None))
    monkeypatch.setattr(found_supply, "liberty_header", lambda liberty: {})
    ztc = {"cells": {FLIP_FLOP: {"supply_v": 1.1869, "change_pct": -0.008}}}
    return SimpleNamespace(build=build, ztc=ztc, runs=runs, options={"pending": tmp_path / "pending", "found_toml": toml})


def _write_ztc(setup, **extra):
    (setup.build / "cells" / "ztc.json").write_text(json.dumps(dict(setup.ztc, **extra)))


def test_a_sample_ztc_json_says_that_no_extracted_supply_was_checked(check_build, capsys):
    _write_ztc(check_build)
    result = found_supply.found_supply_check(check_build.build, 1, **check_build.options)
    assert result["verdict"] == "pass" and check_build.runs == [None]
    assert result["extracted"] == {"checked": False, "note": found_supply.NOT_BISECTED}
    assert "extracted supplies were not bisected in this run" in capsys.readouterr().err
    written = json.loads((check_build.build / "checks" / "found_supply.json").read_text())
    assert written["extracted"]["checked"] is False


def test_the_extracted_supply_is_rerun_on_the_extracted_netlist_and_held_to_1_pct(check_build):
    _write_ztc(check_build, extracted={FLIP_FLOP: {"supply_v": 1.1712, "change_pct": 0.01}})
    with pytest.raises(CheckFailed, match=f"found-supply-extracted:{FLIP_FLOP}"):
        found_supply.found_supply_check(check_build.build, 1, **check_build.options)
    path = str((check_build.build / "extracted" / f"{FLIP_FLOP}.spice").resolve())
    assert check_build.runs == [None, {FLIP_FLOP: path}]
    (check_build.options["pending"]).write_text(f"oltherm_plan:found-supply-extracted:{FLIP_FLOP} +1.01 % at 1.1712 V on the layout\n")
    result = found_supply.found_supply_check(check_build.build, 1, **check_build.options)
    assert result["verdict"] == "pass" and result["extracted"]["cells"][0]["extracted_change_pct"] == pytest.approx(1.01)


def test_a_missing_extracted_netlist_fails_the_check(check_build):
    _write_ztc(check_build, extracted={FLIP_FLOP: {"supply_v": 1.1712, "change_pct": 0.01}})
    (check_build.build / "extracted" / f"{FLIP_FLOP}.spice").unlink()
    with pytest.raises(CheckFailed, match="is missing"):
        found_supply.found_supply_check(check_build.build, 1, **check_build.options)
    assert check_build.runs == []


# the bound of the unseen delay points: 5 % or 2 ps, whichever is larger

@pytest.mark.parametrize(
    "table_ps, direct_ps, within",
    [(105.01, 100, False), (94.99, 100, False), (104.99, 100, True), (22.01, 20, False), (17.99, 20, False), (21.99, 20, True)],
)
def test_delay_bound_is_5_pct_or_2_ps_whichever_is_larger(table_ps, direct_ps, within):
    assert delay_error(table_ps / 1e3, direct_ps / 1e3)["within"] is within


# the reported mean delay against a hand mean of one direct run

@pytest.mark.spice
def test_reported_mean_delay_equals_the_hand_mean_of_a_direct_run(pool, batch_delays, kit, header, tmp_path):
    point = sup.reference_point(REFERENCE.vdd, REFERENCE.temp)
    (result,) = pool.submit(measure_points, CLK_TO_Q, [point], str(tmp_path / "cache")).result()
    reported = sup.slowest_edges([result])

    # the direct run of conftest counts clock edges; the check's own direct run places meas windows by time
    hand = batch_delays(point)
    own = direct_delays(CLK_TO_Q, point, tmp_path / "direct", kit, header)
    hand_mean = (hand["rise"] + hand["fall"]) / 2

    # rise and fall differ by far more than the tolerance, so a swapped edge cannot pass
    tolerance = 0.002
    assert abs(hand["rise"] - hand["fall"]) / hand_mean > 10 * tolerance
    assert reported["mean_ns"] == pytest.approx(hand_mean, rel=tolerance)
    for edge in ("rise", "fall"):
        assert reported[f"{edge}_ns"] == pytest.approx(hand[edge], rel=tolerance)
        assert own[edge] == pytest.approx(hand[edge], rel=tolerance)


# the direct runs follow the netlist

def test_direct_runs_refuse_a_cell_that_the_netlists_leave_out(kit, header, tmp_path):
    with pytest.raises(CheckFailed, match="no netlist"):
        reference_delays([(FLIP_FLOP, 25.0, 1.2)], tmp_path, 1, kit, header, {LATCH: None})


@pytest.mark.spice
def test_a_direct_run_on_the_extracted_netlist_differs_from_the_plain_one(kit, header, tmp_path):
    command = ["signoff", "extract", "signoff/oltherm_pex_full.toml", FLIP_FLOP, "--to", str(tmp_path), "--out", str(tmp_path / "log")]
    subprocess.run(command, cwd=ROOT, check=True, capture_output=True)
    netlist = str((tmp_path / f"{FLIP_FLOP}.spice").resolve())

    plain = direct_delays(CLK_TO_Q, REFERENCE, tmp_path / "plain", kit, header)
    extracted = direct_delays(CLK_TO_Q, REFERENCE, tmp_path / "extracted", kit, header, netlist)
    assert netlist in (tmp_path / "extracted" / f"{CLK_TO_Q.name}_d0" / "deck.sp").read_text()
    # a probe gave the extracted flip-flop a Q rise 8.8 % faster and a mean about 5 % faster
    plain_mean, extracted_mean = ((d["rise"] + d["fall"]) / 2 for d in (plain, extracted))
    assert abs(extracted["rise"] - plain["rise"]) / plain["rise"] > 0.02
    assert abs(extracted_mean - plain_mean) / plain_mean > 0.01
