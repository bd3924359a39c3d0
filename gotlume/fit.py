"""Pole fit of a step response."""

from dataclasses import asdict, dataclass

import numpy as np
from scipy.optimize import least_squares
from scipy.signal import lfilter

from gotlume.waveform import WaveformError

PS = 1e-12
GRID = 0.25e-12
SETTLE_TOLERANCE = 0.05
RESIDUAL_LIMIT = 0.05
RATIOS = (1.0, 2.0, 5.0, 20.0)


@dataclass(frozen=True)
class StepFit:
    delay: float
    fast: float
    slow: float
    initial: float
    final: float
    residual: float

    def as_dict(self):
        return asdict(self)


def response(t, delay, poles, load=0.0):
    """Unit step response of real poles in cascade, starting delay after t = 0."""
    t = np.asarray(t, dtype=float)
    poles = [tau for tau in (*poles, load) if tau > 0]
    if not poles:
        return (t >= delay).astype(float)

    # Take the first pole exactly, then the others on a fine grid
    grid = np.arange(min(t[0], delay), t[-1] + 2 * GRID, GRID)
    since = np.maximum(grid - delay, 0.0)
    y = 1.0 - np.exp(-since / poles[0])
    for tau in poles[1:]:
        # Exact update for an input that is linear between grid points
        decay = np.exp(-GRID / tau)
        share = tau / GRID * (1.0 - decay)
        y = lfilter([1.0 - share, share - decay], [1.0, -decay], y)
    return np.interp(t, grid, y)


def fit_step(t, y, edge, hold, before=None, load=0.0):
    """Delay and two real poles of the step at edge, from edge - before to edge + hold.

    The initial level is the median over the time before the edge and the final level the median over the
    middle half of the hold, as the burst's pulses take theirs. A record that ends inside the window, or a
    step that has not settled within the hold, raises WaveformError.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    before = hold / 2 if before is None else before
    if t.ndim != 1 or t.shape != y.shape or t.size < 3:
        raise WaveformError(f"time has shape {t.shape} and the signal {y.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise WaveformError("time or signal holds NaN or inf")
    if np.any(np.diff(t) <= 0):
        raise WaveformError("time does not increase strictly")
    start, stop = edge - before, edge + hold
    if t[0] > start or t[-1] < stop:
        raise WaveformError(
            f"the record runs from {t[0]:.6g} s to {t[-1]:.6g} s and does not hold the step's window,"
            f" {start:.6g} s to {stop:.6g} s"
        )

    # Resample the window evenly
    count = int(round((stop - start) / 1e-12)) + 1
    times = np.linspace(start, stop, count)
    values = np.interp(times, t, y)

    # Normalise by the levels before and after
    initial = float(np.median(values[times <= edge]))
    middle = (times >= edge + hold / 4) & (times <= edge + 3 * hold / 4)
    final = float(np.median(values[middle]))
    step = final - initial
    scale = max(abs(initial), abs(final))
    if scale == 0 or abs(step) < 1e-3 * scale:
        raise WaveformError(f"no step at {edge:.6g} s: level {initial:.6g} before and {final:.6g} after")
    level = (values - initial) / step

    # Refuse a step that has not settled in the second half of the hold
    late = times >= edge + hold / 2
    wander = float(np.max(np.abs(level[late] - 1.0)))
    if wander > SETTLE_TOLERANCE:
        raise WaveformError(
            f"the step at {edge:.6g} s has not settled: it strays {100 * wander:.1f}% of its height from the"
            f" final level in the second half of the {hold:.6g} s hold"
        )

    # Guess from the 10, 50 and 90% times
    since = times - edge
    marks = [float(since[np.argmax(level >= share)]) for share in (0.1, 0.5, 0.9)]
    rise = max(marks[2] - marks[0], 2e-12)
    guesses = []
    for ratio in RATIOS:
        # Two poles of ratio r rise 10-90% in about 2.2 times their root sum of squares
        fast = rise / 2.2 / np.sqrt(1 + ratio**2)
        slow = fast * ratio
        guesses.append((marks[1] - 0.7 * (fast + slow), fast, slow))

    # Fit from each guess and keep the best
    # Work in picoseconds, because in seconds the finite-difference steps fell below the grid and the fit stalled.
    def error(parameters):
        delay, first, second = np.asarray(parameters) * PS
        return response(since, delay, (first, second), load) - level

    lower = np.array([-before, 0.05e-12, 0.05e-12]) / PS
    upper = np.array([hold, hold, hold]) / PS
    best = None
    for guess in guesses:
        guess = np.clip(np.asarray(guess) / PS, lower + 1e-3, upper - 1e-3)
        found = least_squares(error, guess, bounds=(lower, upper), xtol=1e-10, ftol=1e-12)
        if best is None or found.cost < best.cost:
            best = found
    delay, first, second = best.x * PS
    residual = float(np.sqrt(np.mean(best.fun**2)))
    if residual > RESIDUAL_LIMIT:
        raise WaveformError(
            f"two poles fit the step at {edge:.6g} s only to {100 * residual:.1f}% rms of its height"
        )
    fast, slow = sorted((float(first), float(second)))
    if response([hold], delay, (fast, slow), load)[0] < 1 - SETTLE_TOLERANCE / 5:
        raise WaveformError(f"the fitted poles, {fast:.4g} s and {slow:.4g} s, do not settle within the {hold:.6g} s hold")
    return StepFit(float(delay), fast, slow, initial, final, residual)
