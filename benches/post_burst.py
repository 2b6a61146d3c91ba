"""Judge the burst record: oscillation, trim, varactor, stop and the power-down pulse."""

import math
import os
import sys
from pathlib import Path

from nipox import wave

STEP_MIN_HZ = 5e6
SHIFT_MIN_HZ = 1e6
AMPLITUDE_MIN_V = 0.3
STOP_MAX_S = 10e-9


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = wave.read_table(Path(os.environ["SIGNOFF_DIR"]) / "burst.txt", ["vout", "en", "pd"])
    time, vout = table["time"], table["vout"]
    window = lambda start, stop: (time, vout, start * 1e-9, stop * 1e-9)

    checks = {}
    first = wave.amplitude(*window(12, 20))
    checks["first burst oscillates"] = first > AMPLITUDE_MIN_V
    middle = wave.frequency(*window(12, 20))
    low = wave.frequency(*window(24, 30))
    high = wave.frequency(*window(35, 41))
    checks["varactor shifts both ways"] = (min(abs(low - middle), abs(high - middle)) >= SHIFT_MIN_HZ
                                           and (low - middle) * (high - middle) < 0)

    top = wave.frequency(*window(75, 86))
    checks["code 31 oscillates"] = wave.amplitude(*window(75, 86)) > AMPLITUDE_MIN_V
    checks["trim lowers f"] = middle - top >= 31 * STEP_MIN_HZ
    third = wave.amplitude(*window(124, 132))
    # the frequency drifts while the switch gates settle, so code 0 is compared at the same
    # time after its enable edge as in the first burst
    again = wave.frequency(*window(117, 125))
    checks["code 0 again"] = third > AMPLITUDE_MIN_V and abs(again - middle) < 2e6

    # each stop is timed only up to the next enable edge, so the next burst is not taken for a tail
    def stop(edge, reference, until):
        quiet = time < until * 1e-9
        return wave.stop_time(time[quiet], vout[quiet], edge, reference)

    stops = []
    for falling, following, reference in ((41, 61, first), (86, 106, wave.amplitude(*window(75, 86)))):
        edge = wave.edge_time(time, table["en"], vdd / 2, rising=False, after=(falling - 1) * 1e-9)
        stops.append(stop(edge, reference, following))
    pulse = wave.edge_time(time, table["pd"], vdd / 2, after=130e-9)
    stops.append(stop(pulse, third, 420))
    checks["stops within 10 ns"] = max(stops) < STOP_MAX_S
    checks["no burst without a fresh edge"] = wave.amplitude(*window(170, 400)) < 0.05 * third
    # same place in the burst as the third window, so both see the same settling
    fourth = wave.amplitude(*window(438, 446))
    checks["fresh edge starts"] = fourth > AMPLITUDE_MIN_V and abs(20 * math.log10(fourth / third)) < 1

    for name, passed in checks.items():
        print(f"check {name}: {'pass' if passed else 'FAIL'}")
    print(f"f_code0_ghz = {middle / 1e9:.5f}")
    print(f"f_code31_ghz = {top / 1e9:.5f}")
    print(f"code0_again_mhz = {(again - middle) / 1e6:.3f}")
    print(f"shift_low_mhz = {(low - middle) / 1e6:.3f}")
    print(f"shift_high_mhz = {(high - middle) / 1e6:.3f}")
    print(f"t_stop_ns = {max(stops) * 1e9:.3f}")
    print(f"ok = {int(all(checks.values()))}")


if __name__ == "__main__":
    try:
        main()
    except wave.MeasureError as error:
        print(f"burst figures failed: {error}", file=sys.stderr)
        sys.exit(1)
