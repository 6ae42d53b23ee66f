"""Shared pytest fixtures.  Tests run in parallel (pytest-xdist), so every test
writes into its own folder under build/."""
from __future__ import annotations

import re

import pytest

from iris_entropy.build import build_dir


@pytest.fixture
def test_build_dir(request):
    """A fresh folder build/tests/<test node id> for this test's outputs."""
    safe = re.sub(r"[^A-Za-z0-9_.-]+", "_", request.node.nodeid)[-150:]
    return build_dir("tests", safe)


# --------------------------------------------------------------------------
# CI summary (build/ci-summary.md): cell x check table, damaged copies, stage
# times.  Tests add rows with the `ci_row` / `ci_damage` fixtures; the rows
# travel to the controller as user_properties, so this works under xdist.
# --------------------------------------------------------------------------
import time

from iris_entropy import ci_summary


@pytest.fixture
def ci_row(record_property):
    """ci_row(cell, check, passed, figure): one cell x check entry for the summary."""

    def add(cell: str, check: str, passed: bool, figure: str = "") -> None:
        record_property("ci_row", {"cell": cell, "check": check, "passed": bool(passed), "figure": str(figure)})

    return add


@pytest.fixture
def ci_damage(record_property):
    """ci_damage(mutation, check, caught, figure): a damaged copy and the check that caught it."""

    def add(mutation: str, check: str, caught: bool, figure: str = "") -> None:
        record_property("ci_damage", {"mutation": mutation, "check": check, "caught": bool(caught), "figure": str(figure)})

    return add


_SESSION = {"t0": None, "reports": []}


def pytest_sessionstart(session):
    _SESSION["t0"] = time.time()


def pytest_runtest_logreport(report):
    if report.when in ("call", "setup", "teardown"):
        _SESSION["reports"].append(
            {
                "nodeid": report.nodeid,
                "when": report.when,
                "outcome": report.outcome,
                "duration_s": report.duration,
                "props": [(k, v) for k, v in report.user_properties],
            }
        )


def pytest_terminal_summary(terminalreporter, exitstatus, config):
    if hasattr(config, "workerinput"):
        return
    wall_s = time.time() - (_SESSION["t0"] or time.time())
    text = ci_summary.render(_SESSION["reports"], wall_s)
    path = build_dir() / "ci-summary.md"
    path.write_text(text)
    terminalreporter.write_sep("=", "iris-entropy CI summary (build/ci-summary.md)")
    terminalreporter.write_line(text)
