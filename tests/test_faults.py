import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
FAULTS = tomllib.loads((ROOT / "signoff" / "oltherm_ci.toml").read_text()).get("fault", [])


def test_every_fault_of_the_configuration_has_its_patch():
    assert {f["name"] for f in FAULTS} >= {"pmos_threshold_slope_sign", "drop_temperature", "bisection_wrong_end", "swap_direction"}


@pytest.mark.parametrize("fault", FAULTS, ids=[f["name"] for f in FAULTS])
def test_fault_patch_says_what_it_is_and_applies_exactly(fault):
    patch = ROOT / fault["patch"]
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug:")
    done = subprocess.run(
        ["patch", "-p1", "--dry-run", "--fuzz=0", "-i", str(patch)], cwd=ROOT, capture_output=True, text=True
    )
    assert done.returncode == 0, done.stdout + done.stderr
    assert "offset" not in done.stdout and "fuzz" not in done.stdout, done.stdout
