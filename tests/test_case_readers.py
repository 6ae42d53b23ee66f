"""The readers of the shared case folders (iris_entropy.cases) and the placed-group command
(`python -m iris_entropy.blocks.abutment CASE_DIR`): each shared case reads as handed over,
and a copy with its input removed or garbled is one error line, never a clean verdict.

Every damage is made on a copy of the real case folder in tmp_path, one field at a time."""
from __future__ import annotations

import json
import shutil
import subprocess
import sys

import pytest

from iris_entropy import cases
from iris_entropy.blocks import models as M
from iris_entropy.blocks.abutment import ORIENTATIONS
from iris_entropy.blocks.cells import HBT_CELLS
from iris_entropy.build import REPO
from iris_entropy.cml import benches as B
from iris_entropy.rowcells.func_check import SUPPLY_V

READERS = {
    "c-arb-pins": lambda d: cases.arb_races(d),
    "c-arb-idle": lambda d: cases.arb_races(d),
    "c-div2-vcc": lambda d: cases.div2_supplies(d, B.DIV_PERIOD_S),
    "c-glitch-quiet": lambda d: cases.glitch_quiet(d, SUPPLY_V),
    "c-div2-edge": lambda d: cases.hbt_edges(d, M.LOGIC_CELLS),
    "c-hbt-abut": lambda d: cases.placements(d, HBT_CELLS, ORIENTATIONS),
}


def _copy(shared_case, name, tmp_path):
    dst = tmp_path / name
    shutil.copytree(shared_case(name), dst)
    return dst


def _spec_file(name: str) -> str:
    return "placements.json" if name == "c-hbt-abut" else "case.json"


def _edit(folder, name, change):
    path = folder / _spec_file(name)
    d = json.loads(path.read_text())
    change(d)
    path.write_text(json.dumps(d))


@pytest.mark.parametrize("name", sorted(READERS))
def test_shared_case_reads_as_handed_over(name, shared_case):
    got = READERS[name](shared_case(name))
    assert got


# damage -> (case names it applies to, the edit); each must raise one CaseError
def _drop(key):
    return lambda d: d.pop(key)


def _set(key, value):
    return lambda d: d.__setitem__(key, value)


DAMAGES = {
    "arb: races_ps removed": (("c-arb-pins", "c-arb-idle"), _drop("races_ps")),
    "arb: races_ps empty": (("c-arb-pins", "c-arb-idle"), _set("races_ps", [])),
    "arb: a zero skew": (("c-arb-pins", "c-arb-idle"), lambda d: d["races_ps"].__setitem__(0, 0)),
    "arb: a skew as text": (("c-arb-pins", "c-arb-idle"), lambda d: d["races_ps"].__setitem__(0, "2 ps")),
    "arb: another cell": (("c-arb-pins", "c-arb-idle"), _set("cell", "irb_cml_buf")),
    "arb: unknown corner": (("c-arb-pins", "c-arb-idle"), _set("corner", "hbt_nokit")),
    "arb: temperature not run": (("c-arb-pins", "c-arb-idle"), _set("temp_c", 85.0)),
    "arb: another supply": (("c-arb-pins", "c-arb-idle"), _set("vcc_v", 2.47)),
    "div2: points removed": (("c-div2-vcc",), _drop("points")),
    "div2: points empty": (("c-div2-vcc",), _set("points", [])),
    "div2: a point's supply removed": (("c-div2-vcc",), lambda d: d["points"][0].pop("vcc_v")),
    "div2: a supply off the chart": (("c-div2-vcc",), lambda d: d["points"][0].__setitem__("vcc_v", 26.0)),
    "div2: another clock": (("c-div2-vcc",), lambda d: d["points"][0].__setitem__("clock_ghz", 20.0)),
    "glitch: points empty": (("c-glitch-quiet",), _set("points", [])),
    "glitch: read_us removed": (("c-glitch-quiet",), lambda d: d["points"][0].pop("read_us")),
    "glitch: a read at 0 us": (("c-glitch-quiet",), lambda d: d["points"][0].__setitem__("read_us", [0, 10])),
    "glitch: unknown corner": (("c-glitch-quiet",), lambda d: d["points"][0].__setitem__("corner", "nokit")),
    "glitch: stimulus supply other": (("c-glitch-quiet",),
                                      lambda d: d.__setitem__("stimulus", d["stimulus"].replace("1.2 V tt", "1.1 V tt"))),
    "glitch: stimulus RST other": (("c-glitch-quiet",),
                                   lambda d: d.__setitem__("stimulus", d["stimulus"].replace("0 to 5 ns", "0 to 50 ns"))),
    "edge: stimulus unreadable": (("c-div2-edge",), _set("stimulus", "a clock at 3.3 GHz")),
    "edge: edges not alternating": (("c-div2-edge",),
                                    lambda d: d.__setitem__("stimulus", d["stimulus"].replace("falls at 600", "rises at 600"))),
    "edge: edges out of order": (("c-div2-edge",),
                                 lambda d: d.__setitem__("stimulus", d["stimulus"].replace("900 ps", "500 ps"))),
    "edge: a cell with no model": (("c-div2-edge",), _set("cell", "irb_bias")),
    "abut: no group": (("c-hbt-abut",), _set("groups", {})),
    "abut: groups not an object": (("c-hbt-abut",), _set("groups", [])),
    "abut: a group with no instance": (("c-hbt-abut",),
                                       lambda d: next(iter(d["groups"].values())).__setitem__("instances", [])),
    "abut: a group with one instance": (("c-hbt-abut",),
                                        lambda d: next(iter(d["groups"].values()))["instances"].pop()),
    "abut: a group naming no schematic": (("c-hbt-abut",), lambda d: next(iter(d["groups"].values())).pop("schematic")),
    "abut: a schematic not in the folder": (("c-hbt-abut",),
                                            lambda d: next(iter(d["groups"].values())).__setitem__("schematic", "none.cdl")),
    "abut: an unknown block": (("c-hbt-abut",),
                               lambda d: next(iter(d["groups"].values()))["instances"][0].__setitem__(0, "sg13g2_inv_1")),
    "abut: orientation R90": (("c-hbt-abut",),
                              lambda d: next(iter(d["groups"].values()))["instances"][1].__setitem__(3, "R90")),
    "abut: x as text": (("c-hbt-abut",),
                        lambda d: next(iter(d["groups"].values()))["instances"][1].__setitem__(1, "28.8um")),
}
CASES = [(damage, name) for damage, (names, _) in DAMAGES.items() for name in names]
FILE_DAMAGES = ["file removed", "not JSON", "a JSON list"]


@pytest.mark.parametrize("damage,name", CASES, ids=[f"{n}: {d}" for d, n in CASES])
def test_garbled_field_is_one_error(damage, name, shared_case, tmp_path):
    folder = _copy(shared_case, name, tmp_path)
    _edit(folder, name, DAMAGES[damage][1])
    with pytest.raises(cases.CaseError) as exc:
        READERS[name](folder)
    assert "\n" not in str(exc.value) and str(folder) in str(exc.value)


@pytest.mark.parametrize("name", sorted(READERS))
@pytest.mark.parametrize("damage", FILE_DAMAGES)
def test_removed_or_garbled_file_is_one_error(name, damage, shared_case, tmp_path):
    folder = _copy(shared_case, name, tmp_path)
    path = folder / _spec_file(name)
    if damage == "file removed":
        path.unlink()
    elif damage == "not JSON":
        path.write_text(path.read_text()[:-20])
    else:
        path.write_text("[]")
    with pytest.raises(cases.CaseError, match=str(folder)):
        READERS[name](folder)


def _abutment(folder) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "iris_entropy.blocks.abutment", str(folder)],
                          capture_output=True, text=True, cwd=REPO)


@pytest.mark.parametrize("damage", ["abut: no group", "abut: a group with one instance",
                                    "abut: a group naming no schematic", "abut: orientation R90"])
def test_abutment_command_refuses_a_case_that_places_nothing(damage, shared_case, tmp_path, ci_damage):
    """The command's exit for a case that can't be run is 2 with one line, never 0 (the exit of
    a case whose every group passes) nor a traceback."""
    folder = _copy(shared_case, "c-hbt-abut", tmp_path)
    _edit(folder, "c-hbt-abut", DAMAGES[damage][1])
    r = _abutment(folder)
    caught = r.returncode == 2 and r.stdout == "" and len(r.stderr.strip().splitlines()) == 1 \
        and r.stderr.startswith("abutment: error: ") and "Traceback" not in r.stderr
    ci_damage(f"c-hbt-abut copy, {damage}", "python -m iris_entropy.blocks.abutment", caught)
    assert caught, (r.returncode, r.stdout, r.stderr)
