"""The sign-off configurations against the corners and cells that each run builds."""

import tomllib
from pathlib import Path

import pytest

from oltherm import cli
from oltherm.cells import sample_cells
from oltherm.corners import SAMPLE_CORNERS, all_corners, sample_corners

ROOT = Path(__file__).resolve().parents[1]
SIGNOFF = ROOT / "signoff"
CI = ("oltherm_ci.toml", "oltherm_pex.toml")
FULL = ("oltherm_full.toml", "oltherm_pex_full.toml")


def read(name):
    return tomllib.loads((SIGNOFF / name).read_text())


def corners_of(name):
    """{corner: merged entry} of a configuration and the files it includes, by corner name."""
    data = read(name)
    merged = {}
    for part in [tomllib.loads((ROOT / path).read_text()) for path in data.get("include", [])] + [data]:
        for corner in part.get("corner", []):
            merged.setdefault(corner["name"], {}).update(corner)
    return merged


def signed_off(names):
    corners, cells = {}, set()
    for name in names:
        for corner, entry in corners_of(name).items():
            assert corner not in corners, f"{corner} is in two configurations"
            corners[corner] = entry
        cells.add(tuple(read(name)["library"]["cells"]))
    assert len(cells) == 1, f"{', '.join(names)} list different cells"
    return corners, list(cells.pop())


def test_the_samples_sign_off_names_its_six_corners_and_cells_and_no_other():
    corners, cells = signed_off(CI)
    expected = [c.name for c in sample_corners("ci", all_corners())]

    assert len(expected) == 6 and sorted(corners) == sorted(expected) == sorted(SAMPLE_CORNERS["ci"])
    assert cells == sample_cells("ci")
    for name, entry in corners.items():
        assert entry["lib"] == [f"build/ci/lib/oltherm_{name}.lib"]


def test_the_full_sign_off_names_every_corner():
    corners, cells = signed_off(FULL)
    assert sorted(corners) == sorted(c.name for c in all_corners())
    assert len(cells) == 6
    for name, entry in corners.items():
        assert entry["lib"] == [f"build/lib/oltherm_{name}.lib"]


def test_a_sample_that_names_an_unknown_corner_is_refused(monkeypatch):
    from oltherm.corners import CornerError

    monkeypatch.setitem(SAMPLE_CORNERS, "ci", SAMPLE_CORNERS["ci"] + ("tt_nokit_25C",))
    with pytest.raises(CornerError, match="tt_nokit_25C"):
        sample_corners("ci", all_corners())
    with pytest.raises(CornerError, match="unknown sample"):
        sample_corners("foo", all_corners())


def test_oltherm_all_lists_the_samples_cells_and_corners_first(monkeypatch, capsys, tmp_path):
    ran = []
    for name in ("cmd_devices", "cmd_fits", "device_supply", "cmd_sweep", "cmd_extract", "cell_supply", "cmd_cells",
                 "cmd_constraints", "cmd_liberty", "cmd_map", "cmd_spef", "cmd_sta"):
        monkeypatch.setattr(cli, name, lambda args, name=name: ran.append(name))
    monkeypatch.chdir(ROOT)
    assert cli.main(["all", "--sample", "ci", "--build", str(tmp_path / "build")]) == 0

    first = capsys.readouterr().err.splitlines()[0]
    assert first.startswith("oltherm all: 3 cells (sg13g2_dfrbp_1, sg13g2_dlhq_1, sg13g2_lgcp_1) at 6 corners (")
    assert first.split("corners (")[1].rstrip(")").split(", ") == [c.name for c in sample_corners("ci", all_corners())]
    assert ran[0] == "cmd_devices" and len(ran) == 12
