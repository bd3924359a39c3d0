"""Edge, pulse and settling measurements."""

from dataclasses import dataclass

import numpy as np

from gotlume.waveform import WaveformError


@dataclass(frozen=True)
class Pulse:
    start: float
    stop: float
    high: float
    rise: float
    fall: float
    width: float


def _samples(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape:
        raise WaveformError(f"time has shape {t.shape} and the signal {y.shape}")
    if t.size < 2:
        raise WaveformError(f"{t.size} samples, at least 2 needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise WaveformError("time or signal holds NaN or inf")
    if np.any(np.diff(t) <= 0):
        raise WaveformError("time does not increase strictly")
    return t, y


def _seconds(value):
    return f"{value:.6g} s"


def crossings(t, y, level, direction):
    t, y = _samples(t, y)
    above = y > level

    # Pick the segments that cross
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f"direction must be 'rise' or 'fall', not {direction!r}")

    # Interpolate inside each segment
    t0, t1 = t[index], t[index + 1]
    y0, y1 = y[index], y[index + 1]
    return t0 + (level - y0) * (t1 - t0) / (y1 - y0)


def first_crossing(t, y, level, direction):
    times = crossings(t, y, level, direction)
    if times.size == 0:
        raise WaveformError(f"no {direction} crossing of {level:.6g}")
    return float(times[0])


def median_between(t, y, start, stop):
    t, y = _samples(t, y)
    inside = (t >= start) & (t <= stop)
    if not inside.any():
        raise WaveformError(f"no samples between {_seconds(start)} and {_seconds(stop)}")
    return float(np.median(y[inside]))


def average(t, y, start, stop):
    t, y = _samples(t, y)
    if not start < stop:
        raise WaveformError(f"window {_seconds(start)} to {_seconds(stop)} is empty")
    if not t[0] <= start < stop <= t[-1]:
        raise WaveformError(
            f"window {_seconds(start)} to {_seconds(stop)} is not inside the record,"
            f" {_seconds(t[0])} to {_seconds(t[-1])}"
        )

    # Add interpolated ends
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))

    # Integrate by trapezoids
    area = np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2
    return float(area / (stop - start))


def pulses(t, y, low, start=None, stop=None):
    t, y = _samples(t, y)

    # Cut to the window
    start = t[0] if start is None else start
    stop = t[-1] if stop is None else stop
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise WaveformError(f"fewer than 2 samples between {_seconds(start)} and {_seconds(stop)}")
    t, y = t[inside], y[inside]

    # Find the provisional crossings
    peak = y.max()
    if peak <= low:
        return []
    threshold = low + (peak - low) / 2
    if y[0] > threshold:
        raise WaveformError(f"a pulse is already high at the window's start, {_seconds(t[0])}")
    if y[-1] > threshold:
        raise WaveformError(f"a pulse is cut by the window's end, {_seconds(t[-1])}")
    rises = crossings(t, y, threshold, "rise")
    falls = crossings(t, y, threshold, "fall")

    # Measure each pulse between its neighbours
    found = []
    for index, (rise_mark, fall_mark) in enumerate(zip(rises, falls)):
        before = falls[index - 1] if index > 0 else t[0]
        after = rises[index + 1] if index + 1 < len(rises) else t[-1]
        found.append(_pulse(t, y, low, rise_mark, fall_mark, before, after))
    return found


def _pulse(t, y, low, rise_mark, fall_mark, before, after):
    first = max(int(np.searchsorted(t, before)) - 1, 0)
    last = int(np.searchsorted(t, after, side="right")) + 1
    t, y = t[first:last], y[first:last]
    name = f"pulse rising near {_seconds(rise_mark)}"

    # Set levels from the middle half
    quarter = (fall_mark - rise_mark) / 4
    try:
        high = median_between(t, y, rise_mark + quarter, fall_mark - quarter)
    except WaveformError as error:
        raise WaveformError(f"{name}: {error}") from None
    if high <= low:
        raise WaveformError(f"{name}: high level {high:.6g} is not above low {low:.6g}")
    swing = high - low
    level10 = low + 0.1 * swing
    level50 = low + 0.5 * swing
    level90 = low + 0.9 * swing

    # Measure the rising edge
    # Take the last 10% and 50% crossings before the provisional one, so that ringing
    # near the low level cannot lengthen the edge.
    start = _last(crossings(t, y, level50, "rise"), before, rise_mark, name, "rising 50%")
    rise10 = _last(crossings(t, y, level10, "rise"), before, start, name, "rising 10%")
    rise90 = _first(crossings(t, y, level90, "rise"), start, fall_mark, name, "rising 90%")

    # Measure the falling edge
    stop = _first(crossings(t, y, level50, "fall"), fall_mark, after, name, "falling 50%")
    fall90 = _last(crossings(t, y, level90, "fall"), rise_mark, stop, name, "falling 90%")
    fall10 = _first(crossings(t, y, level10, "fall"), stop, after, name, "falling 10%")

    return Pulse(
        start=float(start),
        stop=float(stop),
        high=high,
        rise=float(rise90 - rise10),
        fall=float(fall10 - fall90),
        width=float(stop - start),
    )


def _between(times, since, until, name, edge):
    chosen = times[(times >= since) & (times <= until)]
    if chosen.size == 0:
        raise WaveformError(
            f"{name}: no {edge} crossing between {_seconds(since)} and {_seconds(until)}"
        )
    return chosen


def _first(times, since, until, name, edge):
    return _between(times, since, until, name, edge)[0]


def _last(times, since, until, name, edge):
    return _between(times, since, until, name, edge)[-1]


def count_pulses(t, y, low, swing):
    t, y = _samples(t, y)
    if swing <= 0:
        raise ValueError(f"swing must be positive, not {swing}")
    upper = low + 0.8 * swing
    lower = low + 0.2 * swing

    # Count with hysteresis
    # A signal that starts above upper has not risen, so its first fall is not counted.
    high = y[0] > upper
    risen = False
    count = 0
    for value in y.tolist():
        if not high and value > upper:
            high = True
            risen = True
        elif high and value < lower:
            high = False
            if risen:
                count += 1
    return count


def wake_time(t, y, t_enable, final, tolerance=0.1):
    t, y = _samples(t, y)
    if final == 0:
        raise WaveformError("final value is zero, so the settling band has no width")
    if tolerance <= 0:
        raise ValueError(f"tolerance must be positive, not {tolerance}")
    if not t[0] <= t_enable < t[-1]:
        raise WaveformError(
            f"enable at {_seconds(t_enable)} is outside the record,"
            f" {_seconds(t[0])} to {_seconds(t[-1])}"
        )
    band = tolerance * abs(final)

    # Take the record from the enable on
    later = t > t_enable
    times = np.concatenate(([t_enable], t[later]))
    values = np.concatenate(([np.interp(t_enable, t, y)], y[later]))
    outside = np.abs(values - final) > band
    if outside[-1]:
        raise WaveformError(
            f"signal ends at {values[-1]:.6g}, outside {final:.6g} +/- {band:.6g},"
            " so the wake-up time is undecided"
        )
    if not outside.any():
        return 0.0

    # Interpolate the last entry into the band
    index = np.nonzero(outside)[0][-1]
    edge = final + band if values[index] > final else final - band
    t0, t1 = times[index], times[index + 1]
    y0, y1 = values[index], values[index + 1]
    return float(t0 + (edge - y0) * (t1 - t0) / (y1 - y0) - t_enable)


def handover(t, emitter, dummy, first_edge, last_edge, hold=5e-9, settle=1e-9):
    """Least summed switch current from the first data edge to settle after the last,
    in % of its held value, and the time of that least value."""
    t, emitter = _samples(t, emitter)
    _, dummy = _samples(t, dummy)
    if not first_edge < last_edge:
        raise WaveformError(f"first edge {_seconds(first_edge)} is not before the last, {_seconds(last_edge)}")
    stop = last_edge + settle
    if not t[0] <= first_edge - hold or stop > t[-1]:
        raise WaveformError(
            f"window {_seconds(first_edge - hold)} to {_seconds(stop)} is not inside the record,"
            f" {_seconds(t[0])} to {_seconds(t[-1])}"
        )

    # Take out the bias held with data low
    bias = median_between(t, emitter, first_edge - hold, first_edge)
    summed = emitter + dummy - bias
    held = median_between(t, summed, first_edge - hold, first_edge)
    if held <= 0:
        raise WaveformError(f"summed switch current before the first edge is {held:.6g}, not positive")

    # Find the least value in the burst
    inside = np.nonzero((t >= first_edge) & (t <= stop))[0]
    least = inside[np.argmin(summed[inside])]
    return float(100 * summed[least] / held), float(t[least])


def excursion(t, vdd, nodes, start):
    """Largest excursion of any node beyond vss (0 V) and vdd from start on, with the
    node's name; 0 when every node stays between the rails."""
    t, vdd = _samples(t, vdd)
    if not t[0] <= start < t[-1]:
        raise WaveformError(f"start {_seconds(start)} is outside the record, {_seconds(t[0])} to {_seconds(t[-1])}")
    if not nodes:
        raise WaveformError("no node to check")
    later = t >= start
    worst, worst_name = 0.0, None
    for name, volts in nodes.items():
        _, volts = _samples(t, volts)
        beyond = float(np.max(np.maximum(volts[later] - vdd[later], -volts[later])))
        if worst_name is None or beyond > worst:
            worst, worst_name = beyond, name
    return max(worst, 0.0), worst_name


def centres(t, data, found):
    """Offset of each pulse's centre from its data pulse's centre: the mean of the
    pulse's two 50% crossings less the mean of the data's zero crossings."""
    t, data = _samples(t, data)
    rises = crossings(t, data, 0.0, "rise")
    falls = crossings(t, data, 0.0, "fall")
    offsets = []
    used = set()
    for pulse in found:
        name = f"pulse rising near {_seconds(pulse.start)}"

        # Take the last data rise before the pulse and the first fall after it
        earlier = np.nonzero(rises < pulse.start)[0]
        if earlier.size == 0:
            raise WaveformError(f"{name}: no data rise before it")
        index = int(earlier[-1])
        if index in used:
            raise WaveformError(f"{name}: its data pulse already has a pulse")
        used.add(index)
        later = falls[falls > rises[index]]
        if later.size == 0:
            raise WaveformError(f"{name}: no data fall after its data rise")
        if later[0] > pulse.stop:
            raise WaveformError(f"{name}: its data pulse ends after the pulse does")
        offsets.append(float((pulse.start + pulse.stop) / 2 - (rises[index] + later[0]) / 2))
    return offsets


@dataclass(frozen=True)
class Flatness:
    level: str
    start: float
    stop: float
    drift: float


def flatness(t, y, data, low, found, settle=300e-12, end=None):
    """Largest departure of each pulse top and each following low level from its value
    at the next data edge, from settle after the level's 50% crossing to that edge, in
    parts of the pulse's swing. The last low level runs to end, or the record's end."""
    t, y = _samples(t, y)
    _, data = _samples(t, data)
    end = t[-1] if end is None else end
    rises = crossings(t, data, 0.0, "rise")
    falls = crossings(t, data, 0.0, "fall")
    results = []
    for pulse in found:
        swing = pulse.high - low
        if swing <= 0:
            raise WaveformError(f"pulse rising near {_seconds(pulse.start)} has no swing")

        # Hold the top until the data falls, and the low level until it rises again
        top_end = falls[falls > pulse.start]
        if top_end.size == 0 or top_end[0] > pulse.stop:
            raise WaveformError(f"pulse rising near {_seconds(pulse.start)}: no data fall inside it")
        next_rise = rises[rises > pulse.stop]
        low_end = next_rise[0] if next_rise.size else end
        for level, since, until in (("top", pulse.start, top_end[0]), ("low", pulse.stop, low_end)):
            since = since + settle
            if not since < until <= t[-1]:
                raise WaveformError(
                    f"pulse rising near {_seconds(pulse.start)}: {level} window"
                    f" {_seconds(since)} to {_seconds(until)} is empty or outside the record"
                )
            inside = (t > since) & (t < until)
            held = float(np.interp(until, t, y))
            values = np.concatenate(([np.interp(since, t, y)], y[inside]))
            drift = float(np.max(np.abs(values - held)) / swing)
            results.append(Flatness(level, float(since), float(until), drift))
    return results
