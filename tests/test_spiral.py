# ==============================================================================
# test_spiral.py                     Neumann integral and spiral inductance
# ==============================================================================

import math

import numpy as np
import pytest
from scipy.special import ellipe, ellipk

from myscoil import spiral


def loop(radius, height=0.0, sides=720, centre=(0.0, 0.0), reverse=False):
    angle = np.linspace(0.0, 2 * math.pi, sides + 1)
    if reverse:
        angle = angle[::-1]
    return np.column_stack((centre[0] + radius * np.cos(angle),
                            centre[1] + radius * np.sin(angle),
                            np.full(angle.shape, height)))


def coaxial_loops(a, b, d):
    """Maxwell's formula for two coaxial circular filaments (H), lengths in um."""
    m = 4 * a * b / ((a + b) ** 2 + d**2)
    k = math.sqrt(m)
    return spiral.MU0 * math.sqrt(a * b) * 1e-6 * ((2 / k - k) * ellipk(m) - 2 / k * ellipe(m))


# ==============================================================================
# Neumann integral
# ==============================================================================

@pytest.mark.parametrize("a, b, d", [(40.0, 25.0, 20.0), (50.0, 50.0, 5.0), (30.0, 45.0, 60.0)])
def test_neumann_matches_coaxial_loops(a, b, d):
    expected = coaxial_loops(a, b, d)
    computed = spiral.neumann(loop(a), loop(b, height=d))
    assert computed == pytest.approx(expected, rel=0.01)


def test_neumann_is_symmetric():
    primary = spiral.square_spiral()
    other = loop(30.0, height=20.0, centre=(15.0, -10.0))
    forward = spiral.neumann(primary, other)
    backward = spiral.neumann(other, primary)
    assert forward != 0
    assert forward == pytest.approx(backward, rel=1e-9)


def test_neumann_sign_follows_winding_and_position():
    base = loop(40.0)
    assert spiral.neumann(base, loop(40.0, height=20.0)) > 0
    assert spiral.neumann(base, loop(40.0, height=20.0, reverse=True)) < 0
    assert spiral.neumann(base, loop(40.0, centre=(150.0, 0.0))) < 0


# ==============================================================================
# Spiral
# ==============================================================================

def test_spiral_outline():
    corners = spiral.square_spiral()
    winding = corners[: 4 * spiral.TURNS + 1]
    edge = spiral.OUTER / 2 - spiral.WIDTH / 2
    assert np.max(np.abs(winding[:, :2])) == pytest.approx(edge)
    assert np.all(winding[:, 2] == 0)
    assert len(corners) == 4 * spiral.TURNS + 4
    assert spiral.spiral_length() == pytest.approx(1383.5, abs=0.1)


def test_self_inductance_near_2n3():
    assert spiral.wheeler_inductance() == pytest.approx(2.3e-9, rel=0.03)
    assert spiral.current_sheet_inductance() == pytest.approx(2.3e-9, rel=0.03)
    assert spiral.filament_self_inductance(spiral.square_spiral()) == pytest.approx(2.3e-9, rel=0.1)


def test_skin_ladder_follows_target():
    sections, worst = spiral.skin_ladder()
    assert worst < 0.05
    resistance = spiral.dc_resistance()
    low = spiral.ladder_impedance(1e6, resistance, sections).real
    assert low == pytest.approx(resistance, rel=1e-3)
