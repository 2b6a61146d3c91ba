import math
from pathlib import Path

import pytest

from nipox import trim

CASES = Path(__file__).parent / "cases"


def read(name):
    return trim.read_table((CASES / name).read_text())


def best_code(table, target=trim.TARGET_HZ):
    return min(table, key=lambda code: abs(table[code][0] - target))


def linear(low, high):
    first, last = math.log(low), math.log(high)
    return {code: (math.exp(first + (last - first) * code / 31), 0.6) for code in range(32)}


def test_interpolation_known_answer():
    table = linear(2.55e9, 2.33e9)
    target = table[10][0]
    assert trim.interpolate(table[0][0], table[31][0], target) == pytest.approx(10, abs=1e-9)


def test_straight_bank_lands_on_nearest_code():
    table = read("table_ascending.csv")
    result = trim.from_table(table)
    assert result.code == best_code(table) == 15
    assert result.passed
    assert abs(result.error_hz) < 4e6
    assert [row[0] for row in result.measured] == [0, 15, 31]


def test_bent_bank_takes_one_step():
    table = read("table_bent.csv")
    assert round(trim.interpolate(table[0][0], table[31][0])) != best_code(table)
    result = trim.from_table(table)
    assert result.code == best_code(table) == 16
    assert len(result.measured) == 4


def test_both_code_orders_agree():
    up, down = trim.from_table(read("table_ascending.csv")), trim.from_table(read("table_descending.csv"))
    assert (up.code, up.frequency_hz, up.flags) == (down.code, down.frequency_hz, down.flags)


def test_swapped_slope_is_flagged():
    result = trim.from_table(read("table_rising.csv"))
    assert "slope" in result.flags
    assert not result.passed


def test_target_beyond_low_end():
    near = linear(2.4355e9, 2.23e9)
    result = trim.from_table(near)
    assert result.code == 0 and result.passed
    far = linear(2.42e9, 2.22e9)
    result = trim.from_table(far)
    assert result.code == 0 and "range" in result.flags


def test_target_beyond_high_end():
    near = linear(2.65e9, 2.4445e9)
    result = trim.from_table(near)
    assert result.code == 31 and result.passed
    far = linear(2.66e9, 2.46e9)
    result = trim.from_table(far)
    assert result.code == 31 and "range" in result.flags


def test_low_amplitude_is_flagged():
    table = {code: (frequency, 0.05) for code, (frequency, _) in linear(2.55e9, 2.33e9).items()}
    assert "amplitude" in trim.from_table(table).flags


@pytest.mark.parametrize("name", ["table_truncated.csv", "table_garbled.csv", "table_short_row.csv"])
def test_bad_tables_fail(name):
    with pytest.raises(trim.TrimError):
        read(name)


@pytest.mark.parametrize("text", ["", "0,2.55e9,0.6\n0,2.54e9,0.6\n31,2.33e9,0.6\n", "0,nan,0.6\n31,2.33e9,0.6\n",
                                  "0,-2.55e9,0.6\n31,2.33e9,0.6\n", "0,2.55e9,0.6\n32,2.33e9,0.6\n", "0.5,2.55e9,0.6\n31,2.33e9,0.6\n"])
def test_garbled_text_fails(text):
    with pytest.raises(trim.TrimError):
        trim.read_table(text)


def test_tester_reading_must_be_numbers():
    with pytest.raises(trim.TrimError):
        trim.trim(lambda code: ("fast", 0.6))


def test_command_line(tmp_path, capsys):
    assert trim.main([str(CASES / "table_descending.csv")]) == 0
    assert "code = 15" in capsys.readouterr().out
    assert trim.main([str(CASES / "table_garbled.csv")]) == 2
