"""Kit DRC: run the IHP deck (``run_drc.py``) on one cell and count what it found.

The verdict is read from the report databases (``*.lyrdb``) the run leaves, never
from the exit code or the log: every item in every lyrdb is a violation, and a
run that left no lyrdb at all is an error (it did not check anything).

Also holds the small helpers the other kit runs (LVS) share: the kit's Python,
input checks on a GDS, and a subprocess call with a clear error.
"""
from __future__ import annotations

import os
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import tech
from . import limits
from ..errors import IrisError, ToolError

DEFAULT_TIMEOUT_S = 900.0  # a lone device takes ~10 s; a block may take minutes


# ---------------------------------------------------------------- shared helpers
def kit_python() -> str:
    """The Python that runs the kit's run_drc.py/run_lvs.py (has klayout, docopt ...)."""
    exe = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    found = shutil.which(exe)
    if found is None:
        raise ToolError(f"PYTHON_EXE {exe!r} not found: the kit's run_drc.py/run_lvs.py need it")
    return found


def check_gds_top(gds: Path, top: str) -> Path:
    """Fail with a clear IrisError unless ``gds`` exists, reads, and holds cell ``top``."""
    import klayout.db as kdb

    gds = Path(gds).resolve()
    if not gds.is_file():
        raise IrisError(f"GDS file not found: {gds}")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as exc:
        raise IrisError(f"cannot read GDS {gds}: {exc}") from exc
    if layout.cell(top) is None:
        tops = [c.name for c in layout.top_cells()]
        raise IrisError(f"top cell {top!r} not found in {gds} (top cells there: {tops})")
    return gds


def fresh_dir(run_dir: Path) -> Path:
    """Empty ``run_dir`` so no report of an earlier run can be counted as this one's."""
    run_dir = Path(run_dir).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    return run_dir


def run_tool(argv: list[str], run_dir: Path, log_name: str, timeout_s: float,
             env_extra: dict | None = None) -> int:
    """Run ``argv`` in ``run_dir`` with output to ``run_dir/log_name``; return the exit code.

    KLAYOUT_HOME points into the run folder so parallel runs never share
    KLayout's settings file.
    """
    env = dict(os.environ)
    home = run_dir / "klayout_home"
    home.mkdir(exist_ok=True)
    env["KLAYOUT_HOME"] = str(home)
    env.update(env_extra or {})
    log = run_dir / log_name
    try:
        with open(log, "w") as fh:
            proc = subprocess.run(argv, cwd=run_dir, stdout=fh, stderr=subprocess.STDOUT,
                                  env=env, timeout=timeout_s)
    except FileNotFoundError as exc:
        raise ToolError(f"cannot start {argv[0]}: {exc}") from exc
    except subprocess.TimeoutExpired as exc:
        raise ToolError(f"{Path(argv[1]).name if len(argv) > 1 else argv[0]} timed out after "
                        f"{timeout_s:.0f} s (log: {log})") from exc
    return proc.returncode


def log_tail(path: Path, n_chars: int = 1500) -> str:
    try:
        return path.read_text(errors="replace")[-n_chars:]
    except OSError:
        return "(no log)"


# ---------------------------------------------------------------- DRC
@dataclass
class DrcResult:
    """Outcome of one kit DRC run.  ``counts``: rule name -> violations (only rules > 0)."""

    gds: Path
    top: str
    run_dir: Path
    lyrdbs: list[Path]
    counts: dict[str, int] = field(default_factory=dict)
    seconds: float = 0.0

    @property
    def total(self) -> int:
        return sum(self.counts.values())

    @property
    def passed(self) -> bool:
        return limits.none_found(self.total)

    def summary(self) -> str:
        if self.passed:
            return f"DRC {self.top}: clean ({len(self.lyrdbs)} lyrdb, {self.seconds:.1f} s)"
        rules = ", ".join(f"{r}: {n}" for r, n in sorted(self.counts.items()))
        return f"DRC {self.top}: {self.total} violation(s) [{rules}] (reports in {self.run_dir})"


def count_lyrdb(path: Path) -> dict[str, int]:
    """Rule name -> item count in one KLayout report database."""
    import klayout.rdb as rdb

    db = rdb.ReportDatabase("")
    try:
        db.load(str(path))
    except RuntimeError as exc:
        raise ToolError(f"cannot read DRC report {path}: {exc}") from exc
    counts: dict[str, int] = {}
    for item in db.each_item():
        # path() quotes names holding dots ('LU.b'); the rule name is wanted bare
        name = db.category_by_id(item.category_id()).path().replace("'", "")
        counts[name] = counts.get(name, 0) + 1
    return counts


def drc(gds: Path, top: str, run_dir: Path | None = None,
        timeout_s: float = DEFAULT_TIMEOUT_S, extra_args: list[str] | None = None) -> DrcResult:
    """Run the kit DRC (all rules except density) on cell ``top`` of ``gds``.

    ``run_dir`` defaults to ``build/drc/<gds stem>_<top>`` and is emptied first.
    Density is left out because a lone cell is never a density-filled chip.
    """
    from ..build import build_dir

    gds = check_gds_top(gds, top)
    script = tech.kit_file("libs.tech", "klayout", "tech", "drc", "run_drc.py")
    run_dir = fresh_dir(run_dir or build_dir("drc") / f"{gds.stem}_{top}")
    # --mp is left at 1: on a lone cell the per-table split costs 5x more than it saves.
    argv = [kit_python(), str(script), f"--path={gds}", f"--topcell={top}",
            f"--run_dir={run_dir}", "--no_density", *(extra_args or [])]
    t0 = time.monotonic()
    rc = run_tool(argv, run_dir, "iris_drc.log", timeout_s)
    seconds = time.monotonic() - t0
    lyrdbs = sorted(run_dir.rglob("*.lyrdb"))
    if not lyrdbs:
        raise ToolError(f"kit DRC on {gds}:{top} left no .lyrdb in {run_dir} (rc={rc}); "
                        f"log tail:\n{log_tail(run_dir / 'iris_drc.log')}")
    counts: dict[str, int] = {}
    for path in lyrdbs:
        for rule_name, n in count_lyrdb(path).items():
            counts[rule_name] = counts.get(rule_name, 0) + n
    result = DrcResult(gds=gds, top=top, run_dir=run_dir, lyrdbs=lyrdbs, counts=counts,
                       seconds=seconds)
    # The exit code alone is not trusted, but a failing exit with a clean report
    # means the deck broke part-way: that is not a pass either.
    if rc != 0 and result.passed:
        raise ToolError(f"kit DRC exited {rc} but its reports hold no violation: the run "
                        f"is incomplete; log tail:\n{log_tail(run_dir / 'iris_drc.log')}")
    return result
