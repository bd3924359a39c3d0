"""Edge, pulse and settling measurements."""

import math
from pathlib import Path

import numpy as np
import pytest

from gotlume.measure import (
    Pulse,
    average,
    centres,
    count_pulses,
    crossings,
    excursion,
    first_crossing,
    flatness,
    handover,
    median_between,
    pulses,
    wake_time,
)
from gotlume.waveform import WaveformError, read

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
NS = 1e-9
MA = 1e-3


def trapezoids(t, low, shapes):
    # Each shape is (50% start, 50% width, high, 10-90% rise, 10-90% fall). A linear
    # edge runs from 0 to 100% in 1.25 times its 10-90% time, so half of it is rise / 1.6.
    y = np.full_like(t, low)
    for start, width, high, rise, fall in shapes:
        stop = start + width
        corners = [start - rise / 1.6, start + rise / 1.6, stop - fall / 1.6, stop + fall / 1.6]
        y += np.interp(t, corners, [0.0, high - low, high - low, 0.0])
    return y


def fine_time(stop=25 * NS):
    return np.arange(0.0, stop, 1 * PS)


# Edges

def test_linear_edge():
    t = fine_time(5 * NS)
    y = trapezoids(t, 8 * MA, [(1 * NS, 1.25 * NS, 40 * MA, 100 * PS, 100 * PS)])
    [pulse] = pulses(t, y, 8 * MA)
    assert pulse.rise == pytest.approx(100 * PS, rel=1e-6)
    assert pulse.fall == pytest.approx(100 * PS, rel=1e-6)
    assert pulse.high == pytest.approx(40 * MA, rel=1e-9)
    assert pulse.start == pytest.approx(1 * NS, rel=1e-6)
    assert pulse.stop == pytest.approx(2.25 * NS, rel=1e-6)
    assert pulse.width == pytest.approx(1.25 * NS, rel=1e-6)


def test_single_pole_edges():
    t = fine_time(12 * NS)
    on, off = 2 * NS, 7 * NS
    tau_rise, tau_fall = 50 * PS, 80 * PS
    level = np.where(t >= on, 1 - np.exp(-(t - on) / tau_rise), 0.0)
    settled = 1 - math.exp(-(off - on) / tau_rise)
    level = np.where(t >= off, settled * np.exp(-(t - off) / tau_fall), level)
    y = 8 * MA + 32 * MA * level

    [pulse] = pulses(t, y, 8 * MA)
    assert pulse.rise == pytest.approx(tau_rise * math.log(9), rel=1e-3)
    assert pulse.rise == pytest.approx(2.197 * tau_rise, rel=1e-3)
    assert pulse.fall == pytest.approx(tau_fall * math.log(9), rel=1e-3)
    assert pulse.start == pytest.approx(on + tau_rise * math.log(2), abs=0.1 * PS)
    assert pulse.stop == pytest.approx(off + tau_fall * math.log(2), abs=0.1 * PS)


@pytest.mark.parametrize("rise, fall", [(100 * PS, 200 * PS), (200 * PS, 100 * PS)])
def test_unequal_edges(rise, fall):
    t = fine_time(6 * NS)
    y = trapezoids(t, 8 * MA, [(2 * NS, 1.25 * NS, 40 * MA, rise, fall)])
    [pulse] = pulses(t, y, 8 * MA)
    assert pulse.rise == pytest.approx(rise, rel=1e-6)
    assert pulse.fall == pytest.approx(fall, rel=1e-6)
    assert pulse.width == pytest.approx(1.25 * NS, rel=1e-6)


def test_high_level_ignores_overshoot():
    t = fine_time(6 * NS)
    y = trapezoids(t, 8 * MA, [(2 * NS, 1.25 * NS, 40 * MA, 100 * PS, 100 * PS)])
    top = 2 * NS + 100 * PS / 1.6
    y += np.where(t >= top, 8 * MA * np.exp(-(t - top) / (50 * PS)), 0.0)
    [pulse] = pulses(t, y, 8 * MA)
    assert pulse.high == pytest.approx(40 * MA, rel=1e-4)
    assert pulse.rise == pytest.approx(100 * PS, rel=1e-6)
    assert pulse.width == pytest.approx(1.25 * NS, abs=0.01 * PS)


def test_high_level_from_middle_half():
    t = fine_time(6 * NS)
    y = trapezoids(t, 8 * MA, [(2 * NS, 2 * NS, 40 * MA, 50 * PS, 50 * PS)])

    # Raise both ends of the top, so that the whole top has a median of 44 mA
    y[(t > 2.05 * NS) & (t < 2.6 * NS)] += 8 * MA
    y[(t > 3.4 * NS) & (t < 3.95 * NS)] += 4 * MA
    [pulse] = pulses(t, y, 8 * MA)
    assert pulse.high == pytest.approx(40 * MA, rel=1e-9)
    assert pulse.width == pytest.approx(2 * NS, abs=0.01 * PS)


def test_edges_ignore_glitches():
    t = fine_time(6 * NS)
    y = trapezoids(t, 8 * MA, [(2 * NS, 1.25 * NS, 40 * MA, 100 * PS, 200 * PS)])

    # Add glitches to 15% before and after the pulse, and a dip to 85% on top
    y[(t > 1.6 * NS) & (t < 1.7 * NS)] = 8 * MA + 0.15 * 32 * MA
    y[(t > 3.6 * NS) & (t < 3.7 * NS)] = 8 * MA + 0.15 * 32 * MA
    y[(t > 2.2 * NS) & (t < 2.25 * NS)] = 8 * MA + 0.85 * 32 * MA
    y[(t > 3.0 * NS) & (t < 3.05 * NS)] = 8 * MA + 0.85 * 32 * MA
    [pulse] = pulses(t, y, 8 * MA)
    assert pulse.rise == pytest.approx(100 * PS, rel=1e-6)
    assert pulse.fall == pytest.approx(200 * PS, rel=1e-6)
    assert pulse.width == pytest.approx(1.25 * NS, abs=0.01 * PS)


# Pulse trains

HIGHS = [40, 36, 40, 26, 40, 40, 30, 40]


@pytest.mark.parametrize("duty", [0.4, 0.6])
def test_pulse_train_duty(duty):
    t = fine_time(25 * NS)
    period = 2.5 * NS
    starts = [3 * NS + index * period for index in range(8)]
    shapes = [
        (start, duty * period, high * MA, 150 * PS, 120 * PS)
        for start, high in zip(starts, HIGHS)
    ]
    y = trapezoids(t, 8 * MA, shapes)

    found = pulses(t, y, 8 * MA, start=2 * NS, stop=24 * NS)
    assert len(found) == 8
    for pulse, start, high in zip(found, starts, HIGHS):
        assert pulse.high == pytest.approx(high * MA, rel=1e-9)
        assert pulse.start == pytest.approx(start, abs=0.01 * PS)
        assert pulse.width == pytest.approx(duty * period, abs=0.01 * PS)
        assert pulse.rise == pytest.approx(150 * PS, rel=1e-6)
        assert pulse.fall == pytest.approx(120 * PS, rel=1e-6)
    gaps = np.diff([pulse.start for pulse in found])
    assert gaps == pytest.approx([period] * 7, abs=0.01 * PS)


def test_levels_ignore_glitch_below_threshold():
    t = fine_time(10 * NS)
    shapes = [(2 * NS, 1.25 * NS, 40 * MA, 100 * PS, 100 * PS),
              (5 * NS, 1.25 * NS, 26 * MA, 100 * PS, 100 * PS)]
    y = trapezoids(t, 8 * MA, shapes)

    # Reach 20 mA, over the second pulse's 50% level but under the provisional 24 mA
    y[(t > 4.5 * NS) & (t < 4.6 * NS)] = 20 * MA
    y[(t > 6.7 * NS) & (t < 6.8 * NS)] = 20 * MA
    first, second = pulses(t, y, 8 * MA)
    assert second.start == pytest.approx(5 * NS, abs=0.01 * PS)
    assert second.width == pytest.approx(1.25 * NS, abs=0.01 * PS)
    assert second.rise == pytest.approx(100 * PS, rel=1e-6)
    assert second.fall == pytest.approx(100 * PS, rel=1e-6)


def test_window_selects_pulses():
    t = fine_time(25 * NS)
    shapes = [(3 * NS + index * 2.5 * NS, 1.25 * NS, 40 * MA, 100 * PS, 100 * PS)
              for index in range(8)]
    y = trapezoids(t, 8 * MA, shapes)
    found = pulses(t, y, 8 * MA, start=7 * NS, stop=14.5 * NS)
    assert [pulse.start for pulse in found] == pytest.approx([8 * NS, 10.5 * NS, 13 * NS])


def test_pulse_cut_by_window_end():
    t = fine_time(10 * NS)
    y = trapezoids(t, 8 * MA, [(3 * NS, 1.25 * NS, 40 * MA, 100 * PS, 100 * PS)])
    with pytest.raises(WaveformError, match="window's end"):
        pulses(t, y, 8 * MA, stop=3.6 * NS)
    with pytest.raises(WaveformError, match="falling 10%"):
        pulses(t, y, 8 * MA, stop=4.28 * NS)
    with pytest.raises(WaveformError, match="window's start"):
        pulses(t, y, 8 * MA, start=3.6 * NS)


def test_no_return_between_pulses():
    t = fine_time(10 * NS)
    shapes = [(2 * NS, 2 * NS, 40 * MA, 100 * PS, 100 * PS),
              (4.2 * NS, 2 * NS, 40 * MA, 100 * PS, 100 * PS)]
    y = trapezoids(t, 8 * MA, shapes)

    # Hold the gap at 30% of the swing
    gap = (t > 3.9 * NS) & (t < 4.3 * NS)
    y[gap] = np.maximum(y[gap], 8 * MA + 0.3 * 32 * MA)
    with pytest.raises(WaveformError, match="10% crossing"):
        pulses(t, y, 8 * MA)


def test_no_pulse_in_window():
    t = fine_time(2 * NS)
    assert pulses(t, np.full_like(t, 8 * MA), 8 * MA) == []


def test_pulse_from_file():
    wave = read(CASES / "pulse.txt", names=["i(vload)"], until=3.5 * NS)
    t = wave.time
    current = -wave["i(vload)"]
    low = median_between(t, current, 0.0, 0.8 * NS)
    assert low == pytest.approx(8 * MA, rel=1e-7)
    [pulse] = pulses(t, current, low)
    assert pulse == Pulse(
        start=pytest.approx(1.0 * NS, rel=1e-5),
        stop=pytest.approx(2.25 * NS, rel=1e-5),
        high=pytest.approx(40 * MA, rel=1e-7),
        rise=pytest.approx(100 * PS, rel=1e-4),
        fall=pytest.approx(200 * PS, rel=1e-4),
        width=pytest.approx(1.25 * NS, rel=1e-5),
    )


def test_file_cut_inside_pulse():
    wave = read(CASES / "cut_at_line.txt")
    with pytest.raises(WaveformError, match="window's end"):
        pulses(wave.time, -wave["i(vload)"], 8 * MA)


# Pulse counter

def burst(t, highs, low=8 * MA):
    shapes = [(3 * NS + index * 2.5 * NS, 1.25 * NS, high, 100 * PS, 100 * PS)
              for index, high in enumerate(highs)]
    return trapezoids(t, low, shapes)


def test_count_pulses_skips_runt():
    t = fine_time(30 * NS)
    highs = [40 * MA] * 4 + [8 * MA + 0.7 * 32 * MA] + [40 * MA] * 4
    assert count_pulses(t, burst(t, highs), 8 * MA, 32 * MA) == 8


def test_count_pulses_hysteresis():
    t = fine_time(30 * NS)
    y = burst(t, [40 * MA] * 8)

    # Ring around the upper threshold inside the first pulse
    inside = (t > 3.5 * NS) & (t < 4.0 * NS)
    y[inside] = 8 * MA + 0.8 * 32 * MA + 2 * MA * np.sin(2 * np.pi * t[inside] / (50 * PS))
    assert count_pulses(t, y, 8 * MA, 32 * MA) == 8

    # Join the last two pulses with a gap that stays above the lower threshold
    gap = (t > 19 * NS) & (t < 20.7 * NS)
    y[gap] = 8 * MA + 0.3 * 32 * MA
    assert count_pulses(t, y, 8 * MA, 32 * MA) == 7


def test_count_pulses_uses_low_and_sign():
    t = fine_time(30 * NS)
    y = burst(t, [40 * MA] * 8)
    assert count_pulses(t, y + 20 * MA, 28 * MA, 32 * MA) == 8
    assert count_pulses(t, -y, 8 * MA, 32 * MA) == 0


def test_count_starts_high():
    t = fine_time(10 * NS)
    y = np.where(t < 2 * NS, 40 * MA, 8 * MA)
    assert count_pulses(t, y, 8 * MA, 32 * MA) == 0


# Wake-up

def settling(t, t_enable, final, tau):
    return np.where(t > t_enable, final * (1 - np.exp(-(t - t_enable) / tau)), 0.0)


def test_wake_exponential():
    t = np.arange(0.0, 60 * NS, 10 * PS)
    y = settling(t, 5 * NS, 32 * MA, 3 * NS)
    assert wake_time(t, y, 5 * NS, 32 * MA) == pytest.approx(3 * NS * math.log(10), rel=1e-4)
    assert wake_time(t, y, 5 * NS, 32 * MA, tolerance=0.01) == pytest.approx(
        3 * NS * math.log(100), rel=1e-4
    )


def test_wake_negative_final():
    t = np.arange(0.0, 60 * NS, 10 * PS)
    y = settling(t, 5 * NS, -32 * MA, 3 * NS)
    assert wake_time(t, y, 5 * NS, -32 * MA) == pytest.approx(3 * NS * math.log(10), rel=1e-4)
    with pytest.raises(WaveformError, match="undecided"):
        wake_time(t, y, 5 * NS, 32 * MA)


def test_wake_from_above():
    t = np.arange(0.0, 60 * NS, 10 * PS)
    y = 32 * MA * (1 + 0.5 * np.exp(-np.maximum(t - 5 * NS, 0.0) / (3 * NS)))
    assert wake_time(t, y, 5 * NS, 32 * MA) == pytest.approx(3 * NS * math.log(5), rel=1e-4)


def test_wake_takes_last_entry():
    t = np.arange(0.0, 40 * NS, 100 * PS)
    y = np.interp(t, [2 * NS, 6 * NS, 8 * NS, 9 * NS, 12 * NS, 13 * NS],
                  [0.0, 40.0, 40.0, 60.0, 60.0, 40.0])
    # In the band 36 to 44 from 5.6 to 8.2 ns, out again, back in from 12.8 ns
    assert wake_time(t, y, 2 * NS, 40.0) == pytest.approx(10.8 * NS, rel=1e-9)


def test_wake_between_samples():
    t = np.arange(0.0, 20 * NS, 1 * NS)
    y = np.interp(t, [0.0, 10 * NS], [0.0, 10.0])
    assert wake_time(t, y, 2.5 * NS, 10.0) == pytest.approx(6.5 * NS, rel=1e-9)

    # Enable halfway up a segment that ends inside the band
    y = np.interp(t, [2 * NS, 3 * NS], [0.0, 10.0])
    assert wake_time(t, y, 2.5 * NS, 10.0) == pytest.approx(0.4 * NS, rel=1e-9)


def test_wake_already_settled():
    t = np.arange(0.0, 20 * NS, 100 * PS)
    y = 32 * MA + 3 * MA * np.sin(t / NS)
    assert wake_time(t, y, 2 * NS, 32 * MA) == 0.0


def test_wake_errors():
    t = np.arange(0.0, 20 * NS, 100 * PS)
    y = settling(t, 5 * NS, 32 * MA, 30 * NS)
    with pytest.raises(WaveformError, match="undecided"):
        wake_time(t, y, 5 * NS, 32 * MA)
    with pytest.raises(WaveformError, match="zero"):
        wake_time(t, y, 5 * NS, 0.0)
    with pytest.raises(WaveformError, match="outside the record"):
        wake_time(t, y, 25 * NS, 32 * MA)


def test_wake_from_file():
    wave = read(CASES / "wake.txt", names=["v(en)", "i(vload)"], until=20 * NS)
    enable = first_crossing(wave.time, wave["v(en)"], 1.65, "rise")
    assert enable == pytest.approx(1 * NS, rel=1e-6)
    wake = wake_time(wave.time, -wave["i(vload)"], enable, 32 * MA)
    assert wake == pytest.approx(2 * NS * math.log(10), abs=2 * PS)


# Crossings and window statistics

def test_crossings_both_directions():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    y = np.array([0.0, 2.0, 2.0, 0.0, 4.0, 0.0])
    assert crossings(t, y, 1.0, "rise") == pytest.approx([0.5, 3.25])
    assert crossings(t, y, 1.0, "fall") == pytest.approx([2.5, 4.75])
    assert first_crossing(t, y, 3.0, "rise") == pytest.approx(3.75)
    assert first_crossing(t, y, 3.0, "fall") == pytest.approx(4.25)


def test_crossing_touch_is_not_a_crossing():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([0.0, 1.0, 0.0, 0.0])
    assert crossings(t, y, 1.0, "rise").size == 0
    assert crossings(t, y, 1.0, "fall").size == 0


def test_crossing_errors():
    t = np.array([0.0, 1.0, 2.0])
    y = np.array([0.0, 1.0, 0.0])
    with pytest.raises(WaveformError, match="no rise crossing"):
        first_crossing(t, y, 2.0, "rise")
    with pytest.raises(ValueError, match="direction"):
        crossings(t, y, 0.5, "up")
    with pytest.raises(WaveformError, match="increase"):
        crossings(np.array([0.0, 1.0, 1.0]), y, 0.5, "rise")


def test_median_between():
    t = np.arange(10.0)
    y = np.array([9.0, 1.0, 2.0, 30.0, 3.0, 4.0, 5.0, -20.0, 6.0, 7.0])
    assert median_between(t, y, 1.0, 5.0) == 3.0
    assert median_between(t, y, 0.5, 8.5) == 3.5
    with pytest.raises(WaveformError, match="no samples"):
        median_between(t, y, 2.2, 2.8)


def test_average_interpolates_ends():
    t = np.array([0.0, 1.0, 3.0, 4.0, 10.0])
    y = 2.0 * t - 1.0
    assert average(t, y, 0.5, 3.5) == pytest.approx(2.0 * 2.0 - 1.0, rel=1e-12)
    assert average(t, y, 3.2, 9.0) == pytest.approx(2.0 * 6.1 - 1.0, rel=1e-12)


def test_average_of_a_step():
    t = np.array([0.0, 4.0, 5.0, 10.0])
    y = np.array([1.0, 1.0, 3.0, 3.0])
    # Ramp from 1 to 3 between 4 and 5, so the area from 3 to 7 is 1 + 2 + 6
    assert average(t, y, 3.0, 7.0) == pytest.approx(9.0 / 4.0, rel=1e-12)
    assert average(t, -y, 3.0, 7.0) == pytest.approx(-9.0 / 4.0, rel=1e-12)


def test_average_window_outside_record():
    t = np.array([0.0, 1.0, 2.0])
    y = np.array([1.0, 1.0, 1.0])
    for start, stop in [(-0.5, 1.0), (1.0, 2.5), (-1.0, 3.0)]:
        with pytest.raises(WaveformError, match="not inside the record"):
            average(t, y, start, stop)
    for start, stop in [(1.5, 1.0), (1.0, 1.0)]:
        with pytest.raises(WaveformError, match="empty"):
            average(t, y, start, stop)


# Hand-over

def crossing_pair(t, delay, bias=8 * MA, current=32 * MA):
    # The dummy falls from 1 ns and the emitter rises delay later, each in 125 ps from 0 to
    # 100%, then both swap back at 3 ns with the emitter late, so the sum rises there.
    dummy = current * np.interp(t, [1 * NS, 1.125 * NS, 3 * NS, 3.125 * NS], [1.0, 0.0, 0.0, 1.0])
    share = np.interp(t, [1 * NS + delay, 1.125 * NS + delay, 3 * NS + delay, 3.125 * NS + delay], [0.0, 1.0, 1.0, 0.0])
    return bias + current * share, dummy


@pytest.mark.parametrize("delay, least", [(31.25 * PS, 75.0), (62.5 * PS, 50.0), (0.0, 100.0)])
def test_handover_known_dip(delay, least):
    t = np.arange(-6 * NS, 6 * NS, 1 * PS)
    emitter, dummy = crossing_pair(t, delay)
    share, when = handover(t, emitter, dummy, 1 * NS, 3 * NS)
    assert share == pytest.approx(least, abs=0.01)
    assert 1 * NS + delay - 1 * PS <= when <= 1.125 * NS + 1 * PS


def test_handover_takes_out_the_bias():
    # With the 8 mA bias left in, the 75% dip would read (8 + 24) / 40 = 80%
    t = np.arange(-6 * NS, 6 * NS, 1 * PS)
    for bias in (0.0, 8 * MA, 30 * MA):
        emitter, dummy = crossing_pair(t, 31.25 * PS, bias=bias)
        assert handover(t, emitter, dummy, 1 * NS, 3 * NS)[0] == pytest.approx(75.0, abs=0.01)


def test_handover_window():
    t = np.arange(-6 * NS, 6 * NS, 1 * PS)
    emitter, dummy = crossing_pair(t, 0.0)

    # Dip before the first edge and later than 1 ns after the last, both ignored
    dummy[(t > -2 * NS) & (t < -1.9 * NS)] -= 16 * MA
    dummy[(t > 4.1 * NS) & (t < 4.2 * NS)] -= 16 * MA
    assert handover(t, emitter, dummy, 1 * NS, 3 * NS)[0] == pytest.approx(100.0, abs=0.01)

    # Dip 0.9 ns after the last edge, counted
    dummy[(t > 3.85 * NS) & (t < 3.9 * NS)] -= 8 * MA
    share, when = handover(t, emitter, dummy, 1 * NS, 3 * NS)
    assert share == pytest.approx(75.0, abs=0.01)
    assert 3.85 * NS < when < 3.9 * NS


def test_handover_errors():
    t = np.arange(-6 * NS, 6 * NS, 1 * PS)
    emitter, dummy = crossing_pair(t, 31.25 * PS)

    # Currents as ngspice reports them, into the supplies, are not positive
    with pytest.raises(WaveformError, match="not positive"):
        handover(t, -emitter, -dummy, 1 * NS, 3 * NS)
    with pytest.raises(WaveformError, match="not inside the record"):
        handover(t, emitter, dummy, 1 * NS, 5.5 * NS)
    with pytest.raises(WaveformError, match="not inside the record"):
        handover(t, emitter, dummy, -2 * NS, 3 * NS)
    with pytest.raises(WaveformError, match="not before"):
        handover(t, emitter, dummy, 3 * NS, 1 * NS)
    with pytest.raises(WaveformError, match="shape"):
        handover(t, emitter, dummy[:-1], 1 * NS, 3 * NS)


# Excursion beyond the rails

def rails_case():
    t = np.arange(0.0, 20 * NS, 10 * PS)
    vdd = np.full_like(t, 3.6)
    inside = np.full_like(t, 1.8)
    return t, vdd, inside


def test_excursion_both_rails():
    t, vdd, inside = rails_case()
    below = inside.copy()
    below[(t > 12 * NS) & (t < 13 * NS)] = -0.2
    above = inside.copy()
    above[(t > 14 * NS) & (t < 15 * NS)] = 3.75
    assert excursion(t, vdd, {"a": inside, "b": below}, 10 * NS) == (pytest.approx(0.2), "b")
    assert excursion(t, vdd, {"a": inside, "c": above}, 10 * NS) == (pytest.approx(0.15), "c")


@pytest.mark.parametrize("low, high, worst", [(-0.2, 3.7, "below"), (-0.05, 3.75, "above")])
def test_excursion_picks_the_worst(low, high, worst):
    t, vdd, inside = rails_case()
    below = np.where((t > 12 * NS) & (t < 13 * NS), low, inside)
    above = np.where((t > 14 * NS) & (t < 15 * NS), high, inside)
    expected = max(-low, high - 3.6)
    for nodes in ({"below": below, "above": above}, {"above": above, "below": below}):
        assert excursion(t, vdd, nodes, 10 * NS) == (pytest.approx(expected), worst)


def test_excursion_follows_vdd_and_start():
    t, vdd, inside = rails_case()

    # A node at 3.4 V is inside a 3.6 V rail and 0.1 V over a 3.3 V one
    node = np.full_like(t, 3.4)
    assert excursion(t, vdd, {"n": node}, 10 * NS)[0] == 0.0
    assert excursion(t, vdd - 0.3, {"n": node}, 10 * NS)[0] == pytest.approx(0.1)

    # A kick before the start is not counted
    node = np.where((t > 2 * NS) & (t < 3 * NS), -0.5, inside)
    assert excursion(t, vdd, {"n": node}, 10 * NS) == (0.0, "n")
    assert excursion(t, vdd, {"n": node}, 1 * NS)[0] == pytest.approx(0.5)


def test_excursion_errors():
    t, vdd, inside = rails_case()
    with pytest.raises(WaveformError, match="no node"):
        excursion(t, vdd, {}, 10 * NS)
    with pytest.raises(WaveformError, match="outside the record"):
        excursion(t, vdd, {"n": inside}, 30 * NS)
    with pytest.raises(WaveformError, match="NaN"):
        excursion(t, vdd, {"n": np.where(t > 15 * NS, np.nan, inside)}, 10 * NS)


# Pulse centres

def data_pulses(t, starts, width=1.25 * NS, edge=62.5 * PS):
    # Differential data from -0.4 to 0.4 V, each pulse width wide at zero
    share = np.zeros_like(t)
    for start in starts:
        share += np.interp(t, [start - edge / 2, start + edge / 2, start + width - edge / 2, start + width + edge / 2], [0, 1, 1, 0])
    return 0.8 * share - 0.4


@pytest.mark.parametrize("delay, stretch", [(150 * PS, 20 * PS), (150 * PS, -20 * PS), (90 * PS, 0.0)])
def test_centres_known_offset(delay, stretch):
    # A pulse widened by stretch at both ends keeps its centre, a delay moves it
    t = fine_time(12 * NS)
    starts = [2 * NS, 4.5 * NS, 7 * NS]
    data = data_pulses(t, starts)
    shapes = [(start + delay - stretch, 1.25 * NS + 2 * stretch, 40 * MA, 100 * PS, 150 * PS) for start in starts]
    load = trapezoids(t, 8 * MA, shapes)
    found = pulses(t, load, 8 * MA)
    assert centres(t, data, found) == pytest.approx([delay] * 3, abs=0.05 * PS)


def test_centres_unequal_delays_in_both_orders():
    t = fine_time(10 * NS)
    starts = [2 * NS, 4.5 * NS]
    data = data_pulses(t, starts)
    for delays in ([100 * PS, 130 * PS], [130 * PS, 100 * PS]):
        load = trapezoids(t, 8 * MA, [(s + d, 1.25 * NS, 40 * MA, 100 * PS, 100 * PS) for s, d in zip(starts, delays)])
        assert centres(t, data, pulses(t, load, 8 * MA)) == pytest.approx(delays, abs=0.05 * PS)


def test_centres_errors():
    t = fine_time(10 * NS)
    data = data_pulses(t, [4.5 * NS])
    load = trapezoids(t, 8 * MA, [(2 * NS, 1.25 * NS, 40 * MA, 100 * PS, 100 * PS), (4.6 * NS, 1.25 * NS, 40 * MA, 100 * PS, 100 * PS)])
    with pytest.raises(WaveformError, match="no data rise"):
        centres(t, data, pulses(t, load, 8 * MA))

    # Two load pulses after one data pulse
    load = trapezoids(t, 8 * MA, [(4.6 * NS, 1.25 * NS, 40 * MA, 50 * PS, 50 * PS), (6.5 * NS, 0.5 * NS, 40 * MA, 50 * PS, 50 * PS)])
    with pytest.raises(WaveformError, match="already has a pulse"):
        centres(t, data, pulses(t, load, 8 * MA))
    with pytest.raises(WaveformError, match="shape"):
        centres(t, data[:-1], [])


# Flatness of tops and low levels

def creeping_burst(t, starts, top_slope, low_slope, delay=150 * PS):
    # Each top and the low level after it move linearly, at a slope in parts of the
    # 32 mA swing a nanosecond, from their 50% crossing until the next edge.
    load = trapezoids(t, 8 * MA, [(s + delay, 1.25 * NS, 40 * MA, 60 * PS, 60 * PS) for s in starts])
    for start in starts:
        rise, fall = start + delay, start + delay + 1.25 * NS
        top = (t > rise) & (t < fall)
        load[top] += 32 * MA * top_slope * (t[top] - rise) / NS
        low = (t > fall) & (t < fall + 1.25 * NS)
        load[low] += 32 * MA * low_slope * (t[low] - fall) / NS
    return load


@pytest.mark.parametrize("top_slope, low_slope", [(0.02, -0.01), (-0.01, 0.02), (0.0, 0.0)])
def test_flatness_known_creep(top_slope, low_slope):
    # The top is held from 300 ps after its crossing to the data fall, 1.1 ns after it,
    # so it moves 0.8 ns times its slope; the last low runs to the record's end. The
    # swing is read from the middle of the top, so a creeping top moves it by about 1%.
    t = fine_time(7 * NS)
    starts = [2 * NS, 4.5 * NS]
    data = data_pulses(t, starts)
    load = creeping_burst(t, starts, top_slope, low_slope)
    found = pulses(t, load, 8 * MA)
    levels = flatness(t, load, data, 8 * MA, found)
    assert [level.level for level in levels] == ["top", "low", "top", "low"]
    for level in levels:
        slope = top_slope if level.level == "top" else low_slope
        if level.level == "top":
            assert level.stop - level.start == pytest.approx(0.8 * NS, abs=5 * PS)
        assert level.drift == pytest.approx(abs(slope) * (level.stop - level.start) / NS, rel=0.02, abs=1e-4)
    assert levels[1].stop == pytest.approx(4.5 * NS, abs=1 * PS)
    assert levels[3].stop == pytest.approx(t[-1])


def test_flatness_ignores_the_edge_and_takes_the_settle():
    # A slow 200 ps edge is inside the 300 ps settle, and a 3% dip 100 ps after the
    # crossing is ignored, while the same dip 400 ps after it is counted
    t = fine_time(8 * NS)
    data = data_pulses(t, [2 * NS])
    load = trapezoids(t, 8 * MA, [(2.15 * NS, 1.25 * NS, 40 * MA, 200 * PS, 200 * PS)])
    for after, drift in ((100 * PS, 0.0), (400 * PS, 0.03)):
        dipped = load - 0.03 * 32 * MA * np.interp(t, [2.15 * NS + after - 20 * PS, 2.15 * NS + after, 2.15 * NS + after + 20 * PS], [0, 1, 0])
        top = flatness(t, dipped, data, 8 * MA, pulses(t, dipped, 8 * MA))[0]
        assert top.drift == pytest.approx(drift, abs=2e-3)


def test_flatness_errors():
    t = fine_time(8 * NS)
    data = data_pulses(t, [2 * NS])
    load = trapezoids(t, 8 * MA, [(2.15 * NS, 1.25 * NS, 40 * MA, 60 * PS, 60 * PS)])
    found = pulses(t, load, 8 * MA)

    # Data that never falls inside the pulse
    with pytest.raises(WaveformError, match="no data fall"):
        flatness(t, load, np.full_like(t, 0.4), 8 * MA, found)
    with pytest.raises(WaveformError, match="no swing"):
        flatness(t, load, data, 41 * MA, found)
    with pytest.raises(WaveformError, match="empty or outside"):
        flatness(t, load, data, 8 * MA, found, end=3.5 * NS)
    with pytest.raises(WaveformError, match="NaN"):
        flatness(t, np.where(t > 5 * NS, np.nan, load), data, 8 * MA, found)
