"""Parasitic extraction with klayout-pex (``kpex --pdk ihp-sg13g2 --2.5D``).

kpex lives in its own venv (``.venv-kpex``, Python 3.12; made by
``scripts/install_kpex.sh``).  It extracts npn13G2 devices correctly (device
line ``npn13G2 le= we= Nx=``), which the kit's Magic tech does not, so every
cell holding an HBT is extracted here.

Mode: ``RC`` (resistor network plus coupling capacitances) for every cell
without an HBT.  klayout-pex 0.6.12's IHP tech has no layer for the HBT emitter
window (EmWind), and its RC mode then refuses to run ("The tech info can't
model these layers ... emwind_drw (33/0)") rather than drop the emitter
connection; by default cells with EmWind are therefore extracted in ``CC`` mode
(capacitances only) and :class:`PexResult` says so in ``note``.

``mode="RC"`` (or ``"R"``) on a cell with EmWind runs kpex through
:mod:`iris_entropy.verify.kpex_emwind`: kpex's own tech info plus EmWind as a
device-recognition layer (no wire), derived at run time from kpex's shipped
file and the kit's layer number; wire R of Metal1-3, contacts and vias comes
from kpex's models, the emitter resistance stays in the npn13G2 model.
"""
from __future__ import annotations

import os
import re
import time
from dataclasses import dataclass
from pathlib import Path

from .. import tech
from ..build import REPO, build_dir, file_lock
from ..errors import IrisError, ToolError
from .canonical import canonicalise_file
from .drc import check_gds_top, fresh_dir, log_tail, run_tool

MODES = ("RC", "CC", "R")
# an extracted primitive (npn collector current, rppd resistance) agrees with the schematic
# device / the kit's value within 5 % (tests/test_verify_pex.py)
DEVICE_TOL_REL = 0.05
KPEX_THREADS = 2  # a primitive is tiny; more threads only fight the parallel tests


@dataclass
class PexResult:
    """One extraction: the netlist, the mode used and why, element counts, wall time (s)."""

    gds: Path
    top: str
    netlist: Path
    mode: str
    note: str
    run_dir: Path
    n_resistors: int
    n_capacitors: int
    seconds: float

    def summary(self) -> str:
        return (f"PEX {self.top}: {self.mode} {self.n_resistors} R, {self.n_capacitors} C "
                f"({self.seconds:.1f} s) -> {self.netlist}" + (f"; {self.note}" if self.note else ""))


def kpex_exe() -> Path:
    """The kpex command: ``$KPEX_EXE`` or ``<repo>/.venv-kpex/bin/kpex``."""
    exe = Path(os.environ.get("KPEX_EXE", REPO / ".venv-kpex" / "bin" / "kpex"))
    if not exe.is_file():
        raise ToolError(f"kpex not found at {exe}: run `make kpex` "
                        f"(bash scripts/install_kpex.sh .venv-kpex)")
    return exe


def kpex_python() -> Path:
    """The Python of the kpex venv (the interpreter of the kpex command)."""
    exe = kpex_exe()
    first = exe.read_text(errors="replace").splitlines()[:1]
    py = Path(first[0][2:].strip()) if first and first[0].startswith("#!") else exe.parent / "python"
    if not py.is_file():
        raise ToolError(f"the Python of kpex ({exe}) not found at {py}")
    return py


def has_hbt(gds: Path, top: str) -> bool:
    """True if cell ``top`` (with its children) draws the HBT emitter window (EmWind)."""
    import klayout.db as kdb

    layout = kdb.Layout()
    layout.read(str(gds))
    ln, dt = tech.layer("EmWind")
    li = layout.find_layer(ln, dt)
    if li is None:
        return False
    return not kdb.Region(layout.cell(top).begin_shapes_rec(li)).is_empty()


def subckt_ports(netlist: Path, top: str) -> list[str]:
    """Port names of ``.SUBCKT top`` in an extracted netlist, in order (``sub!`` included)."""
    text = Path(netlist).read_text(errors="replace")
    m = re.search(rf"(?im)^\.subckt\s+{re.escape(top)}\b([^\n]*)", text)
    if m is None:
        raise ToolError(f"extracted netlist {netlist} has no .SUBCKT {top}")
    return m.group(1).split()


def count_elements(netlist: Path, top: str) -> tuple[int, int]:
    """(resistors, capacitors) inside ``.SUBCKT top`` of a SPICE netlist."""
    text = netlist.read_text(errors="replace")
    m = re.search(rf"(?ims)^\.subckt\s+{re.escape(top)}\b(.*?)^\.ends", text)
    if m is None:
        raise ToolError(f"extracted netlist {netlist} has no .SUBCKT {top}")
    body = m.group(1)
    n_r = len(re.findall(r"(?im)^R\S*\s", body))
    n_c = len(re.findall(r"(?im)^C\S*\s", body))
    return n_r, n_c


# ------------------------------------------------------------------ the extraction cache
# An extraction is a pure function of the layout, the cell, the mode, the kit and this
# code; parallel test workers and report commands extract the same blocks many times over.
# build/pex_cache/<key>/ keeps one canonical netlist per key (the layout re-written with a
# fixed GDS timestamp, so the same shapes give the same key), shared between processes
# under a file lock: the first extracts, the others wait and read.
CACHE_CODE = ("pex.py", "kpex_emwind.py", "canonical.py", "drc.py")


def cache_key(gds: Path, top: str, mode: str) -> str:
    import datetime
    import hashlib
    import tempfile

    import gdstk

    h = hashlib.sha256()
    with tempfile.TemporaryDirectory() as tmp:
        norm = Path(tmp) / "norm.gds"
        gdstk.read_gds(str(gds)).write_gds(str(norm), timestamp=datetime.datetime(2000, 1, 1))
        h.update(norm.read_bytes())
    for part in (top, mode, str(kpex_exe()), str(tech.kit_root()), str(KPEX_THREADS)):
        h.update(b"\0" + part.encode())
    for name in CACHE_CODE:
        h.update(Path(__file__).with_name(name).read_bytes())
    return h.hexdigest()[:32]


def _cached(slot: Path, gds: Path, top: str, netlist: Path, mode: str, note: str, run_dir: Path) -> PexResult:
    """The extraction kept in ``slot``, its netlist copied to ``netlist``."""
    import json
    import shutil

    meta = json.loads((slot / "meta.json").read_text())
    shutil.copyfile(slot / "netlist.spice", netlist)
    return PexResult(gds=gds, top=top, netlist=netlist, mode=mode, note=note, run_dir=run_dir,
                     n_resistors=meta["n_resistors"], n_capacitors=meta["n_capacitors"],
                     seconds=meta["seconds"])


def _store(slot: Path, res: PexResult) -> None:
    import json
    import shutil

    slot.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(res.netlist, slot / "netlist.spice")
    tmp = slot / f".meta.{os.getpid()}"
    tmp.write_text(json.dumps({"n_resistors": res.n_resistors, "n_capacitors": res.n_capacitors,
                               "seconds": res.seconds, "gds": str(res.gds), "top": res.top}))
    os.replace(tmp, slot / "meta.json")   # written last: a slot with meta.json is whole


def pex_run(gds: Path, top: str, run_dir: Path | None = None, mode: str | None = None,
            cache: bool = True) -> PexResult:
    """Extract cell ``top`` of ``gds``; ``mode`` None picks RC, or CC for a cell with an HBT.
    ``cache``: reuse an extraction of the same shapes (build/pex_cache); False runs kpex."""
    gds = check_gds_top(gds, top)
    hbt = has_hbt(gds, top)
    note = ""
    if mode is None:
        mode = "CC" if hbt else "RC"
        if hbt:
            note = ("capacitances only: klayout-pex 0.6.12 has no resistance model for the "
                    "HBT emitter window (EmWind 33/0), so its RC mode refuses HBT cells")
    if mode not in MODES:
        raise IrisError(f"unknown PEX mode {mode!r}; known: {MODES}")
    if hbt and mode != "CC":
        note = ("wire R and C: kpex tech info plus EmWind as a device-recognition layer "
                "(iris_entropy.verify.kpex_emwind); emitter resistance in the npn13G2 model")
    run_dir = fresh_dir(run_dir or build_dir("pex") / f"{gds.stem}_{top}", inputs=(gds,))
    netlist = run_dir / f"{top}_pex.spice"
    if not cache:
        return _extract(gds, top, run_dir, netlist, mode, note, hbt)
    slot = build_dir("pex_cache") / cache_key(gds, top, mode)
    with file_lock(slot.with_suffix(".lock")):
        if (slot / "meta.json").is_file():
            return _cached(slot, gds, top, netlist, mode, note, run_dir)
        res = _extract(gds, top, run_dir, netlist, mode, note, hbt)
        _store(slot, res)
        return res


def _extract(gds: Path, top: str, run_dir: Path, netlist: Path, mode: str, note: str, hbt: bool) -> PexResult:
    kpex_args = ["extract", "--pdk", "ihp-sg13g2", "--2.5D", "--mode", mode,
                 "--gds", str(gds), "--cell", top, "--out-dir", str(run_dir / "kpex"),
                 "--out-netlist", str(netlist), "--threads", str(KPEX_THREADS)]
    tool = f"klayout-pex {mode}"
    if hbt and mode != "CC":
        tool += " (EmWind as device recognition, iris_entropy.verify.kpex_emwind)"
        ln, dt = tech.layer("EmWind")
        argv = [str(kpex_python()), str(Path(__file__).with_name("kpex_emwind.py")),
                str(run_dir / "ihp-sg13g2_tech_emwind.pb.json"), str(ln), str(dt), "--"] + kpex_args
    else:
        argv = [str(kpex_exe())] + kpex_args
    t0 = time.monotonic()
    rc = run_tool(argv, run_dir, "iris_pex.log",
                  env_extra={"PDK_ROOT": str(tech.kit_root().parent)})
    seconds = time.monotonic() - t0
    if rc != 0 or not netlist.is_file():
        raise ToolError(f"kpex ({mode}) on {gds}:{top} failed (rc={rc}); log tail:\n"
                        f"{log_tail(run_dir / 'iris_pex.log')}")
    # kpex's port order, device numbering and date change between runs: canonical form
    canonicalise_file(netlist, tool, sort_ports=True, renumber_pins=(mode in ("RC", "R")))
    n_r, n_c = count_elements(netlist, top)
    return PexResult(gds=gds, top=top, netlist=netlist, mode=mode, note=note, run_dir=run_dir,
                     n_resistors=n_r, n_capacitors=n_c, seconds=seconds)


def pex(gds: Path, top: str, run_dir: Path | None = None, mode: str | None = None) -> Path:
    """Extracted SPICE netlist (parasitic R and C; by default C only for HBT cells, see module doc)."""
    return pex_run(gds, top, run_dir=run_dir, mode=mode).netlist
