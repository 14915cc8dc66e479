"""Rational fit of a sampled frequency response by relaxed vector fitting, with its poles and zeros."""
import numpy as np

ITERATIONS = 40
POLE_TOLERANCE = 1e-10        # relative movement of the poles between iterations that ends the loop


class FitError(Exception):
    pass


class Fit:
    """h(s) = d + sum of c / (s - p) over the poles, in the real form that keeps conjugate pairs."""

    def __init__(self, poles, coefficients, direct):
        self.poles = poles
        self.coefficients = coefficients
        self.direct = direct

    def __call__(self, s):
        return _basis(np.atleast_1d(np.asarray(s, dtype=complex)), self.poles) @ self.coefficients + self.direct

    @property
    def zeros(self):
        # a fit with no direct term has fewer zeros than poles, which this form can't give
        if abs(self.direct) == 0.0:
            raise FitError("the fit has no direct term, so its zeros are not defined")
        a, b = _state_space(self.poles)
        return sort_roots(np.linalg.eigvals(a - np.outer(b, self.coefficients) / self.direct))

    def residual(self, s, h, scale=None):
        """rms and largest error relative to scale, by default |h|."""
        error = np.abs(self(s) - h) / (np.abs(h) if scale is None else scale)
        return float(np.sqrt(np.mean(error ** 2))), float(np.max(error))

    def polynomials(self):
        """Numerator and denominator in s, lowest power first, real."""
        den = np.polynomial.polynomial.polyfromroots(self.poles)
        num = self.direct * den
        for index, pole in enumerate(self.poles):
            others = np.polynomial.polynomial.polyfromroots(np.delete(self.poles, index))
            num = np.polynomial.polynomial.polyadd(num, self.residues[index] * others)
        return np.real(num), np.real(den)

    @property
    def residues(self):
        """Complex residue of each pole."""
        result = np.zeros(self.poles.size, dtype=complex)
        index = 0
        while index < self.poles.size:
            if self.poles[index].imag == 0.0:
                result[index] = self.coefficients[index]
                index += 1
            else:
                result[index] = self.coefficients[index] + 1j * self.coefficients[index + 1]
                result[index + 1] = np.conj(result[index])
                index += 2
        return result


# CONJUGATE PAIRS

def sort_roots(roots):
    """Ascending magnitude, each complex root followed by its conjugate, upper one first."""
    roots = np.asarray(roots, dtype=complex)
    scale = np.max(np.abs(roots)) if roots.size else 0.0
    kept = []
    for root in sorted(roots, key=lambda r: (abs(r), -r.imag)):
        if abs(root.imag) <= 1e-9 * max(abs(root), 1e-300 * scale):
            kept.append(complex(root.real, 0.0))
        elif root.imag > 0.0:
            kept += [root, root.conjugate()]
    if len(kept) != roots.size:
        raise FitError("roots do not come in conjugate pairs")
    return np.array(kept)


def _basis(s, poles):
    columns = []
    index = 0
    while index < poles.size:
        pole = poles[index]
        if pole.imag == 0.0:
            columns.append(1.0 / (s - pole.real))
            index += 1
        else:
            columns.append(1.0 / (s - pole) + 1.0 / (s - pole.conjugate()))
            columns.append(1j / (s - pole) - 1j / (s - pole.conjugate()))
            index += 2
    return np.array(columns).T


def _state_space(poles):
    size = poles.size
    a = np.zeros((size, size))
    b = np.zeros(size)
    index = 0
    while index < size:
        pole = poles[index]
        if pole.imag == 0.0:
            a[index, index] = pole.real
            b[index] = 1.0
            index += 1
        else:
            a[index, index] = a[index + 1, index + 1] = pole.real
            a[index, index + 1] = pole.imag
            a[index + 1, index] = -pole.imag
            b[index] = 2.0
            index += 2
    return a, b


def _real_rows(matrix):
    return np.vstack([matrix.real, matrix.imag])


def _solve(rows, target):
    """Least squares with every column scaled to unit norm; the columns differ by many decades."""
    norms = np.linalg.norm(rows, axis=0)
    norms[norms == 0.0] = 1.0
    return np.linalg.lstsq(rows / norms, target, rcond=None)[0] / norms


# FIT

def fit(frequency_hz, h, start_poles_hz, iterations=ITERATIONS, scale=None):
    """Fit h, sampled at frequency_hz, with as many poles as start_poles_hz (signed, in Hz).

    The start poles only set where the iteration begins; the poles move until they stop moving or
    the iterations run out. Each point is weighted by 1/scale, by default 1/|h| so that every
    decade counts alike; a function that passes through zero needs a scale of its own.
    """
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    h = np.asarray(h, dtype=complex)
    if frequency_hz.ndim != 1 or frequency_hz.shape != h.shape:
        raise FitError("frequencies and response differ in length")
    if not (np.all(np.isfinite(frequency_hz)) and np.all(np.isfinite(h))):
        raise FitError("response holds a value that is not finite")
    scale = np.abs(h) if scale is None else np.asarray(scale, dtype=float)
    if scale.shape != h.shape or not np.all(np.isfinite(scale)) or np.any(scale <= 0.0):
        raise FitError("the weighting scale must be positive at every point")
    if np.any(frequency_hz <= 0.0):
        raise FitError("response holds a zero or negative frequency")
    poles = sort_roots(np.asarray(start_poles_hz, dtype=complex) * 2.0 * np.pi)
    if poles.size == 0:
        raise FitError("no start poles")
    if frequency_hz.size < 4 * (poles.size + 1):
        raise FitError(f"{frequency_hz.size} points are too few for {poles.size} poles")
    if np.any(poles.real >= 0.0):
        raise FitError("start poles must lie in the left half plane")

    s = 2j * np.pi * frequency_hz
    weight = 1.0 / scale
    for _ in range(iterations):
        basis = _basis(s, poles)
        count = poles.size
        system = np.hstack([basis, np.ones((s.size, 1)), -h[:, None] * basis, -h[:, None]]) * weight[:, None]
        rows = _real_rows(system)
        target = np.zeros(rows.shape[0])

        # relaxation: the weighting function sums to the number of points
        size = np.linalg.norm(h * weight) / s.size
        relax = np.zeros(rows.shape[1])
        relax[count + 1:] = np.concatenate([np.real(basis.sum(axis=0)), [s.size]]) * size
        rows = np.vstack([rows, relax])
        target = np.append(target, s.size * size)

        solution = _solve(rows, target)
        sigma_coefficients, sigma_direct = solution[count + 1:2 * count + 1], solution[-1]
        if abs(sigma_direct) < 1e-8:
            sigma_direct = 1e-8 if sigma_direct >= 0.0 else -1e-8
        a, b = _state_space(poles)
        moved = np.linalg.eigvals(a - np.outer(b, sigma_coefficients) / sigma_direct)
        moved = np.where(moved.real > 0.0, -moved.real + 1j * moved.imag, moved)
        moved = sort_roots(moved)
        change = np.max(np.abs(moved - poles) / np.abs(poles)) if moved.size == poles.size else np.inf
        poles = moved
        if change < POLE_TOLERANCE:
            break

    basis = _basis(s, poles)
    system = np.hstack([basis, np.ones((s.size, 1))]) * weight[:, None]
    solution = _solve(_real_rows(system), _real_rows((h * weight)[:, None])[:, 0])
    return Fit(poles, solution[:-1], solution[-1])
