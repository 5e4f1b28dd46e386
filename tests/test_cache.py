"""A cache entry that does not parse or lacks the shape its writer puts is moved aside and measured again."""

import json
from dataclasses import replace

import pytest

from conftest import CLK_TO_Q, REFERENCE
from oltherm.cells import CELLS
from oltherm.devices import OXIDES, Settings, bench_vectors, id_sweeps, sweep_entry_fault, sweep_job
from oltherm.measure import MAX_DOUBLINGS, point_entry_fault, schedule
from oltherm.runs import Pool, cache_get, cache_path, measure_points

CAPACITANCE = CELLS["sg13g2_dfrbp_1"].capacitance_benches["CLK"]


def sound_entry(header, bench=CLK_TO_Q, point=REFERENCE, doublings=0, shifted=False):
    _, stop = schedule(bench, point, header, doublings, shifted)
    if bench.output is None:
        values = {"rise": 0.0021, "fall": 0.0019}
    else:
        values = {"delay": {"rise": 0.21, "fall": 0.24}, "transition": {"rise": 0.05, "fall": 0.04}}
    return {"values": values, "doublings": doublings, "shifted": shifted, "stop": stop, "runs": doublings + 1}


def damaged_entries(header):
    """Each damaged form by name, as the text of the file."""
    sound = sound_entry(header)
    text = json.dumps(sound, sort_keys=True)
    string_delay = json.loads(text)
    string_delay["values"]["delay"]["rise"] = "0.21"
    negative_delay = json.loads(text)
    negative_delay["values"]["delay"]["fall"] = -0.24
    return {
        "cut short": text[:23],
        "empty": "{}",
        "string delay": json.dumps(string_delay),
        "negative delay": json.dumps(negative_delay),
    }


# the shape of a point entry

def test_sound_entries_pass(header):
    assert point_entry_fault(sound_entry(header), CLK_TO_Q, REFERENCE, header) is None
    assert point_entry_fault(sound_entry(header, CAPACITANCE), CAPACITANCE, REFERENCE, header) is None
    shifted = sound_entry(header, doublings=MAX_DOUBLINGS, shifted=True)
    assert point_entry_fault(shifted, CLK_TO_Q, REFERENCE, header) is None


@pytest.mark.parametrize(
    "change, fault",
    [
        (lambda e: e.pop("runs"), "fields"),
        (lambda e: e.update(cpu_s=1.0), "fields"),
        (lambda e: e.update(doublings=MAX_DOUBLINGS + 1), "doublings is 4"),
        (lambda e: e.update(doublings=-1), "doublings is -1"),
        (lambda e: e.update(doublings=True), "doublings is True"),
        (lambda e: e.update(shifted=0), "shifted is 0"),
        (lambda e: e.update(runs=0), "runs is 0"),
        (lambda e: e.update(stop=e["stop"] * 2), "the schedule gives"),
        (lambda e: e.update(stop="1e-9"), "stop is"),
        (lambda e: e["values"].pop("transition"), "values hold"),
        (lambda e: e["values"]["delay"].pop("fall"), "delay holds"),
        (lambda e: e["values"]["delay"].update(rise=0.0), "delay rise is 0.0"),
        (lambda e: e["values"]["delay"].update(rise=float("nan")), "delay rise is nan"),
        (lambda e: e["values"]["transition"].update(fall=None), "transition fall is None"),
        (lambda e: e.update(values=[0.21, 0.24]), "values hold list"),
    ],
)
def test_each_damaged_field_is_named(header, change, fault):
    entry = sound_entry(header)
    change(entry)
    assert fault in point_entry_fault(entry, CLK_TO_Q, REFERENCE, header)


def test_capacitance_entry_takes_its_own_shape(header):
    delay_shaped = sound_entry(header)
    delay_shaped["stop"] = sound_entry(header, CAPACITANCE)["stop"]
    assert "capacitance holds" in point_entry_fault(delay_shaped, CAPACITANCE, REFERENCE, header)

    negative = sound_entry(header, CAPACITANCE)
    negative["values"]["fall"] = -0.0019
    assert "capacitance fall is -0.0019" in point_entry_fault(negative, CAPACITANCE, REFERENCE, header)


def test_entry_of_wider_first_gaps_is_read_against_them(header):
    entry = sound_entry(header, doublings=1)
    assert point_entry_fault(entry, CLK_TO_Q, REFERENCE, header, first_doublings=1) is None
    assert "doublings is 0" in point_entry_fault(sound_entry(header), CLK_TO_Q, REFERENCE, header, first_doublings=1)


# the shape of a sweep entry

def test_sweep_entry_is_read_against_its_vectors_and_grid():
    oxide = OXIDES[1]
    vectors = bench_vectors(oxide, "id")
    assert vectors == ["vm_sg13_hv_nmos#branch", "vm_sg13_hv_pmos#branch"]
    sweep = id_sweeps(oxide)[0]
    count = len(sweep.grid())
    assert count == 67
    nmos, pmos = vectors
    sound = {nmos: [1e-6] * count, pmos: [-1e-6] * count}
    assert sweep_entry_fault(sound, vectors, sweep) is None

    assert "vectors" in sweep_entry_fault({}, vectors, sweep)
    # an entry of the other oxide's bench holds other vectors
    thin = {name: [1e-6] * count for name in bench_vectors(OXIDES[0], "id")}
    assert "vectors" in sweep_entry_fault(thin, vectors, sweep)
    assert f"not a list of {count}" in sweep_entry_fault({**sound, nmos: [1e-6] * (count - 1)}, vectors, sweep)
    garbled = {**sound, pmos: [-1e-6] * (count - 1) + ["x"]}
    assert "not a finite number" in sweep_entry_fault(garbled, vectors, sweep)


# reading the cache

def test_damaged_file_is_moved_aside_and_named(header, tmp_path, capfd):
    for name, text in damaged_entries(header).items():
        key = f"{len(name):02d}" + name.replace(" ", "")
        path = cache_path(tmp_path, key)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)

        assert cache_get(tmp_path, key, lambda e: point_entry_fault(e, CLK_TO_Q, REFERENCE, header)) is None
        assert not path.exists()
        assert (tmp_path / "damaged" / path.name).read_text() == text
        err = capfd.readouterr().err
        assert err.count("damaged cache entry") == 1
        assert str(path) in err


def test_missing_entry_is_no_fault(header, tmp_path, capfd):
    assert cache_get(tmp_path, "00missing", lambda e: "never called") is None
    assert capfd.readouterr().err == ""
    assert not (tmp_path / "damaged").exists()


# measured again through a worker

@pytest.mark.spice
def test_damaged_points_are_measured_again_and_the_table_matches_a_clean_cache(capfd, header, tmp_path):
    # the worker's stderr is the one open when it starts, so the pool starts under capfd
    with Pool(1, tmp_path / "runs") as pool:
        damaged_points_are_measured_again(capfd, pool, header, tmp_path)


def damaged_points_are_measured_again(capfd, pool, header, tmp_path):
    points = [replace(REFERENCE, slew=slew, load=load) for slew in (0.05, 0.3) for load in (0.005, 0.02)]
    clean = pool.submit(measure_points, CLK_TO_Q, points, str(tmp_path / "clean")).result()
    assert not any(r["cached"] for r in clean)

    # copy the clean entries, then damage each in its own way
    cache = tmp_path / "cache"
    for source in (tmp_path / "clean").rglob("*.json"):
        target = cache / source.relative_to(tmp_path / "clean")
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(source.read_text())
    entries = sorted(cache.rglob("*.json"))
    assert len(entries) == len(points)
    for path, text in zip(entries, damaged_entries(header).values()):
        path.write_text(text)
    capfd.readouterr()

    again = pool.submit(measure_points, CLK_TO_Q, points, str(cache)).result()
    assert not any(r["cached"] for r in again)
    assert [r["values"] for r in again] == [r["values"] for r in clean]
    err = capfd.readouterr().err
    assert err.count("damaged cache entry") == len(points)
    for path in entries:
        assert str(path) in err
        assert (cache / "damaged" / path.name).is_file()
        assert json.loads(path.read_text())["values"] in [r["values"] for r in clean]

    # sound entries are used without a run
    third = pool.submit(measure_points, CLK_TO_Q, points, str(cache)).result()
    assert all(r["cached"] for r in third)
    assert sum(r.get("runs", 0) for r in third if not r["cached"]) == 0
    assert [r["values"] for r in third] == [r["values"] for r in clean]
    assert "damaged" not in capfd.readouterr().err


@pytest.mark.spice
def test_damaged_sweep_is_run_again(capfd, tmp_path):
    with Pool(1, tmp_path / "runs") as pool:
        damaged_sweep_is_run_again(capfd, pool, tmp_path)


def damaged_sweep_is_run_again(capfd, pool, tmp_path):
    sweeps = id_sweeps(OXIDES[0])[:1]
    cache = tmp_path / "cache"
    (clean,) = pool.submit(sweep_job, OXIDES[0], "id", Settings(), sweeps, str(cache)).result()
    (path,) = cache.rglob("*.json")
    path.write_text(path.read_text()[:40])
    capfd.readouterr()

    (again,) = pool.submit(sweep_job, OXIDES[0], "id", Settings(), sweeps, str(cache)).result()
    assert not again["cached"]
    assert again == {**clean, "cached": False}
    assert str(path) in capfd.readouterr().err
    assert (cache / "damaged" / path.name).is_file()


def test_entry_moved_by_another_command_first_is_no_error(header, tmp_path, capfd):
    path = cache_path(tmp_path, "00gone")
    path.parent.mkdir(parents=True)
    path.write_text("{}")

    def moved_meanwhile(entry):
        path.unlink()
        return "fields []"

    assert cache_get(tmp_path, "00gone", moved_meanwhile) is None
    assert str(path) in capfd.readouterr().err
