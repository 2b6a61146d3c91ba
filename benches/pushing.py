"""Frequency pushing: packets at the trimmed code with each supply at both ends of its range."""

import sys

from nipox import sim, trim, wave
from nipox.tester import Tester

RANGES = {"vdd": (1.14, 1.26), "vddb": (1.62, 1.98)}
PACKET_STOP = 150e-9
PACKET_WINDOW = (130e-9, 150e-9)


def main():
    run = sim.environment()
    result = Tester(run).trim()
    for supply, ends in RANGES.items():
        found = []
        for level in ends:
            moved = dict(run, **{supply: level})
            tester = Tester(moved)
            table = tester.record(result.code, PACKET_STOP, f"{supply}_{level:.2f}")
            found.append(tester.figures(table, *PACKET_WINDOW)["frequency_hz"])
            print(f"code {result.code}, {supply} {level:.2f} V: {found[-1] / 1e9:.5f} GHz")
        slope = (found[1] - found[0]) / (ends[1] - ends[0])
        print(f"pushing_{supply}_mhz_per_mv = {abs(slope) / 1e9:.4f}")
        print(f"pushing on {supply}: {slope / 1e9:+.4f} MHz/mV")
    print(f"code = {result.code}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimulationError, wave.MeasureError, trim.TrimError) as error:
        print(f"pushing bench failed: {error}", file=sys.stderr)
        sys.exit(1)
