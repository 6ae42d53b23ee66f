"""Reference layouts from the kit's own PCells (library ``SG13_dev``).

The kit PCells only register inside a KLayout session that ran the kit's
autorun macro, so the reference GDS is produced by a ``klayout -zz -r`` child
process (``-b`` would skip the autorun).  All grid points go into ONE KLayout
run (start-up costs seconds) and the result is cached under
``build/pcell_ref/<hash>/`` keyed by the points and the kit's PCell sources.

Our device parameters (``w_um`` ...) are translated here into the kit's
PCell parameter strings (``'2u'``); the primitives themselves never call this.
"""
from __future__ import annotations

import hashlib
import json
import os
import shutil
import subprocess
from pathlib import Path

from .. import tech
from ..build import build_dir, file_lock
from ..errors import ToolError

# our device name -> kit PCell name in library SG13_dev
KIT_PCELL = {
    "npn13G2": "npn13G2",
    "rppd": "rppd",
    "sg13_lv_nmos": "nmos",
    "sg13_lv_pmos": "pmos",
    "ptap1": "ptap1",
    "ntap1": "ntap1",
    "via_stack": "via_stack",
}

KIT_LIBRARY = "SG13_dev"

_SCRIPT = r'''
import json, sys
import pya

job = json.load(open(JOB))
ly = pya.Layout()
ly.dbu = job["dbu_um"]
ly.technology_name = "sg13g2"
if pya.Library.library_by_name(job["library"]) is None:
    sys.stderr.write("kit library %s not registered (autorun did not run?)\n" % job["library"])
    sys.exit(3)
variants = []
for point in job["cells"]:
    # the kit PCells catch their own exceptions and print a traceback; the marker
    # lets the caller tell which point failed
    sys.stderr.write("@@point %s\n" % point["name"])
    sys.stderr.flush()
    variant = ly.create_cell(point["pcell"], job["library"], point["params"])
    if variant is None:
        sys.stderr.write("PCell %s not found in %s\n" % (point["pcell"], job["library"]))
        sys.exit(3)
    static = ly.create_cell(point["name"])
    static.copy_tree(variant)
    variants.append(variant.cell_index())
for ci in set(variants):
    ly.delete_cell(ci)
ly.write(job["out"])
sys.exit(0)
'''


def kit_params(device: str, params: dict) -> dict:
    """Our parameters (SI-named floats) -> the kit PCell's parameter dict (strings like '2u')."""

    def um(value: float) -> str:
        return f"{float(value):.6g}u"

    if device == "npn13G2":
        return {"Nx": int(params.get("nx", 1))}
    if device == "rppd":
        out = {"w": um(params["w_um"]), "l": um(params["l_um"]), "b": str(int(params.get("b", 0)))}
        if "ps_um" in params:
            out["ps"] = um(params["ps_um"])
        return out
    if device in ("sg13_lv_nmos", "sg13_lv_pmos"):
        return {"w": um(params["w_um"]), "l": um(params["l_um"]), "ng": str(int(params.get("ng", 1)))}
    if device in ("ptap1", "ntap1"):
        return {"w": um(params["w_um"]), "l": um(params["l_um"])}
    if device == "via_stack":
        out = {"b_layer": params["bottom_layer"], "t_layer": params["top_layer"]}
        for ours, kits in (("columns", "vn_columns"), ("rows", "vn_rows")):
            if ours in params:
                out[kits] = int(params[ours])
        return out
    raise ValueError(f"pcell_ref: unknown device {device!r}; known: {sorted(KIT_PCELL)}")


def _kit_fingerprint() -> str:
    """Hash of the kit PCell sources, so a kit update invalidates the cache."""
    lib = tech.kit_file("libs.tech", "klayout", "python", "sg13g2_pycell_lib")
    h = hashlib.sha256()
    for path in sorted(lib.rglob("*")):
        if path.suffix in (".py", ".json") and path.is_file():
            h.update(path.name.encode())
            h.update(path.read_bytes())
    return h.hexdigest()


def reference_gds(points: list[dict]) -> Path:
    """Kit PCell GDS holding one cell per point.

    ``points``: ``[{"name": cell name, "device": our device name, "params": {...}}]``.
    Returns the GDS path; cells are named by ``name``.  Safe to call from several
    pytest-xdist workers at once (a file lock guards generation).
    """
    names = [p["name"] for p in points]
    if len(set(names)) != len(names):
        raise ValueError("pcell_ref: point names must be unique")
    cells = [{"name": p["name"], "pcell": _kit_pcell(p["device"]),
              "params": kit_params(p["device"], p["params"])} for p in points]
    key = hashlib.sha256(json.dumps([cells, _kit_fingerprint()], sort_keys=True).encode()).hexdigest()[:16]
    root = build_dir("pcell_ref")
    out_dir = root / key
    gds = out_dir / "pcell_ref.gds"
    with file_lock(root / f"{key}.lock"):
        if gds.exists():
            return gds
        _run_klayout(cells, out_dir, gds)
    return gds


def _kit_pcell(device: str) -> str:
    if device not in KIT_PCELL:
        raise ValueError(f"pcell_ref: unknown device {device!r}; known: {sorted(KIT_PCELL)}")
    return KIT_PCELL[device]


def _run_klayout(cells: list[dict], out_dir: Path, gds: Path) -> None:
    if shutil.which("klayout") is None:
        raise ToolError("klayout not on PATH: needed to draw the kit PCell references")
    work = out_dir.with_name(out_dir.name + ".tmp")
    shutil.rmtree(work, ignore_errors=True)
    (work / "klayout_home").mkdir(parents=True)
    job = work / "job.json"
    partial = work / "pcell_ref.gds"
    job.write_text(json.dumps({"dbu_um": tech.DBU_UM, "library": KIT_LIBRARY,
                               "cells": cells, "out": str(partial)}, indent=1))
    script = work / "make_ref.py"
    script.write_text(f"JOB = {str(job)!r}\n" + _SCRIPT)
    env = dict(os.environ)
    env["KLAYOUT_PATH"] = str(tech.klayout_tech_dir())
    env["KLAYOUT_HOME"] = str(work / "klayout_home")
    proc = subprocess.run(["klayout", "-zz", "-r", str(script)], env=env,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if proc.returncode != 0 or not partial.exists():
        raise ToolError(f"klayout PCell reference run failed (rc={proc.returncode}): "
                        f"{proc.stdout.strip()[-2000:]}")
    failed = _failed_points(proc.stdout)
    if failed:
        raise ToolError(f"kit PCell failed to draw point(s) {failed}: {proc.stdout.strip()[-2000:]}")
    shutil.rmtree(out_dir, ignore_errors=True)
    work.rename(out_dir)


def _failed_points(log: str) -> list[str]:
    """Points whose PCell printed a Python traceback (the PCell then leaves a half-drawn cell)."""
    failed, current = [], None
    for line in log.splitlines():
        if line.startswith("@@point "):
            current = line.split(" ", 1)[1].strip()
        elif "Traceback" in line and current is not None and current not in failed:
            failed.append(current)
    return failed
