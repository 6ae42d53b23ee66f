"""Regenerate reports/row_cells.md: the row cells' status, every table computed here.

``python -m iris_entropy.rowcells.report`` (about 2 min on 2 cores: it simulates the glitch
sensor and the ring on their netlists and the PUF switch's skew; the kit DRC/LVS results
are the test suite's, not re-run here).
"""
from __future__ import annotations

import os
import re
from concurrent.futures import ThreadPoolExecutor

from ..build import REPO
from . import analog, puf_skew
from .build_cells import ROW_CELLS
from .datasheet import FUNCTION, PAIRS, _kit_area, _sense_node
from .liberty import area_um2
from .netlist import cell_cdl, extracted_cached
from .row_rules import measure

CMD = "`python -m iris_entropy.rowcells.report`"
OUT = REPO / "reports" / "row_cells.md"
GLITCH_CASES = (-0.8, +0.7, -0.3, +0.3)   # the stated thresholds and the false-alarm level (3 ns)
GLITCH_CORNERS = tuple((c, t) for c in ("tt", "ss") for t in (-40.0, 27.0, 125.0))


def _rules_table() -> list[str]:
    r = measure()
    rows = [("CoreSite width", r.site_um), ("row height", r.height_um), ("Metal1 rail width", r.rail_w_um),
            ("tie Activ y (VSS strip)", r.tie_activ_y_um), ("tie pSD y", r.tie_psd_y_um),
            ("PMOS pSD y", r.psd_p_y_um), ("pSD overhang", r.psd_x_ext_um), ("NWell y", r.nwell_y_um),
            ("NWell overhang", r.nwell_x_ext_um), ("first tie contact x", r.tie_cont_x0_um),
            ("tie contact pitch", r.tie_cont_pitch_um), ("contact size", r.cont_um)]
    return ["| rule | um |", "|---|---|"] + [f"| {k} | {v} |" for k, v in rows]


def _cells_table() -> list[str]:
    h = measure().height_um
    out = ["| cell | MOS | width um | area um2 | nearest kit cell (width um) | function |", "|---|---|---|---|---|---|"]
    for c in ROW_CELLS:
        a = area_um2(c)
        kit = PAIRS.get(c, {}).get("kit")
        kit_s = f"{kit} ({_kit_area(kit) / h:.2f})" if kit else "none"
        out.append(f"| {c} | {len(cell_cdl(c).devices)} | {a / h:.2f} | {a:.2f} | {kit_s} | {FUNCTION[c]} |")
    return out


def _glitch_lines() -> list[str]:
    ext = extracted_cached("irb_glitch_1")
    jobs = [(c, t, dv) for c, t in GLITCH_CORNERS for dv in GLITCH_CASES]
    workers = max(1, min(4, len(os.sched_getaffinity(0))))
    with ThreadPoolExecutor(workers) as ex:
        res = dict(zip(jobs, ex.map(lambda j: analog.glitch_flag(
            ext, j[2], 3.0, corner=j[0], temp_c=j[1], name=f"report_glitch_{j[0]}_{j[1]:g}_{j[2]:+g}"), jobs)))
        idd = ex.submit(analog.glitch_supply_current, ext, name="report_glitch_idd")
        k = ex.submit(analog.coupling_ratio, ext, _sense_node(ext), name="report_glitch_k")
    mark = lambda c, f: "1" if analog.flag_set(f, c) else ("0" if analog.flag_clear(f, c) else f"{f:.2f} V")
    out = ["FLAG after one 3 ns VDD excursion (100 ps edges), Magic-extracted netlist of the drawn cell "
           "(1 = set, 0 = clear); the stated thresholds and the false-alarm level:", "",
           "| corner | " + " | ".join(f"{dv:+.1f} V" for dv in GLITCH_CASES) + " |", "|---|" + "---|" * len(GLITCH_CASES)]
    out += [f"| {c} {t:g} C | " + " | ".join(mark(c, res[(c, t, dv)]) for dv in GLITCH_CASES) + " |"
            for c, t in GLITCH_CORNERS]
    out += ["", f"Static supply current (extracted, tt 27 C): {idd.result() * 1e9:.1f} nA; coupling ratio of the "
            f"sense node A: {k.result():.3f}. Every corner, widths, the margin against extra C on A: "
            "cells/irb_glitch_1/datasheet.md (`python -m iris_entropy.rowcells.datasheet --cell irb_glitch_1`)."]
    return out


def _tmon_table() -> list[str]:
    sub, ext = cell_cdl("irb_tmon_1"), extracted_cached("irb_tmon_1")
    temps = (-40.0, 27.0, 125.0)
    jobs = [(tag, t) for tag in ("cdl", "ext") for t in temps]
    with ThreadPoolExecutor(max(1, min(4, len(os.sched_getaffinity(0))))) as ex:
        f = dict(zip(jobs, ex.map(lambda j: analog.tmon_frequency_hz(
            sub if j[0] == "cdl" else ext, temp_c=j[1], name=f"report_tmon_{j[0]}_{j[1]:g}"), jobs)))
    out = ["| netlist | " + " | ".join(f"{t:g} C GHz" for t in temps) + " |", "|---|" + "---|" * len(temps)]
    for tag, lab in (("cdl", "hand CDL"), ("ext", "extracted")):
        out.append(f"| {lab} | " + " | ".join(f"{f[(tag, t)] / 1e9:.3f}" for t in temps) + " |")
    return out


def _tests_table() -> list[str]:
    out = ["| module | tests (functions) |", "|---|---|"]
    for p in sorted((REPO / "tests").glob("test_row_*.py")) + [REPO / "tests" / "test_flow_block.py"]:
        names = re.findall(r"^def (test_\w+)", p.read_text(), re.M)
        out.append(f"| tests/{p.name} | {', '.join(names)} |")
    return out


def _block_lines() -> list[str]:
    cfg = (REPO / "flow" / "iris_block" / "config.mk").read_text()
    area = {k: re.search(rf"^export {k}\s*=\s*(.+)$", cfg, re.M).group(1).strip() for k in ("DIE_AREA", "CORE_AREA")}
    libs = sorted(p.name for p in (REPO / "lib").glob("iris_entropy_*.lib"))
    return [f"`flow/iris_block/` instantiates every row cell among kit cells (die {area['DIE_AREA']}, core "
            f"{area['CORE_AREA']} um, from config.mk); `make flow-block` / `tests/test_flow_block.py` place and route "
            "it and run the kit DRC, the kit LVS (deep) and OpenSTA with our Liberty.", "",
            "Row Liberty (`make liberty`, ngspice on the extracted netlists): " + ", ".join(f"`lib/{n}`" for n in libs) + "."]


def text() -> str:
    skew = puf_skew.table(puf_skew.measure(tag="report_puf_skew"))
    parts = [
        "# Row cells (issue #6)", "",
        f"Generated by {CMD} (do not edit by hand). Every table below is computed by that command; "
        "the command named beside a table regenerates the same figures on its own.", "",
        "CMOS row cells for the sg13g2 row, drawn by our placer/router (`iris_entropy/rowcells/row_layout.py`, "
        "each cell's `cells/<cell>/layout.py`) on a fabric whose rules are measured from the shipped cells. "
        "Every cell carries the full-width P+ tie under VSS and N+ tie under VDD. Checks (kit DRC of every cell "
        "and of the abutment array, kit LVS and Magic/Netgen LVS, LEF bit for bit, function against the Verilog "
        "on the hand CDL and the extracted netlist, XOR against every kit cell) are in the tests listed at the end.", "",
        "## Row rules", "", "Measured from the kit's GDS/LEF (`python -m iris_entropy.rowcells.row_rules`):", "",
        *_rules_table(), "",
        "## Cells", "", f"From the hand CDL and the committed LEF ({CMD}); the function is the datasheet's text:", "",
        *_cells_table(), "",
        "## irb_glitch_1", "", f"({CMD}; full tables: the datasheet)", "", *_glitch_lines(), "",
        "## irb_tmon_1", "", f"FOUT frequency, tt 1.2 V, EN=1 ({CMD}):", "", *_tmon_table(), "",
        "## irb_puf_sw_1 path skew", "",
        "Stage 2 of a three-stage chain, extracted netlist, tt 1.2 V, 27 C "
        "(`python -m iris_entropy.rowcells.puf_skew`):", "", skew, "",
        "## Liberty and the block", "", *_block_lines(), "",
        "## Tests", "", f"({CMD})", "", *_tests_table(), "",
    ]
    return "\n".join(parts)


def main(argv=None) -> None:
    from ..command import parser

    parser(__name__, __doc__).parse_args(argv)
    OUT.write_text(text())
    print(OUT)


if __name__ == "__main__":
    main()
