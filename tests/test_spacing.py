import pytest

from oltherm.cells import CELLS
from oltherm.measure import Point
from oltherm.runs import Pool, measure_points

# the review's slow corner at its reference point
SLOW = Point(vdd=0.8, temp=-40.0, slew=0.1, load=0.01)
LIMIT_PCT = 0.1

# Listed misses: each of these cells has a node that floats or is held only weakly during the
# measured cycle and relaxes by leakage, so the delay keeps moving with the time since the last edge.
HISTORY = {
    "sg13g2_dlhq_1.d_to_q": pytest.mark.xfail(
        strict=True,
        reason="oltherm_plan:xfail:spacing-dlhq_1-d_to_q: "
        "net8 and net9 of the disabled feedback stack float past the rails while GATE is high "
        "and relax by leakage, so the delay moves about 0.15 % for each doubling of the time since GATE rose",
    ),
    "sg13g2_dfrbp_1.reset_b_to_q_n.clk0": pytest.mark.xfail(
        strict=True, reason="oltherm_plan:xfail:spacing-dfrbp_1-reset: a doubling moves the preset delay by +0.10 %"
    ),
    "sg13g2_dfrbp_1.reset_b_to_q_n.clk1": pytest.mark.xfail(
        strict=True, reason="oltherm_plan:xfail:spacing-dfrbp_1-reset: a doubling moves the preset delay by +0.11 %"
    ),
    "sg13g2_dfrbpq_2.reset_b_to_q.clk0": pytest.mark.xfail(
        strict=True, reason="oltherm_plan:xfail:spacing-dfrbpq_2-reset: a doubling moves the clear delay by +0.11 %"
    ),
    "sg13g2_dfrbpq_2.reset_b_to_q.clk1": pytest.mark.xfail(
        strict=True, reason="oltherm_plan:xfail:spacing-dfrbpq_2-reset: a doubling moves the clear delay by +0.11 %"
    ),
    "sg13g2_dllrq_1.d_to_q": pytest.mark.xfail(
        strict=True, reason="oltherm_plan:xfail:spacing-dllrq_1: a doubling moves the D to Q delay by +0.12 % (rise), +0.12 % (fall)"
    ),
    "sg13g2_dllrq_1.reset_b_rise_to_q": pytest.mark.xfail(
        strict=True, reason="oltherm_plan:xfail:spacing-dllrq_1: a doubling moves the released-reset delay by +0.21 %"
    ),
    "sg13g2_lgcp_1.clk_to_gclk": pytest.mark.xfail(
        strict=True, reason="oltherm_plan:xfail:spacing-lgcp_1: a doubling moves the CLK to GCLK rise by +0.19 %"
    ),
}

# every delay bench of every cell
BENCHES = [
    pytest.param(bench, id=bench.name, marks=HISTORY.get(bench.name, ()))
    for cell in CELLS.values()
    for arc in cell.arcs
    for bench in arc.benches
]


@pytest.fixture(scope="module")
def pair_pool(tmp_path_factory):
    with Pool(2, tmp_path_factory.mktemp("spacing") / "runs") as pool:
        yield pool


@pytest.mark.spice
@pytest.mark.parametrize("bench", BENCHES)
def test_doubled_gaps_move_the_delay_less_than_a_tenth_percent(bench, pair_pool, tmp_path):
    cache = str(tmp_path / "cache")
    (plain,) = pair_pool.submit(measure_points, bench, [SLOW], cache, 0).result()
    # the gaps of the run that settled, doubled once more
    (doubled,) = pair_pool.submit(measure_points, bench, [SLOW], cache, plain["doublings"] + 1).result()

    assert doubled["doublings"] == plain["doublings"] + 1
    for edge in plain["values"]["delay"]:
        before, after = plain["values"]["delay"][edge], doubled["values"]["delay"][edge]
        assert abs(after / before - 1) * 100 < LIMIT_PCT, edge
