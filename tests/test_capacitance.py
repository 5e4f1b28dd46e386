import math
from pathlib import Path

import pytest

from oltherm.cells import CELLS
from oltherm.kit import kit_from_env
from oltherm.measure import Point
from oltherm.runs import Pool, measure_points
from oltherm.spice import batch_run

CASES = Path(__file__).parent / "cases"
RDRIVE = 20e3


@pytest.mark.spice
def test_clock_pin_capacitance_matches_rc_charging(tmp_path):
    """Our charge over swing against a second bench that charges CLK through a resistor.

    The resistor's charge, integrated by ngspice, must agree closely. The 50 % time of the RC edge
    is a looser check: the input inverter's Miller charge arrives after mid-swing, so t50 / (R ln 2)
    sees about three quarters of the whole, but a factor of 2 still shows.
    """
    kit = kit_from_env()
    bench = CELLS["sg13g2_dfrbp_1"].capacitance_benches["CLK"]
    with Pool(1, tmp_path / "runs") as pool:
        (result,) = pool.submit(measure_points, bench, [Point(1.2, 25, 0.1, 0.001)], str(tmp_path / "cache")).result()
    charge_pf = result["values"]

    meas = batch_run((CASES / "pin_rc.sp").read_text(), tmp_path / "rc", kit)
    for edge, sign in (("rise", -1), ("fall", 1)):
        resistor_pf = sign * meas[f"q_{edge}"] / 1.2 / 1e-12
        assert charge_pf[edge] == pytest.approx(resistor_pf, rel=0.03), edge
        rc_pf = meas[f"t50_{edge}"] / (RDRIVE * math.log(2)) / 1e-12
        assert 0.6 < rc_pf / charge_pf[edge] < 0.9, edge
