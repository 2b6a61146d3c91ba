"""Frequency over temperature at the corner's own process and supplies.

The bench runs bursts at one fixed mid code at 27, -40 and 85 C. With --trim it first trims at
27 C, as the production tester does, and runs the chosen code at the two other temperatures.
"""

import argparse
import sys

from nipox import sim, trim, wave
from nipox.tester import STOP, WINDOW, Tester

MID_CODE = 15
REFERENCE = 27
TEMPERATURES = (-40, 85)


def burst(run, temp, code):
    tester = Tester(run, temp=temp)
    table = tester.record(code, STOP, f"code{code}_{temp:+d}c")
    return tester.figures(table, *WINDOW)["frequency_hz"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--trim", action="store_true", help="trim at 27 C first and run the chosen code")
    options = parser.parse_args()
    run = sim.environment()

    if options.trim:
        result = Tester(run, temp=REFERENCE).trim()
        code = result.code
        reference = trim.TARGET_HZ + result.error_hz
        print(f"trimmed at {REFERENCE} C: code {code}, {reference / 1e9:.5f} GHz, flags: {', '.join(result.flags) or 'none'}")
        found = dict(zip(TEMPERATURES, sim.together([(burst, run, temp, code) for temp in TEMPERATURES])))
    else:
        code = MID_CODE
        temperatures = (REFERENCE, *TEMPERATURES)
        found = dict(zip(temperatures, sim.together([(burst, run, temp, code) for temp in temperatures])))
        reference = found[REFERENCE]
    found[REFERENCE] = reference
    for temp in sorted(found):
        print(f"code {code} at {temp:+d} C: {found[temp] / 1e9:.5f} GHz, {(found[temp] - reference) / 1e6:+.3f} MHz")

    drift = max(abs(found[temp] - reference) for temp in TEMPERATURES)
    slope = (found[85] - found[-40]) / (85 - -40) / reference
    print(f"code = {code}")
    print(f"f27_ghz = {reference / 1e9:.6f}")
    print(f"fcold_ghz = {found[-40] / 1e9:.6f}")
    print(f"fhot_ghz = {found[85] / 1e9:.6f}")
    print(f"drift_mhz = {drift / 1e6:.4f}")
    print(f"ppm_per_c = {slope * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimulationError, wave.MeasureError, trim.TrimError) as error:
        print(f"tempco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
