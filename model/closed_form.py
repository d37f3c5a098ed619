"""Closed-form settling noise

Sections II and III of "Analytical Settling Noise Models of Single-Loop Sigma-Delta ADCs".
"""
import numpy as np
from scipy import integrate

from model import ModelError
from model.loop import A1, OSR, RATE, STEP
from model.settling import WINDOW, integration_error, limits

REFERENCE = 0.4      # V, half the differential full scale
POINTS = 32768


def eq5_sigma(bits=3, reference=REFERENCE):
    """Standard deviation of v_s after eq. (5)."""
    return 1.4 * reference / 2 ** bits


def fit(sigma, coefficient, slew, tau, window=WINDOW, reference=REFERENCE):
    """Alpha1, alpha3 and alpha5 of eq. (10), from the weighted least squares of eqs. (11) and (12).

    The error fitted is eq. (9), continued by the full-slew case of eq. (4) beyond its limit, which
    is the error that the time-domain loop injects. Eq. (9) alone grows as exp(V/V_L) up to
    V_H = 2 Vref and would swamp the fit at low slew rates.
    """
    if sigma <= 0:
        raise ModelError(f"sigma of v_s must be positive, not {sigma}")
    top = 2.0 * reference
    linear_limit, full_limit = limits(coefficient, slew, tau, window)
    breaks = [point / sigma for point in (linear_limit, full_limit) if 0 < point < top]

    # Fit in x = V/sigma to keep the normal matrix well conditioned.
    def weight(x):
        return np.exp(-0.5 * x * x)

    def error(x):
        return float(integration_error(x * sigma, coefficient, slew, tau, window))

    def moment(function):
        value, _ = integrate.quad(function, 0.0, top / sigma, points=breaks or None, limit=200,
                                  epsabs=0.0, epsrel=1e-10)
        return value

    powers = (1, 3, 5)
    matrix = np.array([[moment(lambda x, p=p, q=q: weight(x) * x ** (p + q)) for q in powers]
                       for p in powers])
    vector = np.array([moment(lambda x, p=p: weight(x) * error(x) * x ** p) for p in powers])
    scaled = np.linalg.solve(matrix, vector)
    return scaled / sigma ** np.array(powers, dtype=float)


def frequencies(points=POINTS, rate=RATE):
    return np.fft.fftfreq(points, 1.0 / rate)


def eq6_psd(points=POINTS, rate=RATE, step=STEP):
    """Two-sided PSD of the noise in v_s, the square of the height of eq. (6), V^2/Hz."""
    shape = (2.0 * np.sin(np.pi * frequencies(points, rate) / rate)) ** 2
    return step ** 2 / (12.0 * rate) * shape ** 2


def convolve(first, second, rate=RATE):
    """Circular convolution of two PSDs, the random-phase expectation of eqs. (15) and (16).

    The paper's 1/fs is taken as the bin width, so that the power of a product is the product
    of the powers.
    """
    bin_width = rate / first.size
    return np.real(np.fft.ifft(np.fft.fft(first) * np.fft.fft(second))).clip(min=0.0) * bin_width


def heights(psd, rate=RATE):
    """Expected PSDs of v_s, v_s^3 and v_s^5 by eqs. (13) to (18), as powers per hertz."""
    bin_width = rate / psd.size
    square = convolve(psd, psd, rate)
    square[0] += (psd.sum() * bin_width) ** 2 / bin_width
    cube = convolve(psd, square, rate)
    fifth = convolve(cube, square, rate)
    return psd, cube, fifth


def inband(density, rate=RATE, osr=OSR):
    """Power of a two-sided PSD within +-fB."""
    band = np.abs(frequencies(density.size, rate)) <= rate / (2 * osr)
    return density[band].sum() * rate / density.size


def pair_counted(psd, alpha, variance, rate=RATE):
    """Expected PSD of the fitted error for a Gaussian v_s of the given variance.

    Eq. (19) adds the heights of v_s, v_s^3 and v_s^5 as if they were fully correlated, and the
    convolutions of eqs. (15) to (18) count each pairing of frequencies once. For a Gaussian v_s,
    v_s^3 = 3 m v_s + H3 and v_s^5 = 15 m^2 v_s + 10 m H3 + H5 (m the variance, H3 and H5
    Hermite terms), where the linear parts add to alpha1 coherently and H3 and H5 are uncorrelated,
    with 3! and 5! times the convolved PSDs. The shape of eq. (6) is scaled to the variance.
    """
    bin_width = rate / psd.size
    shape = psd * variance / (psd.sum() * bin_width)
    square = convolve(shape, shape, rate)
    cube = convolve(square, shape, rate)
    fifth = convolve(cube, square, rate)
    linear = alpha[0] + 3.0 * variance * alpha[1] + 15.0 * variance ** 2 * alpha[2]
    third = alpha[1] + 10.0 * variance * alpha[2]
    return linear ** 2 * shape + 6.0 * third ** 2 * cube + 120.0 * alpha[2] ** 2 * fifth


def paper_literal(psd, alpha, rate=RATE):
    """PSD of the fitted error by eqs. (13) to (19) as written."""
    first, third, fifth = heights(psd, rate)
    return (alpha[0] * np.sqrt(first) + alpha[1] * np.sqrt(third) + alpha[2] * np.sqrt(fifth)) ** 2


def polynomial_power(alpha, variance, method="pair_counted", points=POINTS):
    """In-band power of alpha1 v + alpha3 v^3 + alpha5 v^5 for v_s with the PSD of eq. (6)."""
    psd = eq6_psd(points)
    if method == "pair_counted":
        return inband(pair_counted(psd, alpha, variance))
    if method == "paper":
        return inband(paper_literal(psd, alpha))
    raise ModelError(f"unknown closed-form method {method}")


def settling_power(sigma, coefficient, slew, tau, sample_tau=None, window=WINDOW, points=POINTS,
                   method="pair_counted"):
    """In-band settling noise of the first integrator referred to the modulator input, V^2.

    Sigma is the standard deviation of v_s from the loop's own run. Eq. (20) gives the error at
    the integrator output, so it is divided by the coefficient squared, because the time-domain
    loop injects it there. Eq. (7) is already at the input.
    """
    alpha = fit(sigma, coefficient, slew, tau, window)
    integration_part = polynomial_power(alpha, sigma ** 2, method, points) / coefficient ** 2
    sampling_part = 0.0
    if sample_tau is not None:
        sampling_part = inband(eq6_psd(points) * np.exp(-window / sample_tau) ** 2)
    return {"alpha": alpha, "integration": integration_part, "sampling": sampling_part,
            "total": integration_part + sampling_part}
