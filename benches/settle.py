"""A 1 us packet at the trimmed code, for the frequency that a long packet keeps."""

import sys

import numpy as np

from nipox import sim, trim, wave
from nipox.tester import Tester

PACKET_STOP = 1000e-9
FINAL_WINDOW = (980e-9, 1000e-9)
FIRST = 25e-9
SPAN = 10e-9


def main():
    tester = Tester(sim.environment())
    result = tester.trim(PACKET_STOP)
    table = tester.packet(result.code, PACKET_STOP)
    time, vout = table["time"], table["vout"]
    final = wave.frequency(time, vout, *FINAL_WINDOW)

    starts = np.arange(FIRST, FINAL_WINDOW[0], SPAN)
    offsets = [wave.frequency(time, vout, start, start + SPAN) - final for start in starts]
    for start, offset in zip(starts, offsets):
        print(f"window {start * 1e9:.0f}-{(start + SPAN) * 1e9:.0f} ns: {offset / 1e6:+.3f} MHz")
    worst = int(np.argmax(np.abs(offsets)))
    print(f"code = {result.code}")
    print(f"f_final_ghz = {final / 1e9:.6f}")
    print(f"ferr_final_mhz = {abs(final - trim.TARGET_HZ) / 1e6:.4f}")
    print(f"settle_mhz = {abs(offsets[worst]) / 1e6:.4f}")
    print(f"settle_worst_ns = {starts[worst] * 1e9:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimulationError, wave.MeasureError, trim.TrimError) as error:
        print(f"settle bench failed: {error}", file=sys.stderr)
        sys.exit(1)
