"""Netlist reading and the peaking bench's gate shorts."""

from pathlib import Path

import pytest

from gotlume import netlist
from gotlume.peaking_edges import inductors, short_gates, simulate
from gotlume.waveform import WaveformError

CASES = Path(__file__).resolve().parent / "cases"
TEXT = (CASES / "netlist.spice").read_text()


def test_values_with_suffixes():
    assert netlist.value("0.45u") == pytest.approx(0.45e-6)
    assert netlist.value("2MEG") == pytest.approx(2e6)
    assert netlist.value("30f") == pytest.approx(30e-15)
    assert netlist.value("1.5") == 1.5
    with pytest.raises(WaveformError, match="not a number"):
        netlist.value("{lpar}")


def test_devices_under_the_top_instance():
    found = {device.path: device for device in netlist.devices(*netlist.read([CASES / "netlist.spice"]))}
    assert sorted(found) == [
        "xdut.xload.xp", "xdut.xpd.xm1", "xdut.xpd.xm2", "xdut.xpd.xmtail", "xdut.xpd.xpn", "xdut.xpd.xpp",
        "xdut.xpd.xpp2",
    ]

    # Ports take the parent's net, vss becomes ground, inner nets take the path
    first = found["xdut.xpd.xm1"]
    assert (first.drain, first.gate, first.source) == ("xdut.middle_n", "inp", "xdut.xpd.tail")
    assert (first.kind, first.length, first.cell, first.local_drain) == ("nmos", pytest.approx(0.45e-6), "predriver", "outn")
    assert found["xdut.xpd.xmtail"].source == "0"
    joined = found["xdut.xpd.xpn"]
    assert (joined.kind, joined.drain, joined.gate, joined.source) == ("pmos", "xdut.middle_n", "xdut.xpd.gn", "vdd")
    assert found["xdut.xload.xp"].drain == "outp"


@pytest.mark.parametrize(
    "text, message",
    [
        ("Xdut a b cell\n.subckt cell a b\nXM1 a b sg13_hv_nmos w=1u l=1u\n.ends\n", "a MOS needs 4"),
        ("Xdut a b cell\n.subckt cell a b\nXM1 a b 0 0 sg13_hv_nmos w=1u\n.ends\n", "has no l"),
        ("Xdut a cell\n.subckt cell a b\nXM1 a b 0 0 sg13_hv_nmos w=1u l=1u\n.ends\n", "cell has 2 ports"),
        ("Xother a b cell\n.subckt cell a b\nXM1 a b 0 0 sg13_hv_nmos w=1u l=1u\n.ends\n", "no top-level instance xdut"),
        ("Xdut a b cell\n.subckt cell a b\nXR1 a b 0 rppd w=1u l=1u\n.ends\n", "no MOS device"),
    ],
)
def test_garbled_netlists(text, message):
    with pytest.raises(WaveformError, match=message):
        netlist.devices(*netlist.subcircuits(text))


def test_inside_device():
    assert netlist.inside_device("xdut.xpd.xrgp.dt")
    assert netlist.inside_device("xdut.xin.xcc.1")
    assert netlist.inside_device("n.xdut.xpd.xm1.nsg13_hv_nmos#DI")
    assert netlist.inside_device("xdut.xpd.x124.dt")
    assert not netlist.inside_device("xdut.xpd.tail")
    assert not netlist.inside_device("xdut.xms.xmc80_drain")


# Gate shorts of the peaking bench

def test_inductors_found_by_structure():
    found = inductors(TEXT)
    assert sorted((device.name, resistor.name, position) for device, resistor, position in found) == [
        ("xpn", "xrgn", 0), ("xpp", "xrgp", 0), ("xpp2", "xrgp", 2),
    ]


def test_short_gates_moves_each_gate_to_its_drain():
    shorted = short_gates(TEXT)
    cells, _ = netlist.subcircuits(shorted)
    pmos = {each.name: each.nodes for each in cells["predriver"].instances if each.model == "sg13_hv_pmos"}
    assert pmos == {
        "xpp": ["outp", "outp", "vdd", "vdd"],
        "xpn": ["outn", "outn", "vdd", "vdd"],
        "xpp2": ["vdd", "outp", "outp", "vdd"],
    }

    # Leave every other line as it was, and find nothing left to short
    assert [each.nodes for each in cells["plain_load"].instances] == [
        ["out", "gate", "vdd", "vdd"], ["gate", "vss", "vss"], ["out", "vdd", "vss"],
    ]
    assert sum(1 for each in cells["predriver"].instances if each.model == "rppd") == 4
    with pytest.raises(WaveformError, match="no PMOS in predriver"):
        inductors(shorted)


def test_inductors_fail_loudly():
    with pytest.raises(WaveformError, match="no PMOS in plain_load"):
        inductors(TEXT, "plain_load")
    with pytest.raises(WaveformError, match="no subckt absent"):
        inductors(TEXT, "absent")


def test_ngspice_failure_stops_the_bench(tmp_path):
    deck = "Broken deck\nR1 a 0 1k\nV1 a 0 dc\nXU1 a b missing_cell\n.tran 1n 10n\n.end\n"
    with pytest.raises(WaveformError, match="ngspice failed"):
        simulate(tmp_path, "broken", deck)
    assert (tmp_path / "broken.log").exists()


def test_connected_nets_leave_out_capacitor_islands():
    text = (
        "Xdut a b cell\n"
        ".subckt cell a b\n"
        "X1 a mid inner 0 sg13_hv_nmos w=1u l=1u\n"
        "XR2 mid b 0 rppd w=1u l=1u\n"
        "Cw1 island a 1f\n"
        "Cw2 island mid 1f\n"
        ".ends\n"
    )
    found = netlist.connected_nets(*netlist.subcircuits(text))
    assert found == {"a", "b", "xdut.mid", "xdut.inner", "0"}
    with pytest.raises(WaveformError, match="no top-level instance xdut"):
        netlist.connected_nets(*netlist.subcircuits(text.replace("Xdut", "Xother")))
