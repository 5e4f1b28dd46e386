"""Shared fixtures: the kit, its header, the flip-flop's clock-to-Q bench, pools and batch references."""

from pathlib import Path

import pytest

from oltherm.cells import CELLS
from oltherm.decks import render
from oltherm.kit import kit_from_env, liberty_header
from oltherm.measure import BENCH_OPTIONS, NS, Point, deck_params, schedule, time_step
from oltherm.runs import Pool
from oltherm.spice import batch_run

CASES = Path(__file__).parent / "cases"
CLK_TO_Q = CELLS["sg13g2_dfrbp_1"].arcs[0].benches[0]
REFERENCE = Point(vdd=1.2, temp=25.0, slew=0.1, load=0.01)


def delay_meas(vdd, header):
    """meas lines for the clock-to-Q bench: Q rises after the first clock edge and falls after the second."""
    clock = header["input_threshold_pct_rise"] / 100 * vdd
    rise = header["output_threshold_pct_rise"] / 100 * vdd
    fall = header["output_threshold_pct_fall"] / 100 * vdd
    return [
        f"meas tran delay_rise trig v(clk) val={clock:g} rise=1 targ v(q) val={rise:g} rise=1",
        f"meas tran delay_fall trig v(clk) val={clock:g} rise=2 targ v(q) val={fall:g} fall=1",
    ]


@pytest.fixture(scope="session")
def kit():
    return kit_from_env()


@pytest.fixture(scope="session")
def header(kit):
    return liberty_header(kit.liberty)


@pytest.fixture
def pool(tmp_path):
    with Pool(1, tmp_path / "runs") as one:
        yield one


@pytest.fixture(scope="session")
def batch_delays(kit, header, tmp_path_factory):
    """Clock-to-Q delays in ns from a fresh ngspice -b deck with its own .temp line, one run a point."""
    done = {}

    def delays(point):
        if point not in done:
            _, stop = schedule(CLK_TO_Q, point, header)
            deck = render(
                CLK_TO_Q,
                kit,
                deck_params(CLK_TO_Q, point, header),
                options=BENCH_OPTIONS,
                direct=True,
                temp=point.temp,
                step=time_step(point, CLK_TO_Q.drive),
                stop=stop,
                meas=delay_meas(point.vdd, header),
            )
            meas = batch_run(deck, tmp_path_factory.mktemp("batch"), kit)
            done[point] = {"rise": meas["delay_rise"] / NS, "fall": meas["delay_fall"] / NS}
        return done[point]

    return delays
