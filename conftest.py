"""Repository-wide pytest hooks (fixtures live in tests/conftest.py).

- No test may be skipped or marked xfail: any skip / xfail fails the session.
- The terminal summary prints the spec checker's ONE list of unmet binding rows for every
  spec/<cell>.yaml, read from build/<cell>/figures.json when it exists (else one line
  saying the figures are missing), so every CI log shows where the design stands.
"""
from __future__ import annotations

import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

_not_run: list[str] = []


def pytest_collectreport(report):
    if report.skipped:
        _not_run.append(f"{report.nodeid or '<collection>'} (skipped at collection)")


def pytest_runtest_logreport(report):
    if hasattr(report, "wasxfail"):
        _not_run.append(f"{report.nodeid} (xfail)")
    elif report.skipped:
        _not_run.append(f"{report.nodeid} (skipped)")


def pytest_sessionfinish(session, exitstatus):
    if _not_run and session.exitstatus == pytest.ExitCode.OK:
        session.exitstatus = pytest.ExitCode.TESTS_FAILED


def pytest_terminal_summary(terminalreporter, exitstatus, config):
    tr = terminalreporter
    if _not_run:
        tr.section("FORBIDDEN: skipped or xfailed tests (the project allows none)", red=True)
        for n in _not_run:
            tr.write_line(n)
    specs = sorted((REPO / "spec").glob("*.yaml"))
    tr.section("spec: unmet binding rows")
    if not specs:
        tr.write_line("no spec/*.yaml found")
    for sp in specs:
        figures = REPO / "build" / sp.stem / "figures.json"
        try:
            from pgflow import spec as pgspec
            text = pgspec.unmet_summary(sp, figures)
        except Exception as e:  # the summary must never hide the test result
            text = f"spec checker crashed on {sp.name}: {type(e).__name__}: {e}"
        for line in text.splitlines():
            tr.write_line(line)
