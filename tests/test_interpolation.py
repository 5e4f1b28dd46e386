import math

import numpy as np
import pytest
from scipy.interpolate import RegularGridInterpolator

from oltherm.tables import GridCubic

# uneven first axis like the table temperatures, even second axis like the supplies
TEMPS = (-40.0, -15.0, 0.0, 25.0, 50.0, 75.0, 100.0, 125.0)
VDD = tuple(0.3 + 0.1 * k for k in range(13))


def cubic_surface(t, v):
    # a cubic in each axis, so the interpolating spline must return it exactly
    return 1.0 + 0.02 * t - 3e-4 * t * t + 2e-6 * t**3 + 0.7 * v - 0.4 * v**3 + 0.01 * t * v


def grid(fn):
    return [[fn(t, v) for v in VDD] for t in TEMPS]


def test_table_corners_all_differ():
    corners = [cubic_surface(t, v) for t in (TEMPS[0], TEMPS[-1]) for v in (VDD[0], VDD[-1])]
    assert len({round(c, 9) for c in corners}) == 4


@pytest.mark.parametrize(
    "t, v",
    [(-30.0, 0.45), (40.0, 0.87), (115.0, 1.45), (112.5, 0.95), (-27.0, 1.46)],
    ids=["first-interval", "middle", "last-interval-both", "last-interval-temperature", "last-interval-supply"],
)
def test_cubic_returns_a_cubic_surface_off_the_grid(t, v):
    cubic = GridCubic(TEMPS, VDD, grid(cubic_surface))
    assert cubic(t, v) == pytest.approx(cubic_surface(t, v), abs=1e-9)


def test_cubic_passes_through_every_entry():
    values = grid(cubic_surface)
    cubic = GridCubic(TEMPS, VDD, values)
    for i, t in enumerate(TEMPS):
        for j, v in enumerate(VDD):
            assert cubic(t, v) == pytest.approx(values[i][j], abs=1e-12)


# Id below threshold: ln Id is linear in VDD with a slope of 1/(n kT/q), and Vt falls with temperature
def subthreshold(t, v):
    kelvin = t + 273.15
    vt = 0.55 - 7e-4 * (t - 25)
    return 1e-7 * math.exp((v - vt) / (1.4 * 8.617e-5 * kelvin))


ID_VDD = tuple(0.30 + 0.025 * k for k in range(13))


@pytest.mark.parametrize("t, v", [(-30.0, 0.3125), (40.0, 0.4375), (115.0, 0.5875)])
def test_log_cubic_holds_an_exponential_table_where_linear_does_not(t, v):
    values = [[subthreshold(a, b) for b in ID_VDD] for a in TEMPS]
    log_cubic = GridCubic(TEMPS, ID_VDD, np.log(values))
    assert math.exp(log_cubic(t, v)) == pytest.approx(subthreshold(t, v), rel=0.005)

    # Id itself, bilinear, is far off between the supplies, as finding 3 showed
    bilinear = RegularGridInterpolator((TEMPS, ID_VDD), np.array(values))((t, v))
    assert abs(bilinear / subthreshold(t, v) - 1) > 0.03


@pytest.mark.parametrize("t, v", [(-40.1, 0.5), (125.1, 0.5), (25.0, 0.29), (25.0, 1.51)])
def test_point_outside_the_grid_raises(t, v):
    cubic = GridCubic(TEMPS, VDD, grid(cubic_surface))
    with pytest.raises(ValueError, match="outside"):
        cubic(t, v)


def test_table_that_is_not_finite_or_misshapen_raises():
    values = grid(cubic_surface)
    values[3][4] = float("nan")
    with pytest.raises(ValueError, match="finite"):
        GridCubic(TEMPS, VDD, values)
    with pytest.raises(ValueError, match="values are"):
        GridCubic(TEMPS, VDD[:-1], grid(cubic_surface))
    with pytest.raises(ValueError, match="increasing"):
        GridCubic(TEMPS[::-1], VDD, grid(cubic_surface))
