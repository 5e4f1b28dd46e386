import pytest

from oltherm import devices as dev

THIRD = """
[[oxide]]
name = "third"
model_file = "nokit.lib"
section = "mos_tt"
devices = { nmos = "nokit_nmos" }
w_um = 2.0
l_um = 0.5
fingers = 2
id_vdd_v = [0.40, 2.00, 0.10]
unseen_vdd_v = [0.85, 1.55]
vgs_stop_v = 2.0
bracket_v = [0.6, 1.8]
residual_mv = 3.0
residual_reason = ""
"""


def entries_with(tmp_path, text):
    path = tmp_path / "devices.toml"
    path.write_text(dev.ENTRIES.read_text() + text)
    return path


def third_entry(**change):
    """The made-up entry with its fields changed; None drops a field."""
    lines = []
    for line in THIRD.strip().splitlines():
        key = line.split(" = ")[0]
        if key in change:
            if change[key] is None:
                continue
            line = f"{key} = {change[key]}"
        lines.append(line)
    return "\n" + "\n".join(lines) + "\n"


# the committed entries

def test_the_entries_hold_the_specifications_devices():
    thin, thick = dev.OXIDES
    assert (thin.model_file, thin.section, thin.models) == ("cornerMOSlv.lib", "mos_tt", ("sg13_lv_nmos", "sg13_lv_pmos"))
    assert (thin.w_um, thin.l_um, thin.fingers, thin.residual_mv) == (1.0, 0.13, 1, 3.0)
    assert (thin.id_vdd[0], thin.id_vdd[-1], len(thin.id_vdd)) == (0.3, 1.5, 49)
    assert thin.unseen_vdd_v == (0.4375, 0.7875, 1.1375, 1.4875)
    assert (thin.vgs_stop_v, thin.bracket_v) == (1.5, (0.5, 1.5))

    assert (thick.model_file, thick.section, thick.models) == ("cornerMOShv.lib", "mos_tt", ("sg13_hv_nmos", "sg13_hv_pmos"))
    assert (thick.w_um, thick.l_um, thick.fingers, thick.residual_mv) == (1.0, 0.45, 1, 6.0)
    assert (thick.id_vdd[0], thick.id_vdd[-1], len(thick.id_vdd)) == (0.3, 3.6, 67)
    assert thick.unseen_vdd_v == (0.625, 1.425, 2.225, 3.025)
    assert (thick.vgs_stop_v, thick.bracket_v) == (3.6, (0.5, 3.3))
    assert "7.6 mV" in thick.residual_reason and "9.7 mV" in thick.residual_reason


def test_each_unseen_supply_is_the_midpoint_of_a_table_interval():
    for oxide in dev.OXIDES:
        step = oxide.id_step
        for vdd in oxide.unseen_vdd_v:
            below = max(v for v in oxide.id_vdd if v < vdd)
            assert vdd - below == pytest.approx(step / 2)


def test_the_benches_name_each_oxides_model_file_and_devices():
    for oxide in dev.OXIDES:
        for bench in ("id", "linear"):
            text = dev.bench_text(oxide, bench, dev.Settings())
            assert f".lib {oxide.model_file} mos_tt\n" in text
            for model in oxide.models:
                assert f" {model} w={oxide.w_um:g}u l={oxide.l_um:g}u ng=1\n" in text
            for other in dev.DEVICES:
                if other not in oxide.models:
                    assert other not in text


# a third entry

def test_a_third_entry_renders_its_benches_with_no_change_of_code(tmp_path):
    oxides = dev.load_entries(entries_with(tmp_path, THIRD))
    third = oxides[-1]
    devices = dev.device_map(oxides)
    assert list(devices) == ["sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "nokit_nmos"]
    assert devices["nokit_nmos"].oxide is third

    id_text = dev.bench_text(third, "id", dev.Settings())
    assert ".lib nokit.lib mos_tt\n" in id_text
    assert "vm_nokit_nmos vdd nokit_nmos_t 0\n" in id_text
    assert "xnokit_nmos nokit_nmos_t nokit_nmos_t 0 0 nokit_nmos w=2u l=0.5u ng=2\n" in id_text
    assert "pmos" not in id_text

    linear_text = dev.bench_text(third, "linear", dev.Settings(), direct=True, temp=40.0, control=["op"])
    assert ".temp 40\n" in linear_text
    assert "vd_nokit_nmos nokit_nmos_d 0 {vds}\n" in linear_text
    assert "xnokit_nmos nokit_nmos_d g 0 0 nokit_nmos w=2u l=0.5u ng=2\n" in linear_text

    assert dev.bench_vectors(third, "id") == ["vm_nokit_nmos#branch"]
    assert dev.bench_vectors(third, "linear") == ["vd_nokit_nmos#branch"]
    assert [s.temp for s in dev.id_sweeps(third)] == list(dev.TEMPS)
    assert dev.id_sweeps(third)[0].grid().tolist() == pytest.approx([0.4 + 0.1 * k for k in range(17)])
    assert dev.linear_sweeps(third, dev.Settings())[0].stop == 2.0
    assert third.cc_current == pytest.approx(100e-9 * 4)


def test_a_fine_grid_keeps_every_supply_exact(tmp_path):
    entry = third_entry(id_vdd_v="[0.40, 0.50, 0.00625]", unseen_vdd_v="[0.403125]", bracket_v="[0.41, 0.49]")
    oxides = dev.load_entries(entries_with(tmp_path, entry))
    grid = oxides[-1].id_vdd
    assert len(grid) == 17
    assert grid[1] == 0.40625 and grid[3] == 0.41875 and grid[-1] == 0.5
    assert dev.id_sweeps(oxides[-1])[0].grid() == pytest.approx(grid, abs=1e-12)


@pytest.mark.parametrize("field", list(dev.FIELDS))
def test_an_entry_missing_a_field_is_refused_in_one_line(tmp_path, field):
    path = entries_with(tmp_path, third_entry(**{field: None}))
    with pytest.raises(dev.DeviceEntryError) as raised:
        dev.load_entries(path)
    message = str(raised.value)
    assert message.endswith(f": no {field}")
    assert "\n" not in message


@pytest.mark.parametrize(
    "change, message",
    [
        ({"devices": '{ nfet = "nokit_nmos" }'}, "devices"),
        ({"devices": "{}"}, "devices"),
        ({"devices": '{ nmos = "sg13_hv_nmos" }'}, "device sg13_hv_nmos is given twice"),
        ({"name": '"thick"'}, "oxide name thick is given twice"),
        ({"w_um": "-1.0"}, "w_um"),
        ({"fingers": "1.5"}, "fingers"),
        ({"id_vdd_v": "[0.40, 2.00, 0.15]"}, "no whole number of steps"),
        ({"id_vdd_v": "[0.40, 2.00]"}, "id_vdd_v"),
        ({"bracket_v": "[0.3, 1.8]"}, "not inside the Id table"),
        ({"bracket_v": "[1.8, 0.6]"}, "not inside the Id table"),
        ({"unseen_vdd_v": "[0.85, 2.05]"}, "unseen_vdd_v"),
        ({"residual_mv": "6.01", "residual_reason": '"bend"'}, "past twice"),
        ({"residual_mv": "3.01"}, "no residual_reason"),
        ({"residual_mv": '"3"'}, "residual_mv"),
        ({"section": '""'}, "section"),
    ],
    ids=[
        "unknown-kind", "no-device", "device-twice", "name-twice", "negative-width", "fractional-fingers", "uneven-grid",
        "short-grid", "bracket-below-table", "bracket-reversed", "unseen-outside", "residual-past-class", "residual-no-reason",
        "residual-text", "empty-section",
    ],
)
def test_a_wrong_field_is_refused_in_one_line(tmp_path, change, message):
    path = entries_with(tmp_path, third_entry(**change))
    with pytest.raises(dev.DeviceEntryError, match=message) as raised:
        dev.load_entries(path)
    assert "\n" not in str(raised.value)


def test_a_class_bound_with_its_reason_is_taken(tmp_path):
    oxides = dev.load_entries(entries_with(tmp_path, third_entry(residual_mv="6.0", residual_reason='"a measured bend"')))
    assert oxides[-1].residual_mv == 6.0


def test_an_unknown_field_is_refused(tmp_path):
    path = entries_with(tmp_path, THIRD + 'vds_v = 0.1\n')
    with pytest.raises(dev.DeviceEntryError, match="unknown field vds_v"):
        dev.load_entries(path)


@pytest.mark.parametrize("text, message", [("[[oxide]\n", "not TOML"), ("name = 1\n", "no \\[\\[oxide\\]\\] entry")])
def test_a_garbled_or_empty_entry_file_is_refused(tmp_path, text, message):
    path = tmp_path / "devices.toml"
    path.write_text(text)
    with pytest.raises(dev.DeviceEntryError, match=message):
        dev.load_entries(path)


def test_a_missing_entry_file_is_refused(tmp_path):
    with pytest.raises(dev.DeviceEntryError, match="cannot be read"):
        dev.load_entries(tmp_path / "none.toml")
