"""Frequency pushing at a fixed mid code, each supply at both ends of its range."""

import sys

from nipox import sim, trim, wave
from nipox.tester import STOP, WINDOW, Tester

MID_CODE = 15
RANGES = {"vddc": ("vdd", 1.14, 1.26), "vddb": ("vddb", 1.62, 1.98)}


def burst(run, supply, key, level):
    tester = Tester(dict(run, **{key: level}))
    table = tester.record(MID_CODE, STOP, f"{supply}_{level:.2f}")
    return tester.figures(table, *WINDOW)["frequency_hz"]


def main():
    run = sim.environment()
    ends = [(supply, key, level) for supply, (key, low, high) in RANGES.items() for level in (low, high)]
    found = dict(zip(ends, sim.together([(burst, run, *end) for end in ends])))
    for supply, (key, low, high) in RANGES.items():
        for level in (low, high):
            print(f"code {MID_CODE}, {supply} {level:.2f} V: {found[supply, key, level] / 1e9:.5f} GHz")
        slope = (found[supply, key, high] - found[supply, key, low]) / (high - low)
        print(f"pushing on {supply}: {slope / 1e9:+.4f} MHz/mV")
        print(f"{supply}_mhz_per_mv = {abs(slope) / 1e9:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimulationError, wave.MeasureError, trim.TrimError) as error:
        print(f"pushing bench failed: {error}", file=sys.stderr)
        sys.exit(1)
