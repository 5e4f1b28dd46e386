import math
import time
from dataclasses import replace

import pytest

from conftest import CASES, CLK_TO_Q, REFERENCE
from oltherm.cells import CELLS
from oltherm.runs import JobFailed, measure_points, run_script, worker_status

pytestmark = pytest.mark.spice

RC_TRAN = ["tran 1p 3n"]
RC_DELAY = "meas tran td trig v(a) val=0.5 rise=1 targ v(b) val=0.5 rise=1"


def case(name):
    return (CASES / name).read_text()


def rc_delay(pool):
    meas, _ = pool.submit(run_script, "rc_step", case("rc_step.sp"), RC_TRAN + [RC_DELAY], 3e-9).result()
    return meas["td"]


def files_under(folder):
    return sorted(p for p in folder.rglob("*") if p.is_file()) if folder.exists() else []


# decks that ngspice cannot load leave it unusable

@pytest.mark.parametrize("name", ["garbled.sp", "missing_model.sp"])
def test_deck_that_kills_ngspice_fails_its_job_and_the_worker_is_replaced(pool, name):
    first = pool.submit(worker_status).result()

    with pytest.raises(JobFailed, match="SessionDead|SpiceError"):
        pool.submit(run_script, name, case(name), RC_TRAN, 3e-9).result()

    # 1 kOhm and 1 pF after a 0.1 ns ramp
    assert rc_delay(pool) == pytest.approx(1e-9 * math.log(2), rel=2e-3)
    assert pool.submit(worker_status).result()["pid"] != first["pid"]
    assert pool.crashes == 1


def test_meas_without_crossing_fails_and_the_worker_goes_on(pool):
    never = "meas tran tx trig v(a) val=0.5 rise=1 targ v(b) val=2 rise=1"
    with pytest.raises(JobFailed, match="SpiceError.*failed"):
        pool.submit(run_script, "rc_step", case("rc_step.sp"), RC_TRAN + [never], 3e-9).result()

    assert rc_delay(pool) == pytest.approx(1e-9 * math.log(2), rel=2e-3)
    assert pool.crashes == 0


# a failed point

def test_singular_matrix_raises_and_the_next_point_matches_batch(pool, tmp_path, batch_delays):
    with pytest.raises(JobFailed, match="singular matrix|gmin stepping failed"):
        pool.submit(run_script, "singular_loop", case("singular_loop.sp"), ["tran 5p 2n"], 2e-9).result()

    cache = tmp_path / "cache"
    clean = pool.submit(measure_points, CLK_TO_Q, [REFERENCE], str(cache))
    reference = batch_delays(REFERENCE)
    (result,) = clean.result()
    for edge in ("rise", "fall"):
        assert result["values"]["delay"][edge] == pytest.approx(reference[edge], rel=1e-4)
    assert len(files_under(cache)) == 1
    assert pool.crashes == 0


def test_singular_point_caches_nothing_and_keeps_its_deck(pool, tmp_path):
    # a second source on VSS closes a voltage source loop
    looped = replace(CLK_TO_Q, name="sg13g2_dfrbp_1.looped", initial=dict(CLK_TO_Q.initial, VSS=0))
    cache = tmp_path / "cache"

    with pytest.raises(JobFailed, match="singular matrix|gmin stepping failed") as failure:
        pool.submit(measure_points, looped, [REFERENCE], str(cache)).result()

    assert files_under(cache) == []
    failed = [p for p in files_under(tmp_path / "runs") if p.parent.name == "failed"]
    assert any(str(deck) in str(failure.value) for deck in failed)


# temperature from point to point

def test_temperatures_in_one_worker_match_batch_decks(pool, tmp_path, batch_delays):
    temps = (25.0, 125.0, 25.0)
    first = pool.submit(worker_status)
    jobs = [
        pool.submit(measure_points, CLK_TO_Q, [replace(REFERENCE, temp=t)], str(tmp_path / f"cache{i}"))
        for i, t in enumerate(temps)
    ]
    last = pool.submit(worker_status)
    references = {t: batch_delays(replace(REFERENCE, temp=t)) for t in set(temps)}

    results = [job.result()[0] for job in jobs]
    assert first.result()["pid"] == last.result()["pid"]
    for temp, result in zip(temps, results):
        assert not result["cached"]
        for edge in ("rise", "fall"):
            assert result["values"]["delay"][edge] == pytest.approx(references[temp][edge], rel=1e-4)

    # a lost temperature would leave 125 C at the 25 C values
    for edge in ("rise", "fall"):
        assert results[1]["values"]["delay"][edge] != pytest.approx(results[0]["values"]["delay"][edge], rel=5e-3)


# threads of a worker

def test_worker_runs_one_thread_and_cpu_stays_near_wall(pool, tmp_path):
    pool.submit(measure_points, CLK_TO_Q, [REFERENCE], str(tmp_path / "warm")).result()

    start = time.monotonic()
    (result,) = pool.submit(measure_points, CLK_TO_Q, [REFERENCE], str(tmp_path / "timed")).result()
    wall = time.monotonic() - start

    assert pool.submit(worker_status).result()["threads"] == 1
    assert result["cpu_s"] <= 1.15 * wall


@pytest.mark.spice
def test_switching_among_three_benches_keeps_each_result(pool, tmp_path):
    """With three circuits loaded, ngspice's reset re-created the last sourced one; each switch re-sources."""
    benches = [
        CLK_TO_Q,
        CELLS["sg13g2_dlhq_1"].arcs[0].benches[0],
        CELLS["sg13g2_dlhq_1"].arcs[1].benches[0],
    ]
    first = {}
    for bench in benches + benches[:1]:
        # a fresh cache each time, so that every result is simulated
        cache = tmp_path / f"cache{len(first)}-{bench.name}"
        (result,) = pool.submit(measure_points, bench, [REFERENCE], str(cache)).result()
        assert not result["cached"]
        first.setdefault(bench.name, result["values"])
        assert result["values"] == first[bench.name]
    assert first[benches[1].name] != first[benches[2].name]
