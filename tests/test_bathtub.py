# ==============================================================================
# test_bathtub.py                            tests of the dual-Dirac bathtub
# ==============================================================================

import math

import numpy as np
import pytest

from myscoil import bathtub

Q12 = 7.034484      # unit Gaussian tail of 1e-12


def test_q_inverse_at_1e_12():
    assert bathtub.q_inverse(1e-12) == pytest.approx(Q12, abs=1e-5)
    assert bathtub.q_tail(Q12) == pytest.approx(1e-12, rel=1e-4)


def test_gaussian_edges_give_the_known_opening():
    setup = bathtub.Side(100.0, 100.0)
    hold = bathtub.Side(100.0, 100.0)
    earliest, latest = bathtub.opening_ps(setup, hold, 5.0, 1.0)
    assert -earliest == pytest.approx(100.0 - 5.0 * Q12, abs=0.05)
    assert latest == pytest.approx(100.0 - 5.0 * Q12, abs=0.05)


def test_doubling_sigma_closes_twice_as_much():
    setup = hold = bathtub.Side(100.0, 100.0)
    one = bathtub.opening_ps(setup, hold, 4.0, 1.0)
    two = bathtub.opening_ps(setup, hold, 8.0, 1.0)
    assert (100.0 - two[1]) == pytest.approx(2 * (100.0 - one[1]), rel=1e-3)


def test_dual_dirac_uses_half_weight_on_each_edge():
    # the worse Dirac carries half the transitions, so its tail is read at 2e-12
    setup = bathtub.Side(60.0, 160.0)
    hold = bathtub.Side(200.0, 200.0)
    earliest, _ = bathtub.opening_ps(setup, hold, 5.0, 1.0)
    assert -earliest == pytest.approx(60.0 - 5.0 * bathtub.q_inverse(2e-12), abs=0.05)


def test_transition_density_scales_the_rate():
    setup = hold = bathtub.Side(100.0, 100.0)
    sparse = bathtub.opening_ps(setup, hold, 5.0, 0.5)
    assert sparse[1] == pytest.approx(100.0 - 5.0 * bathtub.q_inverse(2e-12), abs=0.05)


def test_closed_eye_gives_no_opening():
    setup = hold = bathtub.Side(10.0, 10.0)
    assert all(math.isnan(value) for value in bathtub.opening_ps(setup, hold, 5.0, 1.0))


@pytest.mark.parametrize("worse_on_ck", [True, False])
def test_timing_margin_takes_the_worse_flop_in_both_orders(worse_on_ck):
    on_ck = np.array([True, False] * 50)
    setup = np.where(on_ck == worse_on_ck, 80.0, 120.0)
    hold = np.full(100, 120.0)
    margin = bathtub.timing_margin_ui(setup, hold, on_ck, 500.0, 4.0, 1.0)
    expected = (80.0 + 120.0 - 2 * 4.0 * Q12) / 500.0
    assert margin == pytest.approx(expected, abs=2e-4)


def test_timing_margin_ignores_bits_without_a_side():
    on_ck = np.array([True, False, True, False])
    setup = np.array([100.0, 100.0, np.nan, np.nan])
    hold = np.array([np.nan, np.nan, 100.0, 100.0])
    margin = bathtub.timing_margin_ui(setup, hold, on_ck, 500.0, 4.0, 1.0)
    assert margin == pytest.approx((200.0 - 2 * 4.0 * Q12) / 500.0, abs=2e-4)


def test_timing_sigma_adds_both_receivers():
    assert bathtub.timing_sigma_ps(3.0, 0.4, 0.1) == pytest.approx(math.sqrt(9.0 + 2 * 16.0))
    assert bathtub.timing_sigma_ps(3.0, 0.0, 0.1) == pytest.approx(3.0)


@pytest.mark.parametrize("call", [
    lambda: bathtub.opening_ps(bathtub.Side(1, 2), bathtub.Side(1, 2), 0.0, 1.0),
    lambda: bathtub.opening_ps(bathtub.Side(1, 2), bathtub.Side(1, 2), 1.0, 0.0),
    lambda: bathtub.timing_margin_ui([1.0], [1.0, 2.0], [True], 500.0, 1.0, 1.0),
    lambda: bathtub.timing_margin_ui([np.nan, 1.0], [1.0, 1.0], [True, False], 500.0, 1.0, 1.0),
    lambda: bathtub.timing_sigma_ps(3.0, 0.4, 0.0),
    lambda: bathtub.timing_sigma_ps(float("nan"), 0.4, 0.1)])
def test_garbled_input_raises(call):
    with pytest.raises(ValueError):
        call()
