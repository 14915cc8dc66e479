import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import ratfit  # noqa: E402

FREQUENCY = np.logspace(3, 11, 321)

# an OTA-like response in Hz: p1, p2, a doublet, a right-half-plane zero pair and a parasitic pair
POLES = np.array([-1.2e5, -9e8, -2e9, -8e10])
ZEROS = np.array([3e9 + 1.5e9j, 3e9 - 1.5e9j, -2.1e9, -1.1e11])
GAIN = 2800.0


def response(frequency, poles=POLES, zeros=ZEROS, gain=GAIN):
    s = 1j * np.asarray(frequency)
    numerator = np.prod([1.0 - s / zero for zero in zeros], axis=0)
    denominator = np.prod([1.0 - s / pole for pole in poles], axis=0)
    return gain * numerator / denominator


def close(found, expected, tolerance=1e-6):
    found, expected = ratfit.sort_roots(found), ratfit.sort_roots(expected)
    return found.size == expected.size and np.all(np.abs(found - expected) <= tolerance * np.abs(expected))


# KNOWN FUNCTION

@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_doublet_recovered_from_start_a_factor_of_two_off(factor):
    h = response(FREQUENCY)
    fit = ratfit.fit(FREQUENCY, h, POLES * factor)
    assert close(fit.poles / (2 * np.pi), POLES)
    assert close(fit.zeros / (2 * np.pi), ZEROS)
    rms, peak = fit.residual(2j * np.pi * FREQUENCY, h)
    assert rms < 1e-9 and peak < 1e-9


def test_start_spread_over_the_band_finds_the_same_roots():
    fit = ratfit.fit(FREQUENCY, response(FREQUENCY), (-1e4, -1e6, -1e8, -1e10))
    assert close(fit.poles / (2 * np.pi), POLES)
    assert close(fit.zeros / (2 * np.pi), ZEROS)


def test_zero_signs_are_kept():
    mirrored = ZEROS.copy()
    mirrored[:2] = -mirrored[:2].real + 1j * mirrored[:2].imag
    fit = ratfit.fit(FREQUENCY, response(FREQUENCY, zeros=mirrored), POLES * 2.0)
    zeros = fit.zeros / (2 * np.pi)
    assert np.sum(zeros.real > 0.0) == 0
    assert close(zeros, mirrored)


def test_complex_poles_and_polynomials():
    poles = np.array([-2e6 + 4e7j, -2e6 - 4e7j, -5e9])
    zeros = np.array([-1e8, 4e9, -3e10])
    h = response(FREQUENCY, poles, zeros, 3.0)
    fit = ratfit.fit(FREQUENCY, h, (-1e6, -1e8, -1e10))
    assert close(fit.poles / (2 * np.pi), poles)
    numerator, denominator = fit.polynomials()
    s = 2j * np.pi * FREQUENCY
    rebuilt = np.polynomial.polynomial.polyval(s, numerator) / np.polynomial.polynomial.polyval(s, denominator)
    assert np.max(np.abs(rebuilt / h - 1.0)) < 1e-9
    assert np.allclose(fit.residues[0], np.conj(fit.residues[1]))


# RESIDUAL

def test_too_few_poles_leave_a_residual():
    h = response(FREQUENCY)
    fit = ratfit.fit(FREQUENCY, h, (-1e5, -1e9))
    rms, peak = fit.residual(2j * np.pi * FREQUENCY, h)
    assert rms > 1e-2 and peak > 5e-2


def test_residual_scale():
    h = response(FREQUENCY)
    fit = ratfit.fit(FREQUENCY, h, POLES * 2.0)
    s = 2j * np.pi * FREQUENCY
    shifted = h * 1.01
    assert abs(fit.residual(s, shifted)[1] - 0.01 / 1.01) < 1e-6
    assert abs(fit.residual(s, shifted, scale=np.abs(h))[1] - 0.01) < 1e-6


# BAD INPUT

def test_garbled_input_fails():
    h = response(FREQUENCY)
    cases = [
        (FREQUENCY[:-1], h, POLES),
        (FREQUENCY, np.where(FREQUENCY > 1e6, np.nan, h), POLES),
        (np.concatenate([[0.0], FREQUENCY[1:]]), h, POLES),
        (FREQUENCY, h, []),
        (FREQUENCY, h, [1e6, -1e8]),
        (FREQUENCY[:10], h[:10], POLES),
    ]
    for frequency, values, start in cases:
        with pytest.raises(ratfit.FitError):
            ratfit.fit(frequency, values, start)
    with pytest.raises(ratfit.FitError):
        ratfit.fit(FREQUENCY, h, POLES, scale=np.zeros(FREQUENCY.size))


def test_unpaired_complex_root_fails():
    with pytest.raises(ratfit.FitError):
        ratfit.sort_roots([-1.0 + 2.0j, -3.0])


def test_sort_roots_orders_by_magnitude_upper_first():
    roots = ratfit.sort_roots([-5.0, -1.0 - 1.0j, -1.0 + 1.0j, -0.5])
    assert list(roots) == [-0.5, -1.0 + 1.0j, -1.0 - 1.0j, -5.0]
