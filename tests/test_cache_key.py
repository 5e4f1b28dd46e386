import hashlib
import inspect
import os
import shutil
from pathlib import Path

import pytest

from conftest import CLK_TO_Q, REFERENCE
from oltherm import constraints as con
from oltherm import measure
from oltherm.extract import SIGNOFF_CONFIG, extracted_path, run_signoff_extract
from oltherm.kit import HEADER_NUMBERS, Kit, KitError, kit_from_env
from oltherm.measure import point_key as point_key_of
from oltherm.runs import bench_text, cache_get, cache_put, point_cache_key, point_rules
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


# the rules that the deck does not hold

def test_two_renders_of_one_point_give_one_key(kit, header, tmp_path):
    # each call renders the bench afresh; the run folder does not enter the key
    assert point_key(kit, header, tmp_path / "run") == point_key(kit, header, tmp_path / "other")


@pytest.mark.parametrize("name", HEADER_NUMBERS)
def test_each_header_number_enters_the_rules_of_the_key(header, name):
    deck = "* the same deck\n.end\n"
    base = point_key_of("bench", deck, point_rules(header))
    changed = dict(header, **{name: header[name] * 0.8})
    assert point_key_of("bench", deck, point_rules(changed)) != base
    assert point_key_of("bench", deck, point_rules(dict(header))) == base


@pytest.mark.parametrize(
    "names",
    [("output_threshold_pct_rise",), ("output_threshold_pct_fall",), ("input_threshold_pct_rise",),
     ("input_threshold_pct_fall",), ("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall"),
     ("slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"), ("slew_derate_from_library",)],
)
def test_a_point_measures_again_when_a_header_threshold_or_the_derate_changes(kit, header, tmp_path, names):
    # the output thresholds never reach the deck; the slew thresholds are changed in pairs, since one
    # ramp serves both edges and the measurement refuses unequal spans
    base = point_key(kit, header, tmp_path / "run")
    changed = dict(header, **{name: header[name] * 0.8 for name in names})
    assert point_key(kit, changed, tmp_path / "run") != base


def test_a_point_measures_again_when_the_rules_version_changes(kit, header, tmp_path, monkeypatch):
    base = point_key(kit, header, tmp_path / "run")
    monkeypatch.setattr(measure, "RULES_VERSION", measure.RULES_VERSION + 1)
    assert point_key(kit, header, tmp_path / "run") != base


def test_a_constraint_run_measures_again_when_either_rules_version_or_the_header_changes(header, monkeypatch):
    base = con.run_rules(header)
    assert con.run_rules(dict(header)) == base
    assert con.run_rules(dict(header, output_threshold_pct_rise=40.0)) != base
    monkeypatch.setattr(con, "RULES_VERSION", con.RULES_VERSION + 1)
    judged = con.run_rules(header)
    monkeypatch.undo()
    monkeypatch.setattr(measure, "RULES_VERSION", measure.RULES_VERSION + 1)
    assert len({base, judged, con.run_rules(header)}) == 3


# The rules' versions are raised by hand. These digests of the code and constants that turn a run
# into a cached value make a change of them fail here until the digest is recorded again, beside a
# raised version where the change can move a value, or alone where it cannot (a comment, a name).
MEASURE_RULES = {
    "functions": ("thresholds", "full_ramp", "estimate", "schedule", "deck_params", "time_step", "control_script",
                  "crossing", "value_at", "settled", "settle_times", "unsettled", "measure_delays",
                  "measure_capacitance", "run_point"),
    "constants": ("SETTLE_FRACTION", "MAX_DOUBLINGS", "SHIFT", "RETRY_STEP", "TOFF", "FIXED_SLEW_NS", "SETTLE_LEAD",
                  "MIN_STEP", "MAX_STEP", "BENCH_OPTIONS"),
    "recorded": (2, "ab9a1b9916561440"),
}
CONSTRAINT_RULES = {
    "functions": ("_prelude_schedule", "_reference_point", "schedule", "params", "time_step", "crossing", "judge_run",
                  "away_from_rail", "outputs_settled", "Runner"),
    "constants": ("LOAD_PF", "FAR_NS", "MAX_STEP_PS", "BENCHES", "HOLD_SHARE"),
    "recorded": (3, "bd3cad3257ac5b96"),
}


def rules_digest(module, rules):
    digest = hashlib.sha256()
    for name in rules["functions"]:
        digest.update(inspect.getsource(getattr(module, name)).encode())
    for name in rules["constants"]:
        digest.update(f"{name}={getattr(module, name)!r}".encode())
    return digest.hexdigest()[:16]


@pytest.mark.parametrize("module, rules", [(measure, MEASURE_RULES), (con, CONSTRAINT_RULES)], ids=["measure", "constraint"])
def test_the_rules_version_was_recorded_with_the_rules_it_names(module, rules):
    version, digest = rules["recorded"]
    assert (module.RULES_VERSION, rules_digest(module, rules)) == (version, digest), (
        f"the rules of {module.__name__} changed: raise its RULES_VERSION if a cached value can move, "
        f"and record the version with the new digest here"
    )
