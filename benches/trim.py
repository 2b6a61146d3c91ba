"""Production trim on the whole macro, then the chosen code as a long packet."""

import sys

from nipox import sim, trim, wave
from nipox.tester import Tester

# the chosen code runs on as a packet: its figures are taken late, and its early frequency
# is compared with them, because a bias node that the swing pumps settles over tens of ns
PACKET_STOP = 150e-9
PACKET_WINDOW = (130e-9, 150e-9)
EARLY_WINDOW = (25e-9, 40e-9)


def main():
    tester = Tester(sim.environment())
    result = tester.trim(PACKET_STOP)
    bursts = tester.bursts

    # step across the target, from the chosen code and its neighbour on the other side
    code = result.code
    side = 1 if bursts[code]["frequency_hz"] > trim.TARGET_HZ else -1
    neighbour = code + side if trim.LOWEST_CODE <= code + side <= trim.HIGHEST_CODE else code - side
    tester.measure(neighbour)
    step = abs(bursts[code]["frequency_hz"] - bursts[neighbour]["frequency_hz"])

    table = tester.packet(code, PACKET_STOP)
    packet = tester.figures(table, *PACKET_WINDOW)
    early = wave.frequency(table["time"], table["vout"], *EARLY_WINDOW)
    error = packet["frequency_hz"] - trim.TARGET_HZ

    for measured, frequency, vpk in result.measured:
        print(f"measured code {measured}: {frequency / 1e9:.5f} GHz, vpk {vpk:.3f} V")
    print(f"step between codes {min(code, neighbour)} and {max(code, neighbour)}: {step / 1e6:.3f} MHz")
    print(f"packet at code {code}: {early / 1e9:.5f} GHz over 25-40 ns, {packet['frequency_hz'] / 1e9:.5f} GHz over 130-150 ns")
    print("flags: " + (", ".join(result.flags) or "none"))
    print(f"code = {code}")
    print(f"f0_ghz = {bursts[0]['frequency_hz'] / 1e9:.6f}")
    print(f"f31_ghz = {bursts[31]['frequency_hz'] / 1e9:.6f}")
    print(f"step_mhz = {step / 1e6:.4f}")
    print(f"ferr_trim_mhz = {abs(result.error_hz) / 1e6:.4f}")
    print(f"ferr_mhz = {abs(error) / 1e6:.4f}")
    print(f"drift_mhz = {abs(early - packet['frequency_hz']) / 1e6:.4f}")
    print(f"pout_dbm = {wave.power_dbm(packet['pout_w']):.4f}")
    print(f"eff_pct = {100 * packet['efficiency']:.3f}")
    print(f"pdc_mw = {1e3 * packet['pdc_w']:.4f}")
    print(f"vpk_idle_v = {result.idle_vpk:.4f}")
    print(f"vpk_v = {packet['vpk_v']:.4f}")
    print(f"vpk_rise_v = {packet['vpk_v'] - result.idle_vpk:.4f}")
    print(f"passed = {int(result.passed)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimulationError, wave.MeasureError, trim.TrimError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
