"""Fits of the model's block parameters to small-signal responses and to the wake-up envelope."""

from dataclasses import dataclass

import numpy as np

from meas import MeasureError
from meas.fit import fit_harmonics

MAGNITUDE_LIMIT = 0.02
PHASE_LIMIT_DEG = 2.0
SMALL_MAGNITUDE_LIMIT = 0.1  # a small term alone, the difference of two large responses
SMALL_PHASE_LIMIT_DEG = 6.0
ENVELOPE_LIMIT = 0.02
WINDOW_SAMPLES = 16
ITERATIONS = 200
POLE_FLOOR_HZ = 1e3
# A block with no measurable lag in the band fits its pole at the ceiling, which keeps it finite.
POLE_CEILING_HZ = 1e10


@dataclass
class Fit:
    name: str
    values: dict
    rms_magnitude: float            # relative, fitted over simulated
    rms_phase_deg: float
    worst_magnitude: float
    worst_phase_deg: float
    band: tuple                     # Hz, or s after enable for the wake-up envelope

    def summary(self):
        values = " ".join(f"{name}={value:.6g}" for name, value in self.values.items())
        if self.name == "wake":
            return (f"{self.name}: {values}; rms error {100 * self.rms_magnitude:.3g} % of the final amplitude "
                    f"over {self.band[0] * 1e6:.3g} to {self.band[1] * 1e6:.3g} us after enable "
                    f"(worst {100 * self.worst_magnitude:.3g} %)")
        return (f"{self.name}: {values}; rms error {100 * self.rms_magnitude:.3g} % and "
                f"{self.rms_phase_deg:.3g} deg over {self.band[0]:.3g} to {self.band[1]:.3g} Hz "
                f"(worst {100 * self.worst_magnitude:.3g} %, {self.worst_phase_deg:.3g} deg)")


# INPUT CHECKS

def response_in_band(name, frequency, value, band):
    """The points of a complex response inside band, checked for a usable sweep."""
    frequency = np.asarray(frequency, dtype=float)
    value = np.asarray(value, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != value.shape:
        raise MeasureError(f"{name}: frequency and response differ in length")
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{name}: the sweep needs two or more rising frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(value))):
        raise MeasureError(f"{name}: a point is not finite")
    low, high = band
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise MeasureError(f"{name}: the sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not "
                           f"cover the band {low:g} to {high:g} Hz")
    if np.count_nonzero(inside) < 6:
        raise MeasureError(f"{name}: fewer than six points between {low:g} and {high:g} Hz")
    if np.any(value[inside] == 0):
        raise MeasureError(f"{name}: the response is zero at some point")
    return frequency[inside], value[inside]


def judge(name, values, frequency, measured, fitted, band, magnitude_limit=MAGNITUDE_LIMIT,
          phase_limit_deg=PHASE_LIMIT_DEG):
    ratio = fitted / measured
    magnitude = np.abs(np.abs(ratio) - 1)
    phase = np.abs(np.degrees(np.angle(ratio)))
    fit = Fit(name, values, float(np.sqrt(np.mean(magnitude ** 2))), float(np.sqrt(np.mean(phase ** 2))),
              float(np.max(magnitude)), float(np.max(phase)), band)
    if not all(np.isfinite(value) for value in values.values()):
        raise MeasureError(f"{name}: a fitted value is not finite")
    if fit.rms_magnitude > magnitude_limit or fit.rms_phase_deg > phase_limit_deg:
        raise MeasureError(f"poor fit, {fit.summary()}")
    return fit


# LEAST SQUARES

def solve_linear(columns, target, weight):
    """Real coefficients x of sum(x_k * column_k) = target in the weighted least-squares sense."""
    matrix = np.column_stack(columns) * weight[:, None]
    rows = np.vstack([matrix.real, matrix.imag])
    right = np.concatenate([(target * weight).real, (target * weight).imag])
    scale = np.linalg.norm(rows, axis=0)
    if np.any(scale == 0):
        raise MeasureError("a fit column is all zero")
    solution, *_ = np.linalg.lstsq(rows / scale, right, rcond=None)
    return solution / scale


def relative_residual(fitted, measured):
    ratio = fitted / measured
    return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])


def refine(residual, start, iterations=ITERATIONS):
    """Levenberg-Marquardt on a real residual vector, with a forward-difference Jacobian."""
    x = np.asarray(start, dtype=float)
    current = residual(x)
    cost = float(current @ current)
    damping = 1e-3
    for _ in range(iterations):
        step_sizes = 1e-7 * np.maximum(np.abs(x), 1e-3)
        jacobian = np.column_stack([(residual(x + step * unit) - current) / step
                                    for step, unit in zip(step_sizes, np.eye(x.size))])
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ current
        improved = False
        while damping < 1e12:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
            trial = x + step
            trial_residual = residual(trial)
            trial_cost = float(trial_residual @ trial_residual)
            if np.isfinite(trial_cost) and trial_cost < cost:
                x, current, damping = trial, trial_residual, max(damping / 10, 1e-12)
                improved = cost - trial_cost > 1e-15 * max(cost, 1e-30)
                cost = trial_cost
                break
            damping *= 10
        if not improved:
            break
    return x


def pole_from(x):
    """A pole between the floor and the ceiling from an unbounded fit variable."""
    span = np.log(POLE_CEILING_HZ / POLE_FLOOR_HZ)
    return POLE_FLOOR_HZ * np.exp(span / (1 + np.exp(-x)))


def pole_to(pole):
    """Inverse of pole_from, with a pole outside the range or not positive started near the ceiling."""
    if not (np.isfinite(pole) and pole > 0):
        pole = 0.5 * POLE_CEILING_HZ
    share = np.log(np.clip(pole, 1.001 * POLE_FLOOR_HZ, 0.999 * POLE_CEILING_HZ) / POLE_FLOOR_HZ)
    share /= np.log(POLE_CEILING_HZ / POLE_FLOOR_HZ)
    return float(np.log(share / (1 - share)))


def positive(name, **values):
    for label, value in values.items():
        if not (np.isfinite(value) and value > 0):
            raise MeasureError(f"{name}: the fit gives {label} = {value:.4g}, which is not positive")


# RESPONSES

def single_pole(frequency, gain, pole_hz):
    return gain / (1 + 1j * frequency / pole_hz)


def two_poles(frequency, gain, pole1_hz, pole2_hz):
    return gain / ((1 + 1j * frequency / pole1_hz) * (1 + 1j * frequency / pole2_hz))


def band_pass(frequency, gain, pole_hz, highpass_hz):
    ratio = 1j * frequency / highpass_hz
    return gain * ratio / (1 + ratio) / (1 + 1j * frequency / pole_hz)


def series_rl(frequency, r, l):
    return r + 2j * np.pi * frequency * l


def series_rc_admittance(frequency, r, c):
    jwc = 2j * np.pi * frequency * c
    return jwc / (1 + jwc * r)


def parallel_gc(frequency, g, c):
    return g + 2j * np.pi * frequency * c


# FITS

def fit_single_pole(name, frequency, value, band):
    """Signed gain and one pole: 1/H = 1/g + s/(g p) is linear, then refined on relative error."""
    f, h = response_in_band(name, frequency, value, band)
    inverse_dc, inverse_slope = solve_linear([np.ones_like(f), 1j * f], 1 / h, np.abs(h))
    gain, variable = refine(lambda x: relative_residual(single_pole(f, x[0], pole_from(x[1])), h),
                            [1 / inverse_dc, pole_to(inverse_dc / inverse_slope if inverse_slope > 0 else np.inf)])
    values = {"gain": float(gain), "pole_hz": float(pole_from(variable))}
    return judge(name, values, f, h, single_pole(f, **values), band)


def fit_two_poles(name, frequency, value, band):
    """Signed gain and two real poles, started from the quadratic fit of 1/H."""
    f, h = response_in_band(name, frequency, value, band)
    a0, a1, a2 = solve_linear([np.ones_like(f), 1j * f, (1j * f) ** 2], 1 / h, np.abs(h))
    roots = np.roots([a2, a1, a0]) if a2 != 0 else np.array([])
    if roots.size == 2 and np.all(np.isreal(roots)) and np.all(roots.real < 0):
        poles = sorted(-roots.real)
    else:
        # Complex poles have no real pair, so the fit starts from a double pole of the same bandwidth.
        poles = [2 * a0 / a1] * 2 if a1 > 0 else [0.5 * POLE_CEILING_HZ] * 2
    x = refine(lambda x: relative_residual(two_poles(f, x[0], pole_from(x[1]), pole_from(x[2])), h),
               [1 / a0, pole_to(poles[0]), pole_to(poles[1] * 1.01)])
    first, second = sorted([float(pole_from(x[1])), float(pole_from(x[2]))])
    values = {"gain": float(x[0]), "pole1_hz": first, "pole2_hz": second}
    return judge(name, values, f, h, two_poles(f, **values), band)


def fit_band_pass(name, frequency, value, band):
    """Positive gain, low-pass pole and high-pass corner of a coupled follower.

    1/H = c0 + c1/s + c2*s with c0 = (1 + h/p)/g, c1 = h/g, c2 = 1/(g p), solved for g first.
    """
    f, h = response_in_band(name, frequency, value, band)
    c0, c1, c2 = solve_linear([np.ones_like(f), 1 / (1j * f), 1j * f], 1 / h, np.abs(h))
    discriminant = c0 ** 2 - 4 * c1 * c2
    gain = 2 / (c0 + np.sqrt(discriminant)) if c2 > 0 and discriminant > 0 else 1 / c0
    pole = 1 / (gain * c2) if c2 > 0 else 0.5 * POLE_CEILING_HZ
    highpass = c1 * gain
    positive(name, gain=gain, highpass_hz=highpass)
    x = refine(lambda x: relative_residual(band_pass(f, x[0], pole_from(x[1]), np.exp(x[2])), h),
               [gain, pole_to(pole), np.log(highpass)])
    values = {"gain": float(x[0]), "pole_hz": float(pole_from(x[1])), "highpass_hz": float(np.exp(x[2]))}
    positive(name, gain=values["gain"])
    return judge(name, values, f, h, band_pass(f, **values), band)


def fit_series_rl(name, frequency, value, band):
    """Output impedance as R + jwL, weighted for relative error."""
    f, z = response_in_band(name, frequency, value, band)
    r, l = solve_linear([np.ones_like(f), 2j * np.pi * f], z, 1 / np.abs(z))
    r, l = refine(lambda x: relative_residual(series_rl(f, x[0], x[1]), z), [r, l])
    values = {"r": float(r), "l": float(l)}
    positive(name, r=values["r"])
    return judge(name, values, f, z, series_rl(f, **values), band)


def fit_series_rc(name, frequency, value, band):
    """Admittance of a series R and C, from 1/Y = R + 1/(jwC)."""
    f, y = response_in_band(name, frequency, value, band)
    r, elastance = solve_linear([np.ones_like(f), 1 / (2j * np.pi * f)], 1 / y, np.abs(y))
    positive(name, c=1 / elastance if elastance else 0.0)
    r, log_c = refine(lambda x: relative_residual(series_rc_admittance(f, x[0], np.exp(x[1])), y),
                      [r, np.log(1 / elastance)])
    if r < 0:
        # A passive array has no negative series resistance, so a small lead from another path
        # is left in the fit error with R held at zero.
        r = 0.0
        (log_c,) = refine(lambda x: relative_residual(series_rc_admittance(f, 0.0, np.exp(x[0])), y), [log_c])
    values = {"r": float(r), "c": float(np.exp(log_c))}
    return judge(name, values, f, y, series_rc_admittance(f, **values), band)


def fit_dummy(name, frequency, seen, through, band):
    """G and C that the conveyor does not see of what the array passes on.

    seen = through - (G + jwC) is linear in both, with through given at every frequency. Either may
    take any sign. The share is 2 % of seen, so it is judged alone as well as in seen, which is the
    admittance that sets the trim.
    """
    f, y = response_in_band(name, frequency, seen, band)
    _, through = response_in_band(f"{name} array", frequency, through, band)
    g, c = solve_linear([np.ones_like(f), 2j * np.pi * f], through - y, 1 / np.abs(y))
    values = {"c": float(c), "g": float(g)}
    judge(f"{name} share", values, f, through - y, parallel_gc(f, **values), band,
          SMALL_MAGNITUDE_LIMIT, SMALL_PHASE_LIMIT_DEG)
    return judge(name, values, f, y, through - parallel_gc(f, **values), band)


def fit_excitation(name, frequency, other, main, band):
    """G and C of a small path beside a main one, judged alone and on their sum, which sets the residual."""
    f, y = response_in_band(name, frequency, other, band)
    _, main = response_in_band(f"{name} main path", frequency, main, band)
    g, c = solve_linear([np.ones_like(f), 2j * np.pi * f], y, 1 / np.abs(main))
    values = {"c": float(c), "g": float(g)}
    judge(f"{name} alone", values, f, y, parallel_gc(f, **values), band, SMALL_MAGNITUDE_LIMIT, SMALL_PHASE_LIMIT_DEG)
    return judge(name, values, f, main + y, main + parallel_gc(f, **values), band)


# WAKE-UP ENVELOPE

def envelope(time, value, frequency, start, stop):
    """Tone amplitude and offset in each whole period from start, as (middles, amplitudes, offsets)."""
    period = 1 / frequency
    count = int(np.floor((stop - start) * frequency * (1 + 1e-9)))
    if count < 6:
        raise MeasureError(f"{start:g} to {stop:g} s holds fewer than six periods")
    middles, amplitudes, offsets = [], [], []
    for index in range(count):
        end = start + (index + 1) * period
        tone = fit_harmonics(time, value, frequency, end - period, end, 3)[0]
        middles.append(end - 0.5 * period)
        amplitudes.append(tone.amplitude)
        offsets.append(tone.offset)
    return np.array(middles), np.array(amplitudes), np.array(offsets)


def wake_envelope(time, delay, tau):
    return np.where(time > delay, 1 - np.exp(-np.maximum(time - delay, 0) / tau), 0.0)


def window_mean(time, delay, tau, window):
    """The envelope averaged over a window centred on each time, as a tone fit over it sees it."""
    offsets = window * ((np.arange(WINDOW_SAMPLES) + 0.5) / WINDOW_SAMPLES - 0.5)
    return np.mean([wake_envelope(time + offset, delay, tau) for offset in offsets], axis=0)


def fit_wake(name, time, share, window):
    """Delay and time constant of share = 1 - exp(-(t - delay)/tau), with t counted from enable.

    Each share is the amplitude over one window, so the fit compares it with the envelope's mean
    over that window. The start comes from a coarse grid, because the envelope's corner at the
    delay leaves flat regions in the least-squares surface where a local step finds no way down.
    """
    time = np.asarray(time, dtype=float)
    share = np.asarray(share, dtype=float)
    if time.ndim != 1 or time.shape != share.shape or time.size < 6:
        raise MeasureError(f"{name}: fewer than six envelope points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(share))):
        raise MeasureError(f"{name}: an envelope point is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{name}: the envelope times do not rise")
    if not np.any(share > 0.5) or share[0] > 0.5:
        raise MeasureError(f"{name}: the envelope does not rise through half of its final value")
    span = time[-1] - time[0]
    delays = np.linspace(0, time[-1], 121)
    taus = span * np.logspace(-3, 0, 61)
    costs = [[float(np.sum((window_mean(time, delay, tau, window) - share) ** 2)) for tau in taus]
             for delay in delays]
    best_delay, best_tau = np.unravel_index(np.argmin(costs), (delays.size, taus.size))
    start = [np.log(max(delays[best_delay], 1e-3 * span)), np.log(taus[best_tau])]
    x = refine(lambda x: window_mean(time, np.exp(x[0]), np.exp(x[1]), window) - share, start)
    values = {"delay_s": float(np.exp(x[0])), "tau_s": float(np.exp(x[1]))}
    error = window_mean(time, values["delay_s"], values["tau_s"], window) - share
    fit = Fit(name, values, float(np.sqrt(np.mean(error ** 2))), 0.0, float(np.max(np.abs(error))), 0.0,
              (float(time[0]), float(time[-1])))
    if fit.rms_magnitude > ENVELOPE_LIMIT:
        raise MeasureError(f"poor fit, {fit.summary()}")
    return fit
