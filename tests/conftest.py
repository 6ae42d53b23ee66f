"""Shared pytest fixtures.  Tests run in parallel (pytest-xdist), so every test
writes into its own folder under build/."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from iris_entropy.build import build_dir


@pytest.fixture
def test_build_dir(request):
    """A fresh folder build/tests/<test node id> for this test's outputs."""
    safe = re.sub(r"[^A-Za-z0-9_.-]+", "_", request.node.nodeid)[-150:]
    return build_dir("tests", safe)


# Cases handed over in ../shared/cases/ (beside the clone, in CI too) are run as they are.
SHARED_CASES = Path(__file__).resolve().parents[2] / "shared" / "cases"


@pytest.fixture(scope="session")
def shared_case():
    """shared_case(name): the folder ../shared/cases/<name>; a missing one fails the test."""

    def get(name: str) -> Path:
        folder = SHARED_CASES / name
        assert folder.is_dir(), f"shared case {name} not found at {folder} (shared/ belongs beside the clone)"
        return folder

    return get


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


_SESSION = {"t0": None, "reports": [], "todo": {}, "done": {}}


def _stage(nodeid: str) -> str:
    return nodeid.split("::", 1)[0]


def pytest_xdist_node_collection_finished(node, ids):
    # the controller learns the test ids here (every worker collects the same set)
    if not _SESSION["todo"]:
        for i in ids:
            _SESSION["todo"][_stage(i)] = _SESSION["todo"].get(_stage(i), 0) + 1


def pytest_collection_finish(session):
    if not hasattr(session.config, "workerinput") and not _SESSION["todo"]:
        for item in session.items:
            _SESSION["todo"][_stage(item.nodeid)] = _SESSION["todo"].get(_stage(item.nodeid), 0) + 1


def _progress(report, config) -> None:
    """One line when the last test of a stage (test module) has finished."""
    if report.when != "teardown":
        return
    stage = _stage(report.nodeid)
    _SESSION["done"][stage] = _SESSION["done"].get(stage, 0) + 1
    if _SESSION["done"][stage] == _SESSION["todo"].get(stage):
        tr = config.pluginmanager.get_plugin("terminalreporter")
        if tr is not None:
            fails = sum(1 for r in _SESSION["reports"] if _stage(r["nodeid"]) == stage and r["outcome"] == "failed")
            tr.write_line(f"\n[stage done {time.time() - _SESSION['t0']:7.1f} s] {stage}: "
                          f"{_SESSION['todo'][stage]} tests, {fails} failed")


def pytest_sessionstart(session):
    _SESSION["t0"] = time.time()
    _SESSION["config"] = session.config


def pytest_runtest_logreport(report):
    if report.when in ("call", "setup", "teardown"):
        outcome = report.outcome
        if hasattr(report, "wasxfail"):   # a strict xfail of the unmet list (UNMET.md)
            outcome = "xfailed" if report.outcome != "passed" else outcome
        _SESSION["reports"].append(
            {
                "nodeid": report.nodeid,
                "when": report.when,
                "outcome": outcome,
                "duration_s": report.duration,
                "props": [(k, v) for k, v in report.user_properties],
            }
        )
        if "config" in _SESSION and not hasattr(_SESSION["config"], "workerinput"):
            _progress(report, _SESSION["config"])


def pytest_terminal_summary(terminalreporter, exitstatus, config):
    if hasattr(config, "workerinput"):
        return
    wall_s = time.time() - (_SESSION["t0"] or time.time())
    text = ci_summary.render(_SESSION["reports"], wall_s, unmet.UNMET_PATH.read_text())
    path = build_dir() / "ci-summary.md"
    path.write_text(text)
    terminalreporter.write_sep("=", "iris-entropy CI summary (build/ci-summary.md)")
    terminalreporter.write_line(text)


# --------------------------------------------------------------------------
# The unmet list (UNMET.md, iris_entropy.unmet): a test marked
# @pytest.mark.unmet("<row>") checks a figure of that row.  While the row is
# listed it is a strict xfail naming the row (a pass fails CI until the row is
# removed); once the row is gone it is an ordinary test.  Nothing else in the
# suite is left out or expected to fail (tests/test_unmet.py checks the sources).
# --------------------------------------------------------------------------
from iris_entropy import unmet


def pytest_configure(config):
    unmet.register_marker(config)


def pytest_collection_modifyitems(config, items):
    unmet.apply_marks(items, unmet.listed())
