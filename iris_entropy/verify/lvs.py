"""Kit LVS: run the IHP deck (``run_lvs.py --run_mode=deep``) and read the verdict.

``run_lvs.py`` exits 0 on a mismatch, so its exit code and log are never the
verdict: the cross-reference in the ``.lvsdb`` it writes is read back with
``klayout.db.LayoutVsSchematic`` and every circuit pair must be ``Match`` or
``MatchWithWarning``.  The lvsdb does not record the deck's own
``flag_missing_ports`` check, so it is redone here: each top-level pin of the
schematic needs a layout pin of the same name (a pin label), and vice versa.
The log's "Netlists don't match" line can only turn a match into a failure,
never the other way.

Schematic device lines the deck expects (hand CDL, see tests/cases/primitives):
  ``Q1 C B E S npn13G2 le=0.9u we=0.07u Nx=2``   (multi-emitter is Nx=, never m=)
  ``R1 P M SUB rppd w=0.5u l=2u b=0``
  ``M1 D G S B sg13_lv_nmos w=1u l=0.13u ng=1``
"""
from __future__ import annotations

import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import tech
from ..errors import IrisError, ToolError
from .drc import check_gds_top, fresh_dir, kit_python, log_tail, run_tool

OK_STATUSES = ("Match", "MatchWithWarning")


@dataclass
class LvsResult:
    """Outcome of one kit LVS run.

    ``circuits``: (layout circuit, schematic circuit, status) per circuit pair;
    ``problems``: human-readable lines for every net/device/pin pair not matched.
    """

    gds: Path
    cdl: Path
    top: str
    run_dir: Path
    lvsdb: Path
    extracted: Path | None
    circuits: list[tuple[str, str, str]] = field(default_factory=list)
    problems: list[str] = field(default_factory=list)
    port_problems: list[str] = field(default_factory=list)
    deck_says_mismatch: bool = False
    seconds: float = 0.0

    @property
    def matched(self) -> bool:
        return (bool(self.circuits) and all(st in OK_STATUSES for _, _, st in self.circuits)
                and not self.port_problems and not self.deck_says_mismatch)

    def summary(self) -> str:
        head = "match" if self.matched else "MISMATCH"
        pairs = ", ".join(f"{a or '-'}/{b or '-'}: {st}" for a, b, st in self.circuits)
        text = f"LVS {self.top}: {head} [{pairs}] ({self.seconds:.1f} s, {self.lvsdb})"
        lines = self.port_problems + self.problems
        if self.deck_says_mismatch:
            lines.insert(0, "the deck's log says: Netlists don't match")
        if lines:
            text += "\n  " + "\n  ".join(lines[:20])
        return text


def check_cdl(cdl: Path, top: str) -> Path:
    """Clear IrisError unless ``cdl`` exists and is structurally a netlist defining ``top``.

    Only structure is checked here: the kit deck reads device lines with its own
    reader (KLayout's plain SPICE reader rejects kit forms such as a 3-terminal
    ``ptap1`` line), so a line the deck cannot read is caught after the run.
    """
    cdl = Path(cdl).resolve()
    if not cdl.is_file():
        raise IrisError(f"CDL netlist not found: {cdl}")
    lines = _logical_lines(cdl.read_text(errors="replace"))
    depth, opened, devices = 0, [], []
    for num, line in lines:
        word = line.split()[0].lower()
        if word == ".subckt":
            if depth:
                raise IrisError(f"malformed CDL {cdl}:{num}: .subckt inside .subckt")
            if len(line.split()) < 2:
                raise IrisError(f"malformed CDL {cdl}:{num}: .subckt without a name")
            opened.append(line.split()[1])
            depth = 1
        elif word == ".ends":
            if not depth:
                raise IrisError(f"malformed CDL {cdl}:{num}: .ends without .subckt")
            depth = 0
        elif word[0] in "mqrcdlx":
            fields = [f for f in line.split() if "=" not in f]
            if len(fields) < 4:
                raise IrisError(f"malformed CDL {cdl}:{num}: device line {line!r} has too few "
                                f"nets/model")
            if any(f.startswith("=") or f.endswith("=") for f in line.split()):
                raise IrisError(f"malformed CDL {cdl}:{num}: parameter without a value in {line!r}")
            devices.append((num, fields))
        elif not word.startswith("."):
            raise IrisError(f"malformed CDL {cdl}:{num}: cannot read line {line!r}")
    if depth:
        raise IrisError(f"malformed CDL {cdl}: .subckt {opened[-1]} has no .ends")
    if top.lower() not in (name.lower() for name in opened):
        raise IrisError(f"CDL {cdl} has no .subckt {top} (subcircuits there: {opened})")
    _check_models(cdl, devices, {n.lower() for n in opened})
    return cdl


def _check_models(cdl: Path, devices: list[tuple[int, list[str]]], subckts: set[str]) -> None:
    """Every M/Q device names a kit model (tech.device_models: what the kit's LVS deck
    extracts) and every X instance a subcircuit of the file or a kit model; an R/C/D/L
    line with a model word names a kit model.  An unknown name would otherwise reach the
    deck as a bare net mismatch."""
    from ..tech import device_models

    known = device_models()
    for num, fields in devices:
        kind, last = fields[0][0].lower(), fields[-1]
        if kind in "mq":
            model = last
        elif kind == "x":
            if last.lower() in subckts:
                continue
            model = last
        else:   # R/C/D/L: a model word, if any, after the nets (a value such as 10k is no model)
            words = [f for f in fields[3:] if not re.fullmatch(r"[-+]?[\d.]+(e[-+]?\d+)?[a-z]*", f, re.I)
                     and not f.startswith("$")]
            if not words:
                continue
            model = words[-1]
        if model.lower() not in known:
            what = "defined in this file nor a kit device" if kind == "x" else "a device the kit's LVS deck extracts"
            raise IrisError(f"CDL {cdl}:{num}: {fields[0]} uses {model!r}, neither {what}"
                            if kind == "x" else f"CDL {cdl}:{num}: {fields[0]} uses model {model!r}, not {what} "
                            f"(such as npn13G2, rppd, sg13_lv_nmos; all: iris_entropy.tech.device_models)")


def _logical_lines(text: str) -> list[tuple[int, str]]:
    """SPICE lines with ``+`` continuations joined and comments dropped: (line number, text)."""
    out: list[tuple[int, str]] = []
    for num, raw in enumerate(text.splitlines(), start=1):
        # '$' is not a comment here: kit CDL carries '$SUB=' and '$[model]' fields
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not out:
                raise IrisError(f"malformed CDL: continuation line {num} with nothing before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + stripped[1:])
        else:
            out.append((num, stripped))
    return out


def read_lvsdb(path: Path, top: str) -> tuple[list[tuple[str, str, str]], list[str], list[str]]:
    """(circuit pairs with status, problem lines, top-port problems) from a ``.lvsdb``."""
    import klayout.db as kdb

    lvs = kdb.LayoutVsSchematic()
    try:
        lvs.read(str(path))
    except RuntimeError as exc:
        raise ToolError(f"cannot read LVS database {path}: {exc}") from exc
    xref = lvs.xref()
    if xref is None:
        raise ToolError(f"LVS database {path} holds no comparison (was it a netlist-only run?)")
    circuits, problems, port_problems = [], [], []

    def name(obj) -> str:
        if obj is None:
            return ""
        got = obj.name() if callable(obj.name) else obj.name
        return got or obj.expanded_name()

    def status_name(st) -> str:
        return str(st).split(".")[-1]

    for cpair in xref.each_circuit_pair():
        a, b = cpair.first(), cpair.second()
        st = status_name(cpair.status())
        circuits.append((name(a), name(b), st))
        where = name(a) or name(b)
        for kind, items in (("net", xref.each_net_pair(cpair)),
                            ("device", xref.each_device_pair(cpair)),
                            ("pin", xref.each_pin_pair(cpair)),
                            ("subcircuit", xref.each_subcircuit_pair(cpair))):
            for p in items:
                pst = status_name(p.status())
                if pst not in OK_STATUSES:
                    problems.append(f"{where}: {kind} layout={name(p.first()) or '-'} "
                                    f"schematic={name(p.second()) or '-'}: {pst}")
        if where.lower() == top.lower():
            port_problems += _top_port_problems(xref, cpair, where)
    if not any(a.lower() == top.lower() or b.lower() == top.lower() for a, b, _ in circuits):
        port_problems.append(f"no circuit pair for top cell {top} in {path}")
    return circuits, problems, port_problems


def _top_port_problems(xref, cpair, where: str) -> list[str]:
    """The deck's flag_missing_ports, redone: top pins present and same-named on both sides."""
    out = []
    for p in xref.each_pin_pair(cpair):
        lay, sch = p.first(), p.second()
        lay_name = lay.name() if lay is not None else ""
        sch_name = sch.name() if sch is not None else ""
        if not lay_name or not sch_name:
            out.append(f"{where}: top pin layout={lay_name or '(no label)'} "
                       f"schematic={sch_name or '-'}: missing on one side")
        elif lay_name.lower() != sch_name.lower():
            out.append(f"{where}: top pin layout={lay_name} matched schematic={sch_name}: "
                       f"names differ")
    return out


def lvs(gds: Path, cdl: Path, top: str, run_dir: Path | None = None,
        extra_args: list[str] | None = None) -> LvsResult:
    """Compare cell ``top`` of ``gds`` with subcircuit ``top`` of ``cdl`` using the kit deck.

    ``run_dir`` defaults to ``build/lvs/<gds stem>_<top>`` and is emptied first.
    """
    from ..build import build_dir

    gds = check_gds_top(gds, top)
    cdl = check_cdl(cdl, top)
    script = tech.kit_file("libs.tech", "klayout", "tech", "lvs", "run_lvs.py")
    run_dir = fresh_dir(run_dir or build_dir("lvs") / f"{gds.stem}_{top}", inputs=(gds, cdl))
    argv = [kit_python(), str(script), f"--layout={gds}", f"--netlist={cdl}",
            f"--topcell={top}", f"--run_dir={run_dir}", "--run_mode=deep", *(extra_args or [])]
    t0 = time.monotonic()
    rc = run_tool(argv, run_dir, "iris_lvs.log")
    seconds = time.monotonic() - t0
    dbs = sorted(run_dir.rglob("*.lvsdb"))
    if len(dbs) != 1:
        raise ToolError(f"kit LVS on {gds}:{top} left {len(dbs)} .lvsdb in {run_dir} (rc={rc}), "
                        f"expected 1; log tail:\n{log_tail(run_dir / 'iris_lvs.log')}")
    circuits, problems, port_problems = read_lvsdb(dbs[0], top)
    extracted = next(iter(sorted(run_dir.rglob("*_extracted.cir"))), None)
    deck_says_mismatch = "Netlists don't match" in (run_dir / "iris_lvs.log").read_text(errors="replace")
    return LvsResult(gds=gds, cdl=cdl, top=top, run_dir=run_dir, lvsdb=dbs[0],
                     extracted=extracted, circuits=circuits, problems=problems,
                     port_problems=port_problems, deck_says_mismatch=deck_says_mismatch,
                     seconds=seconds)
