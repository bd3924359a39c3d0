"""Model bench decks and parameters."""

import pytest

from gotlume.fit import StepFit
from gotlume.model import MODEL_DECK, inline, parameters, rename_record, set_parameters
from gotlume.waveform import WaveformError

PS = 1e-12
MA = 1e-3


def fits(rise_delay, fall_delay):
    rise = StepFit(rise_delay, 30 * PS, 40 * PS, 8 * MA, 40 * MA, 0.01)
    fall = StepFit(fall_delay, 35 * PS, 45 * PS, 40 * MA, 8.5 * MA, 0.01)
    return rise, fall


def test_parameters_from_the_fits():
    values = parameters(*fits(90 * PS, 60 * PS))
    assert values["full_scale"] == pytest.approx(32 * MA)
    assert values["bias"] == pytest.approx(8 * MA)
    assert values["rise_delay"] == pytest.approx(90 * PS)
    assert values["fall_delay"] == pytest.approx(60 * PS)
    assert (values["rise_fast"], values["rise_slow"]) == (30 * PS, 40 * PS)
    assert (values["fall_fast"], values["fall_slow"]) == (35 * PS, 45 * PS)


@pytest.mark.parametrize("delays", [(-20 * PS, 10 * PS), (10 * PS, -20 * PS)])
def test_short_delays_move_up_together(delays):
    values = parameters(*fits(*delays))
    assert min(values["rise_delay"], values["fall_delay"]) == pytest.approx(5 * PS)
    assert values["rise_delay"] - values["fall_delay"] == pytest.approx(delays[0] - delays[1])


def test_deck_parameters_set():
    lines = set_parameters(inline(MODEL_DECK), {"rise_delay": 123e-12, "pulses": 1000})
    text = "\n".join(lines)
    assert "rise_delay=1.23e-10" in text
    assert "pulses=1000" in text
    assert "step_height=0.8" in text


def test_unknown_parameter_fails():
    with pytest.raises(WaveformError, match="no .param line sets rise_dealy"):
        set_parameters(inline(MODEL_DECK), {"rise_dealy": 1e-10})


def test_record_renamed_once():
    lines = rename_record(inline(MODEL_DECK), "model.txt", "run.txt")
    assert sum(line.startswith("wrdata run.txt") for line in lines) == 1
    with pytest.raises(WaveformError, match="exactly once"):
        rename_record(lines + ["wrdata run.txt v(x)"], "run.txt", "other.txt")
    with pytest.raises(WaveformError, match="exactly once"):
        rename_record(lines, "missing.txt", "other.txt")
