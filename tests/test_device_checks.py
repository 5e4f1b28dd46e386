import json
import shutil

import numpy as np
import pytest

from oltherm.checks import device_supply, unseen
from oltherm.checks.direct import direct_currents, direct_sweeps
from oltherm.checks.common import CheckFailed, deviation_pct
from oltherm import devices as dev
from oltherm.cli import main
from oltherm.runs import JobFailed
from oltherm.stages import device_supply_stage, devices_stage, fits_stage

pytestmark = pytest.mark.spice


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
def test_table_rows_match_direct_runs_at_their_temperature(device_build, tmp_path, temp):
    table = dev.read_id_table(device_build / "devices" / "id.csv")
    direct = direct_currents(dev.Settings(), temp, 0.8, tmp_path)
    for device in dev.DEVICES:
        row = table[device][dev.TEMPS.index(temp)]
        assert row[dev.ID_VDD.index(0.8)] == pytest.approx(direct[device], rel=1e-4)


def test_temperature_reaches_the_table(device_build):
    table = dev.read_id_table(device_build / "devices" / "id.csv")
    for device in dev.DEVICES:
        cold, hot = table[device][0], table[device][-1]
        # below threshold the hot device leaks far more
        assert hot[0] > 5 * cold[0]


# finding 10: KT1 and Ute against hand values from two direct extractions

@pytest.fixture(scope="module")
def direct_extractions(tmp_path_factory):
    folder = tmp_path_factory.mktemp("direct")
    return {t: direct_sweeps(dev.Settings(), t, folder / f"{t:g}") for t in (dev.COLD_C, dev.HOT_C)}


def celsius_kt1(device, linear):
    """KT1 as a fit against T/T0 - 1 in degrees Celsius would give it."""
    polarity = dev.POLARITY[device]
    vts = [polarity * dev.elr_threshold(*linear[t]) for t in dev.TEMPS]
    slope, _ = np.polyfit([t / dev.T0_C - 1 for t in dev.TEMPS], vts, 1)
    return dev.EQUATION_SIGN[device] * slope


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_kt1_equals_t0_times_dvt_dt_from_direct_extractions(device_build, direct_extractions, device):
    fit = dev.read_fits(device_build / "devices" / "fits.json")[device]
    polarity = dev.POLARITY[device]
    cold, hot = (polarity * dev.elr_threshold(*direct_extractions[t][device]) for t in (dev.COLD_C, dev.HOT_C))
    hand = dev.hand_kt1(device, cold, hot)

    assert abs(deviation_pct(fit["kt1"], hand)) <= unseen.HAND_PCT
    assert abs(deviation_pct(2 * fit["kt1"], hand)) > unseen.HAND_PCT
    linear = dev.read_linear(device_build / "devices" / "linear.csv")[device]
    wrong_unit = celsius_kt1(device, linear)
    assert abs(deviation_pct(wrong_unit, hand)) > unseen.HAND_PCT
    # the review's figure for the nMOS: -0.214 V in kelvin, -0.018 V in Celsius
    if device == "nmos":
        assert fit["kt1"] == pytest.approx(-0.214, abs=0.005)
        assert wrong_unit == pytest.approx(-0.018, abs=0.001)


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_ute_equals_its_hand_value_from_direct_extractions(device_build, direct_extractions, device):
    fit = dev.read_fits(device_build / "devices" / "fits.json")[device]
    currents = []
    for temp in (dev.COLD_C, dev.HOT_C):
        vgs, current = direct_extractions[temp][device]
        currents.append(dev.current_at_overdrive(vgs, current, dev.elr_threshold(vgs, current)))
    hand = dev.hand_ute(*currents)

    assert abs(deviation_pct(fit["ute"], hand)) <= unseen.HAND_PCT
    assert abs(deviation_pct(2 * fit["ute"], hand)) > unseen.HAND_PCT
    assert abs(deviation_pct(fit["ute"] / 2, hand)) > unseen.HAND_PCT


# the checks on a clean build, and on missing or garbled inputs

def test_unseen_device_points_pass(copy_of):
    # the delay half needs the cells' sweep, which this build does not make; CI runs the whole check
    result, failures = unseen.unseen_devices(copy_of, 2)
    assert failures == []
    for device in dev.DEVICES:
        assert len(result[device]["id"]) == 16
        assert len(result[device]["threshold"]) == 4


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
    garble(copy_of / "devices" / "id.csv", 10, "nmos,-40,0.525,one micro")
    with pytest.raises(SystemExit, match="FAIL"):
        main(["check", "unseen", "--build", str(copy_of), "--jobs", "2"])


@pytest.mark.parametrize("name, line", [("linear.csv", 200), ("id.csv", 3)])
def test_fits_fail_on_a_garbled_sweep_file(copy_of, name, line):
    garble(copy_of / "devices" / name, line, "pmos,25,0.2,0.05,")
    assert main(["fits", "--build", str(copy_of)]) == 1


def test_fits_fail_on_a_missing_sweep_file(copy_of):
    (copy_of / "devices" / "linear.csv").unlink()
    assert main(["fits", "--build", str(copy_of)]) == 1


def test_device_supply_check_passes(copy_of):
    assert device_supply.device_supply_check(copy_of, 2)["verdict"] == "pass"


def edit_ztc(build, edit):
    path = build / "devices" / "ztc.json"
    data = json.loads(path.read_text())
    edit(data["devices"]["pmos"])
    path.write_text(json.dumps(data))


def moved(entry):
    entry["supply_v"] += 0.05


def swapped(entry):
    for probe in entry["probes"]:
        probe["change_pct"] = -probe["change_pct"]


@pytest.mark.parametrize("edit", [moved, swapped], ids=["supply-50-mV-off", "sense-swapped"])
def test_device_supply_check_fails_on_a_wrong_supply(copy_of, edit):
    edit_ztc(copy_of, edit)
    with pytest.raises(CheckFailed, match="do not bracket"):
        device_supply.device_supply_check(copy_of, 2)


def test_device_supply_check_fails_on_a_table_off_at_1p2_V(copy_of):
    path = copy_of / "devices" / "id.csv"
    lines = path.read_text().splitlines()
    # raise the pMOS at 125 C and 1.2 V by 0.21 points of its change
    index = next(k for k, line in enumerate(lines) if line.startswith("pmos,125,1.2,"))
    current = float(lines[index].rsplit(",", 1)[1])
    cold = float(next(line for line in lines if line.startswith("pmos,25,1.2,")).rsplit(",", 1)[1])
    lines[index] = f"pmos,125,1.2,{current + 0.0021 * cold!r}"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CheckFailed, match="table's change at 1.2 V"):
        device_supply.device_supply_check(copy_of, 2)


def test_a_sweep_that_stops_short_fails_and_caches_nothing(pool, tmp_path):
    cache = tmp_path / "cache"
    # 0.07 V steps end at 1.49 V, short of the 1.5 V asked for
    short = dev.Sweep(25.0, "vvdd", 0.3, 1.5, 0.07)
    with pytest.raises(JobFailed, match="short of 1.5"):
        pool.submit(dev.sweep_job, "id", dev.Settings(), [short], str(cache)).result()
    assert not cache.exists() or not any(cache.rglob("*.json"))
    assert any((tmp_path / "runs").rglob("failed/device_id.*.sp"))
