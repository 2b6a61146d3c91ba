import math
import threading
import time

import numpy as np
import pytest

from nipox import sim, tester, trim

RC = """* rc step at {corner}
.include "{header}"
v1 a 0 pwl(0 0 1n 1)
r1 a b 1k
c1 b 0 1p
.tran 10p 5n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata {name}.txt v(b)
.endc
.end
"""


def folder_with_header(root, name, header):
    folder = root / name
    folder.mkdir()
    (folder / "header.spice").write_text(header)
    return folder


def test_identical_decks_each_simulate_in_their_own_folder(tmp_path):
    tables = []
    for name in ("first", "second"):
        folder = folder_with_header(tmp_path, name, ".temp 27\n")
        tables.append(sim.run_deck(folder, "step", RC.format(corner="tt", header=folder / "header.spice", name="step"), ["vb"]))
        assert "No. of Data Rows" in (folder / "step.log").read_text()
    # a 1 ns ramp into 1 ns of RC, read 4 ns after the ramp ends
    assert tables[0]["vb"][-1] == pytest.approx(1 - (1 - math.exp(-1)) * math.exp(-4), abs=1e-3)
    assert np.array_equal(tables[0]["vb"], tables[1]["vb"])


def test_failed_run_raises(tmp_path):
    folder = folder_with_header(tmp_path, "bad", ".temp 27\n")
    deck = RC.format(corner="tt", header=folder / "header.spice", name="bad").replace("r1 a b 1k", "m1 a b 0 0 absent w=1u l=1u")
    with pytest.raises(sim.SimulationError):
        sim.run_deck(folder, "bad", deck, ["vb"])


def test_together_keeps_order_and_waits_for_every_call():
    ended = []

    def slow(value, pause):
        time.sleep(pause)
        ended.append(value)
        if value == "bad":
            raise sim.SimulationError("bad run")
        return value

    assert sim.together([(slow, "a", 0.05), (slow, "b", 0)]) == ["a", "b"]
    ended.clear()
    with pytest.raises(sim.SimulationError):
        sim.together([(slow, "bad", 0), (slow, "late", 0.1)])
    assert sorted(ended) == ["bad", "late"]


class FakeTester(tester.Tester):
    """Bursts from a bank table instead of ngspice, with the calls recorded."""

    def __init__(self, bank):
        super().__init__({"vdd": 1.2, "vddb": 1.8, "temp": 27.0})
        self.bank, self.calls, self.lock = bank, [], threading.Lock()

    def record(self, code, stop, name=None):
        with self.lock:
            self.calls.append((code, stop))
        return {"code": code, "stop": stop}

    def figures(self, table, start, stop):
        return {"frequency_hz": self.bank[table["code"]], "vpk_v": 0.4}

    def _keep(self, code, table):
        self.bursts[code] = self.figures(table, *tester.WINDOW)
        if self.idle_vpk is None:
            self.idle_vpk = 0.2


def bent(bend):
    """A bank falling in log f from 2.56 to 2.33 GHz, bent by up to bend codes in the middle."""
    first, last = math.log(2.56e9), math.log(2.33e9)
    return {code: math.exp(first + (last - first) * (code + bend * math.sin(math.pi * code / 31)) / 31) for code in range(32)}


@pytest.mark.parametrize("bend", [-0.7, 0.0, 0.7])
def test_tester_trim_runs_the_likely_code_and_both_sides(bend):
    bank = bent(bend)
    part = FakeTester(bank)
    result = part.trim(150e-9)
    assert result == trim.trim(lambda code: (bank[code], 0.4), 0.2)
    assert part.calls[:2] == [(0, tester.STOP), (31, tester.STOP)]
    likely = round(trim.interpolate(bank[0], bank[31]))
    assert sorted(part.calls[2:5]) == sorted([(likely - 1, tester.STOP), (likely + 1, tester.STOP), (likely, 150e-9)])
    side = 1 if bank[result.code] > trim.TARGET_HZ else -1
    assert result.code + side in part.bursts
    assert len(part.calls) == 5


def test_tester_packet_is_reused_only_at_its_length():
    part = FakeTester(bent(0))
    part.trim(150e-9)
    code = round(trim.interpolate(part.bank[0], part.bank[31]))
    count = len(part.calls)
    part.packet(code, 150e-9)
    assert len(part.calls) == count
    part.packet(code, 1e-6)
    assert part.calls[-1] == (code, 1e-6)


def test_temperature_of_the_corner_adds_no_line():
    assert tester.Tester({"temp": 27.0}, temp=27).temp is None
    assert tester.Tester({"temp": 27.0}, temp=-40).temp == -40
