"""The time step from each cell's drive, the convergence check's judging and list, and the checks' own settings."""

import re

import numpy as np
import pytest

from oltherm import measure
from oltherm.cells import CELLS, DRIVES, output_drive
from oltherm.checks import convergence as conv
from oltherm.checks import direct
from oltherm.checks.common import worst
from oltherm.checks.common import CheckFailed
from oltherm.checks.direct import direct_edges
from oltherm.corners import Corner
from oltherm.measure import Point, estimate, time_step
from oltherm.spice import SpiceError
from oltherm.stages import cell_index
from oltherm.supply import SWEEP_TEMPS, SWEEP_VDD

EDGES = ("rise", "fall")


def values(delay, transition):
    return {"delay": {e: delay for e in EDGES}, "transition": {e: transition for e in EDGES}}


# the drive table against the kit's netlist

def output_widths(netlist, cell, pin):
    """Summed nMOS and pMOS width in um of the devices whose drain is the pin."""
    text = netlist.read_text()
    body = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.M | re.S | re.I).group(0)
    widths = {"nmos": 0.0, "pmos": 0.0}
    for line in body.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0].upper().startswith("X") and fields[1] == pin:
            kind = "nmos" if "nmos" in fields[5] else "pmos"
            width = re.search(r"\bw=([0-9.]+)(u|n)", line).groups()
            widths[kind] += float(width[0]) * (1e-3 if width[1] == "n" else 1.0)
    return widths


@pytest.mark.parametrize("name", list(CELLS))
def test_each_cell_drive_is_its_output_stage_width_over_drive_1(kit, name):
    assert set(DRIVES) == set(CELLS)
    for pin in CELLS[name].outputs:
        widths = output_widths(kit.netlist, name, pin)
        assert widths["nmos"] / 0.74 == pytest.approx(output_drive(name), rel=1e-6), pin
        assert widths["pmos"] / 1.12 == pytest.approx(output_drive(name), rel=1e-6), pin


def test_a_cell_without_a_drive_is_refused():
    with pytest.raises(KeyError, match="nokit_dff_1"):
        output_drive("nokit_dff_1")


def test_the_load_terms_of_the_estimate_divide_by_the_drive():
    point = Point(1.2, 25.0, 0.0966, 0.0468)
    delay_1, transition_1 = estimate(point, 1)
    delay_2, transition_2 = estimate(point, 2)
    bare_delay, bare_transition = estimate(Point(1.2, 25.0, 0.0966, 0.0), 1)
    assert transition_1 - bare_transition == pytest.approx(2 * (transition_2 - bare_transition))
    assert delay_1 - bare_delay == pytest.approx(2 * (delay_2 - bare_delay))
    assert time_step(point, 2) < time_step(point, 1)


# judging

@pytest.mark.parametrize("reference_ns, limit_ps", [(0.2, 2.0), (0.05, 1.0)], ids=["1 % binds", "1 ps binds"])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("quantity", ["delay", "transition"])
def test_a_pair_just_past_both_limits_fails_and_just_inside_passes(reference_ns, limit_ps, sign, quantity):
    fine = values(reference_ns, reference_ns)
    for offset_ps, within in ((1.01 * limit_ps, False), (0.99 * limit_ps, True)):
        bench = values(reference_ns, reference_ns)
        bench[quantity]["fall"] = reference_ns + sign * offset_ps * 1e-3
        records = conv.compare("case", EDGES, bench, fine)
        judged = {r["quantity"]: r["within"] for r in records}
        assert judged.pop(f"{quantity} fall") is within
        assert all(judged.values())
        assert len(conv.failures_of(records)) == (0 if within else 1)


@pytest.mark.parametrize("side", ["bench", "fine"])
@pytest.mark.parametrize(
    "garble",
    [
        lambda v: v.pop("transition"),
        lambda v: v["delay"].pop("rise"),
        lambda v: v["delay"].update(rise=float("nan")),
        lambda v: v["transition"].update(fall=-0.01),
        lambda v: v["delay"].update(fall="0.2"),
        lambda v: v.update(extra={}),
    ],
    ids=["no transition", "no rise", "nan", "negative", "text", "extra"],
)
def test_a_missing_or_garbled_run_fails(side, garble):
    pair = {"bench": values(0.2, 0.1), "fine": values(0.2, 0.1)}
    garble(pair[side])
    with pytest.raises(CheckFailed, match=f"{side} run"):
        conv.compare("case", EDGES, pair["bench"], pair["fine"])


def test_a_run_that_is_not_a_table_fails():
    with pytest.raises(CheckFailed, match="bench run"):
        conv.compare("case", EDGES, None, values(0.2, 0.1))


# the list

def sweep_with(delays):
    """A sweep table whose mean delay is 1 ns everywhere but at the given (vdd, temp)."""
    mean = np.ones((len(SWEEP_TEMPS), len(SWEEP_VDD)))
    for (vdd, temp), delay in delays.items():
        mean[SWEEP_TEMPS.index(temp)][SWEEP_VDD.index(vdd)] = delay
    return {"mean_ns": mean}


SLOW = Corner("tt_1p20V_125C", "tt", 1.2, 125.0)
FAST = Corner("tt_1p50V_m40C", "tt", 1.5, -40.0)
MIDDLE = Corner("tt_1p20V_25C", "tt", 1.2, 25.0)


@pytest.mark.parametrize("order", [(SLOW, MIDDLE, FAST), (FAST, MIDDLE, SLOW)])
def test_the_slowest_and_fastest_corner_come_from_the_sweep_in_either_order(order):
    sweep = sweep_with({(1.2, 125.0): 0.31, (1.2, 25.0): 0.30, (1.5, -40.0): 0.22})
    assert conv.extreme_corners(sweep, list(order)) == [SLOW, FAST]
    sweep = sweep_with({(1.2, 125.0): 0.22, (1.2, 25.0): 0.30, (1.5, -40.0): 0.31})
    assert conv.extreme_corners(sweep, list(order)) == [FAST, SLOW]


def test_a_corner_off_the_sweep_or_with_a_garbled_delay_fails():
    with pytest.raises(CheckFailed, match="not on the sweep's grid"):
        conv.extreme_corners(sweep_with({}), [Corner("nokit", "tt", 1.23, 25.0)])
    with pytest.raises(CheckFailed, match="nan"):
        conv.extreme_corners(sweep_with({(1.2, 25.0): float("nan")}), [MIDDLE])
    with pytest.raises(CheckFailed):
        conv.extreme_corners(sweep_with({}), [])


@pytest.mark.parametrize("name, heavy_pf", [("sg13g2_dfrbp_1", 0.108), ("sg13g2_dfrbpq_2", 0.216)])
def test_the_list_holds_the_corners_the_step_near_its_cap_and_the_middle(kit, name, heavy_pf):
    slews, loads = index = cell_index(kit, name)
    listed = {(p.slew, p.load): label for label, p in conv.point_list(index, output_drive(name), 1.2, 25.0)}
    assert set(listed) >= {(s, l) for s in (slews[0], slews[-1]) for l in (loads[0], loads[-1])}
    assert listed[(slews[len(slews) // 2], loads[len(loads) // 2])] == "middle slew, middle load"
    assert listed[(slews[0], heavy_pf)] == "fastest slew, step near its cap"
    step = time_step(Point(1.2, 25.0, slews[0], heavy_pf), output_drive(name))
    lighter = time_step(Point(1.2, 25.0, slews[0], loads[loads.index(heavy_pf) - 1]), output_drive(name))
    assert lighter < conv.NEAR_CAP * measure.MAX_STEP <= step


# the checks' own settings

def test_a_check_deck_keeps_its_own_step_and_options_when_the_bench_settings_change(monkeypatch, kit, header, tmp_path):
    decks = []

    def capture(deck, folder, kit=None):
        decks.append(deck)
        raise CheckFailed("captured")

    monkeypatch.setattr(measure, "BENCH_OPTIONS", "method=trap trtol=50")
    monkeypatch.setattr(measure, "MAX_STEP", 1e-9)
    monkeypatch.setattr(measure, "time_step", lambda *args, **kwargs: 1e-9)
    monkeypatch.setattr(direct, "batch_run", capture)
    bench = CELLS["sg13g2_dfrbp_1"].reference_arc().benches[0]
    with pytest.raises(CheckFailed, match="captured"):
        direct_edges(bench, Point(1.2, 25.0, 0.0186, 0.108), tmp_path, kit, header)
    (deck,) = decks
    assert re.search(r"^\.option (.*)$", deck, re.M).group(1) == direct.CHECK_OPTIONS
    assert re.search(r"^tran (\S+) ", deck, re.M).group(1) == measure.fmt(direct.CHECK_STEP)


# against a sixteenth of the bench's step

def sixteenth_pair(bench, point, kit, header, folder):
    step = time_step(point, bench.drive)
    coarse = direct_edges(bench, point, folder / "bench", kit, header, step=step, options=measure.BENCH_OPTIONS)
    fine = direct_edges(bench, point, folder / "fine", kit, header, step=step / 16, options=measure.BENCH_OPTIONS)
    return coarse, fine


REVIEW_POINTS = [(CELLS["sg13g2_dfrbpq_2"].reference_arc().benches[0], Point(1.2, -40.0, 0.0966, 0.0468))] + [
    (bench, Point(1.2, 25.0, 0.0186, 0.108)) for cell in CELLS.values() for bench in cell.reference_arc().benches
]


@pytest.mark.spice
@pytest.mark.parametrize("bench, point", REVIEW_POINTS, ids=[f"{b.name}-{1e3 * p.load:g}fF-{p.temp:g}C" for b, p in REVIEW_POINTS])
def test_the_review_points_agree_with_a_sixteenth_of_the_step(bench, point, kit, header, tmp_path):
    coarse, fine = sixteenth_pair(bench, point, kit, header, tmp_path)
    for quantity in ("delay", "transition"):
        for edge, value in coarse[quantity].items():
            assert value == pytest.approx(fine[quantity][edge], rel=0.01), (quantity, edge)


@pytest.mark.spice
def test_the_estimate_follows_each_flop_drive_within_20_pct_of_a_direct_run(kit, header, tmp_path):
    point = Point(1.2, 25.0, 0.0966, 0.0468)
    estimated = {}
    for name in ("sg13g2_dfrbp_1", "sg13g2_dfrbpq_2"):
        bench = CELLS[name].reference_arc().benches[0]
        found = direct_edges(bench, point, tmp_path / name, kit, header)
        # the estimate is that of the slower edge
        slower = max(found["transition"].values())
        _, estimated[name] = estimate(point, output_drive(name))
        assert estimated[name] == pytest.approx(1e-9 * slower, rel=0.2), name
    assert estimated["sg13g2_dfrbp_1"] > 1.5 * estimated["sg13g2_dfrbpq_2"]


@pytest.mark.parametrize("aborts, runs", [(1, 2), (2, 2)], ids=["one abort", "two aborts"])
def test_a_direct_run_aborted_on_a_ramp_corner_is_retried_once_shifted(monkeypatch, kit, header, tmp_path, aborts, runs):
    calls = []

    def fake(deck, folder, kit=None):
        calls.append((re.search(r"^tran (\S+) ", deck, re.M).group(1), folder.name))
        if len(calls) <= aborts:
            raise SpiceError("ngspice -b: doAnalyses: TRAN:  Timestep too small", output=["Timestep too small"])
        return {f"{kind}_{edge}": value for edge in EDGES for kind, value in
                (("before", 0.0 if edge == "rise" else 1.2), ("delay", 3e-10), ("slew", 1e-10))}

    monkeypatch.setattr(direct, "batch_run", fake)
    bench = CELLS["sg13g2_dfrbp_1"].reference_arc().benches[0]
    point = Point(1.2, 25.0, 0.0186, 0.108)
    if aborts == 2:
        with pytest.raises(SpiceError):
            direct_edges(bench, point, tmp_path, kit, header, step=4e-12)
    else:
        assert direct_edges(bench, point, tmp_path, kit, header, step=4e-12)["delay"] == {"rise": 0.3, "fall": 0.3}
    assert len(calls) == runs
    assert calls[0] == (measure.fmt(4e-12), f"{bench.name}_d0")
    assert calls[1] == (measure.fmt(4e-12 * measure.RETRY_STEP), f"{bench.name}_d0_shifted")


def test_the_list_takes_every_arc_or_the_reference_arc_alone():
    cell = CELLS["sg13g2_dfrbp_1"]
    every = conv.listed_benches(cell, "all")
    assert {b.name for b in every} == {b.name for b in cell.benches() if b.output}
    assert conv.listed_benches(cell, "reference") == list(cell.reference_arc().benches)
    with pytest.raises(CheckFailed, match="nokit"):
        conv.listed_benches(cell, "nokit")


@pytest.mark.parametrize("first, second", [(0.3, 0.8), (0.8, 0.3)])
def test_the_worst_record_is_the_largest_share_of_its_bound_in_either_order(first, second):
    fine = values(0.2, 0.05)
    bench = values(0.2, 0.05)
    bench["delay"]["rise"] = 0.2 + first * 2e-3
    bench["transition"]["fall"] = 0.05 + second * 1e-3
    records = conv.compare("case", EDGES, bench, fine)
    top = worst(records, "share")
    assert top["share"] == pytest.approx(max(first, second))
    assert top["quantity"] == ("delay rise" if first > second else "transition fall")
