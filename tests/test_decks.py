from dataclasses import replace

import jinja2
import pytest

from oltherm.cells import CELLS, Edge
from oltherm.decks import pwl_points, render
from oltherm.measure import BENCH_OPTIONS, MAX_DOUBLINGS, Point, deck_params, schedule
from oltherm.stages import cell_index

BENCHES = [bench for cell in CELLS.values() for bench in cell.benches()]
FLOP = CELLS["sg13g2_dfrbp_1"].arcs[0].benches[0]


def test_edge_to_the_level_a_pin_holds_raises():
    with pytest.raises(ValueError, match="already"):
        pwl_points(replace(FLOP, edges=(Edge("CLK", 0),), measured=()))
    with pytest.raises(ValueError, match="already"):
        pwl_points(replace(FLOP, edges=(Edge("CLK", 1), Edge("CLK", 1)), measured=()))


def test_edge_on_a_pin_without_initial_level_raises():
    with pytest.raises(ValueError):
        pwl_points(replace(FLOP, edges=(Edge("GATE", 1),), measured=()))


def test_missing_parameter_stops_rendering(kit, header):
    params = deck_params(FLOP, Point(1.2, 25.0, 0.1, 0.01), header)
    del params["cl"]
    with pytest.raises(jinja2.UndefinedError):
        render(FLOP, kit, params, options=BENCH_OPTIONS)


def evaluate(expression, params):
    return sum(params[term] if term in params else float(term) for term in expression.strip("{}").split("+"))


def pwl_times(deck):
    """Corner times of each input source, with .param values substituted."""
    params = {}
    sources = {}
    pin = None
    for line in deck.splitlines():
        words = line.split()
        if line.startswith(".param"):
            params.update((name, float(value)) for name, value in (word.split("=") for word in words[1:]))
        elif line.startswith("vin_"):
            pin = words[0].removeprefix("vin_")
            sources[pin] = [words[3].removeprefix("pwl(")]
        elif pin and words[:2] == ["+", ")"]:
            pin = None
        elif pin and words[0] == "+":
            sources[pin].append(words[1])
    return params, {pin: [evaluate(time, params) for time in times] for pin, times in sources.items()}


@pytest.fixture(scope="module")
def extreme(kit):
    """The slowest point of each cell's own index, which reaches 0.6 pF for a drive-2 cell."""
    def of(bench):
        slews, loads = cell_index(kit, bench.cell)
        return Point(vdd=0.8, temp=-40.0, slew=max(slews), load=max(loads))
    return of


@pytest.mark.parametrize("bench", BENCHES, ids=[b.name for b in BENCHES])
@pytest.mark.parametrize(
    "which, doublings, shifted", [("typical", 0, False), ("extreme", 0, False), ("extreme", MAX_DOUBLINGS, True)]
)
def test_bench_renders_with_increasing_pwl_times(kit, header, extreme, bench, which, doublings, shifted):
    point = Point(1.2, 25.0, 0.1, 0.01) if which == "typical" else extreme(bench)
    starts, stop = schedule(bench, point, header, doublings, shifted)
    params = deck_params(bench, point, header, doublings, shifted)

    for direct in (False, True):
        deck = render(bench, kit, params, options=BENCH_OPTIONS, direct=direct, temp=point.temp, step=1e-12, stop=stop, meas=[])
        assert "{{" not in deck and "{%" not in deck
        values, sources = pwl_times(deck)

        assert sorted(sources) == sorted(pin.lower() for pin in bench.initial)
        assert sum(len(times) - 1 for times in sources.values()) == 2 * len(bench.edges)
        assert [values[f"e{k}"] for k in range(len(bench.edges))] == pytest.approx(starts, rel=1e-12)
        for pin, times in sources.items():
            assert times[0] == 0.0
            assert all(later > earlier for earlier, later in zip(times, times[1:])), (pin, times)
            assert times[-1] < stop
