import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

import pytest

from conftest import CASES, CLK_TO_Q, REFERENCE, delay_meas
from oltherm import measure
from oltherm.measure import NS, SHIFT, TOFF, Point, control_script, fmt, point_deck, run_point
from oltherm.runs import JobFailed, measure_points, run_script
from oltherm.spice import SpiceError, batch_run

pytestmark = pytest.mark.spice

# the case deck carries its own edge times, step and stop; the point gives supply and temperature
POINT = Point(vdd=1.2, temp=25.0, slew=0.71472, load=0.001)


class PoolSession:
    """run_point's side of a session, each run done by run_script in a pool worker."""

    def __init__(self, pool):
        self.pool = pool
        self.scripts = []

    def run(self, bench, script, stop, vectors=(), deck=None):
        self.scripts.append(script)
        try:
            meas, waves = self.pool.submit(run_script, bench["name"], bench["text"], script, stop, vectors).result()
        except JobFailed as failure:
            raise SpiceError(str(failure), deck=deck, output=str(failure).splitlines()) from None
        return meas, waves, []

    def drop_plots(self):
        pass


def case_values(text):
    values = {}
    for line in text.splitlines():
        if line.startswith(".param"):
            values.update(word.split("=") for word in line.split()[1:])
    return {name: float(value) for name, value in values.items()}


@pytest.fixture
def case_bench(monkeypatch):
    """Load a case deck whose own edge times and step stand in for the point's.

    The retry's shift and step change are still the product's: each is taken as the difference or
    ratio that measure.schedule and measure.time_step give between a retry and a first try.
    """
    schedule, time_step = measure.schedule, measure.time_step

    def load(name):
        text = (CASES / name).read_text()
        values = case_values(text)
        edges = [values[f"e{k}"] for k in range(len(CLK_TO_Q.edges))]

        def case_schedule(bench, point, header, doublings=0, shifted=False):
            first, _ = schedule(bench, point, header, doublings)
            this, _ = schedule(bench, point, header, doublings, shifted)
            shift = this[0] - first[0]
            return [t + shift for t in edges], values["tstop"] + shift

        def case_params(bench, point, header, doublings=0, shifted=False):
            params = {name: values[name] for name in ("vdd", "tramp", "tfix", "cl")}
            starts, _ = case_schedule(bench, point, header, doublings, shifted)
            params.update({f"e{k}": t for k, t in enumerate(starts)})
            return params

        def case_step(point, drive, *args, **kwargs):
            return values["tstep"] * time_step(point, drive, *args, **kwargs) / time_step(point, drive)

        monkeypatch.setattr(measure, "schedule", case_schedule)
        monkeypatch.setattr(measure, "deck_params", case_params)
        monkeypatch.setattr(measure, "time_step", case_step)
        return text

    return load


def test_corner_abort_is_retried_and_matches_the_retry_deck_run_directly(pool, case_bench, header, tmp_path, kit):
    text = case_bench("dfrbp_1_corner_abort.sp")

    # the retry's deck run directly, beside run_point
    _, stop = measure.schedule(CLK_TO_Q, POINT, header, shifted=True)
    params = measure.deck_params(CLK_TO_Q, POINT, header, shifted=True)
    script = control_script(params, POINT.temp, measure.time_step(POINT, CLK_TO_Q.drive, shifted=True), stop)
    with ThreadPoolExecutor(1) as executor:
        deck = point_deck(text, script + delay_meas(POINT.vdd, header))
        direct = executor.submit(batch_run, deck, tmp_path / "direct", kit)
        session = PoolSession(pool)
        result = run_point(session, CLK_TO_Q, text, POINT, header, tmp_path / "failed")

    assert result["shifted"] and result["runs"] == 2
    assert len(list((tmp_path / "failed").iterdir())) == 1
    assert session.scripts[1] == script
    for edge in ("rise", "fall"):
        assert result["values"]["delay"][edge] == pytest.approx(direct.result()[f"delay_{edge}"] / NS, rel=1e-4)


def test_second_timestep_abort_fails_the_point(pool, tmp_path):
    # a second source on VSS aborts every try at its first time point, shifted or not
    looped = replace(CLK_TO_Q, name="sg13g2_dfrbp_1.looped", initial=dict(CLK_TO_Q.initial, VSS=0))

    with pytest.raises(JobFailed, match="(?i)timestep too small"):
        pool.submit(measure_points, looped, [REFERENCE], str(tmp_path / "cache")).result()

    decks = sorted((tmp_path / "runs").rglob("failed/*.sp"))
    first_edges = {re.search(r"^alterparam e0=(\S+)$", deck.read_text(), re.M).group(1) for deck in decks}
    assert first_edges == {fmt(TOFF), fmt(TOFF + SHIFT)}
