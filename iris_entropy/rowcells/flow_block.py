"""The ORFS block flow/iris_block: every row cell placed and routed with kit cells.

``python -m iris_entropy.rowcells.flow_block`` (or ``make flow-block``):

1. writes the row cells' GDS into build/rowcells/<cell>/ (ADDITIONAL_GDS of the block);
2. runs ORFS (``make -f $FLOW_HOME/Makefile``) with WORK_HOME=build/flow/iris_block;
3. kit DRC (``run_drc.py --no_density``) on the merged 6_final.gds;
4. CDL of the routed block by OpenROAD ``write_cdl -include_fillers`` with our
   cells' CDL + the kit stdcell CDL as masters; kit LVS (deep) against it;
5. OpenSTA on 6_final.v at every STA corner of spec/library.toml: the kit Liberty and ours
   at the same process, voltage and temperature, with the routed block's OpenRCX SPEF
   (the platform's one, nominal, RC set).
Everything is written under build/flow/iris_block/.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from ..command import int_at_least, parser
from ..verify import limits
from .. import sim, spec, tech
from ..build import REPO, build_dir
from ..errors import IrisError, ToolError
from .build_cells import ROW_CELLS, write_views

DESIGN = "iris_block"
CONFIG = REPO / "flow" / DESIGN / "config.mk"


def work_home() -> Path:
    return build_dir("flow", DESIGN)


def results_dir() -> Path:
    return work_home() / "results" / "ihp-sg13g2" / DESIGN / "base"


def _flow_home() -> Path:
    fh = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    if not (Path(fh) / "Makefile").is_file():
        raise ToolError(f"ORFS Makefile not found under FLOW_HOME={fh}")
    return Path(fh)


def run_orfs(num_cores: int | None = None) -> Path:
    """Run the whole ORFS flow; returns the merged final GDS."""
    for c in ROW_CELLS:
        write_views(c, write_lef=False)
    for c in spec.load().sta_corners:
        if not row_lib(c).is_file():
            raise IrisError(f"{row_lib(c).relative_to(REPO)} missing: run `python -m iris_entropy.rowcells.liberty`")
    wh = work_home()
    shutil.rmtree(wh, ignore_errors=True)
    wh.mkdir(parents=True)
    env = dict(os.environ)
    env.update(WORK_HOME=str(wh), NUM_CORES=str(num_cores or sim.cores()),
               FLOW_HOME=str(_flow_home()))
    argv = ["make", "-f", str(_flow_home() / "Makefile"), f"DESIGN_CONFIG={CONFIG}"]
    with open(wh / "iris_flow.log", "w") as log:
        proc = subprocess.run(argv, cwd=_flow_home(), env=env, stdout=log, stderr=subprocess.STDOUT)
    gds = results_dir() / "6_final.gds"
    if proc.returncode != 0 or not gds.is_file():
        tail = (wh / "iris_flow.log").read_text(errors="replace")[-2500:]
        raise ToolError(f"ORFS flow of {DESIGN} failed (rc={proc.returncode}); log tail:\n{tail}")
    return gds


def write_block_cdl(out: Path | None = None) -> Path:
    """OpenROAD write_cdl of the routed block (fillers included)."""
    odb = results_dir() / "6_final.odb"
    if not odb.is_file():
        raise IrisError(f"{odb} missing: run the block flow first")
    out = out or results_dir() / f"{DESIGN}.cdl"
    masters = [str(REPO / "cells" / c / f"{c}.cdl") for c in ROW_CELLS]
    masters.append(str(tech.kit_file("libs.ref", "sg13g2_stdcell", "cdl", "sg13g2_stdcell.cdl")))
    tcl = out.with_suffix(".tcl")
    tcl.write_text(f"read_db {odb}\nwrite_cdl -masters {{{' '.join(masters)}}} -include_fillers {out}\nexit\n")
    proc = subprocess.run(["openroad", "-no_init", "-exit", str(tcl)], capture_output=True, text=True)
    if proc.returncode != 0 or not out.is_file():
        raise ToolError(f"openroad write_cdl failed: {proc.stdout[-1500:]}{proc.stderr[-1500:]}")
    # write_cdl writes the top subcircuit only: the LVS netlist also needs the masters
    text = out.read_text()
    for m in masters:
        text += f"\n* ---- master cells from {m}\n" + Path(m).read_text()
    out.write_text(text)
    return out


@dataclass
class StaReport:
    text: str
    wns_ns: float
    tns_ns: float
    violators: str

    @property
    def passed(self) -> bool:
        return limits.at_least(self.wns_ns, 0.0) and limits.none_found(self.violators.split())


def row_lib(c: spec.StaCorner) -> Path:
    return REPO / "lib" / f"iris_entropy_{c.row_lib}.lib"


def kit_lib(c: spec.StaCorner) -> Path:
    return tech.kit_file("libs.ref", "sg13g2_stdcell", "lib", c.kit_lib)


def sta_tcl(c: spec.StaCorner, res: Path) -> str:
    """The OpenSTA script of one STA corner: the spec's kit and row Liberty, the block's SDC,
    the routed SPEF (OpenRCX with the platform's rcx_patterns.rules: the nominal RC)."""
    return "\n".join([
        f"read_liberty {kit_lib(c)}",
        f"read_liberty {row_lib(c)}",
        f"read_verilog {res / '6_final.v'}",
        f"link_design {DESIGN}",
        f"read_sdc {res / '6_final.sdc'}",
        f"read_spef {res / '6_final.spef'}",
        "report_checks -path_delay min_max -format full_clock_expanded -fields {slew cap input_pins} -digits 3",
        "puts IRIS_OURS_BEGIN",
        "report_checks -through [get_pins u_vn/V] -digits 3",
        "report_checks -through [get_pins u_shld/ERR] -digits 3",
        "puts IRIS_OURS_END",
        "puts \"IRIS_WNS [sta::format_time [sta::worst_slack_cmd max] 4]\"",
        "puts \"IRIS_TNS [sta::format_time [sta::total_negative_slack_cmd max] 4]\"",
        "puts \"IRIS_WNS_MIN [sta::format_time [sta::worst_slack_cmd min] 4]\"",
        "puts IRIS_VIOLATORS_BEGIN",
        "report_check_types -max_slew -max_capacitance -max_fanout -violators",
        "puts IRIS_VIOLATORS_END",
        "exit", ""])


def run_sta(corner: str = "typ") -> StaReport:
    """OpenSTA on the routed netlist at one STA corner of the spec."""
    c = spec.load().sta_corner(corner)
    res = results_dir()
    if not (res / "6_final.spef").is_file():
        raise IrisError(f"{res / '6_final.spef'} missing: the block's OpenRCX extraction (run the flow)")
    tcl = res / f"iris_sta_{c.name}.tcl"
    tcl.write_text(sta_tcl(c, res))
    proc = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], capture_output=True, text=True)
    text = proc.stdout + proc.stderr
    (res / f"iris_sta_{c.name}.log").write_text(text)
    m1, m2, m3 = (re.search(rf"{k} (\S+)", text) for k in ("IRIS_WNS", "IRIS_TNS", "IRIS_WNS_MIN"))
    if proc.returncode != 0 or not (m1 and m2 and m3) or "Error" in text:
        raise ToolError(f"OpenSTA on {DESIGN} failed: {text[-2000:]}")
    viol = text.split("IRIS_VIOLATORS_BEGIN", 1)[1].split("IRIS_VIOLATORS_END", 1)[0]
    return StaReport(text, min(float(m1.group(1)), float(m3.group(1))), float(m2.group(1)), viol)


def instance_counts() -> dict:
    v = (results_dir() / "6_final.v").read_text()
    counts = {}
    for m in re.finditer(r"^\s*(\w+)\s+\\?[\w.\[\]$\\]+\s*\(", v, re.M):
        counts[m.group(1)] = counts.get(m.group(1), 0) + 1
    return counts


def main(argv=None):
    ap = parser(__name__, __doc__, "ORFS block with every row cell: flow, DRC, LVS, STA")
    ap.add_argument("--skip-flow", action="store_true", help="reuse build/flow/iris_block results")
    ap.add_argument("--cores", type=int_at_least(1, "--cores"), default=None)
    args = ap.parse_args(argv)
    from ..verify.drc import drc
    from ..verify.lvs import lvs
    t0 = time.time()
    gds = results_dir() / "6_final.gds" if args.skip_flow else run_orfs(args.cores)
    print(f"flow: {gds.relative_to(REPO)} ({time.time() - t0:.0f} s)")
    counts = instance_counts()
    print("row cells placed:", {c: counts.get(c, 0) for c in ROW_CELLS})
    t = time.time()
    d = drc(gds, DESIGN, run_dir=work_home() / "drc")
    print(f"kit DRC: {d.total} violations ({time.time() - t:.0f} s) {d.summary() if not d.passed else ''}")
    t = time.time()
    cdl = write_block_cdl()
    lres = lvs(gds, cdl, DESIGN, run_dir=work_home() / "lvs")
    print(f"kit LVS: {'match' if lres.matched else 'MISMATCH'} ({time.time() - t:.0f} s)")
    for c in spec.load().sta_corners:
        sta = run_sta(c.name)
        print(f"OpenSTA {c.name}: WNS {sta.wns_ns} ns, TNS {sta.tns_ns} ns, "
              f"violators: {sta.violators.strip() or 'none'}")


if __name__ == "__main__":
    main()
