"""Production trim on the whole macro: one 60 ns burst a measured code, as on the tester."""

import sys

from nipox import sim, trim, wave

EN_RISE = 1e-9
STOP = 60e-9
WINDOW = (40e-9, 60e-9)


def main():
    run = sim.environment()
    vdd, vddb = run["vdd"], run["vddb"]
    bursts = {}

    def measure(code):
        table = sim.run_deck(run["folder"], f"code{code}", sim.macro_deck(
            run, f"code{code}", vdd=vdd, vddb=vddb,
            en=[(0, 0), (EN_RISE, 1)], pd=[(0, 0)], trim=[(0, code)], vtune=[(0, 0.9)],
            stop=STOP, step=2e-12, saves=sim.BURST_SAVES), sim.BURST_NAMES)
        bursts[code] = sim.burst_figures(table, vdd, vddb, *WINDOW)
        return bursts[code]["frequency_hz"], bursts[code]["vpk_v"]

    result = trim.trim(measure)
    final = bursts[result.code]
    for code, frequency, vpk in result.measured:
        print(f"measured code {code}: {frequency / 1e9:.5f} GHz, vpk {vpk:.3f} V")
    print("flags: " + (", ".join(result.flags) or "none"))
    print(f"code = {result.code}")
    print(f"f0_ghz = {bursts[0]['frequency_hz'] / 1e9:.6f}")
    print(f"f31_ghz = {bursts[31]['frequency_hz'] / 1e9:.6f}")
    print(f"ferr_mhz = {abs(result.error_hz) / 1e6:.4f}")
    print(f"pout_dbm = {wave.power_dbm(final['pout_w']):.4f}")
    print(f"eff_pct = {100 * final['efficiency']:.3f}")
    print(f"pdc_mw = {1e3 * final['pdc_w']:.4f}")
    print(f"vpk_v = {final['vpk_v']:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimulationError, wave.MeasureError, trim.TrimError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
