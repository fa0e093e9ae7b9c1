"""Amplitude and phase of a tone of known frequency, fitted over whole periods."""

from dataclasses import dataclass

import numpy as np

from meas import MeasureError
from meas.wave import uniform, whole_periods

POINTS_PER_PERIOD = 64
GUARD_HARMONICS = 3


@dataclass
class Tone:
    amplitude: float   # peak
    phase: float       # rad, of A*cos(w*t + phase)
    offset: float
    residual: float    # rms of what the tone and offset leave

    @property
    def phasor(self):
        return self.amplitude * np.exp(1j * self.phase)


def fit_harmonics(time, value, frequency, start, stop, count):
    """Least-squares tone and its harmonics up to count, with offset and slope, over whole periods.

    The harmonics are fitted together, because a slope term alone is not orthogonal to the
    fundamental and would leak it into a harmonic fitted on its own.
    """
    start, stop, periods = whole_periods(start, stop, frequency)
    points, samples = uniform(time, value, start, stop, periods * POINTS_PER_PERIOD)
    omega = 2 * np.pi * frequency
    middle = 0.5 * (start + stop)
    columns = []
    for order in range(1, count + 1):
        columns += [np.cos(order * omega * points), np.sin(order * omega * points)]
    basis = np.column_stack(columns + [np.ones_like(points), points - middle])
    weights, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    if not np.all(np.isfinite(weights)):
        raise MeasureError("the tone fit did not converge")
    residual = float(np.sqrt(np.mean((samples - basis @ weights) ** 2)))
    offset = float(weights[2 * count])
    return [Tone(float(np.hypot(weights[2 * k], weights[2 * k + 1])),
                 float(np.arctan2(-weights[2 * k + 1], weights[2 * k])), offset, residual)
            for k in range(count)]


def fit_tone(time, value, frequency, start, stop):
    """Least-squares tone, offset and slope over the last whole periods between start and stop."""
    return fit_harmonics(time, value, frequency, start, stop, 1)[0]


def fit_fundamental(time, value, frequency, start, stop):
    """Fundamental fitted together with the first harmonics, whose power stays out of the residual.

    The residual then holds noise and drift alone, so a tone with a few percent of distortion is
    not taken for a missing one.
    """
    return fit_harmonics(time, value, frequency, start, stop, GUARD_HARMONICS)[0]


def in_phase(tone, reference):
    """The part of tone that lies along reference's phase, signed."""
    return tone.amplitude * float(np.cos(tone.phase - reference.phase))
