from pathlib import Path

import pytest

from regfile import period

CASES = Path(__file__).parent / "cases" / "period"
ROWS = period.rows(CASES / "rows.toml")


def verdicts(*names):
    return {row: (worst, met) for row, _, worst, met in period.judge(ROWS, [CASES / name for name in names])}


# ROWS

def test_only_the_control_rows_are_read():
    assert [(row, figure) for row, figure, _, _ in ROWS] == [
        ("strobe_rails", "strobe_swing"), ("write_end", "end_margin_ns"), ("control_reads", "read_errors")]
    assert ROWS[0][2:] == (0.9, 1.1)


def test_a_configuration_without_control_rows_fails(tmp_path):
    config = tmp_path / "other.toml"
    config.write_text('[[spec]]\nname = "access"\nfigure = "cycle.access_ns"\nmax = 3.5\n')
    with pytest.raises(period.PeriodError):
        period.rows(config)


# WORST OF THE RUNS

def test_one_run_within_every_bound():
    assert verdicts("wide.log") == {"strobe_rails": (pytest.approx(0.99686, abs=1e-5), True),
                                    "write_end": (pytest.approx(0.4), True), "control_reads": (0, True)}


@pytest.mark.parametrize("order", [("wide.log", "narrow.log"), ("narrow.log", "wide.log")])
def test_the_worst_run_decides_in_either_order(order):
    found = verdicts(*order)
    assert found["write_end"] == (pytest.approx(0.2), False)
    assert found["control_reads"] == (2, False)
    assert found["strobe_rails"] == (pytest.approx(0.99686, abs=1e-5), True)


@pytest.mark.parametrize("order", [("wide.log", "high_strobe.log"), ("high_strobe.log", "wide.log")])
def test_a_strobe_over_its_upper_bound_fails(order):
    assert verdicts(*order)["strobe_rails"] == (pytest.approx(1.12), False)


# BROKEN INPUT

@pytest.mark.parametrize("name", ["garbled.log", "missing.log", "absent.log"])
def test_a_broken_run_fails(name):
    with pytest.raises(period.PeriodError):
        verdicts("wide.log", name)


def test_no_runs_fail():
    with pytest.raises(period.PeriodError):
        period.judge(ROWS, [])


def test_the_command_prints_what_fails(capsys):
    assert period.main(["judge", str(CASES / "rows.toml"), str(CASES / "wide.log"), str(CASES / "narrow.log")]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "fails: write_end control_reads"
