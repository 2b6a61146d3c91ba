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


@pytest.fixture
def shared(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "SHARED", tmp_path / "shared")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_CODE", "0")
    return tmp_path


def folder_with_header(root, name, header):
    folder = root / name
    folder.mkdir()
    (folder / "header.spice").write_text(header)
    return folder


def test_key_ignores_comments_names_and_unused_settings(shared):
    one = folder_with_header(shared, "one", "* tt\n.temp 27\n.param vdd=1.2\n")
    other = folder_with_header(shared, "other", "* tt code=0\n.temp 27\n.param vdd=1.26\n.param code=0\n")
    first = RC.format(corner="tt", header=one / "header.spice", name="code0")
    second = RC.format(corner="ff_hot", header=other / "header.spice", name="startup")
    assert sim.deck_key(first, one) == sim.deck_key(second, other)


def test_key_follows_temperature_used_settings_and_included_text(shared):
    base = folder_with_header(shared, "base", ".temp 27\n.param vdd=1.2\n")
    hot = folder_with_header(shared, "hot", ".temp 85\n.param vdd=1.2\n")
    deck = RC.format(corner="tt", header=base / "header.spice", name="run")
    assert sim.deck_key(deck, base) != sim.deck_key(RC.format(corner="tt", header=hot / "header.spice", name="run"), hot)

    used = folder_with_header(shared, "used", ".temp 27\n.param vdd=1.26\n")
    supplied = deck.replace("v1 a 0 pwl(0 0 1n 1)", "v1 a 0 pwl(0 0 1n {vdd})")
    assert sim.deck_key(supplied, base) != sim.deck_key(supplied.replace(str(base), str(used)), used)

    (base / "header.spice").write_text(".temp 27\n.param vdd=1.2\n.param mc_mm_switch=1\n")
    assert sim.deck_key(deck, base) != sim.deck_key(RC.format(corner="tt", header=hot / "header.spice", name="run"), base)


def test_subcircuit_parameters_are_its_own(shared):
    folder = folder_with_header(shared, "run", ".param code=0\n")
    local = ".subckt bits a params: code=0 vdd=1.2\nv1 a 0 {vdd*code}\n.ends bits\n"
    deck = f'* bits\n.include "{folder / "header.spice"}"\n{local}x1 a bits code=3\n.end\n'
    plain = folder_with_header(shared, "plain", "* no code\n")
    assert sim.deck_key(deck, folder) == sim.deck_key(deck.replace(str(folder), str(plain)), plain)


def test_shared_run_is_copied_once_made(shared):
    first = folder_with_header(shared, "first", ".temp 27\n.param code=0\n")
    second = folder_with_header(shared, "second", ".temp 27\n")
    table = sim.run_deck(first, "code0", RC.format(corner="tt", header=first / "header.spice", name="code0"), ["vb"])
    assert table["vb"][-1] == pytest.approx(1 - math.exp(-4), abs=0.02)
    assert len(list(sim.SHARED.iterdir())) == 2

    again = sim.run_deck(second, "startup", RC.format(corner="ss", header=second / "header.spice", name="startup"), ["vb"])
    assert np.array_equal(table["vb"], again["vb"])
    assert (second / "startup.sp").exists() and (second / "startup.log").exists()
    assert len(list(sim.SHARED.iterdir())) == 2


def test_failed_run_is_not_shared(shared):
    folder = folder_with_header(shared, "bad", ".temp 27\n")
    deck = RC.format(corner="tt", header=folder / "header.spice", name="bad").replace("r1 a b 1k", "m1 a b 0 0 absent w=1u l=1u")
    for attempt in range(2):
        with pytest.raises(sim.SimulationError):
            sim.run_deck(folder, "bad", deck, ["vb"])
    assert not [entry for entry in sim.SHARED.iterdir() if entry.is_dir()]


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
