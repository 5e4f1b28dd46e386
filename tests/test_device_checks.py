import json
import shutil

import numpy as np
import pytest

from oltherm.checks import DEFAULT, device_supply, unseen
from oltherm.checks.direct import direct_currents, direct_sweeps
from oltherm.checks.common import CheckFailed, deviation_pct, verdict
from oltherm import devices as dev
from oltherm.cli import main
from oltherm.report import device_report
from oltherm.runs import JobFailed
from oltherm.spice import batch_run, read_wrdata
from oltherm.stages import device_supply_stage, devices_stage, fits_stage

pytestmark = pytest.mark.spice
THIN, THICK = dev.OXIDES
MODELS = list(dev.DEVICES)


@pytest.fixture(scope="module")
def device_build(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    devices_stage(2, build=build)
    fits_stage(build)
    device_supply_stage(2, build)
    return build


@pytest.fixture
def copy_of(device_build, tmp_path):
    build = tmp_path / "build"
    shutil.copytree(device_build / "devices", build / "devices")
    return build


# the session's sweeps against fresh ngspice -b decks with .temp

@pytest.mark.parametrize("temp", [-40.0, 125.0, 25.0])
@pytest.mark.parametrize("oxide, vdd", [(THIN, 0.8), (THICK, 2.5)], ids=["thin", "thick"])
def test_table_rows_match_direct_runs_at_their_temperature(device_build, tmp_path, oxide, vdd, temp):
    table = dev.read_id_table(device_build / "devices" / "id.csv")
    direct = direct_currents(oxide, dev.Settings(), temp, vdd, tmp_path)
    assert set(direct) == set(oxide.models)
    for model in oxide.models:
        row = table[model][dev.TEMPS.index(temp)]
        assert row[oxide.id_vdd.index(vdd)] == pytest.approx(direct[model], rel=1e-4)


def test_temperature_reaches_the_table(device_build):
    table = dev.read_id_table(device_build / "devices" / "id.csv")
    for model in dev.DEVICES:
        cold, hot = table[model][0], table[model][-1]
        # below threshold the hot device leaks far more
        assert hot[0] > 5 * cold[0]


# finding 10: KT1 and Ute against hand values from two direct extractions

@pytest.fixture(scope="module")
def direct_extractions(tmp_path_factory):
    folder = tmp_path_factory.mktemp("direct")
    found = {t: {} for t in (dev.COLD_C, dev.HOT_C)}
    for oxide in dev.OXIDES:
        for t in found:
            found[t].update(direct_sweeps(oxide, dev.Settings(), t, folder / f"{oxide.name}_{t:g}"))
    return found


def celsius_kt1(device, linear):
    """KT1 as a fit against T/T0 - 1 in degrees Celsius would give it."""
    vts = [device.polarity * dev.elr_threshold(*linear[t]) for t in dev.TEMPS]
    slope, _ = np.polyfit([t / dev.T0_C - 1 for t in dev.TEMPS], vts, 1)
    return dev.EQUATION_SIGN[device.kind] * slope


@pytest.mark.parametrize("model", MODELS)
def test_kt1_equals_t0_times_dvt_dt_from_direct_extractions(device_build, direct_extractions, model):
    device = dev.DEVICES[model]
    fit = dev.read_fits(device_build / "devices" / "fits.json")[model]
    cold, hot = (device.polarity * dev.elr_threshold(*direct_extractions[t][model]) for t in (dev.COLD_C, dev.HOT_C))
    hand = dev.hand_kt1(device, cold, hot)

    assert abs(deviation_pct(fit["kt1"], hand)) <= unseen.HAND_PCT
    assert abs(deviation_pct(2 * fit["kt1"], hand)) > unseen.HAND_PCT
    linear = dev.read_linear(device_build / "devices" / "linear.csv")[model]
    wrong_unit = celsius_kt1(device, linear)
    assert abs(deviation_pct(wrong_unit, hand)) > unseen.HAND_PCT
    # the review's figure for the thin-oxide nMOS: -0.214 V in kelvin, -0.018 V in Celsius
    if model == "sg13_lv_nmos":
        assert fit["kt1"] == pytest.approx(-0.214, abs=0.005)
        assert wrong_unit == pytest.approx(-0.018, abs=0.001)


@pytest.mark.parametrize("model", MODELS)
def test_ute_equals_its_hand_value_from_direct_extractions(device_build, direct_extractions, model):
    fit = dev.read_fits(device_build / "devices" / "fits.json")[model]
    currents = []
    for temp in (dev.COLD_C, dev.HOT_C):
        vgs, current = direct_extractions[temp][model]
        currents.append(dev.current_at_overdrive(vgs, current, dev.elr_threshold(vgs, current)))
    hand = dev.hand_ute(*currents)

    assert abs(deviation_pct(fit["ute"], hand)) <= unseen.HAND_PCT
    assert abs(deviation_pct(2 * fit["ute"], hand)) > unseen.HAND_PCT
    assert abs(deviation_pct(fit["ute"] / 2, hand)) > unseen.HAND_PCT


# the checks on a clean build, and on missing or garbled inputs

@pytest.fixture(scope="module")
def checked(device_build, tmp_path_factory):
    """A copy of the device build with both device checks run on it, and the unseen check's result."""
    build = tmp_path_factory.mktemp("checked")
    shutil.copytree(device_build / "devices", build / "devices")
    # the delay half needs the cells' sweep, which this build does not make; CI runs the whole check
    result, failures = unseen.unseen_devices(build, 2)
    verdict(build, "unseen", result, failures)
    supply = device_supply.device_supply_check(build, 2)
    return build, result, supply


def test_unseen_device_points_pass(checked):
    _, result, _ = checked
    assert result["verdict"] == "pass"
    for model in dev.DEVICES:
        assert len(result[model]["id"]) == 16
        assert len(result[model]["threshold"]) == 4
    assert {r["vdd_v"] for r in result["sg13_hv_nmos"]["id"]} == set(THICK.unseen_vdd_v)
    assert result["sg13_hv_pmos"]["residual_bound_mv"] == 6.0
    assert result["sg13_lv_pmos"]["residual_bound_mv"] == 3.0


def test_the_device_half_of_the_unseen_check_runs_alone_and_only_when_named(copy_of):
    assert "unseen-devices" not in DEFAULT and "unseen" in DEFAULT
    main(["check", "unseen-devices", "--build", str(copy_of), "--jobs", "2"])
    written = json.loads((copy_of / "checks" / "unseen_devices.json").read_text())
    assert written["verdict"] == "pass"
    assert set(dev.DEVICES) <= set(written)
    assert not (copy_of / "checks" / "unseen.json").exists()

    (copy_of / "devices" / "fits.json").unlink()
    with pytest.raises(SystemExit, match="FAIL in unseen-devices"):
        main(["check", "unseen-devices", "--build", str(copy_of), "--jobs", "2"])


def test_unseen_check_fails_on_a_thick_oxide_table_at_25_C_copied_to_every_temperature(copy_of):
    path = copy_of / "devices" / "id.csv"
    lines = path.read_text().splitlines()
    at_25 = {}
    for line in lines[1:]:
        model, temp, vdd, current = line.split(",")
        if model.startswith("sg13_hv_") and float(temp) == 25.0:
            at_25[(model, vdd)] = current
    copied = [lines[0]]
    for line in lines[1:]:
        model, temp, vdd, current = line.split(",")
        copied.append(",".join([model, temp, vdd, at_25.get((model, vdd), current)]))
    path.write_text("\n".join(copied) + "\n")

    _, failures = unseen.unseen_devices(copy_of, 2)
    assert failures
    assert {f.split()[0] for f in failures} == {"sg13_hv_nmos", "sg13_hv_pmos"}
    assert all(" Id at " in f for f in failures)


@pytest.mark.parametrize("damage", ["no table", "garbled table", "unknown cell"])
def test_unseen_check_fails_without_a_sound_delay_table(copy_of, damage):
    folder = copy_of / "cells" / ("nokit_dff_1" if damage == "unknown cell" else "sg13g2_dfrbp_1")
    if damage != "no table":
        folder.mkdir(parents=True)
        (folder / "vdd_temp.csv").write_text("vdd_v,temp_c,rise_ns,fall_ns,mean_ns\n0.8,-40,0.7,fast,0.7\n")
    with pytest.raises(CheckFailed):
        unseen.unseen_check(copy_of, 2)


@pytest.mark.parametrize("name", ["id.csv", "fits.json", "sweeps.json"])
def test_unseen_check_fails_on_a_missing_input(copy_of, name):
    (copy_of / "devices" / name).unlink()
    with pytest.raises(dev.DeviceDataError, match="missing"):
        unseen.unseen_check(copy_of, 2)
    with pytest.raises(SystemExit, match="FAIL"):
        main(["check", "unseen", "--build", str(copy_of), "--jobs", "2"])


def garble(path, line, text):
    lines = path.read_text().splitlines()
    lines[line] = text
    path.write_text("\n".join(lines) + "\n")


def test_unseen_check_fails_on_a_garbled_table(copy_of):
    garble(copy_of / "devices" / "id.csv", 10, "sg13_lv_nmos,-40,0.525,one micro")
    with pytest.raises(SystemExit, match="FAIL"):
        main(["check", "unseen", "--build", str(copy_of), "--jobs", "2"])


@pytest.mark.parametrize("name, line", [("linear.csv", 200), ("id.csv", 3)])
def test_fits_fail_on_a_garbled_sweep_file(copy_of, name, line):
    garble(copy_of / "devices" / name, line, "sg13_lv_pmos,25,0.2,0.05,")
    assert main(["fits", "--build", str(copy_of)]) == 1


def test_fits_fail_on_a_missing_sweep_file(copy_of):
    (copy_of / "devices" / "linear.csv").unlink()
    assert main(["fits", "--build", str(copy_of)]) == 1


def test_device_supply_check_passes(checked):
    assert checked[2]["verdict"] == "pass"


def edit_ztc(build, edit, model):
    path = build / "devices" / "ztc.json"
    data = json.loads(path.read_text())
    edit(data["devices"][model])
    path.write_text(json.dumps(data))


def moved(entry):
    entry["supply_v"] += 0.05


def swapped(entry):
    for probe in entry["probes"]:
        probe["change_pct"] = -probe["change_pct"]


@pytest.mark.parametrize("model", ["sg13_lv_pmos", "sg13_hv_nmos"])
@pytest.mark.parametrize("edit", [moved, swapped], ids=["supply-50-mV-off", "sense-swapped"])
def test_device_supply_check_fails_on_a_wrong_supply(copy_of, edit, model):
    edit_ztc(copy_of, edit, model)
    with pytest.raises(CheckFailed, match=f"{model}: direct changes .* do not bracket") as raised:
        device_supply.device_supply_check(copy_of, 2)
    assert str(raised.value).count("do not bracket") == 1


@pytest.mark.parametrize("model, vdd", [("sg13_lv_pmos", "1.2"), ("sg13_hv_pmos", "3.3")])
def test_device_supply_check_fails_on_a_table_off_at_a_stated_supply(copy_of, model, vdd):
    path = copy_of / "devices" / "id.csv"
    lines = path.read_text().splitlines()
    # raise the device at 125 C by 0.21 points of its change
    index = next(k for k, line in enumerate(lines) if line.startswith(f"{model},125,{vdd},"))
    current = float(lines[index].rsplit(",", 1)[1])
    cold = float(next(line for line in lines if line.startswith(f"{model},25,{vdd},")).rsplit(",", 1)[1])
    lines[index] = f"{model},125,{vdd},{current + 0.0021 * cold!r}"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CheckFailed, match=f"{model}: the table's change at {vdd} V") as raised:
        device_supply.device_supply_check(copy_of, 2)
    assert str(raised.value).count("table's change") == 1


def test_device_supply_check_states_3p3_V_for_the_thick_oxide_alone(checked):
    result = checked[2]
    assert [s["vdd_v"] for s in result["sg13_lv_nmos"]["stated"]] == [1.2]
    assert [s["vdd_v"] for s in result["sg13_hv_nmos"]["stated"]] == [1.2, 3.3]


def test_a_sweep_that_stops_short_fails_and_caches_nothing(pool, tmp_path):
    cache = tmp_path / "cache"
    # 0.07 V steps end at 1.49 V, short of the 1.5 V asked for
    short = dev.Sweep(25.0, "vvdd", 0.3, 1.5, 0.07)
    with pytest.raises(JobFailed, match="short of 1.5"):
        pool.submit(dev.sweep_job, THIN, "id", dev.Settings(), [short], str(cache)).result()
    assert not cache.exists() or not any(cache.rglob("*.json"))
    assert any((tmp_path / "runs").rglob("failed/device_thin_id.*.sp"))


def test_a_thick_oxide_bracket_without_a_sign_change_names_both_ends(pool, tmp_path):
    # the nMOS current change crosses zero near 0.85 V, below this bracket
    job = pool.submit(dev.supply_job, dev.DEVICES["sg13_hv_nmos"], dev.Settings(), str(tmp_path / "cache"), (1.5, 3.3))
    with pytest.raises(JobFailed, match=r"no sign change between 1\.5000 V \(-[0-9.]+ %\) and 3\.3000 V \(-[0-9.]+ %\)"):
        job.result()


# the written threshold method against a hand extraction

# the gm peak of each thick-oxide device at 25 C and |VDS| = 50 mV lies within 10 mV of these
PEAKS = {"sg13_hv_nmos": 0.95, "sg13_hv_pmos": 1.01}


@pytest.mark.parametrize("model", ["sg13_hv_nmos", "sg13_hv_pmos"])
def test_thick_oxide_threshold_against_a_hand_extraction_of_five_points(device_build, tmp_path, model):
    device = dev.DEVICES[model]
    low, high = PEAKS[model] - 0.02, PEAKS[model] + 0.02
    vector = f"i({device.linear_source})"
    control = [f"dc vg {low:g} {high:g} 0.01", "set wr_singlescale", "set wr_vecnames", f"wrdata five.txt {vector}"]
    batch_run(dev.bench_text(THICK, "linear", dev.Settings(), direct=True, temp=25.0, control=control), tmp_path)
    columns = read_wrdata(tmp_path / "five.txt", ["v-sweep", vector])
    vgs, current = columns["v-sweep"], device.linear_vector[1] * columns[vector]
    assert len(vgs) == 5

    # by hand: gm by central differences at the inner three points, and the tangent at the largest
    gm = [(current[k + 1] - current[k - 1]) / (vgs[k + 1] - vgs[k - 1]) for k in (1, 2, 3)]
    k = 1 + int(np.argmax(gm))
    assert k == 2, "the peak is not at the middle point"
    hand = vgs[k] - current[k] / gm[k - 1] - dev.LINEAR_VDS / 2

    written = dev.elr_threshold(*dev.read_linear(device_build / "devices" / "linear.csv")[model][25.0])
    assert abs(written - hand) <= 0.002



# the device report

def report_rows(path):
    rows = {}
    for line in path.read_text().splitlines():
        cells = [c.strip() for c in line.strip("|").split("|")]
        if line.startswith("| ") and len(cells) == 1 + len(dev.DEVICES):
            rows[cells[0]] = dict(zip(dev.DEVICES, cells[1:]))
    return rows


@pytest.fixture(scope="module")
def report(checked, tmp_path_factory):
    out = tmp_path_factory.mktemp("report")
    paths = device_report(checked[0], out=out, run=("0000000", "2026-12-21"))
    return paths, report_rows(out / "devices.md")


def test_device_report_holds_both_oxides_side_by_side(report):
    paths, rows = report
    assert rows["figure"] == {m: m for m in dev.DEVICES}
    assert rows["oxide"]["sg13_hv_pmos"] == "thick, cornerMOShv.lib"
    assert rows["W / L (um)"]["sg13_hv_nmos"] == "1 / 0.45"
    assert rows["bound of the residual (mV)"] == {"sg13_lv_nmos": "3", "sg13_lv_pmos": "3", "sg13_hv_nmos": "6", "sg13_hv_pmos": "6"}
    assert rows["Id change 25 C to 125 C at 3.3 V (%)"]["sg13_lv_nmos"] == "outside the table"
    assert rows["Id change 25 C to 125 C at 3.3 V (%)"]["sg13_hv_nmos"].endswith(", falls")
    assert len([p for p in paths if p.suffix == ".png"]) == 4


@pytest.mark.parametrize("model, other", [("sg13_hv_pmos", "sg13_hv_nmos"), ("sg13_lv_nmos", "sg13_lv_pmos")])
def test_change_at_the_other_devices_supply_against_direct_runs(report, tmp_path, model, other):
    kind = dev.DEVICES[other].kind
    stated = report[1][f"Id change at its oxide's {kind[0]}MOS supply (%)"]
    value, _, vdd = stated[model].partition(" at ")
    vdd = float(vdd.removesuffix(" V"))
    oxide = dev.DEVICES[model].oxide
    cold, hot = (direct_currents(oxide, dev.Settings(), t, vdd, tmp_path / f"{t:g}")[model] for t in (dev.T0_C, dev.HOT_C))
    assert float(value) == pytest.approx(100 * (hot - cold) / cold, abs=0.02)
