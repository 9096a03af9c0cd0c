import subprocess
import sys
from pathlib import Path

import pytest

from regfile.drc_report import ReportError, errors

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "drc_report"


def run(*paths):
    return subprocess.run([sys.executable, "-m", "regfile.drc_report", *map(str, paths)], capture_output=True,
                          text=True, cwd=ROOT, env={"PYTHONPATH": str(ROOT / "python"), "PATH": "/usr/bin:/bin"})


# COUNTS
def test_errors_are_counted_by_rule():
    assert errors(CASES / "three_errors.lyrdb") == {"M2.b": 2, "Gat.a": 1}


def test_clean_report_passes():
    done = run(CASES / "clean.lyrdb")
    assert done.returncode == 0
    assert "drc_errors = 0" in done.stdout


def test_errors_add_over_reports_in_either_order():
    for order in ((CASES / "clean.lyrdb", CASES / "three_errors.lyrdb"),
                  (CASES / "three_errors.lyrdb", CASES / "clean.lyrdb")):
        done = run(*order)
        assert done.returncode == 1
        assert "drc_errors = 3" in done.stdout
        assert "three_errors.lyrdb: M2.b 2" in done.stdout


# FAILURES
@pytest.mark.parametrize("name, message", [
    ("missing.lyrdb", "no such report"),
    ("cut_short.lyrdb", "cannot read"),
    ("no_items.lyrdb", "not a complete DRC report"),
])
def test_broken_report_fails(name, message):
    with pytest.raises(ReportError, match=message):
        errors(CASES / name)
    done = run(CASES / "clean.lyrdb", CASES / name)
    assert done.returncode != 0
    assert "drc_errors" not in done.stdout


def test_no_report_fails():
    assert run().returncode != 0
