"""pytest cases for drytick.benchtime: known usage files, a garbled one, a missing folder."""
from pathlib import Path

import pytest

from drytick import benchtime

CASES = Path(__file__).parent / "cases" / "benchtime"


def test_known_cpu_seconds():
    assert benchtime.cpu_seconds(CASES / "spec/wake/typ/wake.usage") == pytest.approx(12.5)
    assert benchtime.cpu_seconds(CASES / "spec/wake/slow/wake.usage") == pytest.approx(30.0)


def test_garbled_usage_refused():
    with pytest.raises(benchtime.UsageError):
        benchtime.cpu_seconds(CASES / "spec/loop/typ/loop.usage")


def test_table_sums_and_lists_what_it_could_not_count(capsys):
    assert benchtime.main([str(CASES)]) == 0
    out = capsys.readouterr().out
    # 12.5 s + 30 s of the wake bench, in core-minutes
    assert "spec/wake" in out and f"{42.5 / 60:8.1f}" in out
    assert "not counted: " in out and "loop.usage" in out


def test_missing_folder_fails():
    assert benchtime.main(["/nonexistent/build/signoff"]) == 1
