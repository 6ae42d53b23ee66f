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
from ..build import BUILD
from . import limits
from ..errors import IrisError, ToolError



# ---------------------------------------------------------------- shared helpers
def kit_python() -> str:
    """The Python that runs the kit's run_drc.py/run_lvs.py (has klayout, docopt ...)."""
    exe = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    found = shutil.which(exe)
    if found is None:
        raise ToolError(f"PYTHON_EXE {exe!r} not found: the kit's run_drc.py/run_lvs.py need it")
    return found


def read_layout(gds: Path):
    """The layout in ``gds`` (a klayout.db.Layout), or one clear IrisError: missing file, or a
    file KLayout cannot read as a layout."""
    import klayout.db as kdb

    gds = Path(gds).resolve()
    if not gds.is_file():
        raise IrisError(f"GDS file not found: {gds}")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as exc:
        first = str(exc).strip().splitlines()[0] if str(exc).strip() else type(exc).__name__
        raise IrisError(f"cannot read {gds} as a layout (GDS/OASIS): {first}") from None
    return layout


def check_gds_top(gds: Path, top: str) -> Path:
    """Fail with a clear IrisError unless ``gds`` exists, reads, and holds cell ``top``."""
    gds = Path(gds).resolve()
    layout = read_layout(gds)
    if layout.cell(top) is None:
        tops = [c.name for c in layout.top_cells()]
        raise IrisError(f"top cell {top!r} not found in {gds} (top cells there: {tops})")
    return gds


DRC_THREADS = 1          # KLayout threads per kit DRC run (see drc())
RUN_MARK = ".iris_run"   # written into every run folder this package makes


def fresh_dir(run_dir: Path, inputs: tuple[Path, ...] = ()) -> Path:
    """An empty ``run_dir``, so no report of an earlier run can be counted as this one's.

    Only what this package made is ever removed: a folder under build/ (the project's own
    generated tree) or one holding the mark an earlier run left.  Any other folder must be
    new or empty, and a folder that holds one of the run's ``inputs`` is refused: the
    command never deletes what it did not create.
    """
    run_dir = Path(run_dir).resolve()
    for p in inputs:
        p = Path(p).resolve()
        if p == run_dir or run_dir in p.parents:
            raise IrisError(f"run folder {run_dir} holds the input {p}: give a run folder of its own")
    if run_dir.exists() and not run_dir.is_dir():
        raise IrisError(f"run folder {run_dir} is a file")
    if run_dir.exists() and any(run_dir.iterdir()):
        ours = BUILD in run_dir.parents or (run_dir / RUN_MARK).is_file()
        if not ours:
            raise IrisError(f"run folder {run_dir} is not empty and was not made by iris_entropy: "
                            "give a new or empty folder")
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / RUN_MARK).write_text("made by iris_entropy: emptied at the next run into this folder\n")
    return run_dir


def run_tool(argv: list[str], run_dir: Path, log_name: str,
             env_extra: dict | None = None) -> int:
    """Run ``argv`` in ``run_dir`` with output to ``run_dir/log_name``; return the exit code.

    KLAYOUT_HOME points into the run folder so parallel runs never share
    KLayout's settings file.  No wall-clock limit: KLayout's DRC/LVS decks, kpex and
    OpenROAD in batch mode finish on their own (stdin is closed, so no prompt can wait).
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
                                  stdin=subprocess.DEVNULL, env=env)
    except FileNotFoundError as exc:
        raise ToolError(f"cannot start {argv[0]}: {exc}") from exc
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
        extra_args: list[str] | None = None) -> DrcResult:
    """Run the kit DRC (all rules except density) on cell ``top`` of ``gds``.

    ``run_dir`` defaults to ``build/drc/<gds stem>_<top>`` and is emptied first.
    Density is left out because a lone cell is never a density-filled chip.
    """
    from ..build import build_dir

    gds = check_gds_top(gds, top)
    script = tech.kit_file("libs.tech", "klayout", "tech", "drc", "run_drc.py")
    run_dir = fresh_dir(run_dir or build_dir("drc") / f"{gds.stem}_{top}", inputs=(gds,))
    # --mp is left at 1: on a lone cell the per-table split costs 5x more than it saves.
    # One KLayout thread (run_drc.py passes --density_thr to the deck's `threads` switch,
    # default: every core): the multi-threaded deep-mode run on this deck segfaults now and
    # then (KLayout exits 11, "Signal number: 11"; it failed a CI run on 8 cores with 8
    # test workers; KLayout issue 1907 reports the same on the IHP deck), and one thread
    # costs nothing here (irb_cml_arb: 15.5 s on 1 thread, 13.6 s on 8).
    argv = [kit_python(), str(script), f"--path={gds}", f"--topcell={top}",
            f"--run_dir={run_dir}", "--no_density", f"--density_thr={DRC_THREADS}",
            *(extra_args or [])]
    t0 = time.monotonic()
    rc = run_tool(argv, run_dir, "iris_drc.log")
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
