"""Decks of the independent Liberty check: its own Magic extraction of each row cell and
its own deck writer.  Nothing here comes from iris_entropy.rowcells.liberty.

A deck holds one copy of the cell (``XDUT``), an ideal supply ``VDD`` (its current is the
cell's), one source per input (``V<pin>``: a level or a ramp), one capacitor per output,
a ``.tran`` and ngspice ``.meas`` lines; :func:`run` returns the measures.  Edges are
given by their 50 % time and their 20-80 % transition (the Liberty's slew thresholds):
a linear ramp whose 20-80 % part lasts ``slew_ns`` runs 0-100 % in ``slew_ns / 0.6``.
"""
from __future__ import annotations

import functools
import hashlib
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import sim, spec
from ..build import BUILD, build_dir
from ..errors import IrisError

# kit MOS corner section of each Liberty process name
MOS_SECTION = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}
SLEW_LO, SLEW_HI = 0.2, 0.8   # transition thresholds, fractions of VDD
DELAY_LEVEL = 0.5


class BenchError(IrisError):
    """An independent bench could not be built or measured."""


# ------------------------------------------------------------------ extraction
def cell_gds(cell: str) -> Path:
    gds = BUILD / "rowcells" / cell / f"{cell}.gds"
    if not gds.is_file():
        raise BenchError(f"{gds} missing: run make (it draws every row cell)")
    return gds


@functools.lru_cache(maxsize=None)
def extracted(cell: str) -> Path:
    """This check's own Magic extraction (every parasitic C) of the drawn row cell:
    build/libcheck/extract/<cell>/<GDS hash>/<cell>.spice, made once per GDS."""
    from ..verify.magic import magic_extract

    gds = cell_gds(cell)
    key = hashlib.sha1(gds.read_bytes()).hexdigest()[:12]
    run_dir = build_dir("libcheck", "extract", cell, key)
    out = run_dir / f"{cell}.spice"
    if not out.is_file():
        import os
        import tempfile

        tmp = Path(tempfile.mkdtemp(dir=run_dir, prefix="x"))
        path = magic_extract(gds, cell, tmp, parasitic_c=True)
        os.replace(path, out)
    return out


def subckt_pins(path: Path, cell: str) -> tuple[str, ...]:
    """The pins of subcircuit ``cell`` in the netlist file ``path``, in order."""
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", Path(path).read_text(), re.M | re.I)
    if not m:
        raise BenchError(f"{path}: no .subckt {cell}")
    return tuple(m.group(1).split())


@functools.lru_cache(maxsize=None)
def pins(cell: str) -> tuple[str, ...]:
    """The row cell's pins in order, from this check's extracted netlist."""
    return subckt_pins(extracted(cell), cell)


# ------------------------------------------------------------------ sources
def ramp_s(slew_ns: float) -> float:
    """Full 0-100 % ramp time of an edge whose 20-80 % transition is slew_ns."""
    return slew_ns * 1e-9 / (SLEW_HI - SLEW_LO)


def pwl(start: int, edges: list[tuple[float, float]], vdd: float) -> str:
    """A PWL source text: level ``start`` (0/1), then each (t50_s, slew_ns) edge toggles it."""
    pts = [(0.0, start * vdd)]
    level = start
    for t50, slew in sorted(edges):
        half = ramp_s(slew) / 2
        pts += [(t50 - half, level * vdd), (t50 + half, (1 - level) * vdd)]
        level = 1 - level
    return "PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in pts) + ")"


# ------------------------------------------------------------------ decks
@dataclass
class Deck:
    """One bench: ``drive`` maps input pins to 0/1 or a PWL text, ``load_pf`` every output's C
    (``loads`` per pin, pF, where they differ).  ``netlist``: a netlist file holding
    ``cell`` (default: this check's extraction of the row cell; libcheck.calibrate gives the
    kit's).  ``extra``: lines after the instance (``.ic``, ``.nodeset``).  ``analysis``
    "tran", or "op" with ``meas`` as control-block lines."""

    cell: str
    vdd: float
    drive: dict
    load_pf: float = 0.001
    outputs: tuple[str, ...] = ()
    tstop_s: float = 4e-9
    tmax_s: float = 2e-12
    meas: list[str] = field(default_factory=list)
    analysis: str = "tran"
    netlist: Path | None = None
    loads: dict = field(default_factory=dict)
    extra: list[str] = field(default_factory=list)

    def text(self) -> str:
        net = self.netlist or extracted(self.cell)
        lines = [f".include {net}", "VSS VSS 0 0", f"VDD VDD 0 {self.vdd:g}"]
        conn = []
        for p in subckt_pins(net, self.cell) if self.netlist else pins(self.cell):
            conn.append(p)
            if p in ("VDD", "VSS"):
                continue
            if p in self.drive:
                d = self.drive[p]
                lines.append(f"V{p} {p} 0 {d if isinstance(d, str) else f'{d * self.vdd:g}'}")
            elif p in self.loads:
                lines.append(f"CL{p} {p} 0 {self.loads[p]:g}p")
            elif p in self.outputs:
                lines.append(f"CL{p} {p} 0 {self.load_pf:g}p")
            else:
                raise BenchError(f"{self.cell}: pin {p} is neither driven nor a listed output")
        lines.append(f"XDUT {' '.join(conn)} {self.cell}")
        lines += self.extra
        if self.analysis == "op":
            return "\n".join(lines + [".control", "op", *self.meas, ".endc"]) + "\n"
        lines.append(f".tran {self.tmax_s:.3e} {self.tstop_s:.4e} 0 {self.tmax_s:.3e}")
        return "\n".join(lines + self.meas) + "\n"


def corner_args(corner: spec.RowCorner) -> dict:
    return {"corner": {"mos": MOS_SECTION[corner.process]}, "temp_c": corner.temp_c}


def run(deck: Deck, corner: spec.RowCorner, name: str) -> dict[str, float]:
    """Simulate one deck; its ``.meas`` results (lower-case names)."""
    res = sim.run(deck.text(), name=f"libcheck/{corner.name}/{name}", raw=False, **corner_args(corner))
    return {k.lower(): v for k, v in res.measures.items()}


def run_many(decks: list[tuple[Deck, str]], corner: spec.RowCorner) -> list[dict[str, float]]:
    """Several decks in parallel (one ngspice each); measures in deck order."""
    jobs = [sim.Job(deck=d.text(), name=f"libcheck/{corner.name}/{n}", raw=False,
                    corner={"mos": MOS_SECTION[corner.process]}, temp_c=corner.temp_c) for d, n in decks]
    return [{k.lower(): v for k, v in r.measures.items()} for r in sim.run_many(jobs)]


# ------------------------------------------------------------------ .meas lines
def meas_delay(name: str, inp: str, in_rise: bool, out: str, out_rise: bool, vdd: float, after_s: float) -> str:
    """50 % input to 50 % output (the first output edge of that direction after ``after_s``)."""
    ti, to = ("RISE" if in_rise else "FALL"), ("RISE" if out_rise else "FALL")
    lv = DELAY_LEVEL * vdd
    return (f".meas tran {name} TRIG v({inp}) VAL={lv:g} {ti}=1 TD={after_s:.4e} "
            f"TARG v({out}) VAL={lv:g} {to}=1 TD={after_s:.4e}")


def meas_transition(name: str, out: str, out_rise: bool, vdd: float, after_s: float) -> str:
    """20-80 % transition of the first output edge of that direction after ``after_s``."""
    lo, hi = SLEW_LO * vdd, SLEW_HI * vdd
    e = "RISE" if out_rise else "FALL"
    a, b = (lo, hi) if out_rise else (hi, lo)
    return (f".meas tran {name} TRIG v({out}) VAL={a:g} {e}=1 TD={after_s:.4e} "
            f"TARG v({out}) VAL={b:g} {e}=1 TD={after_s:.4e}")


def meas_charge(name: str, t0_s: float, t1_s: float) -> str:
    """Charge delivered by the VDD source between t0 and t1 (C; positive out of the supply)."""
    return f".meas tran {name} INTEG par('-i(VDD)') FROM={t0_s:.4e} TO={t1_s:.4e}"


def meas_at(name: str, node: str, t_s: float) -> str:
    return f".meas tran {name} FIND v({node}) AT={t_s:.4e}"
