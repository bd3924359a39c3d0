"""Bench post scripts on written records."""

from pathlib import Path

import numpy as np
import pytest

from gotlume import netlist, nodes, peaking
from gotlume.burst import burst
from gotlume.waveform import WaveformError

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
NS = 1e-9
MA = 1e-3


# Burst record

def test_burst_from_file():
    run = burst(CASES / "burst.txt", 32 * MA)
    assert run.count == 8
    assert run.handover == pytest.approx(75.0, abs=0.01)
    assert run.power == pytest.approx(3.3 * 20.3 * MA, rel=1e-6)
    assert run.tail == 1.0
    assert len(run.pulses) == 8
    for pulse in run.pulses:
        assert pulse.rise == pytest.approx(100 * PS, rel=1e-4)
        assert pulse.fall == pytest.approx(100 * PS, rel=1e-4)
        assert pulse.width == pytest.approx(1.25 * NS, rel=1e-5)


def test_burst_counts_against_the_setting_swing():
    # 32 mA pulses pass the 8 mA count, and none reaches 80% of 64 mA
    assert burst(CASES / "burst.txt", 8 * MA).count == 8
    assert burst(CASES / "burst.txt", 64 * MA).count == 0


@pytest.mark.parametrize("column", ["i(Vdummy)", "i(Vemit)", "v(data_n)"])
def test_burst_needs_each_column(tmp_path, column):
    lines = (CASES / "burst.txt").read_text().split("\n")
    lines[1] = lines[1].replace(column, "v(spare)")
    path = tmp_path / "burst.txt"
    path.write_text("\n".join(lines))
    with pytest.raises(WaveformError, match="no column"):
        burst(path, 32 * MA)


def test_burst_cut_short(tmp_path):
    lines = (CASES / "burst.txt").read_text().split("\n")
    path = tmp_path / "burst.txt"
    path.write_text("\n".join(lines[:200]) + "\n")
    with pytest.raises(WaveformError, match="record ends"):
        burst(path, 32 * MA)


# Device voltages

def test_stress_takes_the_larger_gate_voltage():
    t = np.arange(0.0, 10 * NS, 10 * PS)
    source = np.zeros_like(t)
    drain = np.where(t > 6 * NS, 3.6, 1.0)
    gate = np.where(t > 6 * NS, 0.0, 2.0)

    # Awake the gate sees 2 V to its source, asleep 3.6 V to its drain
    assert nodes.stress(t, drain, gate, source, 0.0, 5 * NS) == (pytest.approx(2.0), pytest.approx(1.0))
    assert nodes.stress(t, drain, gate, source, 6.5 * NS, 10 * NS) == (pytest.approx(3.6), pytest.approx(3.6))

    # Swap drain and source, and a PMOS's negative voltages give the same
    assert nodes.stress(t, source, gate, drain, 6.5 * NS, 10 * NS) == (pytest.approx(3.6), pytest.approx(3.6))
    assert nodes.stress(t, -drain, -gate, source, 0.0, 5 * NS) == (pytest.approx(2.0), pytest.approx(1.0))
    with pytest.raises(WaveformError, match="no samples"):
        nodes.stress(t, drain, gate, source, 20 * NS, 30 * NS)


def device(kind, length):
    return netlist.Device("xdut.xb.xm1", f"sg13_hv_{kind}", kind, "d", "g", "s", length, "block", "d")


@pytest.mark.parametrize(
    "kind, length, most, note",
    [
        ("nmos", 0.45e-6, 3.4, "above 3.3 V at L under 0.6 um"),
        ("nmos", 0.6e-6, 3.4, ""),
        ("pmos", 0.45e-6, 3.4, "above 3.3 V at L under 0.5 um"),
        ("pmos", 0.5e-6, 3.4, ""),
        ("nmos", 0.45e-6, 3.2, ""),
        ("nmos", 1e-6, 3.65, "above the supply"),
        ("nmos", 0.5e-6, 3.65, "above the supply, above 3.3 V at L under 0.6 um"),
    ],
)
def test_flags(kind, length, most, note):
    assert nodes.flags(device(kind, length), most, 3.6) == note


@pytest.mark.parametrize("settled, note", [(3.5, "above the supply at an edge only"), (3.65, "above the supply")])
def test_flags_tell_an_edge_from_a_hold(settled, note):
    assert nodes.flags(device("nmos", 1e-6), 3.7, 3.6, settled) == note


def test_settled_stress_takes_the_hold_medians():
    t = np.arange(0.0, 100 * NS, 50 * PS)
    drain = np.where(t < 70 * NS, 1.0, 3.0)
    drain[(t > 80 * NS) & (t < 80.2 * NS)] = 3.9
    gate = np.full_like(t, 0.5)
    source = np.zeros_like(t)
    assert nodes.settled_stress(t, drain, gate, source) == pytest.approx(3.0)
    assert nodes.settled_stress(t, source, gate, drain) == pytest.approx(3.0)


# Tail devices

def test_tail_devices_by_drain_net():
    devices = netlist.devices(*netlist.read([CASES / "netlist.spice"]))
    tails = [("pre-driver tail", "predriver", "tail"), ("load", "plain_load", "out")]
    found = nodes.tail_devices(devices, tails)
    assert {label: [device.path for device in chosen] for label, chosen in found.items()} == {
        "pre-driver tail": ["xdut.xpd.xmtail"],
        "load": ["xdut.xload.xp"],
    }
    assert nodes.current_column(found["load"][0]) == "@n.xdut.xload.xp.nsg13_hv_pmos[ids]"
    with pytest.raises(WaveformError, match="no device of predriver has its drain on sleep_cut"):
        nodes.tail_devices(devices, [("missing", "predriver", "sleep_cut")])


# Active inductor

def active_inductor(frequency, gm, gate_resistor, gate_capacitance, load_capacitance, off_resistance):
    """An ideal active inductor, (1 + s Rg Cg) / (gm + s Cg), beside a resistor and a capacitor."""
    s = 2j * np.pi * frequency
    inductor = (gm + s * gate_capacitance) / (1 + s * gate_resistor * gate_capacitance)
    off = 1 / off_resistance + s * load_capacitance
    return 1 / (inductor + off), 1 / off


def test_gate_ratio_of_a_known_inductor():
    frequency = np.logspace(7, 11, 161)
    on, off = active_inductor(frequency, gm=10e-3, gate_resistor=400, gate_capacitance=1e-12, load_capacitance=0.3e-12, off_resistance=200)
    assert peaking.gate_ratio(frequency, on, off) == pytest.approx(4.0, rel=0.02)


def test_gate_ratio_ignores_the_band_above():
    frequency = np.logspace(7, 11, 161)
    on, off = active_inductor(frequency, 10e-3, 400, 1e-12, 0.3e-12, 200)
    on[frequency > 50e9] = -on[frequency > 50e9]
    assert peaking.gate_ratio(frequency, on, off) == pytest.approx(4.0, rel=0.02)
    on[frequency < 10e9] = -on[frequency < 10e9]
    with pytest.raises(WaveformError, match="conductance falls"):
        peaking.gate_ratio(frequency, on, off)


def test_self_resonance_of_a_known_tank():
    frequency = np.logspace(8, 11, 301)
    s = 2j * np.pi * frequency
    inductance, capacitance, resistance = 10e-9, 0.5e-12, 20.0
    impedance = 1 / (1 / (resistance + s * inductance) + s * capacitance)
    expected = np.sqrt(1 / (inductance * capacitance) - (resistance / inductance) ** 2) / (2 * np.pi)
    assert peaking.self_resonance(frequency, impedance) == pytest.approx(expected, rel=0.02)
    with pytest.raises(WaveformError, match="never inductive"):
        peaking.self_resonance(frequency, 1 / (s * capacitance))


# Spreads across the burst settings

def delayed_record(source, target, delay):
    # Copy a burst record with the emitter and dummy currents moved later by delay
    lines = source.read_text().split("\n")
    header = [line for line in lines if line.startswith("#")]
    names = next(line for line in lines if line.strip() and not line.startswith("#")).split()
    table = np.loadtxt(source, skiprows=len(header) + 1)
    for name in ("i(Vemit)", "i(Vdummy)"):
        column = names.index(name)
        table[:, column] = np.interp(table[:, 0] - delay, table[:, 0], table[:, column])
    body = [" " + "".join(f"{name:<14} " for name in names)]
    body += ["".join(f"{value: .7e} " for value in row) for row in table]
    target.write_text("\n".join(header + body) + "\n")


def spreads(capsys, monkeypatch, folder):
    from gotlume import burst_settings

    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    burst_settings.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return float(printed["width_spread_ps"]), float(printed["centre_spread_ps"])


@pytest.mark.parametrize("late", ["burst_high32.txt", "burst_low2.txt"])
def test_settings_spread_of_a_late_setting(tmp_path, capsys, monkeypatch, late):
    # One setting 30 ps late moves every centre of it and no width
    for name in ("burst_high32.txt", "burst_high8.txt", "burst_low2.txt", "burst_low8.txt"):
        delayed_record(CASES / "burst.txt", tmp_path / name, 30 * PS if name == late else 0.0)
    width, centre = spreads(capsys, monkeypatch, tmp_path)
    assert width == pytest.approx(0.0, abs=0.05)
    assert centre == pytest.approx(30.0, abs=0.05)


def test_settings_spread_needs_every_setting(tmp_path, capsys, monkeypatch):
    for name in ("burst_high32.txt", "burst_high8.txt", "burst_low8.txt"):
        delayed_record(CASES / "burst.txt", tmp_path / name, 0.0)
    with pytest.raises(WaveformError, match="burst_low2.txt"):
        spreads(capsys, monkeypatch, tmp_path)
