import json
import math

import numpy as np
import pytest

from oltherm import devices as dev
from oltherm.spice import SpiceError, read_wrdata

VDS = 0.05
THIN_N, THIN_P = dev.DEVICES["sg13_lv_nmos"], dev.DEVICES["sg13_lv_pmos"]
THICK_N, THICK_P = dev.DEVICES["sg13_hv_nmos"], dev.DEVICES["sg13_hv_pmos"]


# threshold extraction

def cubic_knee(vgs, v1=0.5, beta=2e-4, gamma=1e-3):
    """A current whose gm = beta - gamma (VGS - v1)^2 peaks at v1, where the current is zero."""
    x = np.asarray(vgs) - v1
    return beta * x - gamma * x**3 / 3


def test_elr_is_the_tangent_at_the_gm_peak_less_half_vds():
    vgs = np.arange(0.0, 1.0005, 0.001)
    # by hand: the tangent at the peak is beta (VGS - v1), which meets zero at v1
    assert dev.elr_threshold(vgs, cubic_knee(vgs), VDS) == pytest.approx(0.5 - VDS / 2, abs=1e-6)
    assert dev.elr_threshold(vgs, cubic_knee(vgs, v1=0.4321), VDS) == pytest.approx(0.4321 - VDS / 2, abs=1e-6)


def test_elr_with_the_peak_at_the_end_of_the_sweep_raises():
    vgs = np.arange(0.0, 0.4, 0.001)
    with pytest.raises(dev.DeviceDataError, match="end of the sweep"):
        dev.elr_threshold(vgs, cubic_knee(vgs))


def test_elr_of_a_short_or_broken_sweep_raises():
    with pytest.raises(dev.DeviceDataError):
        dev.elr_threshold([0.1, 0.2, 0.3], [1.0, 2.0, 3.0])
    vgs = np.arange(0.0, 1.0, 0.001)
    current = cubic_knee(vgs)
    current[300] = np.nan
    with pytest.raises(dev.DeviceDataError, match="finite"):
        dev.elr_threshold(vgs, current)


def test_constant_current_threshold_by_hand():
    vgs = np.arange(0.0, 1.0005, 0.001)
    # 100 mV a decade from 1 nA at 0 V: 769.2 nA at 0.1 * log10(769.2)
    current = 1e-9 * 10 ** (vgs / 0.1)
    level = THIN_N.oxide.cc_current
    assert level == pytest.approx(100e-9 / 0.13)
    assert dev.cc_threshold(vgs, current, level) == pytest.approx(0.1 * math.log10(100e-9 / 0.13 / 1e-9), abs=1e-6)
    # 222.2 nA for the thick oxide's L of 0.45 um
    assert dev.cc_threshold(vgs, current, THICK_N.oxide.cc_current) == pytest.approx(0.1 * math.log10(100e-9 / 0.45 / 1e-9), abs=1e-6)
    with pytest.raises(dev.DeviceDataError, match="cross"):
        dev.cc_threshold(vgs, current * 1e3, level)


# equations 3 to 5

@pytest.mark.parametrize("device", [THIN_N, THIN_P, THICK_N, THICK_P], ids=lambda d: d.model)
def test_fit_returns_the_line_it_was_given_through_equation_3_or_4(device):
    polarity = device.polarity
    slope = -0.2 * polarity  # |Vt| falls with temperature for both devices
    temps = dev.TEMPS
    thresholds = [polarity * 0.5 + slope * dev.reduced(t) for t in temps]
    fit = dev.fit_threshold(device, temps, thresholds)

    assert fit["vt0"] == pytest.approx(polarity * 0.5)
    # KT1 is negative for both: equation 4 carries the minus sign of the pMOS
    assert fit["kt1"] == pytest.approx(-0.2)
    for t in (-30.0, 40.0, 90.0, 115.0):
        assert dev.threshold(fit, device, t) == pytest.approx(polarity * 0.5 + slope * dev.reduced(t))


def test_second_order_fit_returns_the_parabola_it_was_given():
    temps = dev.TEMPS
    thresholds = [0.64 - 0.17 * dev.reduced(t) + 0.05 * dev.reduced(t) ** 2 for t in temps]
    coefficients = dev.fit_quadratic(temps, thresholds)
    assert coefficients == pytest.approx([0.05, -0.17, 0.64])
    # off the table's temperatures: at 40 C, T/T0 - 1 = 15 / 298.15
    x = 15 / 298.15
    assert dev.quadratic_threshold(coefficients, 40.0) == pytest.approx(0.64 - 0.17 * x + 0.05 * x * x)


@pytest.mark.parametrize("sign", [1, -1], ids=["sagging", "bulging"])
def test_chord_bend_by_hand(sign):
    # the chord runs from 0.70 V at -40 C to 0.52 V at 125 C; at 50 C it is at 0.70 - 0.18 * 90 / 165
    temps = dev.TEMPS
    chord = [0.70 - 0.18 * (t + 40) / 165 for t in temps]
    thresholds = [c + sign * (0.0076 if t == 50.0 else 0.003 if t == 0.0 else 0.0) for c, t in zip(chord, temps)]
    bend = dev.chord_bend(temps, thresholds)
    assert bend["temp_c"] == 50.0
    assert bend["bend_mv"] == pytest.approx(sign * 7.6)


@pytest.mark.parametrize(
    "departures, expected", [((-0.004, 0.006), (50.0, 6.0)), ((-0.006, 0.004), (0.0, -6.0))], ids=["largest-last", "largest-first"]
)
def test_chord_bend_takes_the_largest_departure_in_either_order(departures, expected):
    temps = [-40.0, 0.0, 50.0, 125.0]
    thresholds = [0.5, 0.5 + departures[0], 0.5 + departures[1], 0.5]
    bend = dev.chord_bend(temps, thresholds)
    assert (bend["temp_c"], round(bend["bend_mv"], 6)) == expected


def test_reduced_temperature_is_in_kelvin():
    assert dev.reduced(25.0) == 0
    assert dev.reduced(125.0) == pytest.approx(100 / 298.15)


def test_hand_kt1_and_ute_by_hand():
    # 0.1 V over 165 K times 298.15 K
    assert dev.hand_kt1(THIN_N, 0.6, 0.5) == pytest.approx(-298.15 * 0.1 / 165)
    assert dev.hand_kt1(THICK_P, -0.6, -0.5) == pytest.approx(-298.15 * 0.1 / 165)
    ratio = (398.15 / 233.15) ** -1.5
    assert dev.hand_ute(1.0, ratio) == pytest.approx(-1.5)


def test_mobility_exponent_of_a_power_law():
    temps = dev.TEMPS
    ratios = [(dev.kelvin(t) / dev.T0) ** -0.8 for t in temps]
    fit = dev.fit_mobility(temps, ratios)
    assert fit["ute"] == pytest.approx(-0.8)
    assert fit["intercept"] == pytest.approx(0, abs=1e-12)


def test_alpha_power_fit_recovers_its_parameters():
    vdd = np.array(THIN_N.oxide.id_vdd)
    current = 3e-4 * np.clip(vdd - 0.42, 1e-3, None) ** 1.6
    fit = dev.fit_alpha_power(vdd, current, vt=0.45)
    assert fit["alpha"] == pytest.approx(1.6, rel=1e-4)
    assert fit["va"] == pytest.approx(0.42, abs=1e-5)
    assert fit["from_v"] == pytest.approx(0.65)


@pytest.mark.parametrize("device", [THIN_N, THICK_P], ids=lambda d: d.model)
def test_predicted_supply_makes_the_model_currents_equal(device):
    polarity = device.polarity
    fit = {"vt0": polarity * 0.5, "kt1": -0.21}
    alpha = {"va": 0.45, "alpha": 1.5}
    ute = -0.8
    supply = dev.predicted_supply(device, fit, alpha, ute)

    # by hand: |Vt| falls by 0.21 * 100 / 298.15 = 70.4 mV, r = (398.15 / 298.15)^(0.8 / 1.5) = 1.1668
    shift = -0.21 * 100 / 298.15
    ratio = (398.15 / 298.15) ** (0.8 / 1.5)
    assert supply == pytest.approx(0.45 + shift / (1 - ratio))
    assert supply == pytest.approx(0.872, abs=0.001)

    def model(vdd, temp_c):
        shift_t = polarity * (dev.threshold(fit, device, temp_c) - fit["vt0"])
        return (dev.kelvin(temp_c) / dev.T0) ** ute * (vdd - alpha["va"] - shift_t) ** alpha["alpha"]

    assert model(supply, 125.0) == pytest.approx(model(supply, 25.0), rel=1e-9)
    # below the supply the hot device is the stronger one, above it the weaker
    assert model(supply - 0.05, 125.0) > model(supply - 0.05, 25.0)
    assert model(supply + 0.05, 125.0) < model(supply + 0.05, 25.0)


# files

def write_table(path, value=lambda device, t, v: 1e-6 * (1 + v) * (2 if device.kind == "pmos" else 1)):
    table = {m: [[value(d, t, v) for v in d.oxide.id_vdd] for t in dev.TEMPS] for m, d in dev.DEVICES.items()}
    dev.write_id_table(path, table)
    return table


def test_id_table_reads_back_what_was_written(tmp_path):
    table = write_table(tmp_path / "id.csv")
    read = dev.read_id_table(tmp_path / "id.csv")
    for device in dev.DEVICES:
        assert np.allclose(read[device], table[device], rtol=1e-9)


@pytest.mark.parametrize(
    "damage, message",
    [
        (lambda lines: lines[:-1], "lacks 1 points"),
        (lambda lines: lines + [lines[5]], "twice"),
        (lambda lines: [lines[0].replace("id_a", "ids")] + lines[1:], "header"),
        (lambda lines: lines[:7] + [lines[7].rsplit(",", 1)[0] + ",abc"] + lines[8:], "not a number"),
        (lambda lines: lines[:7] + [lines[7].rsplit(",", 1)[0] + ",nan"] + lines[8:], "not finite"),
        (lambda lines: lines[:7] + [lines[7].rsplit(",", 1)[0] + ",-1e-6"] + lines[8:], "not positive"),
        (lambda lines: lines[:1] + [lines[1].replace(",0.3,", ",0.31,")] + lines[2:], "grid"),
        (lambda lines: lines[:1] + [lines[1].replace(",0.3,", ",3.3,")] + lines[2:], "not on the grid of sg13_lv_nmos"),
        (lambda lines: lines[:7] + [lines[7].split(",", 1)[1]] + lines[8:], "cannot read"),
        (lambda lines: lines[:1], "lacks"),
        (lambda lines: [], "header"),
    ],
    ids=["short", "duplicate", "header", "text", "nan", "negative", "off-grid", "other-oxide-grid", "no-device", "empty", "no-header"],
)
def test_garbled_id_table_raises(tmp_path, damage, message):
    path = tmp_path / "id.csv"
    write_table(path)
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    with pytest.raises(dev.DeviceDataError, match=message):
        dev.read_id_table(path)


def test_missing_files_raise(tmp_path):
    for reader in (dev.read_id_table, dev.read_linear, dev.read_settings, dev.read_fits):
        with pytest.raises(dev.DeviceDataError, match="missing"):
            reader(tmp_path / "nothing")


def write_linear(path, step=0.001):
    sweeps = {}
    for model, device in dev.DEVICES.items():
        vgs = np.arange(0.0, device.oxide.vgs_stop_v + step / 2, step)
        sweeps[model] = {t: (vgs, 1e-9 * 10 ** (vgs / 0.1)) for t in dev.TEMPS}
    dev.write_linear(path, sweeps)


def test_linear_sweeps_with_uneven_steps_or_a_missing_temperature_raise(tmp_path):
    path = tmp_path / "linear.csv"
    write_linear(path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:100] + lines[101:]) + "\n")
    with pytest.raises(dev.DeviceDataError, match="not even"):
        dev.read_linear(path)
    path.write_text("\n".join(line for line in lines if ",125," not in line) + "\n")
    with pytest.raises(dev.DeviceDataError, match="no linear sweep"):
        dev.read_linear(path)


def test_a_thick_oxide_sweep_that_stops_at_the_thin_oxide_end_raises(tmp_path):
    path = tmp_path / "linear.csv"
    write_linear(path)
    lines = path.read_text().splitlines()
    kept = [line for line in lines if not (line.startswith("sg13_hv_nmos,25,") and float(line.split(",")[2]) > 1.5)]
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(dev.DeviceDataError, match="sg13_hv_nmos at 25 C ends at 1.5 V, not 3.6 V"):
        dev.read_linear(path)


def fit_entry(**change):
    return {"vt0": 0.5, "kt1": -0.2, "ute": -0.8, "quadratic": [0.01, -0.2, 0.5], **change}


def fits_text(**change):
    """fits.json with every device sound, then the changes to sg13_hv_pmos."""
    devices = {m: fit_entry() for m in dev.DEVICES}
    devices["sg13_hv_pmos"] = fit_entry(**change)
    return json.dumps({"devices": devices})


def test_sound_fits_read_back(tmp_path):
    path = tmp_path / "fits.json"
    path.write_text(fits_text())
    fits = dev.read_fits(path)
    assert set(fits) == set(dev.DEVICES)
    assert fits["sg13_hv_pmos"]["quadratic"] == [0.01, -0.2, 0.5]


@pytest.mark.parametrize(
    "text, message",
    [
        ("{", "not JSON"),
        ('{"devices": {"sg13_lv_nmos": {"vt0": 0.5, "kt1": -0.2, "ute": -0.8, "quadratic": [0, 0, 0.5]}}}', "not a number"),
        (fits_text(kt1="x"), "kt1"),
        (fits_text(kt1=True), "kt1"),
        (fits_text(quadratic=[0.1, 0.5]), "three coefficients"),
        (fits_text(quadratic=[0.1, "a", 0.5]), "quadratic"),
        ("[]", "no devices"),
    ],
    ids=["cut", "devices-missing", "string", "boolean", "two-coefficients", "text-coefficient", "list"],
)
def test_garbled_fits_raise(tmp_path, text, message):
    path = tmp_path / "fits.json"
    path.write_text(text)
    with pytest.raises(dev.DeviceDataError, match=message):
        dev.read_fits(path)


# wrdata files of the direct runs


NAMES = ["v-sweep", "i(vdn)", "i(vdp)"]


def wrdata(path, rows, header=" v-sweep         i(vdn)          i(vdp)"):
    path.write_text("\n".join([header] + rows) + "\n")
    return path


def test_wrdata_reads_its_columns(tmp_path):
    path = wrdata(tmp_path / "w.txt", [" 0.0e+00 -1.0e-13  2.0e-13", " 1.0e-03 -1.1e-13  2.1e-13"])
    columns = read_wrdata(path, NAMES)
    assert columns["v-sweep"].tolist() == [0.0, 1e-3]
    assert columns["i(vdp)"].tolist() == [2e-13, 2.1e-13]


@pytest.mark.parametrize(
    "rows, header, message",
    [
        ([" 0.0 1.0"], None, "finite numbers"),
        ([" 0.0 1.0 abc"], None, "not a number"),
        ([" 0.0 1.0 nan"], None, "finite numbers"),
        ([], None, "no row"),
        ([" 0.0 1.0 2.0"], " v-sweep i(vdn)", "columns"),
    ],
    ids=["short-row", "text", "nan", "header-only", "wrong-header"],
)
def test_garbled_wrdata_raises(tmp_path, rows, header, message):
    path = wrdata(tmp_path / "w.txt", rows, *([header] if header else []))
    with pytest.raises(SpiceError, match=message):
        read_wrdata(path, NAMES)


def test_missing_or_empty_wrdata_raises(tmp_path):
    with pytest.raises(SpiceError, match="missing"):
        read_wrdata(tmp_path / "none.txt", NAMES)
    (tmp_path / "empty.txt").write_text("\n")
    with pytest.raises(SpiceError, match="empty"):
        read_wrdata(tmp_path / "empty.txt", NAMES)
