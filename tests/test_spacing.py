import pytest

from oltherm.cells import CELLS
from oltherm.measure import Point
from oltherm.runs import Pool, measure_points

# the review's slow corner at its reference point
SLOW = Point(vdd=0.8, temp=-40.0, slew=0.1, load=0.01)
LIMIT_PCT = 0.1

BENCHES = [
    pytest.param(CELLS["sg13g2_dfrbp_1"].arcs[0].benches[0], id="dfrbp_1-clk_to_q"),
    pytest.param(CELLS["sg13g2_dfrbp_1"].arcs[1].benches[0], id="dfrbp_1-clk_to_q_n"),
    pytest.param(CELLS["sg13g2_dlhq_1"].arcs[0].benches[0], id="dlhq_1-gate_to_q"),
    pytest.param(
        CELLS["sg13g2_dlhq_1"].arcs[1].benches[0],
        id="dlhq_1-d_to_q",
        marks=pytest.mark.xfail(
            strict=True,
            reason="oltherm_plan:xfail:spacing-dlhq_1-d_to_q: "
            "net8 and net9 of the disabled feedback stack float past the rails while GATE is high "
            "and relax by leakage, so the delay moves about 0.15 % for each doubling of the time since GATE rose",
        ),
    ),
]


@pytest.fixture(scope="module")
def pair_pool(tmp_path_factory):
    with Pool(2, tmp_path_factory.mktemp("spacing") / "runs") as pool:
        yield pool


@pytest.mark.spice
@pytest.mark.parametrize("bench", BENCHES)
def test_doubled_gaps_move_the_delay_less_than_a_tenth_percent(bench, pair_pool, tmp_path):
    cache = str(tmp_path / "cache")
    plain, doubled = (pair_pool.submit(measure_points, bench, [SLOW], cache, d) for d in (0, 1))
    (plain,), (doubled,) = plain.result(), doubled.result()

    # both settled on their first run
    assert (plain["doublings"], doubled["doublings"]) == (0, 1)
    for edge in ("rise", "fall"):
        before, after = plain["values"]["delay"][edge], doubled["values"]["delay"][edge]
        assert abs(after / before - 1) * 100 < LIMIT_PCT, edge
