"""Pole fit of a step response."""

import numpy as np
import pytest

from gotlume.fit import fit_step, response
from gotlume.waveform import WaveformError

PS = 1e-12
NS = 1e-9
MA = 1e-3
BIT = 1.25 * NS


def poles_step(t, delay, poles):
    # Partial fractions of distinct real poles, independent of the fit's own response
    x = np.maximum(t - delay, 0.0)
    y = np.ones_like(t)
    for index, tau in enumerate(poles):
        weight = np.prod([tau / (tau - other) for other_index, other in enumerate(poles) if other_index != index])
        y -= weight * np.exp(-x / tau)
    return y


def record(delay, poles, low=8 * MA, high=40 * MA, edge=2 * NS, stop=4 * NS, falling=False):
    # Uneven steps, as ngspice writes them
    steps = np.where(np.arange(4000) % 3 == 0, 2 * PS, 3.5 * PS)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t <= stop]
    shape = poles_step(t - edge, delay, poles)
    y = high - (high - low) * shape if falling else low + (high - low) * shape
    return t, y, edge


# Known poles

def test_two_poles_recovered():
    t, y, edge = record(150 * PS, (20 * PS, 50 * PS))
    fit = fit_step(t, y, edge, BIT)
    assert fit.delay == pytest.approx(150 * PS, abs=1.5 * PS)
    assert fit.fast == pytest.approx(20 * PS, rel=0.05)
    assert fit.slow == pytest.approx(50 * PS, rel=0.05)
    assert fit.initial == pytest.approx(8 * MA, rel=1e-9)
    assert fit.final == pytest.approx(40 * MA, rel=1e-3)
    assert fit.residual < 0.005


def test_falling_step_recovered():
    t, y, edge = record(80 * PS, (15 * PS, 40 * PS), falling=True)
    fit = fit_step(t, y, edge, BIT)
    assert fit.delay == pytest.approx(80 * PS, abs=1.5 * PS)
    assert fit.fast == pytest.approx(15 * PS, rel=0.05)
    assert fit.slow == pytest.approx(40 * PS, rel=0.05)
    assert fit.initial == pytest.approx(40 * MA, rel=1e-9)
    assert fit.final == pytest.approx(8 * MA, rel=1e-3)


def test_load_pole_taken_out():
    t, y, edge = record(120 * PS, (25 * PS, 45 * PS, 12.5 * PS))
    fit = fit_step(t, y, edge, BIT, load=12.5 * PS)
    assert fit.fast == pytest.approx(25 * PS, rel=0.05)
    assert fit.slow == pytest.approx(45 * PS, rel=0.05)
    assert fit.delay == pytest.approx(120 * PS, abs=1.5 * PS)


def test_poles_in_either_order():
    first = fit_step(*record(100 * PS, (18 * PS, 60 * PS)), BIT)
    second = fit_step(*record(100 * PS, (60 * PS, 18 * PS)), BIT)
    assert first.fast == pytest.approx(second.fast, rel=1e-3)
    assert first.slow == pytest.approx(second.slow, rel=1e-3)
    assert first.delay == pytest.approx(second.delay, abs=0.1 * PS)
    assert first.fast == pytest.approx(18 * PS, rel=0.05)
    assert first.slow == pytest.approx(60 * PS, rel=0.05)


def test_response_of_equal_poles():
    t = np.arange(0.0, 1 * NS, 1 * PS)
    tau = 40 * PS
    x = np.maximum(t - 100 * PS, 0.0)
    expected = 1 - (1 + x / tau) * np.exp(-x / tau)
    assert response(t, 100 * PS, (tau, tau)) == pytest.approx(expected, abs=1e-4)


# Records that must fail

def test_truncated_step_fails():
    t, y, edge = record(150 * PS, (20 * PS, 50 * PS), stop=2.3 * NS)
    with pytest.raises(WaveformError, match="does not hold the step's window"):
        fit_step(t, y, edge, BIT)


def test_unsettled_step_fails():
    t, y, edge = record(150 * PS, (200 * PS, 400 * PS), stop=4 * NS)
    with pytest.raises(WaveformError, match="has not settled"):
        fit_step(t, y, edge, BIT)


def test_flat_record_fails():
    t, _, edge = record(150 * PS, (20 * PS, 50 * PS))
    with pytest.raises(WaveformError, match="no step"):
        fit_step(t, np.full_like(t, 8 * MA), edge, BIT)


def test_garbled_record_fails():
    t, y, edge = record(150 * PS, (20 * PS, 50 * PS))
    y[len(y) // 2] = np.nan
    with pytest.raises(WaveformError, match="NaN"):
        fit_step(t, y, edge, BIT)
