"""Own checks of what signoff does not judge, each in a module of its own.

Every direct run renders a bench with its own .temp and .param lines and runs it in a fresh
ngspice -b with num_threads=1 and no cache, so that a fault in the session, the point scripts or the
cache cannot reach the reference. Each check writes its result under build/checks/ and fails on a
miss, a missing input, an unparsed value or a failed run.
"""

from oltherm.checks.common import CheckFailed
from oltherm.checks.constraints import constraints_check
from oltherm.checks.convergence import convergence_check
from oltherm.checks.device_supply import device_supply_check
from oltherm.checks.direction import direction_check
from oltherm.checks.found_supply import found_supply_check
from oltherm.checks.mapping import mapping_check
from oltherm.checks.paths import paths_check
from oltherm.checks.unseen import unseen_check, unseen_devices_check

CHECKS = {
    "unseen": unseen_check,
    "device-supply": device_supply_check,
    "found-supply": found_supply_check,
    "mapping": mapping_check,
    "paths": paths_check,
    "constraints": constraints_check,
    "convergence": convergence_check,
    "direction": direction_check,
    "unseen-devices": unseen_devices_check,
}
# unseen-devices is the device half of unseen, so a run of every check leaves it out
DEFAULT = [name for name in CHECKS if name != "unseen-devices"]

__all__ = ["CHECKS", "CheckFailed", "DEFAULT"]
