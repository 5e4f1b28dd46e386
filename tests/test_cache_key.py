import os
import shutil
from pathlib import Path

import pytest

from conftest import CLK_TO_Q, REFERENCE
from oltherm.extract import SIGNOFF_CONFIG, extracted_path, run_signoff_extract
from oltherm.kit import Kit, KitError, kit_from_env
from oltherm.runs import bench_text, cache_get, cache_put, point_cache_key
from oltherm.spice import Session, include_closure, osdi_files, source_path, spiceinit_text

SPICEINIT = "libs.tech/ngspice/.spiceinit"
OSDI = "libs.tech/ngspice/osdi/psp103.osdi"
# reached through cornerMOSlv.lib and sg13g2_moslv_mod.lib
NESTED = "libs.tech/ngspice/models/sg13g2_moslv_parm.lib"
ROOT = Path(__file__).parent.parent


@pytest.fixture
def copied_kit(kit, tmp_path):
    for part in ("libs.tech/ngspice", "libs.ref/sg13g2_stdcell/spice"):
        shutil.copytree(kit.root / kit.name / part, tmp_path / kit.name / part)
    return Kit(tmp_path, kit.name)


def point_key(kit, header, folder, netlist=None):
    """The reference point's cache key as a session in folder forms it, without starting ngspice."""
    session = object.__new__(Session)
    env = kit.env()
    session.folder = folder
    session.version = "ngspice-45"
    session.spiceinit = spiceinit_text(kit)
    session.osdi = osdi_files(session.spiceinit, env)
    session.search = source_path(session.spiceinit, env)
    session.base_key = session._base_key()
    text = bench_text(CLK_TO_Q, kit, header, netlist)
    return point_cache_key(CLK_TO_Q, {"key": session.bench_key(text), "text": text}, REFERENCE, header)


def accept_any(entry):
    return None


def test_key_reads_the_osdi_files_and_nested_includes_of_the_copy(copied_kit, header, tmp_path):
    spiceinit = spiceinit_text(copied_kit)
    env = copied_kit.env()
    osdi = osdi_files(spiceinit, env)
    closure = include_closure(bench_text(CLK_TO_Q, copied_kit, header), tmp_path, source_path(spiceinit, env))

    root = copied_kit.root / copied_kit.name
    assert root / OSDI in osdi
    assert (root / NESTED).resolve() in closure
    assert all(tmp_path.resolve() in path.resolve().parents for path in osdi + closure)


@pytest.mark.parametrize("part", [SPICEINIT, OSDI, NESTED])
def test_one_changed_byte_misses_the_cache(copied_kit, header, tmp_path, part):
    cache = tmp_path / "cache"
    key = point_key(copied_kit, header, tmp_path / "run")
    assert point_key(copied_kit, header, tmp_path / "run") == key
    cache_put(cache, key, {"values": {"delay": {"rise": 0.25}}})

    path = copied_kit.root / copied_kit.name / part
    data = bytearray(path.read_bytes())
    data[len(data) // 2] ^= 0x01
    path.write_bytes(bytes(data))

    changed = point_key(copied_kit, header, tmp_path / "run")
    assert changed != key
    assert cache_get(cache, changed, accept_any) is None
    assert cache_get(cache, key, accept_any) is not None


def test_the_key_follows_the_netlist(kit, header, tmp_path):
    run_signoff_extract([CLK_TO_Q.cell], tmp_path / "extracted", 1, ROOT / SIGNOFF_CONFIG)
    extracted = str(extracted_path(tmp_path, CLK_TO_Q.cell).resolve())

    plain_key = point_key(kit, header, tmp_path / "run")
    extracted_key = point_key(kit, header, tmp_path / "run", extracted)
    assert extracted_key != plain_key
    assert point_key(kit, header, tmp_path / "run") == plain_key
    assert point_key(kit, header, tmp_path / "run", extracted) == extracted_key

    # one wire capacitor ten times larger
    path = Path(extracted)
    path.write_text(path.read_text().replace("e-18\n", "e-17\n", 1))
    assert point_key(kit, header, tmp_path / "run", extracted) not in (plain_key, extracted_key)


def test_unknown_kit_fails(monkeypatch, tmp_path):
    with pytest.raises(KitError):
        kit_from_env({"PDK_ROOT": os.environ["PDK_ROOT"], "PDK": "nokit"})

    monkeypatch.setenv("PDK", "nokit")
    monkeypatch.chdir(tmp_path)
    with pytest.raises(KitError):
        Session(tmp_path / "run")
    assert not Session._open
