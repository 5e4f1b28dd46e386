"""Benches on a cell's extracted netlist: the file they include and the delay they measure."""

import dataclasses
from pathlib import Path

import pytest

from conftest import CLK_TO_Q, REFERENCE
from oltherm.cells import CELLS, Edge
from oltherm.checks.direct import direct_delays
from oltherm.decks import render
from oltherm.extract import SIGNOFF_CONFIG, extracted_path, run_signoff_extract
from oltherm.measure import BENCH_OPTIONS, Point, deck_params
from oltherm.runs import measure_points
from oltherm.stages import cell_index

ROOT = Path(__file__).parent.parent


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """The flip-flop's extracted netlist, fresh from signoff extract."""
    build = tmp_path_factory.mktemp("build")
    run_signoff_extract([CLK_TO_Q.cell], build / "extracted", 1, ROOT / SIGNOFF_CONFIG)
    return str(extracted_path(build, CLK_TO_Q.cell).resolve())


def includes(deck):
    return [line.split(None, 1)[1] for line in deck.splitlines() if line.lower().startswith(".include")]


def test_a_bench_includes_the_extracted_netlist_in_place_of_the_plain_one(kit, header, extracted):
    params = deck_params(CLK_TO_Q, REFERENCE, header)
    assert includes(render(CLK_TO_Q, kit, params, options=BENCH_OPTIONS)) == [kit.netlist.name]

    deck = render(CLK_TO_Q, kit, params, options=BENCH_OPTIONS, netlist=extracted)
    assert includes(deck) == [extracted]
    assert kit.netlist.name not in deck


@pytest.mark.spice
def test_the_session_measures_the_extracted_netlist_as_a_direct_run_does(kit, header, extracted, pool, tmp_path):
    slews, loads = cell_index(kit, CLK_TO_Q.cell)
    point = Point(1.2, 25.0, slews[0], loads[0])
    cache = str(tmp_path / "cache")
    (plain,) = pool.submit(measure_points, CLK_TO_Q, [point], cache).result()
    (on_layout,) = pool.submit(measure_points, CLK_TO_Q, [point], cache, 0, extracted).result()
    direct = direct_delays(CLK_TO_Q, point, tmp_path / "direct", kit, header, extracted)

    assert sorted(direct) == ["fall", "rise"]
    for edge, value in direct.items():
        assert on_layout["values"]["delay"][edge] == pytest.approx(value, rel=0.05, abs=2e-3)

    # The rising Q is about 11 % faster on the layout and the falling one only 0.5 %, so the rising
    # one shows a bench that still included the plain netlist.
    rise = plain["values"]["delay"]["rise"]
    assert abs(on_layout["values"]["delay"]["rise"] - rise) > 0.01 * rise


@pytest.mark.spice
def test_a_reset_with_the_clock_high_is_slower_with_d_low_on_the_layout(kit, extracted, pool, tmp_path):
    # The bench lowers D after the clock edge, since signoff found that state the slowest; with D
    # held high the extracted flip-flop resets 5 % to 9 % faster at slow edges.
    (arc,) = [a for a in CELLS[CLK_TO_Q.cell].arcs if (a.related_pin, a.pin) == ("RESET_B", "Q_N")]
    (bench,) = [b for b in arc.benches if b.name.endswith(".clk1")]
    lowered = [k for k, edge in enumerate(bench.edges) if edge == Edge("D", 0)]
    assert lowered == [len(bench.edges) - 2]
    edges = bench.edges[:-2] + bench.edges[-1:]
    held = dataclasses.replace(bench, name=f"{bench.name}.d_held", edges=edges, measured=((len(edges) - 1, "rise"),))

    point = Point(1.2, 25.0, 1.885, 0.0177)
    cache = str(tmp_path / "cache")
    (low,) = pool.submit(measure_points, bench, [point], cache, 0, extracted).result()
    (high,) = pool.submit(measure_points, held, [point], cache, 0, extracted).result()
    assert low["values"]["delay"]["rise"] > 1.05 * high["values"]["delay"]["rise"]
