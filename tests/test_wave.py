import math

import numpy as np
import pytest

from nipox import wave

F = 2.44e9


def sine(stop=20e-9, step=1e-12, frequency=F, amplitude=1.0, phase=0.0):
    time = np.arange(0, stop, step)
    return time, amplitude * np.sin(2 * math.pi * frequency * time + phase)


def test_frequency_known_answer():
    time, values = sine()
    assert wave.frequency(time, values, 2e-9, 18e-9) == pytest.approx(F, rel=1e-5)
    time, values = sine(frequency=F / 2)
    assert wave.frequency(time, values, 2e-9, 18e-9) == pytest.approx(F / 2, rel=1e-5)


def test_frequency_needs_crossings():
    time = np.linspace(0, 10e-9, 1000)
    with pytest.raises(wave.MeasureError):
        wave.frequency(time, np.ones_like(time), 0, 10e-9)


def test_rising_and_falling_edges_differ():
    time = np.linspace(0, 10e-9, 10001)
    ramp = np.clip((time - 2e-9) / 1e-9, 0, 1) - np.clip((time - 6e-9) / 1e-9, 0, 1)
    assert wave.edge_time(time, ramp, 0.5) == pytest.approx(2.5e-9, abs=2e-12)
    assert wave.edge_time(time, ramp, 0.5, rising=False) == pytest.approx(6.5e-9, abs=2e-12)
    with pytest.raises(wave.MeasureError):
        wave.edge_time(time, ramp, 0.5, after=7e-9)


def test_settle_time_of_known_growth():
    time, carrier = sine(stop=60e-9, step=2e-12)
    start, tau = 1e-9, 3e-9
    growth = np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0)
    settle = wave.settle_time(time, growth * carrier, start, (50e-9, 60e-9))
    expected = tau * math.log(1 / (1 - 10 ** (-1 / 20)))
    assert settle == pytest.approx(expected, abs=0.1 / F)
    slower = wave.settle_time(time, np.where(time > start, 1 - np.exp(-(time - start) / (2 * tau)), 0) * carrier, start, (50e-9, 60e-9))
    assert slower == pytest.approx(2 * expected, abs=0.1 / F)


def test_envelope_drops_cut_half_cycles():
    # the record stops just after a zero crossing, so its last half cycle is a sliver
    time, carrier = sine(stop=293 / (2 * F) + 0.05 / F, step=1e-13)
    times, peaks = wave.envelope(time, carrier)
    assert peaks.min() == pytest.approx(1.0, abs=1e-3)
    assert times[0] > 0 and times[-1] < time[-1]
    assert wave.settle_time(time, carrier, 1e-9, (50e-9, 60e-9)) == 0.0
    flat = np.full_like(time, 0.2)
    assert wave.envelope(time, flat)[1].tolist() == [0.2]


def test_settle_time_fails_when_still_moving():
    time, carrier = sine(stop=60e-9, step=2e-12)
    drifting = carrier * np.exp((time - 60e-9) / 4e-9)
    with pytest.raises(wave.MeasureError):
        wave.settle_time(time, drifting, 1e-9, (50e-9, 60e-9))


def test_mean_over_whole_periods():
    time, values = sine(amplitude=2.0)
    first, last = wave.whole_periods(time, values, 2e-9, 18e-9)
    assert (last - first) * F == pytest.approx(round((last - first) * F), abs=1e-3)
    assert wave.mean_over(time, values ** 2 / 50, first, last) == pytest.approx(4 / 2 / 50, rel=1e-4)
    with pytest.raises(wave.MeasureError):
        wave.mean_over(time, values, 5e-9, 25e-9)


def test_power_dbm():
    assert wave.power_dbm(1e-3) == pytest.approx(0)
    assert wave.power_dbm(10e-3) == pytest.approx(10)
    with pytest.raises(wave.MeasureError):
        wave.power_dbm(-1e-3)


def test_amplitude_and_stop_time():
    time, carrier = sine(stop=40e-9, step=2e-12)
    edge, tau = 20e-9, 1e-9
    signal = carrier * np.where(time < edge, 1.5, 1.5 * np.exp(-(time - edge) / tau))
    assert wave.amplitude(time, signal, 10e-9, 19e-9) == pytest.approx(1.5, rel=1e-3)
    assert wave.stop_time(time, signal, edge, 1.5) == pytest.approx(tau * math.log(10), abs=0.6 / F)
    with pytest.raises(wave.MeasureError):
        wave.stop_time(time, carrier, edge, 1.0)


def test_worst_stress_in_both_orders():
    time = np.linspace(0, 1, 5)
    voltages = {"0": 0 * time, "d1": np.array([0, 3.0, 1, 0, 0]), "g1": 0.5 + 0 * time, "s1": 0 * time,
                "d2": np.array([0, 1.0, 4.2, 0, 0]), "g2": np.array([0, -0.5, 0, 0, 0]), "s2": 0 * time}
    devices = [("m1", "thin", "d1", "g1", "s1"), ("m2", "thin", "d2", "g2", "s2"), ("m3", "thick", "d1", "g2", "d2")]
    for order in (devices, devices[::-1]):
        worst = wave.worst_stress(order, voltages)
        assert worst["thin"] == (pytest.approx(4.2), "m2", "gd")
        assert worst["thick"] == (pytest.approx(4.2), "m3", "gs")


def test_worst_stress_missing_node_fails():
    with pytest.raises(wave.MeasureError):
        wave.worst_stress([("m1", "thin", "d", "g", "s")], {"d": np.zeros(3), "g": np.zeros(3)})


def test_read_table(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(a) v(b)\n0 1 2\n1e-12 1.5 2.5\n2e-12 2 3\n")
    table = wave.read_table(good, ["a", "b"])
    assert list(table["b"]) == [2, 2.5, 3]
    for text in ("time v(a) v(b)\n0 1 2\n1e-12 1.5\n2e-12 2 3\n", "0 1 2\n1e-12 x 2\n2e-12 2 3\n",
                 "0 1 2\n2e-12 1 2\n1e-12 2 3\n", "0 1 2\n"):
        bad = tmp_path / "bad.txt"
        bad.write_text(text)
        with pytest.raises(wave.MeasureError):
            wave.read_table(bad, ["a", "b"])
    with pytest.raises(wave.MeasureError):
        wave.read_table(tmp_path / "absent.txt", ["a"])


def test_code_table_and_steps():
    text = "\n".join(f"resonance {code} {2.55e9 - 7e6 * code + (2e6 if code == 5 else 0)}" for code in range(32))
    frequencies = wave.code_table("noise\n" + text, "resonance", 32)
    monotonic, smallest, largest = wave.code_steps(frequencies)
    assert monotonic and smallest == pytest.approx(5e6) and largest == pytest.approx(9e6)
    assert not wave.code_steps(frequencies[::-1])[0]
    with pytest.raises(wave.MeasureError):
        wave.code_table(text.replace("resonance 31", "resonance 30"), "resonance", 32)
    with pytest.raises(wave.MeasureError):
        wave.code_table(text.replace("resonance 7 ", "resonance 7 x"), "resonance", 32)
