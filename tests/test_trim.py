import math
from pathlib import Path

import pytest

from nipox import trim

CASES = Path(__file__).parent / "cases"
IDLE_VPK = 0.20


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
    result = trim.from_table(table, IDLE_VPK)
    assert result.code == best_code(table) == 15
    assert result.passed
    assert abs(result.error_hz) < 4e6
    assert [row[0] for row in result.measured] == [0, 15, 31]


def test_bent_bank_takes_one_step():
    table = read("table_bent.csv")
    assert round(trim.interpolate(table[0][0], table[31][0])) != best_code(table)
    result = trim.from_table(table, IDLE_VPK)
    assert result.code == best_code(table) == 16
    assert len(result.measured) == 4


def test_both_code_orders_agree():
    up, down = trim.from_table(read("table_ascending.csv"), IDLE_VPK), trim.from_table(read("table_descending.csv"), IDLE_VPK)
    assert (up.code, up.frequency_hz, up.flags) == (down.code, down.frequency_hz, down.flags)


def test_swapped_slope_is_flagged():
    result = trim.from_table(read("table_rising.csv"), IDLE_VPK)
    assert "slope" in result.flags
    assert not result.passed


def test_target_beyond_low_end():
    near = linear(2.4355e9, 2.23e9)
    result = trim.from_table(near, IDLE_VPK)
    assert result.code == 0 and result.passed
    far = linear(2.42e9, 2.22e9)
    result = trim.from_table(far, IDLE_VPK)
    assert result.code == 0 and "range" in result.flags


def test_target_beyond_high_end():
    near = linear(2.65e9, 2.4445e9)
    result = trim.from_table(near, IDLE_VPK)
    assert result.code == 31 and result.passed
    far = linear(2.66e9, 2.46e9)
    result = trim.from_table(far, IDLE_VPK)
    assert result.code == 31 and "range" in result.flags


# detector level with EN low at ss_cold, tt, ff_hot_lv and ff_hot
IDLE_LEVELS = [0.135, 0.20, 0.261, 0.287]


@pytest.mark.parametrize("idle", IDLE_LEVELS)
def test_dead_part_is_flagged_at_every_idle_level(idle):
    table = {code: (frequency, idle + 0.003) for code, (frequency, _) in linear(2.55e9, 2.33e9).items()}
    assert "amplitude" in trim.from_table(table, idle).flags


@pytest.mark.parametrize("idle", IDLE_LEVELS)
def test_weak_part_is_flagged(idle):
    table = {code: (frequency, idle + 0.6 * trim.VPK_RISE_MIN_V) for code, (frequency, _) in linear(2.55e9, 2.33e9).items()}
    assert "amplitude" in trim.from_table(table, idle).flags


def test_healthy_part_at_the_highest_idle_level_passes():
    idle = max(IDLE_LEVELS)
    table = {code: (frequency, idle + 2 * trim.VPK_RISE_MIN_V) for code, (frequency, _) in linear(2.55e9, 2.33e9).items()}
    assert trim.from_table(table, idle).passed


def test_idle_reading_must_be_a_number():
    with pytest.raises(trim.TrimError):
        trim.from_table(linear(2.55e9, 2.33e9), float("nan"))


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
        trim.trim(lambda code: ("fast", 0.6), IDLE_VPK)


def test_command_line(tmp_path, capsys):
    assert trim.main([str(CASES / "table_descending.csv"), "--idle-vpk", "0.2"]) == 0
    assert "code = 15" in capsys.readouterr().out
    assert trim.main([str(CASES / "table_garbled.csv"), "--idle-vpk", "0.2"]) == 2
    assert trim.main([str(CASES / "table_descending.csv"), "--idle-vpk", "0.6"]) == 1
