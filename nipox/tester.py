"""Bursts of the whole macro as the production tester runs them."""

from . import sim, trim, wave

EN_RISE = 1e-9
STOP = 60e-9
WINDOW = (40e-9, 60e-9)
IDLE_WINDOW = (0.2e-9, 0.9e-9)

# the start-up and model benches read the enable, cascode and footer nodes of the same bursts
SAVES = sim.BURST_SAVES + ["v(en)", "v(xdut.vcas)", "v(xdut.vgb)", "v(xdut.xosc.footer_gate)"]
NAMES = sim.BURST_NAMES + ["en", "vcas", "vgb", "footer"]


class Tester:
    """Runs bursts at a code and keeps what each one read, for one corner."""

    def __init__(self, run, step=2e-12, temp=None):
        # a temperature equal to the corner's adds nothing, and without it the deck is the
        # one that the other benches run at this corner
        if temp is not None and temp == run.get("temp"):
            temp = None
        self.run, self.step, self.temp = run, step, temp
        self.bursts = {}
        self.packets = {}
        self.idle_vpk = None

    def record(self, code, stop, name=None):
        name = name or f"code{code}"
        run = self.run
        return sim.run_deck(run["folder"], name, sim.macro_deck(
            run, name, vdd=run["vdd"], vddb=run["vddb"],
            en=[(0, 0), (EN_RISE, 1)], pd=[(0, 0)], trim=[(0, code)], vtune=[(0, 0.9)],
            stop=stop, step=self.step, saves=SAVES, temp=self.temp), NAMES)

    def figures(self, table, start, stop):
        return sim.burst_figures(table, self.run["vdd"], self.run["vddb"], start, stop)

    def _keep(self, code, table):
        self.bursts[code] = self.figures(table, *WINDOW)
        if self.idle_vpk is None:
            self.idle_vpk = wave.mean_over(table["time"], table["vpk"], *IDLE_WINDOW)

    def measure(self, code):
        """Frequency and detector voltage of a 60 ns burst; the detector's idle level is read before the first."""
        if code not in self.bursts:
            self._keep(code, self.record(code, STOP))
        return self.bursts[code]["frequency_hz"], self.bursts[code]["vpk_v"]

    def measure_together(self, codes, packet=None):
        """Bursts at several codes at once, in the order given for the idle reading.

        packet is (code, stop) for a code that runs on as a packet. The first 60 ns of a packet
        are the same simulation as its burst, because the deck differs only in the stop time,
        so the burst's figures are taken from the packet.
        """
        calls = [(self.record, code, STOP) for code in codes if code not in self.bursts]
        if packet and packet[0] not in self.packets:
            calls.append((self.record, *packet, f"packet{packet[0]}"))
        tables = sim.together(calls)
        for (_, code, stop, *_), table in zip(calls, tables):
            if stop != STOP:
                self.packets[code] = (stop, table)
            if code not in self.bursts:
                self._keep(code, table)

    def packet(self, code, stop):
        if code in self.packets and self.packets[code][0] == stop:
            return self.packets[code][1]
        table = self.record(code, stop, f"packet{code}")
        self.packets[code] = (stop, table)
        return table

    def trim(self, packet_stop=None):
        """The production trim, with the end codes run together, then the likely code and both its neighbours.

        The likely code is the interpolated one. The bank bends either way by up to half a
        code, so the target may lie on either side of it, and the procedure's next step and
        the step row each need the neighbour on that side. With packet_stop the likely code
        runs as a packet of that length.
        """
        self.measure_together([trim.LOWEST_CODE, trim.HIGHEST_CODE])
        low, high = (self.bursts[code]["frequency_hz"] for code in (trim.LOWEST_CODE, trim.HIGHEST_CODE))
        if low > high:
            code = min(max(round(trim.interpolate(low, high)), trim.LOWEST_CODE), trim.HIGHEST_CODE)
            sides = [one for one in (code - 1, code + 1) if trim.LOWEST_CODE <= one <= trim.HIGHEST_CODE]
            if code in self.bursts or not packet_stop:
                self.measure_together([code, *sides])
            else:
                self.measure_together(sides, (code, packet_stop))
        return trim.trim(self.measure, self.idle_vpk)
