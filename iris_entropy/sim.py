"""Run ngspice 45 on a deck with the IHP SG13G2 models, one folder per run.

Deck convention: the text (or file) passed to :func:`run` is a netlist BODY --
no title line, no ``.lib`` lines, no ``.end`` (a trailing ``.end`` is tolerated).
:func:`run` writes ``build/sim/<name>/deck.cir`` as::

    * iris_entropy deck <name>
    .lib <kit>/cornerHBT.lib hbt_typ       (and MOS lv, RES)
    .options temp=<temp_c> [warn=1]
    <body>
    .end

plus a ``.spiceinit`` that loads the kit's OSDI models by ABSOLUTE path (so it
does not depend on ``$PDK``, another kit on this machine), then runs
``ngspice -b`` in that folder.

Results: every ``.meas`` (or control-block ``meas``/``print``) line of the form
``name = value`` lands in :attr:`Result.measures`.  A deck without a
``.control`` block also gets a raw file (``out.raw``) whose vectors
:meth:`Result.vectors` reads; a control block may ``write out.raw`` itself.
A deck with its own control block AND analysis lines should end the block
with ``quit``: ngspice -b otherwise runs the analyses again after it.

Failures are :class:`SimError` (an :class:`~iris_entropy.errors.ToolError`)
naming the deck: ngspice errors, non-convergence, a failed measurement, and --
with ``soa_is_error=True`` -- any safe-operating-area warning (VBIC
``vce_max`` etc.).
"""
from __future__ import annotations

import contextlib
import hashlib
import math
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Iterable, Mapping

import numpy as np

from .build import build_dir, file_lock
from .errors import IrisError, ToolError
from .tech import kit_file

TEMP_MIN_C = -55.0  # kit models are characterised for roughly -55..150 degC
TEMP_MAX_C = 150.0

OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")


class SimError(ToolError):
    """ngspice failed, did not converge, a measurement failed, or SOA was violated."""


class CornerError(IrisError):
    """Unknown process corner (or section name not in the kit's corner file)."""


# Section names present in the kit's corner files.  Checked against the files
# themselves in _check_section, so a kit update that renames them fails clearly.
HBT_SECTIONS = ("hbt_typ", "hbt_bcs", "hbt_wcs", "hbt_typ_mismatch", "hbt_bcs_mismatch", "hbt_wcs_mismatch")
MOS_SECTIONS = ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs",
                "mos_tt_mismatch", "mos_ss_mismatch", "mos_ff_mismatch")
RES_SECTIONS = ("res_typ", "res_bcs", "res_wcs", "res_typ_mismatch", "res_bcs_mismatch", "res_wcs_mismatch")


@dataclass(frozen=True)
class Corner:
    """One section of each kit corner library."""

    hbt: str = "hbt_typ"
    mos: str = "mos_tt"
    res: str = "res_typ"

    def __post_init__(self):
        for value, allowed, what in ((self.hbt, HBT_SECTIONS, "HBT"),
                                     (self.mos, MOS_SECTIONS, "MOS lv"),
                                     (self.res, RES_SECTIONS, "resistor")):
            if value not in allowed:
                raise CornerError(f"unknown {what} corner {value!r}; known: {', '.join(allowed)}")

    @property
    def label(self) -> str:
        return f"{self.hbt}-{self.mos}-{self.res}"


# Short names: 'typ' / 'bcs' (best-case speed) / 'wcs' (worst-case speed), plus
# the bare HBT section names, which pick the matching MOS and resistor corners.
NAMED_CORNERS = {
    "typ": Corner("hbt_typ", "mos_tt", "res_typ"),
    "bcs": Corner("hbt_bcs", "mos_ff", "res_bcs"),
    "wcs": Corner("hbt_wcs", "mos_ss", "res_wcs"),
}
NAMED_CORNERS.update({c.hbt: c for c in list(NAMED_CORNERS.values())})


def corner_of(corner) -> Corner:
    """A :class:`Corner` from a Corner, a name ('typ', 'hbt_wcs', ...) or a dict."""
    if isinstance(corner, Corner):
        return corner
    if isinstance(corner, str):
        if corner not in NAMED_CORNERS:
            raise CornerError(f"unknown corner {corner!r}; known: {', '.join(sorted(NAMED_CORNERS))}")
        return NAMED_CORNERS[corner]
    if isinstance(corner, Mapping):
        extra = set(corner) - {"hbt", "mos", "res"}
        if extra:
            raise CornerError(f"unknown corner key(s) {sorted(extra)}; use hbt, mos, res")
        return Corner(**corner)
    raise CornerError(f"corner must be a Corner, name or dict, not {type(corner).__name__}")


def _models_dir() -> Path:
    return kit_file("libs.tech", "ngspice", "models")


def _check_section(lib: Path, section: str) -> None:
    text = lib.read_text(errors="replace")
    if not re.search(rf"^\.lib\s+{re.escape(section)}\s*$", text, re.I | re.M):
        raise CornerError(f"corner section {section!r} not found in {lib}")


def spiceinit_text() -> str:
    lines = ["* written by iris_entropy.sim: kit OSDI models by absolute path",
             # ngspice ignores OMP_NUM_THREADS and loads its devices on 2 OpenMP threads by
             # default; with parallel runs on a busy machine a latch run took 50-80 s that
             # way and 0.6 s on one thread.  Parallelism comes from run_many, one thread each.
             "set num_threads=1"]
    for name in OSDI_FILES:
        lines.append(f"osdi '{kit_file('libs.tech', 'ngspice', 'osdi', name)}'")
    return "\n".join(lines) + "\n"


def header_text(corner: Corner, temp_c: float, soa_warnings: bool) -> str:
    models = _models_dir()
    libs = (("cornerHBT.lib", corner.hbt), ("cornerMOSlv.lib", corner.mos), ("cornerRES.lib", corner.res))
    out = []
    for fname, section in libs:
        path = kit_file("libs.tech", "ngspice", "models", fname)
        _check_section(path, section)
        out.append(f".lib {models / fname} {section}")
    opts = f".options temp={temp_c:g}"
    if soa_warnings:
        # warn=1 makes VBIC/PSP print 'has exceeded ..._max' lines; maxwarns so a
        # long transient does not stop reporting after the default few.
        opts += " warn=1 maxwarns=20"
    out.append(opts)
    return "\n".join(out) + "\n"


def check_temp(temp_c: float) -> float:
    t = float(temp_c)
    if not math.isfinite(t) or not (TEMP_MIN_C <= t <= TEMP_MAX_C):
        raise SimError(f"temperature {temp_c!r} degC out of the model range [{TEMP_MIN_C:g}, {TEMP_MAX_C:g}]")
    return t


_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# 'name = value' alone, or followed by 'targ= ... trig= ...' (not 'Stack = 0 bytes')
_MEAS_RE = re.compile(rf"^\s*([A-Za-z_][\w.()#]*)\s*=\s*({_NUM})\s*(?:$|\w+\s*=)")
# 'singular matrix' alone is not here: ngspice prints it during gmin stepping
# and then converges (checked against a voltage-driven solve).  When gmin AND
# source stepping both fail ngspice falls back to a pseudo-transient op that
# can "succeed" with nonsense, so 'source stepping failed' counts as failure.
_FATAL_RE = re.compile(
    r"(^\s*Error\b|error:|Timestep too small|source stepping failed|could not be computed|"
    r"iteration limit|simulation\(s\) aborted|no simulations run|Simulation interrupted|"
    r"Transient op failed|No \.measure possible|gmin stepping failed.*\n.*source stepping failed|\bfailed!)",
    re.I | re.M,
)


@dataclass
class Result:
    """Outcome of one ngspice run."""

    name: str
    run_dir: Path
    measures: dict[str, float]
    stdout: str
    soa_warnings: list[str] = field(default_factory=list)
    corner: Corner = Corner()
    temp_c: float = 27.0

    @property
    def deck(self) -> Path:
        return self.run_dir / "deck.cir"

    def __getitem__(self, key: str) -> float:
        if key not in self.measures:
            raise SimError(f"deck {self.deck}: no measurement {key!r} (have {sorted(self.measures)})")
        return self.measures[key]

    def vectors(self, raw: str = "out.raw") -> dict[str, np.ndarray]:
        """Vectors of the last plot in ``run_dir/raw`` (complex for AC)."""
        path = self.run_dir / raw
        if not path.exists():
            raise SimError(f"deck {self.deck}: no raw file {path.name} (write it in the control block)")
        plots = read_raw(path)
        if not plots:
            raise SimError(f"deck {self.deck}: raw file {path} holds no plot")
        return plots[-1]


def read_raw(path: Path) -> list[dict[str, np.ndarray]]:
    """Read an ngspice raw file (binary or ascii); one dict per plot, lower-case names."""
    data = Path(path).read_bytes()
    plots = []
    pos = 0
    while pos < len(data):
        names: list[str] = []
        complex_ = False
        npoints = nvars = 0
        fmt = None
        while pos < len(data):
            end = data.index(b"\n", pos)
            line = data[pos:end].decode("latin-1")
            pos = end + 1
            low = line.lower()
            if low.startswith("flags:"):
                complex_ = "complex" in low
            elif low.startswith("no. variables:"):
                nvars = int(line.split(":")[1])
            elif low.startswith("no. points:"):
                npoints = int(line.split(":")[1])
            elif low.startswith("variables:"):
                for _ in range(nvars):
                    end = data.index(b"\n", pos)
                    parts = data[pos:end].decode("latin-1").split()
                    pos = end + 1
                    names.append(parts[1].lower())
            elif low.startswith("binary:"):
                fmt = "binary"
                break
            elif low.startswith("values:"):
                fmt = "ascii"
                break
        if fmt is None:
            break
        width = 2 if complex_ else 1
        if fmt == "binary":
            count = npoints * nvars * width
            arr = np.frombuffer(data, dtype="<f8", count=count, offset=pos)
            pos += count * 8
            arr = arr.reshape(npoints, nvars * width)
        else:
            rows = []
            vals: list[float] = []
            for _ in range(npoints * nvars):
                end = data.index(b"\n", pos)
                tok = data[pos:end].decode("latin-1").split()
                pos = end + 1
                item = tok[-1]
                vals.extend(float(x) for x in item.split(",")) if complex_ else vals.append(float(item))
                if len(vals) == nvars * width:
                    rows.append(vals)
                    vals = []
            arr = np.array(rows, dtype=float).reshape(npoints, nvars * width)
        if complex_:
            arr = arr[:, 0::2] + 1j * arr[:, 1::2]
        plots.append({n: arr[:, i].copy() for i, n in enumerate(names)})
        while pos < len(data) and data[pos:pos + 1] in (b"\n", b"\r"):
            pos += 1
    return plots


def _deck_body(deck) -> tuple[str, str]:
    """(body text, default name) from deck text or a path."""
    if isinstance(deck, Path) or (isinstance(deck, str) and "\n" not in deck and deck.endswith((".spice", ".cir", ".sp"))):
        path = Path(deck)
        if not path.exists():
            raise SimError(f"deck file not found: {path}")
        return path.read_text(), path.stem
    text = str(deck)
    return text, "deck-" + hashlib.sha1(text.encode()).hexdigest()[:10]


# Run limits are counts, never seconds on a normal run: the DC operating point by ngspice's
# iteration counts (itl1, gmin and source steps), each transient time point by itl4, and a
# transient by its minimum step (1e-11 of the maximum step: below it ngspice stops with
# 'timestep too small').  ngspice has no count of time points (its itl5/limpts options are
# accepted and ignored), so a transient that crawls just above its minimum step can run for
# ever: ngspice is the one tool kept under an outer guard, far above any run here (the
# longest, a TRNG ring transient, takes minutes), so a slow machine never fails on it.
HANG_GUARD_S = 6 * 3600.0


def _strip_end(body: str) -> str:
    lines = body.rstrip().splitlines()
    while lines and lines[-1].strip().lower() in (".end", ""):
        lines.pop()
    return "\n".join(lines) + "\n"


def run(deck, corner="typ", temp_c: float = 27.0, name: str | None = None, *,
        soa_is_error: bool = False, raw: bool = True) -> Result:
    """Simulate ``deck`` (body text or file) and return its measurements.

    ``corner``: :class:`Corner`, 'typ'/'bcs'/'wcs', an HBT section name or a dict
    with keys hbt/mos/res.  ``temp_c``: simulation temperature in degC.
    ``name``: run folder ``build/sim/<name>`` (must be unique among runs that
    can execute at the same time).  ``soa_is_error``: run with ``warn=1`` and
    raise on any safe-operating-area warning.  No wall-clock limit: a run is bounded by
    ngspice's own counts (see HANG_GUARD_S for the one outer guard).
    ``raw``: save every vector to ``out.raw`` (decks without a control block);
    False skips the file (large for long transients) and runs plain ``-b``.
    """
    corner = corner_of(corner)
    temp_c = check_temp(temp_c)
    body, default_name = _deck_body(deck)
    name = name or f"{default_name}-{corner.hbt}-{temp_c:g}C"
    if shutil.which("ngspice") is None:
        raise ToolError("ngspice not found on PATH (needed for circuit simulation)")
    run_dir = build_dir("sim", *name.split("/"))
    for stale in ("out.raw", "stdout.txt", "stderr.txt"):
        (run_dir / stale).unlink(missing_ok=True)
    (run_dir / ".spiceinit").write_text(spiceinit_text())
    deck_path = run_dir / "deck.cir"
    has_control = re.search(r"^\s*\.control\b", body, re.I | re.M) is not None
    if not has_control and raw:
        # batch mode with -r would disable .meas; a tiny control block runs the
        # analyses (and the .meas lines) and then saves every vector.  'quit'
        # because batch mode would otherwise run the analyses a second time.
        body = _strip_end(body) + ".control\nset filetype=binary\nrun\nwrite out.raw\nquit\n.endc\n"
    deck_path.write_text(f"* iris_entropy deck {name}\n" + header_text(corner, temp_c, soa_is_error)
                         + _strip_end(body) + ".end\n")
    cmd = ["ngspice", "-b", "deck.cir"]
    env = dict(os.environ)
    env.setdefault("OMP_NUM_THREADS", "1")  # parallel runs: one thread each
    try:
        with core_token():
            proc = subprocess.run(cmd, cwd=run_dir, capture_output=True, text=True,
                                  timeout=HANG_GUARD_S, env=env, errors="replace")
    except subprocess.TimeoutExpired:
        raise SimError(f"deck {deck_path}: ngspice still running after the {HANG_GUARD_S / 3600:g} h hang "
                       "guard (a transient crawling at its minimum step)") from None
    (run_dir / "stdout.txt").write_text(proc.stdout)
    (run_dir / "stderr.txt").write_text(proc.stderr)
    log = proc.stdout + "\n" + proc.stderr
    fatal = [m.group(0) for m in _FATAL_RE.finditer(log)]
    if proc.returncode != 0 or fatal:
        lines = [ln.strip() for ln in log.splitlines() if _FATAL_RE.search(ln)][:4]
        detail = "; ".join(lines) or f"exit code {proc.returncode}"
        raise SimError(f"deck {deck_path} ({corner.label}, {temp_c:g} degC) failed: {detail}")
    soa = [ln.strip() for ln in proc.stdout.splitlines() if "has exceeded" in ln]
    if soa_is_error and soa:
        raise SimError(f"deck {deck_path} ({corner.label}, {temp_c:g} degC): safe-operating-area "
                       f"warning ({len(soa)} lines), first: {soa[0]}")
    measures: dict[str, float] = {}
    for ln in proc.stdout.splitlines():
        m = _MEAS_RE.match(ln)
        if m:
            value = float(m.group(2))
            if not math.isfinite(value):
                raise SimError(f"deck {deck_path}: measurement {m.group(1)} is {value}")
            measures[m.group(1).lower()] = value
    return Result(name=name, run_dir=run_dir, measures=measures, stdout=proc.stdout,
                  soa_warnings=soa, corner=corner, temp_c=temp_c)


@dataclass
class Job:
    """Arguments of one :func:`run` call, for :func:`run_many`."""

    deck: object
    corner: object = "typ"
    temp_c: float = 27.0
    name: str | None = None
    soa_is_error: bool = False
    raw: bool = True


def cores() -> int:
    """CPUs this process may run on (its affinity mask, so `taskset -c 0,1` gives 2)."""
    try:
        return len(os.sched_getaffinity(0)) or 1
    except AttributeError:
        return os.cpu_count() or 1


TOKEN_WAIT_S = 0.02   # a job waiting for a core looks again this often


@contextlib.contextmanager
def core_token(folder: Path | None = None):
    """Hold one of :func:`cores` tokens (``build/core_tokens/<k>.lock``, shared by every process
    of this build) while an ngspice process runs: at most one per core, however many test
    workers each run their own batch (two workers' batches on two cores put four processes
    on them, and the same work took 5-9 % longer)."""
    folder = folder or build_dir("core_tokens")
    n = cores()
    while True:
        for k in range(n):
            with file_lock(folder / f"{k}.lock", wait=False) as held:
                if held:
                    yield k
                    return
        time.sleep(TOKEN_WAIT_S)


def run_many(jobs: Iterable[Job | Mapping], workers: int | None = None,
             keep_errors: bool = False) -> list[Result]:
    """Run jobs concurrently (each one ngspice process); results in job order.

    ``workers`` defaults to :func:`cores`.  The first failure is raised
    (after the others finish) so one bad deck is named, not lost; with
    ``keep_errors`` the error is returned in the failed job's place instead.
    """
    jobs = [j if isinstance(j, Job) else Job(**j) for j in jobs]
    names = [j.name for j in jobs if j.name]
    if len(names) != len(set(names)):
        raise SimError("run_many: job names must be unique (each run gets its own folder)")
    workers = workers or cores()

    def one(job: Job) -> Result:
        return run(job.deck, corner=job.corner, temp_c=job.temp_c, name=job.name,
                   soa_is_error=job.soa_is_error, raw=job.raw)

    # Threads suffice: the work is in the ngspice child processes.
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(one, j) for j in jobs]
        results, first_error = [], None
        for f in futures:
            try:
                results.append(f.result())
            except IrisError as exc:
                first_error = first_error or exc
                results.append(exc)
    if first_error is not None and not keep_errors:
        raise first_error
    return results
