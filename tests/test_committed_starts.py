"""The committed sample's constraint values as search starts: a table is taken only where it matches."""

import math
import shutil
from pathlib import Path

import pytest

from oltherm import constraints as con
from oltherm.constraint_stage import cell_benches, committed_starts
from oltherm.corners import found_pair
from oltherm.kit import constraint_index
from oltherm.runs import Pool
from oltherm.search import STAY_RESOLUTION, SWITCH_TOLERANCE

SAMPLE = Path(__file__).resolve().parents[1] / "lib" / "oltherm_tt_ztc_25C.lib"
FLIP_FLOP = "sg13g2_dfrbp_1"
SETUP_RISE = "sg13g2_dfrbp_1.setup.d_rise"
# the first row of the flip-flop's D setup (rise) and its CLK high pulse widths, as lib/ holds them
SETUP_ROW = "0.127516, 0.0487872, 0.00342292, -0.0443475"


@pytest.fixture(scope="module")
def indices(kit):
    return constraint_index(kit.liberty)


def _sample_vdd():
    text = SAMPLE.read_text()
    return float(text.split("nom_voltage :")[1].split(";")[0])


def starts(path, indices, corner=None, cell=FLIP_FLOP):
    corner = corner or found_pair(_sample_vdd())[0]
    return committed_starts(path, corner, cell, cell_benches(cell), *indices)


def edited(tmp_path, old, new):
    text = SAMPLE.read_text()
    assert old in text
    path = tmp_path / SAMPLE.name
    path.write_text(text.replace(old, new, 1))
    return path


def test_the_sample_gives_every_table_of_a_sample_cell(tmp_path, indices):
    path = tmp_path / SAMPLE.name
    shutil.copy(SAMPLE, path)
    found, note = starts(path, indices)

    assert note is None
    assert set(found) == {bench.name for bench in cell_benches(FLIP_FLOP)}
    assert found[SETUP_RISE][0] == [float(v) for v in SETUP_ROW.split(",")]
    # a pulse width is a column of the constrained pin's four slews
    assert [len(row) for row in found["sg13g2_dfrbp_1.mpw.clk_high"]] == [1, 1, 1, 1]
    assert [len(row) for row in found[SETUP_RISE]] == [4, 4, 4, 4]


def test_a_sample_at_another_supply_or_temperature_gives_no_start(tmp_path, indices):
    vdd = _sample_vdd()
    found, note = starts(SAMPLE, indices, corner=found_pair(vdd + 0.02)[0])
    assert found == {}
    assert f"was made at vdd {vdd:g} V, corner tt_ztc_25C takes {vdd + 0.02:g} V" in note

    found, note = starts(SAMPLE, indices, corner=found_pair(vdd)[1])
    assert found == {}
    assert "oltherm_tt_ztc_25C, not oltherm_tt_ztc_125C" in note

    path = edited(tmp_path, "nom_temperature : 25;", "nom_temperature : 26;")
    found, note = starts(path, indices)
    assert found == {} and "was made at temp 26 C, corner tt_ztc_25C takes 25 C" in note


def test_a_missing_or_cut_short_sample_gives_no_start(tmp_path, indices):
    found, note = starts(tmp_path / "none.lib", indices)
    assert found == {} and "is missing" in note

    path = tmp_path / SAMPLE.name
    path.write_text(SAMPLE.read_text()[:3000])
    found, note = starts(path, indices)
    assert found == {} and str(path) in note


@pytest.mark.parametrize("value", ["0.12x7566", "nan"])
def test_a_garbled_value_leaves_its_table_without_a_start(tmp_path, indices, value):
    first = SETUP_ROW.split(",")[0]
    path = edited(tmp_path, SETUP_ROW, SETUP_ROW.replace(first, value, 1))
    found, note = starts(path, indices)

    assert SETUP_RISE not in found
    assert note == f"{path} gives no start for {SETUP_RISE}"
    assert "sg13g2_dfrbp_1.setup.d_fall" in found


def test_a_table_on_another_index_or_of_an_absent_cell_gives_no_start(tmp_path, indices):
    constrained = ", ".join(f"{v:g}" for v in indices[0][0])
    path = edited(tmp_path, f'index_1 ("{constrained}");', f'index_1 ("{constrained.replace("0.0186", "0.02")}");')
    found, note = starts(path, indices)
    # the 4 by 4 template moved; the pulse widths keep theirs
    assert set(found) == {b.name for b in cell_benches(FLIP_FLOP) if b.pulse}
    assert SETUP_RISE in note

    found, note = starts(SAMPLE, indices, cell="sg13g2_dfrbpq_2")
    assert found == {} and "holds no cell sg13g2_dfrbpq_2" in note


# one entry searched cold and from starts off its root, at the bench's own settings

ENTRY = con.Condition(1.2, 25.0, 0.0186, 0.0186)


def _entry(bench, folder, start):
    with Pool(1, folder / "runs") as pool:
        result = pool.submit(con.table_job, bench.name, ENTRY.vdd, ENTRY.temp, [ENTRY.constrained_slew],
                             [ENTRY.related_slew], str(folder / "cache"), None if start is None else [[start]]).result()
    return result["values"][0][0], result["transients"][0][0]


@pytest.mark.spice
@pytest.mark.parametrize("name", [SETUP_RISE, "sg13g2_dfrbp_1.removal.reset_b_rise"], ids=["switch", "stay"])
def test_one_entry_from_a_start_30_ps_off_finds_the_cold_value(name, tmp_path):
    bench = con.CONSTRAINT_BENCHES[name]
    cold, cold_runs = _entry(bench, tmp_path / "cold", None)
    resolution = STAY_RESOLUTION if bench.rule == "stay" else 2 * SWITCH_TOLERANCE

    again, again_runs = _entry(bench, tmp_path / "again", cold)
    assert again == pytest.approx(cold, abs=resolution)
    assert again_runs < cold_runs

    for off in (-0.03, 0.03):
        found, _ = _entry(bench, tmp_path / f"off{off}", cold + off)
        assert math.isfinite(found)
        assert found == pytest.approx(cold, abs=resolution)
