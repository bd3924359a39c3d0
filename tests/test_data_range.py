"""Pulse width across the data range, on written records."""

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from gotlume import data_range
from gotlume.burst import Burst
from gotlume.measure import Pulse
from gotlume.waveform import WaveformError

CASES = Path(__file__).resolve().parent / "cases" / "data_range"
ROOT = Path(__file__).resolve().parent.parent
PS = 1e-12
NS = 1e-9


@pytest.fixture
def records(tmp_path):
    for name in data_range.RECORDS:
        shutil.copy(CASES / name, tmp_path / name)
    return tmp_path


def burst_of(widths, shift=0.0):
    pulses = [
        Pulse(start=22e-9 + index * 2.5 * NS + shift, stop=0.0, high=40e-3, rise=100 * PS, fall=100 * PS, width=width * PS)
        for index, width in enumerate(widths)
    ]
    return Burst(pulses, len(pulses), 0.0, 1.0, 100.0, [], [])


# Known answers

def test_changes_of_written_bursts():
    found = data_range.figures(CASES)
    expected = {
        "width_swing_ps": [1, 2, 3, 1, 2, 3, 1, 2],
        "width_edge_ps": [6, 4, 4, 4, 4, 4, 4, 4],
        "width_common_ps": [7] * 8,
    }
    assert list(found) == list(expected)
    for name, values in expected.items():
        assert [value / PS for value in found[name]] == pytest.approx(values, abs=0.01), name


def test_change_is_the_same_in_both_orders():
    narrow = [1250, 1250, 1250, 1250, 1250, 1250, 1250, 1250]
    mixed = [1251, 1248, 1253, 1249, 1252, 1247, 1251, 1248]
    forward = data_range.changes(burst_of(narrow), burst_of(mixed))
    backward = data_range.changes(burst_of(mixed), burst_of(narrow))
    assert [value / PS for value in forward] == pytest.approx([1, 2, 3, 1, 2, 3, 1, 2])
    assert forward == pytest.approx(backward)


def test_data_source_of_each_record():
    for name, (swing, edge, common) in data_range.RECORDS.items():
        data = data_range.data_source(CASES / name)
        assert data.swing == pytest.approx(swing, abs=1e-6), name
        assert data.edge == pytest.approx(edge, rel=1e-4), name
        assert data.common == pytest.approx(common, abs=1e-6), name
        assert data.widths == pytest.approx([1.25 * NS] * 8, abs=0.01 * PS), name


# Records that must be refused

@pytest.mark.parametrize(
    "first, second, message",
    [
        ("data_swing300.txt", "data_swing500.txt", "data swing"),
        ("data_edge30.txt", "data_edge150.txt", "data edge"),
        ("data_common16.txt", "data_common24.txt", "common mode"),
    ],
)
def test_swapped_records_fail(records, first, second, message):
    (records / first).rename(records / "spare.txt")
    (records / second).rename(records / first)
    (records / "spare.txt").rename(records / second)
    with pytest.raises(WaveformError, match=message):
        data_range.figures(records)


def test_data_pulse_wider_than_the_burst_fails(records):
    shutil.copy(CASES / "wide_data.txt", records / "data_edge150.txt")
    with pytest.raises(WaveformError, match="1.4000 ns wide at 50%"):
        data_range.figures(records)


def test_missing_record_fails(records):
    (records / "data_common24.txt").unlink()
    with pytest.raises(WaveformError, match="data_common24.txt: cannot read"):
        data_range.figures(records)


def test_garbled_record_fails(records):
    path = records / "data_edge30.txt"
    lines = path.read_text().split("\n")
    fields = lines[150].split()
    fields[5] = fields[5].replace("0", "O", 2)
    lines[150] = " ".join(fields)
    path.write_text("\n".join(lines))
    with pytest.raises(WaveformError, match="not a number"):
        data_range.figures(records)


def test_cut_record_fails(records):
    path = records / "data_swing500.txt"
    lines = path.read_text().split("\n")
    path.write_text("\n".join(lines[:200]) + "\n")
    with pytest.raises(WaveformError, match="record ends"):
        data_range.figures(records)


def test_missing_pulse_fails():
    with pytest.raises(WaveformError, match="7 pulses in a burst, not 8"):
        data_range.changes(burst_of([1250] * 8), burst_of([1250] * 7))


def test_pulses_a_period_apart_fail():
    with pytest.raises(WaveformError, match="do not belong together"):
        data_range.changes(burst_of([1250] * 8), burst_of([1250] * 8, shift=2.5 * NS))


# Post script

def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    return subprocess.run(
        [sys.executable, "-m", "gotlume.data_range"], capture_output=True, text=True, env=environment, cwd=ROOT
    )


def test_post_prints_every_pulse():
    result = run_post(CASES)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    for name in ("width_swing_ps", "width_edge_ps", "width_common_ps"):
        assert sum(line.startswith(f"{name} = ") for line in lines) == 8
    assert lines[2] == "width_swing_ps = 3.00"


def test_post_fails_with_a_message(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "data_range:" in result.stderr and "cannot read" in result.stderr


def test_cases_match_their_generator(tmp_path):
    spec = importlib.util.spec_from_file_location("make_data_range", CASES / "make_data_range.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    module.write_cases(tmp_path)
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written == sorted(path.name for path in CASES.glob("*.txt"))
    for name in written:
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), name
