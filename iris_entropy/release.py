"""`make release VERSION=vX.Y.Z`: tag a version only when no stated figure is missed.

Refuses (one line, exit 1, no tag) while UNMET.md holds a row or while the figures
give a row UNMET.md does not hold yet (a stale table cannot release).  Otherwise it
makes the annotated git tag VERSION on HEAD.
"""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

from .command import parser
from . import unmet
from .build import REPO
from .errors import IrisError

VERSION_RE = re.compile(r"v\d+\.\d+\.\d+")


def release(version: str, repo: Path = REPO, figures: tuple[unmet.Figure, ...] = unmet.FIGURES) -> str:
    """Tag ``version`` in ``repo``; returns what was done, raises IrisError on refusal."""
    if not VERSION_RE.fullmatch(version):
        raise IrisError(f"version {version!r} is not vMAJOR.MINOR.PATCH")
    rows = unmet.listed(repo / "UNMET.md")
    if rows:
        raise IrisError(f"release {version} refused: UNMET.md holds {len(rows)} row(s): {', '.join(rows)}")
    missed = [f.row for f in figures if not f.read().met]
    if missed:
        raise IrisError(f"release {version} refused: figures missed but not in UNMET.md ({', '.join(missed)}): "
                        f"run {unmet.COMMAND}")
    git = ["git", "-C", str(repo)]
    if subprocess.run(git + ["rev-parse", "-q", "--verify", f"refs/tags/{version}"],
                      capture_output=True).returncode == 0:
        raise IrisError(f"release {version} refused: tag {version} exists")
    r = subprocess.run(git + ["tag", "-a", version, "-m", f"iris-entropy {version}"], capture_output=True, text=True)
    if r.returncode != 0:
        raise IrisError(f"release {version}: git tag failed: {r.stderr.strip().splitlines()[-1:]}")
    return f"tagged {version}: UNMET.md is empty"


def main(argv: list[str] | None = None) -> int:
    p = parser("iris_entropy.release", __doc__)
    p.add_argument("version", help="vMAJOR.MINOR.PATCH")
    p.add_argument("--repo", type=Path, default=REPO, help="the repository to tag (default: this one)")
    args = p.parse_args(argv)
    try:
        print(release(args.version, args.repo))
    except IrisError as e:
        print(e, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
