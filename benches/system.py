"""Whole macro from power-down: reference start, trim from two codes, an FSK burst, power-down again."""

import sys

from nipox import sim, trim, wave

RELEASE = 20e-9
FIRST = 1100e-9
SYMBOL = 10e-9
SYMBOLS = [0.3, 1.5, 0.3, 1.5]
SHIFT_MIN_HZ = 1e6
PD_LIMIT_A = 5e-6
STEP = 100e-12
NAMES = sim.BURST_NAMES + ["en"]
SAVES = sim.BURST_SAVES + ["v(en)"]


def main():
    run = sim.environment()
    vdd, vddb = run["vdd"], run["vddb"]
    found, checks = {}, {}

    def ends():
        second = FIRST + 50e-9
        table = sim.run_deck(run["folder"], "ends", sim.macro_deck(
            run, "ends", vdd=vdd, vddb=vddb, en=[(0, 0), (FIRST, 1), (FIRST + 40e-9, 0), (second, 1), (second + 40e-9, 0)],
            pd=[(0, 1), (RELEASE, 0)], trim=[(0, 0), (FIRST + 45e-9, 31)], vtune=[(0, 0.9)],
            stop=second + 45e-9, step=STEP, saves=SAVES, seed=False), NAMES)
        found[0] = sim.burst_figures(table, vdd, vddb, FIRST + 25e-9, FIRST + 40e-9)
        found[31] = sim.burst_figures(table, vdd, vddb, second + 25e-9, second + 40e-9)
        found["idle_vpk"] = wave.mean_over(table["time"], table["vpk"], FIRST - 100e-9, FIRST - 5e-9)

    def burst(code):
        start = FIRST + 30e-9
        levels = [(0, 0.9)] + [(start + index * SYMBOL, level) for index, level in enumerate(SYMBOLS)]
        stop_en = start + len(SYMBOLS) * SYMBOL
        levels.append((stop_en, 0.9))
        table = sim.run_deck(run["folder"], f"code{code}", sim.macro_deck(
            run, f"code{code}", vdd=vdd, vddb=vddb, en=[(0, 0), (FIRST, 1), (stop_en, 0)],
            pd=[(0, 1), (RELEASE, 0), (stop_en + 10e-9, 1)], trim=[(0, code)], vtune=levels,
            stop=stop_en + 200e-9, step=STEP, saves=SAVES, seed=False), NAMES)
        found[code] = sim.burst_figures(table, vdd, vddb, FIRST + 15e-9, start)
        time, vout = table["time"], table["vout"]
        shifts = []
        for index, level in enumerate(SYMBOLS):
            begin = start + index * SYMBOL
            shifts.append((level, wave.frequency(time, vout, begin + 3e-9, begin + SYMBOL) - found[code]["frequency_hz"]))
        found[code]["shifts"] = shifts
        found[code]["stopped"] = wave.stop_time(time, vout, stop_en, wave.amplitude(time, vout, FIRST + 15e-9, start)) < 10e-9
        current = -(wave.mean_over(time, table["ivddc"], stop_en + 100e-9, stop_en + 200e-9)
                    + wave.mean_over(time, table["ivddb"], stop_en + 100e-9, stop_en + 200e-9))
        found[code]["pd_current"] = current

    def measure(code):
        if code in (0, 31):
            if code not in found:
                ends()
        else:
            burst(code)
        return found[code]["frequency_hz"], found[code]["vpk_v"]

    # the detector is read with EN low, after the reference has started
    ends()
    result = trim.trim(measure, found["idle_vpk"])
    final = found[result.code]
    if "shifts" not in final:
        raise sim.SimulationError(f"the trim ended at end code {result.code}, which was not run with modulation")
    checks["trimmed"] = result.passed
    low = {shift > 0 for level, shift in final["shifts"] if level < 0.9}
    high = {shift > 0 for level, shift in final["shifts"] if level > 0.9}
    every_shift_large = min(abs(shift) for level, shift in final["shifts"]) >= SHIFT_MIN_HZ
    checks["fsk both ways"] = every_shift_large and len(low) == 1 and len(high) == 1 and low != high
    checks["stops"] = final["stopped"]
    checks["power-down current"] = 0 <= final["pd_current"] < PD_LIMIT_A
    for level, shift in final["shifts"]:
        print(f"symbol at {level} V: {shift / 1e6:+.3f} MHz")
    for name, passed in checks.items():
        print(f"check {name}: {'pass' if passed else 'fail'}")
    print(f"vpk idle {result.idle_vpk:.3f} V, in the burst {final['vpk_v']:.3f} V")
    print(f"code = {result.code}")
    print(f"ferr_mhz = {abs(result.error_hz) / 1e6:.4f}")
    print(f"pout_dbm = {wave.power_dbm(final['pout_w']):.4f}")
    print(f"i_pd_ua = {final['pd_current'] * 1e6:.4f}")
    print(f"ok = {int(all(checks.values()))}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimulationError, wave.MeasureError, trim.TrimError) as error:
        print(f"system bench failed: {error}", file=sys.stderr)
        sys.exit(1)
