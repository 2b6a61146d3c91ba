"""Leeson estimate of the phase noise at 1 MHz from the pnoise records.

The loaded Q and parallel resistance come from the tank with the core off. The noise factor is
the ratio of the noise current across the tank with the core biased on to that of the tank alone,
both taken well below the resonance where neither response is near a pole. The carrier power is
the tank power at the burst's settled amplitude.
"""

import os
import sys
from pathlib import Path

import numpy as np

from nipox import wave

BOLTZMANN = 1.380649e-23
OFFSET_HZ = 1e6
NOISE_POINT = 0.8


def impedance(folder, name):
    table = wave.read_table(folder / name, ["real", "imag"])
    return table["time"], table["real"] + 1j * table["imag"]


def noise(folder, name):
    table = wave.read_table(folder / name, ["density"])
    return table["time"], table["density"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15

    frequency, z_off = impedance(folder, "zoff.txt")
    magnitude = np.abs(z_off)
    peak = int(np.argmax(magnitude))
    if peak in (0, len(magnitude) - 1):
        raise wave.MeasureError("the tank resonance lies outside the sweep")
    f0, r_parallel = frequency[peak], magnitude[peak]
    half = magnitude >= r_parallel / np.sqrt(2)
    band = frequency[half]
    if not half[0] and not half[-1]:
        q_loaded = f0 / (band.max() - band.min())
    else:
        raise wave.MeasureError("the half-power band runs off the sweep")

    point = int(np.argmin(np.abs(frequency - NOISE_POINT * f0)))
    sweeps = [impedance(folder, "zon.txt"), noise(folder, "noff.txt"), noise(folder, "non.txt")]
    if any(len(axis) != len(frequency) or not np.allclose(axis, frequency) for axis, _ in sweeps):
        raise wave.MeasureError("the noise and impedance sweeps differ")
    z_on, s_off, s_on = (values for _, values in sweeps)
    current_off = s_off[point] / abs(z_off[point])
    current_on = s_on[point] / abs(z_on[point])
    factor = (current_on / current_off) ** 2

    carrier = wave.read_table(folder / "carrier.txt", ["vout"])
    amplitude = wave.amplitude(carrier["time"], carrier["vout"], 22e-9, 30e-9)
    if amplitude <= 0:
        raise wave.MeasureError("the burst did not oscillate, so there is no carrier")
    power = amplitude ** 2 / (2 * r_parallel)

    spread = 1 + (f0 / (2 * q_loaded * OFFSET_HZ)) ** 2
    phase_noise = 10 * np.log10(2 * factor * BOLTZMANN * kelvin / power * spread)
    print(f"estimate: tank {f0 / 1e9:.4f} GHz, {r_parallel:.1f} ohm, amplitude {amplitude:.3f} V, "
          f"carrier {power * 1e3:.3f} mW, noise factor {factor:.2f}")
    print(f"q_loaded = {q_loaded:.3f}")
    print(f"l1m_dbchz = {phase_noise:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (wave.MeasureError, KeyError, ValueError) as error:
        print(f"phase-noise estimate failed: {error}", file=sys.stderr)
        sys.exit(1)
