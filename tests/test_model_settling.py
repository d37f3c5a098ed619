"""Tests of the settling errors"""
import math

import numpy as np
import pytest

from model import loop, settling

HALF_PERIOD = 0.5 / 64e6


@pytest.mark.parametrize("step", [0.05, -0.05])
def test_linear_step_follows_eq2(step):
    tau = 1 / (2 * math.pi * 420e6) + 0.1e-9
    expected = 0.5 * step * math.exp(-HALF_PERIOD / tau)
    error = settling.integration_error(step, 0.5, 300e6, tau, HALF_PERIOD)
    assert error == pytest.approx(expected, rel=1e-9, abs=0)
    assert np.sign(error) == np.sign(step)

    # one step of an integrator with infinite gain from rest
    stage = loop.Integrator(0.5, slew=300e6, tau=tau)
    output, recorded = stage.step(0.0, step, HALF_PERIOD)
    assert output == pytest.approx(0.5 * step - expected, rel=1e-12)
    assert recorded == pytest.approx(expected, rel=1e-12)


def test_partial_and_full_slew_hand_values():
    # SR = 100 V/us, tau2 = 1 ns, a1 = 1/2: V_L = 0.2 V, full slew above 1.7625 V
    # partial at 0.3 V: 0.1 V * exp(0.5 * 0.3 / 0.1 - 7.8125 - 1) = 0.1 * exp(-7.3125)
    partial = settling.integration_error(0.3, 0.5, 100e6, 1e-9, HALF_PERIOD)
    assert partial == pytest.approx(6.671471e-5, rel=1e-6)
    assert settling.integration_error(-0.3, 0.5, 100e6, 1e-9, HALF_PERIOD) == pytest.approx(-6.671471e-5, rel=1e-6)

    # full at 2 V: 0.5 * 2 - 100 V/us * 7.8125 ns
    assert settling.integration_error(2.0, 0.5, 100e6, 1e-9, HALF_PERIOD) == pytest.approx(0.21875, rel=1e-12)
    assert settling.integration_error(-2.0, 0.5, 100e6, 1e-9, HALF_PERIOD) == pytest.approx(-0.21875, rel=1e-12)


@pytest.mark.parametrize("coefficient, slew, tau", [(0.5, 100e6, 1e-9), (2.0, 250e6, 0.44e-9)])
def test_error_is_continuous_at_both_limits(coefficient, slew, tau):
    for limit in settling.limits(coefficient, slew, tau, HALF_PERIOD):
        below = settling.integration_error(limit * (1 - 1e-9), coefficient, slew, tau, HALF_PERIOD)
        above = settling.integration_error(limit * (1 + 1e-9), coefficient, slew, tau, HALF_PERIOD)
        assert above == pytest.approx(below, rel=1e-6)
        assert above > 0


def test_sampling_error_follows_eq1():
    assert settling.sampling_error(0.3, 0.15e-9, HALF_PERIOD) == pytest.approx(0.3 * math.exp(-52.083333), rel=1e-6)
    assert settling.sampling_error(-0.3, 1e-9, HALF_PERIOD) == pytest.approx(-0.3 * math.exp(-7.8125), rel=1e-9)


def test_default_window_is_the_clock_window_floor():
    assert settling.WINDOW == pytest.approx(6.7e-9)
