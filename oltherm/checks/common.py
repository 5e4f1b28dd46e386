"""Judging, run folders and the verdict file that every own check shares."""

import shutil
import sys
from concurrent.futures import ThreadPoolExecutor

from oltherm.files import write_json

DELAY_ERROR_PCT = 5.0
DELAY_ERROR_PS = 2.0
# a stated change and a direct one may differ by this many percentage points
CHANGE_POINTS = 0.2


class CheckFailed(RuntimeError):
    pass


# judging

def worst(records, key):
    """The record with the largest |key|; of equal ones, the first."""
    if not records:
        raise CheckFailed("nothing to judge")
    return max(records, key=lambda record: abs(record[key]))


def misses(records, key, limit):
    return [record for record in records if not abs(record[key]) <= limit]


def deviation_pct(value, reference):
    return 100 * (value - reference) / reference



def delay_error(table_ns, direct_ns, limit_pct=DELAY_ERROR_PCT, limit_ps=DELAY_ERROR_PS):
    """Error of a value against a reference: percent, picoseconds, its share of the larger of the two
    bounds, and whether it is in bound."""
    error_ps = 1e3 * (table_ns - direct_ns)
    bound_ps = max(limit_pct / 100 * 1e3 * direct_ns, limit_ps)
    return {"error_pct": deviation_pct(table_ns, direct_ns), "error_ps": error_ps, "share": abs(error_ps) / bound_ps,
            "within": abs(error_ps) <= bound_ps}



def run_folder(root, name):
    """An empty folder for one check's direct runs."""
    folder = root / name
    if folder.exists():
        shutil.rmtree(folder)
    return folder


def parallel(jobs, calls):
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(fn, *args) for fn, *args in calls]
        return [future.result() for future in futures]


def verdict(build, name, result, failures):
    result["verdict"] = "fail" if failures else "pass"
    result["failures"] = failures
    path = build / "checks" / f"{name}.json"
    write_json(path, result)
    if failures:
        raise CheckFailed(f"check {name.replace('_', '-')}: FAIL\n" + "\n".join(failures))
    print(f"check {name.replace('_', '-')}: pass, {result['ngspice_runs']} ngspice -b runs ({path})", file=sys.stderr)
    return result
