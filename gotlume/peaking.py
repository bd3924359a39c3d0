"""Active-inductor figures from the on-side and off-side impedances."""

import os
import sys
from pathlib import Path

import numpy as np

from gotlume.waveform import WaveformError, read

# Read 1/Rg up to ten times the 2 GHz resonance target, below the parasitic resonances of a drawn load
GATE_BAND_HZ = 20e9


def self_resonance(frequency, impedance):
    """Where the on-side load turns capacitive again, above its most inductive point."""
    phase = np.degrees(np.angle(impedance))
    peak = int(np.argmax(phase))
    if phase[peak] <= 0:
        raise WaveformError("the on-side load is never inductive")
    after = np.nonzero(phase[peak:] <= 0)[0]
    if not after.size:
        raise WaveformError(f"the on-side load is still inductive at {frequency[-1]:.3g} Hz")
    index = peak + after[0]
    share = phase[index - 1] / (phase[index - 1] - phase[index])
    return float(frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** share)


def gate_ratio(frequency, on, off):
    """Rg times gm: the inductor's conductance at the lowest frequency over its least within the band."""
    conductance = (1 / on - 1 / off).real[frequency <= GATE_BAND_HZ]
    if conductance.size < 2:
        raise WaveformError(f"fewer than 2 points up to {GATE_BAND_HZ / 1e9:g} GHz")
    least = conductance.min()
    if least <= 0:
        raise WaveformError(f"the inductor's conductance falls to {least:.3g} S below {GATE_BAND_HZ / 1e9:g} GHz")
    return float(conductance[0] / least)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    on = read(folder / "peaking_on.txt")
    off = read(folder / "peaking_off.txt")
    frequency = on.time
    if len(off.time) != len(frequency) or not np.allclose(off.time, frequency):
        raise WaveformError("peaking_on.txt and peaking_off.txt have different frequencies")

    # Take the inductor as the on side less the off side
    impedance = on.complex("v(gate_p)")
    print(f"  on side {abs(impedance[0]):.1f} ohm at {frequency[0]:.3g} Hz", file=sys.stderr)
    print(f"srf_ghz = {self_resonance(frequency, impedance) / 1e9:.4f}")
    print(f"rg_gm = {gate_ratio(frequency, impedance, off.complex('v(gate_n)')):.4f}")


if __name__ == "__main__":
    try:
        main()
    except WaveformError as error:
        sys.exit(f"peaking: {error}")
