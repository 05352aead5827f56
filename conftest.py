"""Repository-wide pytest hooks (fixtures live in tests/conftest.py).

- No test may be skipped or marked xfail: any skip / xfail fails the session.
- Every test's outcome is recorded in build/test_results.json (this session's, replacing the
  last): the spec's inventory items are built only when their proof tests passed there.
- The terminal summary prints the spec checker's ONE list for every spec/<cell>.yaml: binding
  rows not met (figures from build/<cell>/figures.json; without them every row is unmeasured)
  and every item of the brief not yet built (proofs from this session's outcomes), so every
  CI log shows where the design stands.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

_not_run: list[str] = []
_outcomes: dict[str, str] = {}     # node id -> passed | failed | skipped (worst phase wins)
RESULTS = REPO / "build" / "test_results.json"


def pytest_collectreport(report):
    if report.skipped:
        _not_run.append(f"{report.nodeid or '<collection>'} (skipped at collection)")


def _record(nodeid: str, outcome: str) -> None:
    """The worst outcome over a test's phases (setup, call, teardown) is the test's."""
    rank = {"passed": 0, "skipped": 1, "failed": 2}
    old = _outcomes.get(nodeid)
    if old is None or rank[outcome] > rank[old]:
        _outcomes[nodeid] = outcome


def pytest_runtest_logreport(report):
    if report.failed or hasattr(report, "wasxfail"):
        _record(report.nodeid, "failed")       # an xfail proves nothing
    elif report.skipped:
        _record(report.nodeid, "skipped")
    elif report.when == "call":
        _record(report.nodeid, "passed")
    if hasattr(report, "wasxfail"):
        _not_run.append(f"{report.nodeid} (xfail)")
    elif report.skipped:
        _not_run.append(f"{report.nodeid} (skipped)")


def pytest_sessionfinish(session, exitstatus):
    if _not_run and session.exitstatus == pytest.ExitCode.OK:
        session.exitstatus = pytest.ExitCode.TESTS_FAILED
    # a test that never reached its call phase (setup error) stays "failed"; only a passed call counts
    RESULTS.parent.mkdir(parents=True, exist_ok=True)
    RESULTS.write_text(json.dumps({"outcomes": dict(sorted(_outcomes.items()))}, indent=0) + "\n")


def pytest_terminal_summary(terminalreporter, exitstatus, config):
    tr = terminalreporter
    if _not_run:
        tr.section("FORBIDDEN: skipped or xfailed tests (the project allows none)", red=True)
        for n in _not_run:
            tr.write_line(n)
    specs = sorted((REPO / "spec").glob("*.yaml"))
    tr.section("spec: the one list (binding rows not met, items of the brief not built)")
    if not specs:
        tr.write_line("no spec/*.yaml found")
    for sp in specs:
        figures = REPO / "build" / sp.stem / "figures.json"
        try:
            from pgflow import spec as pgspec
            text = pgspec.unmet_summary(sp, figures, test_results=dict(_outcomes))
        except Exception as e:  # the summary must never hide the test result
            text = f"spec checker crashed on {sp.name}: {type(e).__name__}: {e}"
        for line in text.splitlines():
            tr.write_line(line)
