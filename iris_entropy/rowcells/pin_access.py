"""Pin access of the row cells as OpenROAD's detailed router sees it.

``python -m iris_entropy.rowcells.pin_access [--cell C ...]``

A small odb design (no placement, no routing) holds every row cell in every row
orientation (R0, MX and their Y mirrors MY, R180) at every offset against the
routing tracks of the ORFS ihp-sg13g2 platform (its own ``make_tracks.tcl``):
Metal2 tracks run at 0.42 um in x and the CoreSite is 0.48 um wide, so the cell
origin takes 7 different x phases (7 x 0.48 = 8 x 0.42 = 3.36 um); Metal1 tracks run
at 0.48 um in y and the row is 3.78 um high, so a row takes 8 different y phases
(8 x 3.78 = 63 x 0.48).  Each signal pin gets its own net, then ``pin_access`` (the
detailed router's pin-access stage, Metal2-Metal5 as the block routes) runs; a pin
left without an access point is what stops ``detailed_route`` with DRT-0073.
Instances stand apart (no neighbours), so what is found belongs to the cell itself.
"""
from __future__ import annotations

import os
import re
import math
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..command import parser
from ..build import build_dir
from ..errors import IrisError, ToolError
from .build_cells import ROW_CELLS
from .netlist import cell_dir
from .row_rules import measure
from ..verify import limits
from ..verify.drc import run_tool

ORIENTS = ("R0", "MX", "MY", "R180")


def _track_pitch_nm(layer: str, axis: str) -> int:
    """The ORFS platform's track pitch (nm) of ``layer`` along ``axis`` ('x'/'y'), from make_tracks.tcl."""
    tcl = (Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2"
           / "make_tracks.tcl")
    m = re.search(rf"make_tracks {layer} .*-{axis}_pitch (\S+)", tcl.read_text()) if tcl.is_file() else None
    if not m:
        raise ToolError(f"no {axis} pitch for {layer} in {tcl}")
    return round(float(m.group(1)) * 1000)


_RULES = measure()
SITE_NM = round(_RULES.site_um * 1000)
ROW_NM = round(_RULES.height_um * 1000)
X_PERIOD_NM = math.lcm(SITE_NM, _track_pitch_nm("Metal2", "x"))
X_PHASES = X_PERIOD_NM // SITE_NM                                  # sites against Metal2 tracks
Y_PHASES = math.lcm(ROW_NM, _track_pitch_nm("Metal1", "y")) // ROW_NM  # rows against Metal1 tracks


def _platform() -> Path:
    p = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2"
    for f in ("lef/sg13g2_tech.lef", "lef/sg13g2_stdcell.lef", "make_tracks.tcl"):
        if not (p / f).is_file():
            raise ToolError(f"ORFS platform file {p / f} missing (FLOW_HOME)")
    return p


@dataclass
class PinAccessResult:
    cells: tuple
    instances: int
    missing: list = field(default_factory=list)   # (cell, orient, x_phase, y_phase, pin)
    seconds: float = 0.0
    log: str = ""

    @property
    def passed(self) -> bool:
        return limits.none_found(self.missing)

    def summary(self) -> str:
        if self.passed:
            return f"{self.instances} instances of {len(self.cells)} cells: every signal pin has an access point"
        by = {}
        for c, o, xp, yp, pin in self.missing:
            by.setdefault((c, pin), []).append(f"{o}/x{xp}/y{yp}")
        return "; ".join(f"{c}/{pin} no access point at {len(v)} placements ({', '.join(v[:6])}"
                         f"{' ...' if len(v) > 6 else ''})" for (c, pin), v in sorted(by.items()))


def cell_width_nm(cell: str, lef: Path) -> int:
    m = re.search(rf"MACRO {cell}\b.*?SIZE (\S+) BY", lef.read_text(), re.S)
    if not m:
        raise IrisError(f"pin access: no MACRO {cell} with a SIZE in {lef}")
    return round(float(m.group(1)) * 1000)


def full_sweep() -> tuple:
    """Every orientation x every x phase x every y phase (224 placements a cell)."""
    return tuple((o, xp, yp) for o in ORIENTS for yp in range(Y_PHASES) for xp in range(X_PHASES))


QUICK_N = 6


def quick_sweep(n: int = QUICK_N) -> tuple:
    """``n`` placements a cell (the test's sweep, sized to run in under a minute on two
    cores): placement i is ORIENTS[i % 4] at x phase i % 7 and y phase i % 8, so every
    orientation and the row orientations R0 and MX twice."""
    return tuple((ORIENTS[i % 4], i % X_PHASES, i % Y_PHASES) for i in range(n))


def _tcl(cells, lefs, out_file: Path, placements) -> tuple[str, int]:
    p = _platform()
    lines = [f"read_lef {p / 'lef' / 'sg13g2_tech.lef'}", f"read_lef {p / 'lef' / 'sg13g2_stdcell.lef'}"]
    lines += [f"read_lef {lef}" for lef in lefs]
    lines += ["set db [ord::get_db]",
              "set block [odb::dbBlock_create [odb::dbChip_create $db [$db getTech]] pa]"]
    # one row band (Y_PHASES rows) per (cell, orientation); x phases side by side,
    # SLOT_NM apart (no neighbours within a row cell's width of 20 um either side)
    insts, width, y = [], 0, 0
    for cell in cells:
        slot = (cell_width_nm(cell, lefs[cells.index(cell)]) // X_PERIOD_NM + 7) * X_PERIOD_NM
        for o in ORIENTS:
            band = [(xp, yp) for oo, xp, yp in placements if oo == o]
            if not band:
                continue
            for i, (xp, yp) in enumerate(band):
                x = i * slot + xp * SITE_NM
                insts.append((f"{cell}__{o}__{xp}__{yp}", cell, o, x, y + yp * ROW_NM))
                width = max(width, x + slot)
            y += ROW_NM * Y_PHASES
    lines.append(f"$block setDieArea [odb::Rect \"\" 0 0 {width + X_PERIOD_NM} {y + ROW_NM}]")
    lines.append("proc pl {name master o x y} {\n"
                 "  set m [[ord::get_db] findMaster $master]\n"
                 "  if {$m eq \"NULL\"} { error \"IRIS no master $master\" }\n"
                 "  set i [odb::dbInst_create $::block $m $name]\n"
                 "  $i setOrient $o; $i setLocation $x $y; $i setPlacementStatus FIRM\n"
                 "  foreach it [$i getITerms] {\n"
                 "    if {[[$it getMTerm] getSigType] ne \"SIGNAL\"} continue\n"
                 "    $it connect [odb::dbNet_create $::block \"${name}/[[$it getMTerm] getName]\"]\n"
                 "  }\n}")
    lines += [f"pl {n} {c} {o} {x} {yy}" for n, c, o, x, yy in insts]
    lines += [f"source {p / 'make_tracks.tcl'}",
              "set_routing_layers -signal Metal2-Metal5",
              "if {[catch {pin_access} err]} { puts \"IRIS_PA_FAILED $err\" }",
              f"set f [open {out_file} w]",
              "foreach inst [$block getInsts] {",
              "  foreach it [$inst getITerms] {",
              "    if {[$it getNet] eq \"NULL\"} continue",
              "    puts $f \"[$inst getName] [[$it getMTerm] getName] [llength [$it getPrefAccessPoints]]\"",
              "  }", "}", "close $f", "exit", ""]
    return "\n".join(lines), len(insts)


def check(cells=ROW_CELLS, lefs=None, run_dir: Path | None = None,
          placements=None) -> PinAccessResult:
    """Pin access of ``cells`` (LEF from cells/<cell>/ unless ``lefs`` maps cell -> path) at
    ``placements`` ((orientation, x phase, y phase) a cell; default :func:`full_sweep`)."""
    placements = tuple(placements or full_sweep())
    bad = [pl for pl in placements if pl[0] not in ORIENTS or not 0 <= pl[1] < X_PHASES
           or not 0 <= pl[2] < Y_PHASES]
    if bad:
        raise IrisError(f"pin access: placements {bad[:3]} outside {ORIENTS} x {X_PHASES} x {Y_PHASES}")
    cells = tuple(cells)
    unknown = [c for c in cells if c not in ROW_CELLS and not (lefs and c in lefs)]
    if unknown:
        raise IrisError(f"pin access: not a row cell: {', '.join(unknown)}")
    lef_paths = [Path(lefs[c]).resolve() if lefs and c in lefs else cell_dir(c) / f"{c}.lef" for c in cells]
    for lp in lef_paths:
        if not lp.is_file():
            raise IrisError(f"pin access: LEF {lp} missing")
    run_dir = run_dir or build_dir("pinaccess", "_".join(cells) if len(cells) < 3 else "all")
    run_dir.mkdir(parents=True, exist_ok=True)
    out = run_dir / "access_points.txt"
    out.unlink(missing_ok=True)
    tcl_text, n = _tcl(cells, lef_paths, out, placements)
    tcl = run_dir / "pin_access.tcl"
    tcl.write_text(tcl_text)
    t0 = time.time()
    rc = run_tool(["openroad", "-no_init", "-threads", str(len(os.sched_getaffinity(0))), "-exit", str(tcl)],
                  run_dir, "pin_access.log")
    log = (run_dir / "pin_access.log").read_text(errors="replace")
    if rc != 0 or not out.is_file():
        raise ToolError(f"openroad pin_access failed (rc={rc}): {log[-2000:]}")
    res = PinAccessResult(cells, n, seconds=time.time() - t0, log=log)
    # DRT-0073 stops pin_access after its access-point stage, naming every pin without one;
    # when it does not stop, every signal pin must carry access points in odb
    drt = re.findall(r"DRT-0073\] No access point for (\S+)/(\S+) ", log)
    if "IRIS_PA_FAILED" in log and not drt:
        raise ToolError(f"openroad pin_access failed: {log[-2000:]}")
    if not drt:
        drt = [tuple(line.split()[:2]) for line in out.read_text().splitlines() if line.split()[2] == "0"]
    for name, pin in sorted(set(drt)):
        c, o, xp, yp = name.split("__")
        res.missing.append((c, o, int(xp), int(yp), pin))
    return res


def main(argv=None):
    ap = parser(__name__, __doc__, "OpenROAD pin access of the row cells in every orientation and track phase")
    ap.add_argument("--cell", action="append", choices=ROW_CELLS, help="only this cell (repeatable)")
    ap.add_argument("--quick", action="store_true", help=f"{QUICK_N} placements a cell (the test's sweep), not 224")
    args = ap.parse_args(argv)
    res = check(tuple(args.cell or ROW_CELLS), placements=quick_sweep() if args.quick else full_sweep())
    print(f"{res.summary()}  ({res.seconds:.0f} s)")
    return 0 if res.passed else 1


if __name__ == "__main__":
    raise SystemExit(main())
