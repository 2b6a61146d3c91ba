"""Bursts of the whole macro as the production tester runs them."""

from . import sim, trim, wave

EN_RISE = 1e-9
STOP = 60e-9
WINDOW = (40e-9, 60e-9)
IDLE_WINDOW = (0.2e-9, 0.9e-9)


class Tester:
    """Runs bursts at a code and keeps what each one read, for one corner."""

    def __init__(self, run, step=2e-12, temp=None):
        self.run, self.step, self.temp = run, step, temp
        self.bursts = {}
        self.idle_vpk = None

    def record(self, code, stop, name=None):
        name = name or f"code{code}"
        run = self.run
        return sim.run_deck(run["folder"], name, sim.macro_deck(
            run, name, vdd=run["vdd"], vddb=run["vddb"],
            en=[(0, 0), (EN_RISE, 1)], pd=[(0, 0)], trim=[(0, code)], vtune=[(0, 0.9)],
            stop=stop, step=self.step, saves=sim.BURST_SAVES, temp=self.temp), sim.BURST_NAMES)

    def figures(self, table, start, stop):
        return sim.burst_figures(table, self.run["vdd"], self.run["vddb"], start, stop)

    def measure(self, code):
        """Frequency and detector voltage of a 60 ns burst; the detector's idle level is read before the first."""
        if code not in self.bursts:
            table = self.record(code, STOP)
            self.bursts[code] = self.figures(table, *WINDOW)
            if self.idle_vpk is None:
                self.idle_vpk = wave.mean_over(table["time"], table["vpk"], *IDLE_WINDOW)
        return self.bursts[code]["frequency_hz"], self.bursts[code]["vpk_v"]

    def trim(self):
        self.measure(trim.LOWEST_CODE)
        return trim.trim(self.measure, self.idle_vpk)
