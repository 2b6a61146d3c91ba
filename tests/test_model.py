import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from nipox import model, trim, wave

ROOT = Path(__file__).resolve().parent.parent
L_H = 2.5e-9
BANK = {"c_tank_ff": 1100.0, "c_bit0_ff": 9.0, "c_bit1_ff": 17.5, "c_bit2_ff": 35.0, "c_bit3_ff": 69.0, "c_bit4_ff": 140.0}
PARAMETERS = dict(model.FIXED, l_nh=2.5, **BANK, c_core_ff=350.0, c_core_slope_ff_per_v=-300.0, c_var_ff=8.0,
                  v_var_v=0.95, w_var_v=0.2, amp_v=1.1, amp_slope=0.9)


def bank_frequencies(codes):
    capacitance = [BANK["c_tank_ff"] + sum(BANK[f"c_bit{bit}_ff"] for bit in range(5) if code >> bit & 1) for code in codes]
    return model.resonance_hz(L_H, np.array(capacitance) * 1e-15)


def test_tank_from_ac_known_answer():
    capacitance = 1.2e-12
    frequency = 1 / (2 * math.pi * math.sqrt(L_H * capacitance))
    inductance, found = model.tank_from_ac(frequency, 4 * math.pi * capacitance)
    assert found == pytest.approx(capacitance, rel=1e-9)
    assert inductance == pytest.approx(L_H, rel=1e-9)


def test_tank_from_ac_rejects_falling_susceptance():
    with pytest.raises(model.FitError):
        model.tank_from_ac(2.7e9, -1e-11)


@pytest.mark.parametrize("order", [list(range(32)), list(range(31, -1, -1)), [5, 17, 0, 31] + [c for c in range(32) if c not in (5, 17, 0, 31)]])
def test_bank_fit_known_answer_in_any_order(order):
    fitted, rms = model.fit_bank(order, bank_frequencies(order), L_H)
    assert rms < 1e3
    for key, value in BANK.items():
        assert fitted[key] == pytest.approx(value, rel=1e-6)


def test_bank_fit_needs_every_bit():
    codes = list(range(16))
    with pytest.raises(model.FitError):
        model.fit_bank(codes, bank_frequencies(codes), L_H)


def test_bank_fit_rejects_rising_frequency():
    codes = list(range(32))
    rising = bank_frequencies(codes)[::-1]
    with pytest.raises(model.FitError):
        model.fit_bank(codes, rising, L_H)


def varactor_frequencies(vtunes, size):
    capacitance = 1300.0 + model.varactor_ff(vtunes, size, 0.95, 0.2)
    return model.resonance_hz(L_H, capacitance * 1e-15)


@pytest.mark.parametrize("size", [8.0, -8.0])
def test_varactor_fit_known_answer_and_sign(size):
    vtunes = np.array([0.3, 0.5, 0.7, 0.8, 0.9, 1.0, 1.1, 1.3, 1.5])
    for order in (vtunes, vtunes[::-1]):
        fitted, reference = model.fit_varactor(order, varactor_frequencies(order, size), L_H)
        assert fitted["c_var_ff"] == pytest.approx(size, rel=1e-3)
        assert fitted["v_var_v"] == pytest.approx(0.95, abs=1e-3)
        assert fitted["w_var_v"] == pytest.approx(0.2, rel=1e-3)
        assert reference == pytest.approx(1300.0, rel=1e-6)


def test_core_fit_known_answer():
    vddcs = [1.26, 1.14, 1.20]
    c_off = 1200.0
    core = [350.0 - 300.0 * (v - 1.2) for v in vddcs]
    frequencies = model.resonance_hz(L_H, (c_off + np.array(core)) * 1e-15)
    powers = [(1.1 + 0.9 * (v - 1.2)) ** 2 / 100 for v in vddcs]
    fitted = model.fit_core(vddcs, frequencies, powers, L_H, c_off)
    assert fitted["c_core_ff"] == pytest.approx(350.0, rel=1e-6)
    assert fitted["c_core_slope_ff_per_v"] == pytest.approx(-300.0, rel=1e-6)
    assert fitted["amp_v"] == pytest.approx(1.1, rel=1e-6)
    assert fitted["amp_slope"] == pytest.approx(0.9, rel=1e-6)


def test_core_fit_rejects_a_core_that_raises_the_frequency():
    with pytest.raises(model.FitError):
        model.fit_core([1.14, 1.2, 1.26], [3.0e9, 3.01e9, 3.02e9], [0.01, 0.012, 0.014], L_H, 1200.0)


def test_model_power_and_frequency():
    assert model.power_w(PARAMETERS) == pytest.approx(1.1 ** 2 / 100)
    running = model.frequency_hz(PARAMETERS, 15)
    assert running < model.frequency_hz(PARAMETERS, 15, running=False)
    assert model.frequency_hz(PARAMETERS, 0) > model.frequency_hz(PARAMETERS, 31)
    assert model.frequency_hz(PARAMETERS, 15, vtune=1.5) < running < model.frequency_hz(PARAMETERS, 15, vtune=0.3)
    assert model.frequency_hz(PARAMETERS, 15, vddc=1.26) > running


@pytest.mark.parametrize("text", [
    "tank 0 0.9 2.9e9\n",
    "tank 0 0.9 2.9e9 nan\n",
    "tank 0 0.9 fres slope\n",
    "resonance 0 2.9e9\n",
    "",
])
def test_garbled_or_missing_tank_lines_fail(text):
    with pytest.raises(model.FitError):
        model.read_rows(text, "tank", 4)


def test_tank_lines_read():
    rows = model.read_rows("noise\ntank 3 0.9 2.87E+09 1.44E-11\ntank 15 1.5 2.74e9 1.55e-11\n", "tank", 4)
    assert rows == [[3, 0.9, 2.87e9, 1.44e-11], [15, 1.5, 2.74e9, 1.55e-11]]


def test_within_counts_share_and_worst_in_both_orders():
    errors = [1e6, -2e6, 7e6, -8e6, 3e6]
    assert model.within(errors, 6e6) == (pytest.approx(0.6), -8e6)
    assert model.within(errors[::-1], 6e6) == (pytest.approx(0.6), -8e6)


def test_part_curve_lands_on_its_ends():
    shape = [model.frequency_hz(PARAMETERS, code) for code in range(32)]
    curve = model.part_curve(shape, (2.55e9, 2.33e9))
    assert curve[0] == pytest.approx(2.55e9) and curve[-1] == pytest.approx(2.33e9)
    assert np.all(np.diff(curve) < 0)
    doubled = model.part_curve(shape, (2.55e9, 2.33e9), np.full(31, 2.0))
    assert doubled[-1] - doubled[0] == pytest.approx(2 * (curve[-1] - curve[0]))


def test_yield_of_a_synthetic_population():
    # three parts of four cover the target; the fourth ends 20 MHz short of it
    straight = [np.exp(np.linspace(math.log(low), math.log(high), 32))
                for low, high in [(2.55e9, 2.33e9), (2.52e9, 2.32e9), (2.58e9, 2.36e9), (2.42e9, 2.30e9)]]
    outcomes = model.trim_outcomes(straight)
    share, worst = model.within([error for _, error, _ in outcomes], trim.LIMIT_HZ)
    assert share == pytest.approx(0.75)
    assert worst == pytest.approx(2.42e9 - trim.TARGET_HZ)
    assert "range" in outcomes[3][2]


def test_population_is_repeatable_and_spread():
    shape = [model.frequency_hz(PARAMETERS, code) for code in range(32)]
    corners = [(2.542e9, 2.334e9), (2.469e9, 2.221e9)]
    first = model.population(shape, corners, np.full(31, 0.01), 10, 7)
    again = model.population(shape, corners, np.full(31, 0.01), 10, 7)
    assert np.array_equal(first, again)
    assert first[0, 0] == pytest.approx(2.542e9) and first[1, 0] == pytest.approx(2.469e9)
    assert np.std(np.diff(first[::2], axis=1)[:, 10]) > 0


@pytest.mark.skipif(not (shutil.which("openvaf") and shutil.which("ngspice")), reason="needs openvaf and ngspice")
def test_compiled_model_follows_its_equation(tmp_path):
    osdi = tmp_path / "nipox_osc.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "nipox_osc.va"), "-o", str(osdi)], check=True, capture_output=True)
    deck = [
        "* model against its equation",
        f'.include "{ROOT / "benches" / "fixture.spice"}"',
        model.card(PARAMETERS).rstrip(),
        "vvddc vddc 0 1.2",
        "ven en 0 pwl(0 0 1n 0 1.1n 1.2)",
        "vtune vtune 0 0.9",
    ] + [f"vc{bit} c{bit} 0 {1.2 * (15 >> bit & 1)}" for bit in range(5)] + [
        "ndut rfp rfn en c0 c1 c2 c3 c4 vtune vddc 0 nipox_card",
        "xport rfp rfn vpk tester_port",
        ".tran 2p 30n",
        ".control", f"pre_osdi {osdi}", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
        "wrdata out.txt v(rfp,rfn)", ".endc", ".end",
    ]
    (tmp_path / "check.sp").write_text("\n".join(deck) + "\n")
    subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, check=True, capture_output=True)
    table = wave.read_table(tmp_path / "out.txt", ["vout"])
    frequency = wave.frequency(table["time"], table["vout"], 20e-9, 30e-9)
    assert frequency == pytest.approx(model.frequency_hz(PARAMETERS, 15), abs=1e6)
    power = wave.mean_over(table["time"], table["vout"] ** 2 / 50, 20e-9, 30e-9)
    assert 10 * math.log10(power / model.power_w(PARAMETERS)) == pytest.approx(0, abs=0.05)
