import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from nipox import model, wave

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

PARAMETERS = logic.parameters_of((ROOT / "model" / "nipox_osc.va").read_text())
AMPLITUDE = model.amplitude_v(PARAMETERS, logic.VDDC)
STEP = 5e-12

# two bursts of 16 ns, the first with a trim change inside it and the second ended by pd
SHORT = [
    (0.0, 0, 0, 3),
    (4e-9, 1, 0, 3),
    (12e-9, 1, 0, 21),
    (20e-9, 0, 0, 21),
    (30e-9, 1, 0, 21),
    (46e-9, 1, 1, 21),
]
SHORT_STOP = 70e-9


def frequency(code):
    return model.frequency_hz(PARAMETERS, code, logic.VTUNE, logic.VDDC)


def code_step(code):
    return abs(frequency(code) - frequency(code ^ 1))


def nominal(sequence=SHORT, stop=SHORT_STOP):
    """[start, end, frequency, amplitude] of the tone and [start, end, code] of the latch in every burst."""
    bursts, _ = logic.reference(sequence, stop)
    return [[start, end, frequency(code), AMPLITUDE] for start, end, code in bursts], [list(burst) for burst in bursts]


def record(tones, codes, sequence=SHORT, stop=SHORT_STOP):
    time = np.arange(round(stop / STEP) + 1) * STEP
    vout, core_on = np.zeros_like(time), np.zeros_like(time)
    for start, end, tone, amplitude in tones:
        on = (time >= start) & (time <= end)
        vout[on] = amplitude * np.sin(2 * math.pi * tone * (time[on] - start))
        core_on[on] = logic.VDDC

    # the latch follows trim while the core is off
    moments = np.array([moment for moment, *_ in sequence])
    code = np.array([trim for *_, trim in sequence])[np.searchsorted(moments, time, side="right") - 1]
    for start, end, held in codes:
        code[(time >= start) & (time <= end)] = held

    table = {"time": time, "vout": vout, "core_on": core_on}
    table.update({f"c{bit}": logic.VDDC * ((code >> bit) & 1).astype(float) for bit in range(5)})
    return table


def judge(tones, codes, sequence=SHORT, stop=SHORT_STOP):
    figures, notes = logic.cosim_figures(record(tones, codes, sequence, stop), PARAMETERS, logic.VDDC, sequence, stop)
    bursts, quiet = logic.reference(sequence, stop)
    assert len(notes) == len(bursts) + len(quiet)
    return figures


# pin table

def test_reference_of_the_bench_sequence():
    bursts, quiet = logic.reference(logic.SEQUENCE, logic.STOP)
    assert bursts == [(10e-9, 35e-9, 3), (50e-9, 75e-9, 28), (100e-9, 125e-9, 12)]
    assert quiet == [(0.0, 10e-9), (35e-9, 50e-9), (75e-9, 100e-9), (125e-9, 140e-9)]


def test_reference_needs_a_fresh_en_edge_after_pd():
    sequence = [(0.0, 0, 1, 5), (1e-9, 1, 1, 5), (2e-9, 1, 0, 5), (5e-9, 0, 0, 6), (6e-9, 1, 0, 7), (9e-9, 0, 0, 7)]
    bursts, quiet = logic.reference(sequence, 10e-9)
    assert bursts == [(6e-9, 9e-9, 7)]
    assert quiet == [(0.0, 6e-9), (9e-9, 10e-9)]


def test_reference_keeps_the_code_of_the_en_edge():
    sequence = [(0.0, 0, 0, 9), (1e-9, 1, 0, 9), (2e-9, 1, 0, 30), (3e-9, 0, 0, 30), (4e-9, 1, 0, 30), (5e-9, 0, 0, 2)]
    bursts, _ = logic.reference(sequence, 6e-9)
    assert bursts == [(1e-9, 3e-9, 9), (4e-9, 5e-9, 30)]


def test_reference_burst_running_at_the_end():
    bursts, quiet = logic.reference([(0.0, 0, 0, 1), (2e-9, 1, 0, 17)], 5e-9)
    assert bursts == [(2e-9, 5e-9, 17)]
    assert quiet == [(0.0, 2e-9)]


# tool output

def test_result_known_answer():
    text = "reset_checks = 4\nchecks = 12\nfailures = 0\n"
    assert logic.result(text, "checks") == 12
    assert logic.result(text, "reset_checks") == 4


@pytest.mark.parametrize("text", [
    "",
    "failures = 0\n",
    "checks = 12\nchecks = 12\n",
    "checks = 1x2\n",
    "checks = -3\n",
    "checks = \n",
    "checks = 12.0\n",
])
def test_result_missing_or_garbled_fails(text):
    with pytest.raises(logic.BenchError):
        logic.result(text, "checks")


def test_parameters_of_known_answer():
    source = """
    parameter real l_nh = 1.5 from (0:inf);
    parameter integer bits = 5;
    parameter real c_var_ff=-8.5e-1;
    parameter real amp_v = 1.11 from (0:inf);
    """
    assert logic.parameters_of(source) == {"l_nh": 1.5, "c_var_ff": -0.85, "amp_v": 1.11}


def test_parameters_of_the_model():
    assert PARAMETERS["l_nh"] == 1.0 and PARAMETERS["c_tank_ff"] == 3033.0 and PARAMETERS["amp_v"] == 1.11
    assert 2e9 < frequency(31) < frequency(0) < 3e9


def test_parameters_of_a_text_without_one_fails():
    with pytest.raises(logic.BenchError):
        logic.parameters_of("parameter integer bits = 5;\nreal half;\n")


# held code

def code_table(codes):
    """A table with one code a nanosecond, high bits at 0.7 V and low bits at 0.5 V for a 1.2 V rail."""
    time = np.arange(len(codes) * 10) * 0.1e-9
    words = np.repeat(codes, 10)
    return {"time": time, **{f"c{bit}": np.where((words >> bit) & 1, 0.7, 0.5) for bit in range(5)}}


@pytest.mark.parametrize("code", [21, 6, 1, 16])
def test_held_code_known_answer(code):
    assert logic.held_code(code_table([code, code, code]), 0.0, 2.9e-9, 1.2) == code


def test_held_code_that_moves():
    table = code_table([21, 21, 20])
    assert logic.held_code(table, 0.0, 2.9e-9, 1.2) is None
    assert logic.held_code(table, 0.0, 1.9e-9, 1.2) == 21


def test_held_code_of_an_empty_span_fails():
    with pytest.raises(wave.MeasureError):
        logic.held_code(code_table([21, 21]), 5e-9, 6e-9, 1.2)


# co-simulation figures

@pytest.mark.parametrize("sequence, stop", [(SHORT, SHORT_STOP), (logic.SEQUENCE, logic.STOP)])
def test_cosim_of_the_expected_bursts_passes(sequence, stop):
    figures = judge(*nominal(sequence, stop), sequence, stop)
    assert figures["failures"] == 0
    assert figures["bursts"] == len(logic.reference(sequence, stop)[0])
    assert figures["error_steps"] < 0.01
    assert figures["stop_ns"] == 0.0


@pytest.mark.parametrize("first, second", [(0.1, -0.25), (-0.25, 0.1)])
def test_cosim_worst_error_in_either_order(first, second):
    tones, codes = nominal()
    tones[0][2] += first * code_step(3)
    tones[1][2] += second * code_step(21)
    figures = judge(tones, codes)
    assert figures["failures"] == 0
    assert figures["error_steps"] == pytest.approx(0.25, abs=0.01)


@pytest.mark.parametrize("first, second", [(3e-9, 7e-9), (7e-9, 3e-9)])
def test_cosim_worst_ring_in_either_order(first, second):
    tones, codes = nominal()
    tones[0][1] += first
    tones[1][1] += second
    figures = judge(tones, codes)
    assert figures["failures"] == 0
    assert figures["stop_ns"] == pytest.approx(7.0, abs=0.25)


def test_cosim_burst_at_the_neighbouring_code_fails():
    tones, codes = nominal()
    tones[1][2] = frequency(21 ^ 1)
    figures = judge(tones, codes)
    assert figures["failures"] == 1
    assert figures["error_steps"] == pytest.approx(1.0, abs=0.01)


def test_cosim_frequency_error_beyond_a_third_of_a_step_fails():
    tones, codes = nominal()
    tones[0][2] -= 0.4 * code_step(3)
    assert judge(tones, codes)["failures"] == 1


@pytest.mark.parametrize("share, failures", [(0.6, 0), (0.4, 1)])
def test_cosim_burst_amplitude(share, failures):
    tones, codes = nominal()
    tones[0][3] = share * AMPLITUDE
    assert judge(tones, codes)["failures"] == failures


def test_cosim_ring_past_the_limit_fails():
    tones, codes = nominal()
    tones[1][1] += 15e-9
    figures = judge(tones, codes)
    assert figures["failures"] == 1
    assert figures["stop_ns"] == pytest.approx(15.0, abs=0.25)


@pytest.mark.parametrize("share, failures", [(0.03, 0), (0.08, 1)])
def test_cosim_faint_ring_past_the_limit(share, failures):
    tones, codes = nominal()
    tones.append([46e-9, 61e-9, frequency(21), share * AMPLITUDE])
    assert judge(tones, codes)["failures"] == failures


def test_cosim_ring_before_the_first_burst_fails():
    tones, codes = nominal()
    tones.append([0.0, 1e-9, frequency(3), AMPLITUDE])
    assert judge(tones, codes)["failures"] == 1


@pytest.mark.parametrize("held", [[4e-9, 20e-9, 3 ^ 1], [4e-9, 12e-9, 3]])
def test_cosim_wrong_or_moving_code_fails(held):
    # the second case latches only until the trim change at 12 ns, so the code follows trim after it
    tones, codes = nominal()
    codes[0] = held
    assert judge(tones, codes)["failures"] == 1


def test_cosim_missing_burst_fails():
    tones, codes = nominal()
    del tones[1]
    assert judge(tones, codes)["failures"] >= 1


def test_cosim_burst_that_stops_early_fails():
    # the tone stops on a rising zero crossing, so no step of the cut adds a crossing
    tones, codes = nominal()
    tones[1][1] = 30e-9 + round(10e-9 * frequency(21)) / frequency(21)
    assert judge(tones, codes)["failures"] >= 1


def test_cosim_record_cut_short_fails():
    tones, codes = nominal()
    table = record(tones, codes)
    keep = table["time"] <= 50e-9
    with pytest.raises(wave.MeasureError):
        logic.cosim_figures({name: values[keep] for name, values in table.items()}, PARAMETERS, logic.VDDC, SHORT, SHORT_STOP)
