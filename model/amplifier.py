"""Amplifier responses as a gain with a few real poles and zeros, fitted to an AC table."""

import math
import os
from dataclasses import dataclass

import numpy as np

DB = 20 / math.log(10)
DEGREES = 180 / math.pi
LOW = 1e4
HIGH = 1e9
TOLERANCE_DB = 1.0
TOLERANCE_DEG = 5.0
MOST_POLES = 5
# a pole that the solver drives beyond this is held here, a hundred times the table's top, where it
# moves the phase at 1 GHz by 0.6 degrees; left to run off, it makes the model's state stiff
FARTHEST = 1e11
LEAST_POINTS = 40
REWEIGHTS = 4
RANDOM_STARTS = 3


class FitError(Exception):
    pass


@dataclass(frozen=True)
class Response:
    """gain (1 + s/z1)...(1 + s/zm) / ((1 + s/p1)...(1 + s/pn)), in rad/s.

    Poles are positive, so the response is stable.  A zero is positive in the left
    half plane and negative in the right.  There are fewer zeros than poles, so the
    amplifier has no direct path from input to output.
    """

    gain: float
    poles: tuple
    zeros: tuple = ()

    def __post_init__(self):
        if not (math.isfinite(self.gain) and self.gain > 0):
            raise FitError(f"gain {self.gain} is not a positive number")
        if not self.poles or any(not (math.isfinite(pole) and pole > 0) for pole in self.poles):
            raise FitError(f"poles {self.poles} are not all positive")
        if any(not math.isfinite(zero) or zero == 0 for zero in self.zeros):
            raise FitError(f"zeros {self.zeros} are not all finite and nonzero")
        if len(self.zeros) >= len(self.poles):
            raise FitError(f"{len(self.zeros)} zeros need more than {len(self.poles)} poles")

    @classmethod
    def single_pole(cls, gain, gbw):
        """A dc gain and a unity-gain frequency in Hz."""
        return cls(gain, (2 * math.pi * gbw / gain,))

    def log_at(self, frequency):
        """Natural log of the response at frequency in Hz, its phase continuous from zero."""
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        value = np.full(s.shape, math.log(self.gain), dtype=complex)
        for zero in self.zeros:
            value += np.log1p(s / zero)
        for pole in self.poles:
            value -= np.log1p(s / pole)
        return value

    def at(self, frequency):
        return np.exp(self.log_at(frequency))

    def realization(self):
        """dx/dt = A x + B u, y = C x, a cascade of first-order sections with unit dc gain.

        The first section is a bare pole and each later one a pole with a zero, so y
        has no direct path from u and the gain is left to the caller.
        """
        plain = len(self.poles) - len(self.zeros)
        sections = [(pole, None) for pole in self.poles[:plain]] + list(zip(self.poles[plain:], self.zeros))
        size = len(sections)
        a = np.zeros((size, size))
        b = np.zeros(size)
        b[0] = sections[0][0]
        signal = np.zeros(size)
        for j, (pole, zero) in enumerate(sections):
            if j:
                a[j] += pole * signal
            a[j, j] -= pole
            state = np.zeros(size)
            state[j] = 1.0
            signal = state if zero is None else (pole / zero) * signal + (1 - pole / zero) * state
        return a, b, signal


def read_table(path, column):
    """Frequency and complex response of one amplifier from the loop deck's wrdata table.

    The table holds, for each amplifier, its frequency, real and imaginary columns.
    column counts the amplifiers from zero.  A missing, garbled or short table, or
    one that does not span LOW to HIGH, raises FitError.
    """
    if not os.path.exists(path):
        raise FitError(f"{path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise FitError(f"{path} is garbled: {error}") from error
    if table.shape[1] % 3 or table.shape[1] < 3 * (column + 1):
        raise FitError(f"{path} has {table.shape[1]} columns, not three for each amplifier")
    if not np.all(np.isfinite(table)):
        raise FitError(f"{path} holds a value that is not a number")
    frequency = table[:, 3 * column]
    response = table[:, 3 * column + 1] + 1j * table[:, 3 * column + 2]
    if np.any(table[:, 0::3] != frequency[:, None]):
        raise FitError(f"{path} gives its amplifiers different frequencies")
    if np.any(np.diff(frequency) <= 0):
        raise FitError(f"{path} does not rise in frequency")
    if frequency[0] > LOW * 1.001 or frequency[-1] < HIGH * 0.999:
        raise FitError(f"{path} spans {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, not {LOW:.3g} to {HIGH:.3g}")
    band = (frequency >= LOW * 0.999) & (frequency <= HIGH * 1.001)
    if band.sum() < LEAST_POINTS:
        raise FitError(f"{path} has only {band.sum()} points from {LOW:.3g} to {HIGH:.3g} Hz")
    if np.any(response[band] == 0):
        raise FitError(f"{path} gives amplifier {column} a gain of zero")
    return frequency[band], response[band]


def data_log(frequency, response):
    """Log of the measured response with its phase unwrapped from the lowest frequency."""
    phase = np.unwrap(np.angle(response))
    if abs(phase[0]) > math.pi / 4:
        raise FitError(f"the response starts at {DEGREES * phase[0]:.1f} degrees, not near zero")
    return np.log(np.abs(response)) + 1j * phase


def errors(response, frequency, measured):
    """Worst gain error in dB and phase error in degrees of response against measured."""
    difference = response.log_at(frequency) - data_log(frequency, measured)
    return float(np.max(np.abs(difference.real)) * DB), float(np.max(np.abs(difference.imag)) * DEGREES)


def _parts(theta, poles, signs):
    gain = math.exp(theta[0])
    pole = np.exp(theta[1:1 + poles])
    zero = signs * np.exp(theta[1 + poles:])
    return gain, pole, zero


def _residual(theta, poles, signs, s, target, weight):
    gain, pole, zero = _parts(theta, poles, signs)
    ratio = s[:, None] / np.concatenate([pole, zero])[None, :]
    sign = np.concatenate([-np.ones(poles), np.ones(len(zero))])
    value = math.log(gain) + np.log1p(ratio) @ sign
    jacobian = np.column_stack([np.ones(s.shape, dtype=complex), -sign * ratio / (1 + ratio)])
    difference = value - target
    residual = np.concatenate([difference.real * DB / TOLERANCE_DB, difference.imag * DEGREES / TOLERANCE_DEG])
    jacobian = np.vstack([jacobian.real * DB / TOLERANCE_DB, jacobian.imag * DEGREES / TOLERANCE_DEG])
    return residual * weight, jacobian * weight[:, None]


def _solve(theta, poles, signs, s, target, iterations=80):
    """Levenberg-Marquardt on the log of the gain, poles and zeros, then reweighted toward the worst point.

    The weights grow where the error is largest, so that the fit leans toward the
    worst-case error that it is judged by rather than the mean square.
    """
    weight = np.ones(2 * len(s))
    damping = 1e-2
    for _ in range(REWEIGHTS):
        residual, jacobian = _residual(theta, poles, signs, s, target, weight)
        cost = residual @ residual
        for _ in range(iterations):
            normal = jacobian.T @ jacobian
            try:
                step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-9), -jacobian.T @ residual)
            except np.linalg.LinAlgError:
                break
            trial = theta + np.clip(step, -2, 2)
            trial_residual, trial_jacobian = _residual(trial, poles, signs, s, target, weight)
            trial_cost = trial_residual @ trial_residual
            if trial_cost < cost:
                done = cost - trial_cost < 1e-10 * cost
                theta, residual, jacobian, cost = trial, trial_residual, trial_jacobian, trial_cost
                damping = max(damping / 3, 1e-9)
                if done:
                    break
            else:
                damping *= 4
                if damping > 1e9:
                    break
        plain, _ = _residual(theta, poles, signs, s, target, np.ones(2 * len(s)))
        worst = np.abs(plain)
        weight = np.sqrt(weight ** 2 * (1 + 4 * (worst / worst.max()) ** 4))
        weight /= weight.mean()
    return theta


def _starts(frequency, measured, poles, zeros, right, grown, seed):
    """Starting points for a shape of poles and zeros, right of them in the right half plane.

    The first pole goes where the gain has fallen 3 dB and the rest spread above it.
    A fit of one pole fewer is grown by a pole, or by a pole and a zero, on either
    side of its worst point, and a few random points follow from a fixed seed.
    """
    magnitude = np.abs(measured)
    below = np.flatnonzero(magnitude < magnitude[0] / math.sqrt(2))
    corner = frequency[below[0]] if len(below) else frequency[-1]
    top = frequency[-1]
    result = []
    for spread in (1.0, 0.5, 2.0):
        pole = [corner] + list(np.geomspace(corner * 10 ** spread, top * 2, poles)[1:] if poles > 1 else [])
        zero = list(np.geomspace(corner * 3 * 10 ** spread, top * 3, zeros)) if zeros else []
        result.append((2 * math.pi * np.array(pole), 2 * math.pi * np.array(zero)))
    for parent_zeros, added in ((zeros, None), (zeros - 1, 1.0), (zeros - 1, -1.0)):
        parent = grown.get((poles - 1, parent_zeros, right - (added == -1.0)))
        if parent is None or parent_zeros < 0:
            continue
        response, worst = parent
        left = [zero for zero in response.zeros if zero > 0]
        rights = [-zero for zero in response.zeros if zero < 0]
        for ratio in (0.5, 2.0):
            pole = list(response.poles) + [2 * math.pi * worst * ratio]
            if added == 1.0:
                left_new, right_new = left + [2 * math.pi * worst / ratio], rights
            elif added == -1.0:
                left_new, right_new = left, rights + [2 * math.pi * worst / ratio]
            else:
                left_new, right_new = left, rights
            result.append((np.array(pole), np.array(left_new + right_new)))
    rng = np.random.default_rng(seed)
    for _ in range(RANDOM_STARTS):
        pole = 10 ** rng.uniform(math.log10(frequency[0]) + 1, math.log10(top) + 0.5, poles)
        pole[0] = corner
        zero = 10 ** rng.uniform(math.log10(corner), math.log10(top) + 0.5, zeros)
        result.append((2 * math.pi * pole, 2 * math.pi * zero))
    return result


def fit(frequency, measured, most_poles=MOST_POLES):
    """The simplest response, by count of poles and zeros, within the tolerance over the table.

    At most one zero lies in the right half plane.  When no shape meets the
    tolerance, the one of least worst error is returned, so that the bench prints an
    honest error.
    """
    frequency = np.asarray(frequency, dtype=float)
    measured = np.asarray(measured, dtype=complex)
    target = data_log(frequency, measured)
    s = 2j * math.pi * frequency
    best = None
    grown = {}
    for poles in range(1, most_poles + 1):
        found = None
        for zeros in range(max(0, poles - 2), poles):
            for right in range(min(zeros, 1) + 1):
                signs = np.array([1.0] * (zeros - right) + [-1.0] * right)
                shape = None
                starts = _starts(frequency, measured, poles, zeros, right, grown, 100 * poles + 10 * zeros + right)
                for pole, zero in starts:
                    theta = np.concatenate([[math.log(abs(measured[0]))], np.log(pole), np.log(zero)])
                    theta = _solve(theta, poles, signs, s, target)
                    gain, pole_fit, zero_fit = _parts(theta, poles, signs)
                    pole_fit = np.minimum(pole_fit, 2 * math.pi * FARTHEST)
                    try:
                        candidate = Response(gain, tuple(pole_fit), tuple(zero_fit))
                    except FitError:
                        continue
                    difference = candidate.log_at(frequency) - target
                    share = np.maximum(np.abs(difference.real) * DB / TOLERANCE_DB,
                                       np.abs(difference.imag) * DEGREES / TOLERANCE_DEG)
                    score = float(share.max())
                    if shape is None or score < shape[0]:
                        shape = (score, candidate, float(frequency[np.argmax(share)]))
                if shape is None:
                    continue
                grown[(poles, zeros, right)] = (shape[1], shape[2])
                if best is None or shape[0] < best[0]:
                    best = shape
                if shape[0] <= 1 and (found is None or shape[0] < found[0]):
                    found = shape
        if found is not None:
            return found[1]
    return best[1]
