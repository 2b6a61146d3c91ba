from pathlib import Path

import pytest

from layout import drain_balance

CASES = Path(__file__).parent / "cases"


def run(name, *extra):
    return drain_balance.main([str(CASES / name), *extra])


def test_balanced_drains_pass(capsys):
    assert run("drains_balanced.spice") == 0
    out = capsys.readouterr().out
    assert "431.50 fF" in out
    assert "431.10 fF" in out
    assert " ok" in out


def test_totals_count_coupling_on_both_nets():
    with open(CASES / "drains_balanced.spice") as handle:
        found = drain_balance.totals(handle, ["DP", "DN"])
    assert found["DP"] == pytest.approx((160 + 74 + 190 + 7.5) * 1e-15)
    assert found["DN"] == pytest.approx((159.5 + 74 + 190.2 + 7.4) * 1e-15)


def test_unbalanced_drains_fail(capsys):
    assert run("drains_unbalanced.spice") == 1
    assert "FAIL" in capsys.readouterr().out


def test_looser_limit_passes_the_same_drains():
    assert run("drains_unbalanced.spice", "--limit", "10") == 0


@pytest.mark.parametrize("name", ["drains_garbled.spice", "drains_one_missing.spice", "no_such_file.spice"])
def test_unreadable_extraction_fails(name, capsys):
    assert run(name) == 2
    assert "drain_balance" in capsys.readouterr().err
