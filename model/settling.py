"""Settling errors of a switched-capacitor integrator"""
import numpy as np

# Settle for the clock_window floor, not T/2 = 7.8125 ns. The non-overlap gaps, the early-phase
# lead and the DAC gating take the rest of the half period.
WINDOW = 6.7e-9


def sampling_error(v_s, tau, window=WINDOW):
    """Error of the sampled voltage, eq. (1)."""
    return np.asarray(v_s, dtype=float) * np.exp(-window / tau)


def integration_error(v_s, coefficient, slew, tau, window=WINDOW):
    """Shortfall of the charge transfer at the end of the window, eqs. (2) to (4).

    The result is in volts at the integrator output and has the sign of v_s.
    """
    v_s = np.asarray(v_s, dtype=float)
    magnitude = np.abs(v_s)
    sign = np.sign(v_s)
    slew_tau = slew * tau

    linear = coefficient * v_s * np.exp(-window / tau)

    # Clip the exponent at the full-slew boundary, where it reaches zero, to keep the unused
    # branch of np.where from overflowing.
    exponent = np.minimum(coefficient * magnitude / slew_tau - window / tau - 1.0, 0.0)
    partial = sign * slew_tau * np.exp(exponent)

    full = coefficient * v_s - sign * slew * window

    linear_limit = slew_tau / coefficient
    full_limit = slew * (window + tau) / coefficient
    return np.where(magnitude <= linear_limit, linear,
                    np.where(magnitude <= full_limit, partial, full))


def limits(coefficient, slew, tau, window=WINDOW):
    """Input steps where partial and full slewing start."""
    return slew * tau / coefficient, slew * (window + tau) / coefficient
