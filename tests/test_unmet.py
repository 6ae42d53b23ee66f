"""The list of figures not yet met (UNMET.md, `python -m iris_entropy.unmet`).

* The committed table is exactly what the committed figures give (no stale row, no
  missing row, measured values current).
* Every figure of iris_entropy.unmet.FIGURES is tested against its goal here, from the
  data its command commits; while its row is listed the test is a strict xfail naming
  the row (tests/conftest.py), so a figure that starts to pass fails CI until the row
  is removed.  Live measurements of the same rows sit beside the figures' other tests.
* The marker machinery: a listed row's passing test fails the run, an unlisted
  marked figure that fails fails the run, a marker naming no figure stops the run.
* No other test is left out or expected to fail (unmet.pytest_exemptions).
* `make release` refuses while the table holds a row, and tags when it is empty.
"""
from __future__ import annotations

import os
import subprocess
import sys
import json
from pathlib import Path

import pytest

from iris_entropy import release, unmet
from iris_entropy.build import REPO
from iris_entropy.errors import IrisError
from iris_entropy.verify import limits


def test_unmet_table_is_current():
    fresh = unmet.render()
    assert limits.same_text(fresh, unmet.UNMET_PATH.read_text()), \
        f"UNMET.md differs from what the committed figures give: run {unmet.COMMAND}"


def test_every_listed_row_is_a_figure():
    assert set(unmet.listed()) <= set(unmet.BY_ROW), set(unmet.listed()) - set(unmet.BY_ROW)


@pytest.mark.parametrize("row", [pytest.param(f.row, marks=pytest.mark.unmet(f.row)) for f in unmet.FIGURES])
def test_figure_meets_its_goal(row):
    fig = unmet.BY_ROW[row]
    m = fig.read()
    assert m.met, f"{fig.figure}: goal {fig.goal}, measured {m.text}"


@pytest.mark.parametrize("row", [f.row for f in unmet.FIGURES])
def test_goal_citations_are_in_the_files_they_name(row):
    """Every row's 'goal stated in' names files of this repository, each holding the words
    quoted from it (white space folded)."""
    fig = unmet.BY_ROW[row]
    assert "|" not in unmet.source_text(fig)      # a table cell would print it as '/', not the file's words
    assert fig.source and all(isinstance(c, unmet.Cite) for c in fig.source)
    problems = [p for c in fig.source for p in [unmet.cite_problem(c)] if p]
    assert not problems, problems


@pytest.mark.parametrize("damage", ["word changed", "file missing", "empty quote", "sentence withdrawn"])
def test_a_citation_that_is_not_in_its_file_fails(damage, tmp_path, monkeypatch):
    """Just past the check: one word of a quotation changed, a file that is not there, an empty
    quotation, and a file that once held the sentence and no longer does."""
    good = unmet.Cite("cells/irb_glitch_1/datasheet.md", "sets FLAG until the next RST; 0.3 V either way does not")
    assert unmet.cite_problem(good) is None
    assert unmet.cite_problem(unmet.Cite(good.path, good.quote.replace("  ", " ").replace(" ", "\n  ", 2))) is None
    if damage == "word changed":
        bad = unmet.Cite(good.path, good.quote.replace("0.3 V", "0.2 V"))
    elif damage == "file missing":
        bad = unmet.Cite("cells/irb_glitch_1/nothing.md", good.quote)
    elif damage == "empty quote":
        bad = unmet.Cite(good.path, " ")
    else:
        (tmp_path / "cells").mkdir()
        (tmp_path / "cells" / "ds.md").write_text("a quiet supply never does set FLAG\n")
        monkeypatch.setattr(unmet, "REPO", tmp_path)
        assert unmet.cite_problem(unmet.Cite("cells/ds.md", "a quiet supply never does")) is None
        (tmp_path / "cells" / "ds.md").write_text("The sensor is valid only for a while after RST\n")
        bad = unmet.Cite("cells/ds.md", "a quiet supply never does")
    assert unmet.cite_problem(bad)


def test_listed_reads_rows_and_the_empty_table(tmp_path):
    rows = unmet.listed()
    assert len(rows) == unmet.UNMET_PATH.read_text().count("\n| ") - 1
    empty = tmp_path / "UNMET.md"
    empty.write_text(unmet.render(figures=()))
    assert unmet.listed(empty) == {}
    assert unmet.EMPTY_LINE in empty.read_text()
    with pytest.raises(IrisError, match="missing"):
        unmet.listed(tmp_path / "nothing.md")


# ------------------------------------------------------------------ the marker machinery
_PLUGIN = """
from pathlib import Path
from iris_entropy import unmet

def pytest_configure(config):
    unmet.register_marker(config)

def pytest_collection_modifyitems(config, items):
    unmet.apply_marks(items, unmet.listed(Path(__file__).parent / "UNMET.md"))
"""


def _missed(row: str) -> unmet.Figure:
    return unmet.Figure(row, row, "g", (unmet.Cite("README.md", "iris-entropy"),), "c", "d",
                        lambda: unmet.Measured(False, "m"))


MINI_RUNS = json.loads((REPO / "tests" / "cases" / "unmet" / "mini_runs.json").read_text())


def _mini_run(tmp_path: Path, listed_rows: list[str], body: str) -> subprocess.CompletedProcess:
    """pytest on one test file, with a table listing ``listed_rows``."""
    figs = tuple(_missed(r) for r in listed_rows)
    (tmp_path / "UNMET.md").write_text(unmet.render(figures=figs))
    (tmp_path / "conftest.py").write_text(_PLUGIN)
    (tmp_path / "test_mini.py").write_text("import pytest\n" + body)
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-p", "no:xdist",
                           str(tmp_path)], cwd=tmp_path, capture_output=True, text=True)


@pytest.mark.parametrize("case", sorted(MINI_RUNS))
def test_unmet_marker_on_a_miniature_suite(tmp_path, case):
    """A listed row whose figure passes fails the run (strict); one whose figure fails is an
    expected failure; a figure that fails without its row fails the run; a marker naming no
    figure stops the run (tests/cases/unmet/mini_runs.json)."""
    c = MINI_RUNS[case]
    r = _mini_run(tmp_path, c["listed"], c["body"])
    out = r.stdout + r.stderr
    assert r.returncode == c["returncode"], out
    for text in c["says"]:
        assert text in out, (text, out)


# ------------------------------------------------------------------ nothing else is an expected failure
def test_no_test_outside_the_unmet_list_is_left_out_or_expected_to_fail(tmp_path):
    hits = [h for p in sorted((REPO / "tests").glob("*.py")) for h in unmet.pytest_exemptions(p)]
    assert hits == [], "tests exempted outside the unmet list:\n" + "\n".join(hits)
    # a damaged test module, written here so that no committed file holds such a call: one
    # decorator per exempting name, each must be found
    names = sorted(unmet.EXEMPTING_NAMES)
    damaged = tmp_path / "test_damaged.py"
    damaged.write_text("import pytest\n" + "".join(f"\n@pytest.mark.{n}(True, reason='x')\ndef test_{k}():\n    pass\n"
                                                   for k, n in enumerate(names)))
    assert len(unmet.pytest_exemptions(damaged)) == len(names)


# ------------------------------------------------------------------ release
def _git_repo(path: Path, unmet_text: str) -> dict:
    env = {**os.environ, "GIT_AUTHOR_NAME": "iris", "GIT_AUTHOR_EMAIL": "iris@localhost",
           "GIT_COMMITTER_NAME": "iris", "GIT_COMMITTER_EMAIL": "iris@localhost"}
    path.mkdir()
    (path / "UNMET.md").write_text(unmet_text)
    for cmd in (["init", "-q"], ["add", "UNMET.md"], ["commit", "-q", "-m", "x"]):
        subprocess.run(["git", "-C", str(path), *cmd], check=True, env=env, capture_output=True)
    return env


def _tags(path: Path) -> list[str]:
    return subprocess.run(["git", "-C", str(path), "tag", "-l"], capture_output=True, text=True).stdout.split()


def test_make_release_refuses_today():
    before = _tags(REPO)
    r = subprocess.run(["make", "-s", "-C", str(REPO), "release", "VERSION=v0.0.1"], capture_output=True, text=True)
    assert r.returncode != 0
    assert f"refused: UNMET.md holds {len(unmet.listed())} row(s)" in r.stderr, r.stderr
    assert _tags(REPO) == before


def test_release_tags_only_an_empty_table(tmp_path, monkeypatch):
    full = tmp_path / "full"
    env = _git_repo(full, unmet.UNMET_PATH.read_text())
    for k, v in env.items():
        monkeypatch.setenv(k, v)
    with pytest.raises(IrisError, match="refused: UNMET.md holds"):
        release.release("v1.0.0", repo=full, figures=())
    assert _tags(full) == []
    empty = tmp_path / "empty"
    _git_repo(empty, unmet.render(figures=()))
    # an empty table whose figures still miss (stale) is refused too
    with pytest.raises(IrisError, match="missed but not in UNMET.md"):
        release.release("v1.0.0", repo=empty, figures=(_missed("stale-row"),))
    assert release.release("v1.0.0", repo=empty, figures=()) == "tagged v1.0.0: UNMET.md is empty"
    assert _tags(empty) == ["v1.0.0"]
    with pytest.raises(IrisError, match="exists"):
        release.release("v1.0.0", repo=empty, figures=())
    with pytest.raises(IrisError, match="not vMAJOR"):
        release.release("1.0", repo=empty, figures=())
