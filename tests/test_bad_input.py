"""Bad input, as a new user gives it: one clear line that names the thing, exit 2, never a
traceback, never a half-written file, never a deleted file the command did not create.

* every ``python -m iris_entropy...`` command honours ``--help`` without running or writing;
* ``verify drc`` with a run folder that holds its input GDS refuses (the GDS stays), a
  non-empty folder it did not make is refused, a file that is not a GDS is one line;
* ``iris build`` with Nx=0 or w=0.3u in a CDL names cell, instance and parameter and leaves
  no ``.tmp-<pid>`` folder;
* a CDL with an unknown device model is refused before LVS, naming the model;
* ``puf.report --dies 0`` and its kin are refused;
* a missing kit (PDK_ROOT wrong, or a kit named ``nokit``) is one line.
"""
from __future__ import annotations

import hashlib
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from iris_entropy import sim, tech
from iris_entropy.build import BUILD, REPO
from iris_entropy.errors import IrisError, KitError
from iris_entropy.verify.drc import RUN_MARK, fresh_dir
from iris_entropy.verify.lvs import check_cdl

PY = sys.executable


def _run(args: list[str], cwd: Path = REPO, env: dict | None = None) -> subprocess.CompletedProcess:
    return subprocess.run([PY, *args], cwd=cwd, capture_output=True, text=True, env=env)


def _one_clear_line(r: subprocess.CompletedProcess, *names: str) -> str:
    err = r.stderr.strip().splitlines()
    assert r.returncode == 2, (r.returncode, r.stdout[-2000:], r.stderr[-2000:])
    assert len(err) == 1 and "Traceback" not in r.stderr, r.stderr
    for n in names:
        assert n in err[0], (n, err[0])
    return err[0]


# ------------------------------------------------------------------ --help
def _commands() -> list[str]:
    out = []
    for p in sorted((REPO / "iris_entropy").rglob("*.py")):
        text = p.read_text()
        if p.name == "__main__.py" or re.search(r'^if __name__ == "__main__":', text, re.M):
            mod = ".".join(p.relative_to(REPO).with_suffix("").parts)
            out.append(mod.removesuffix(".__main__"))
    return out


def test_every_command_honours_help_without_running():
    tracked = subprocess.run(["git", "-C", str(REPO), "ls-files"], capture_output=True, text=True).stdout.split()
    digest = lambda f: hashlib.sha256((REPO / f).read_bytes()).hexdigest() if (REPO / f).is_file() else None
    before = {f: digest(f) for f in tracked}
    mods = _commands()
    assert len(mods) >= 20, mods
    with ThreadPoolExecutor(max_workers=sim.cores()) as pool:
        runs = dict(zip(mods, pool.map(lambda m: _run(["-m", m, "--help"]), mods)))
    bad = {m: (r.returncode, (r.stdout + r.stderr)[:300]) for m, r in runs.items()
           if r.returncode != 0 or "usage:" not in r.stdout}
    assert bad == {}
    assert {f for f in before if digest(f) != before[f]} == set(), "a --help changed committed files"


# ------------------------------------------------------------------ verify drc
def test_drc_run_folder_holding_its_input_is_refused_and_kept(tmp_path):
    gds = tmp_path / "cell.gds"
    shutil.copy(BUILD / "cells" / "irb_bias" / "irb_bias.gds", gds)
    r = _run(["-m", "iris_entropy.verify", "drc", str(gds), "--run-dir", str(tmp_path)])
    _one_clear_line(r, str(gds), "run folder")
    assert gds.is_file() and sorted(p.name for p in tmp_path.iterdir()) == ["cell.gds"]


def test_not_a_gds_is_one_line(tmp_path):
    bad = tmp_path / "notes.gds"
    bad.write_text("this is not a layout\n")
    for args in (["drc", str(bad)], ["drc", str(bad), "--top", "x"], ["lvs", str(bad), str(bad), "--top", "x"]):
        _one_clear_line(_run(["-m", "iris_entropy.verify", *args]), str(bad))


def test_run_folder_rules(tmp_path):
    foreign = tmp_path / "mine"
    foreign.mkdir()
    (foreign / "keep.txt").write_text("a user's file")
    with pytest.raises(IrisError, match="not empty and was not made by iris_entropy"):
        fresh_dir(foreign)
    assert (foreign / "keep.txt").is_file()
    new = fresh_dir(tmp_path / "new")                      # created, marked
    (new / "report.lyrdb").write_text("old")
    again = fresh_dir(new)                                 # ours: emptied
    assert sorted(p.name for p in again.iterdir()) == [RUN_MARK]
    empty = tmp_path / "empty"
    empty.mkdir()
    assert fresh_dir(empty) == empty.resolve()
    with pytest.raises(IrisError, match="holds the input"):
        fresh_dir(tmp_path, inputs=(foreign / "keep.txt",))


# ------------------------------------------------------------------ iris build
def _repo_copy(dst: Path) -> Path:
    for part in ("iris_entropy", "cells", "spec", "lib", "tests", "flow", "spice", "reports"):
        src = REPO / part
        if src.is_dir():
            shutil.copytree(src, dst / part, ignore=shutil.ignore_patterns("__pycache__"))
    for f in ("pyproject.toml", "Makefile"):
        shutil.copy(REPO / f, dst / f)
    return dst


@pytest.mark.parametrize("old,new,param", [("le=0.9u Nx=1", "le=0.9u Nx=0", "nx=0"), ("w=0.5u l=4.45u", "w=0.3u l=4.45u", "w_um=0.3")],
                         ids=["Nx=0", "w=0.3u"])
def test_build_with_out_of_range_parameter_is_one_line(tmp_path, old, new, param):
    repo = _repo_copy(tmp_path / "repo")
    cdl = repo / "cells" / "irb_bias" / "irb_bias.cdl"
    text = cdl.read_text()
    assert old in text
    cdl.write_text(text.replace(old, new, 1))
    env = {**os.environ, "PYTHONPATH": str(repo)}
    r = _run(["-m", "iris_entropy.cli", "build"], cwd=repo, env=env)
    inst = "QM" if param.startswith("nx") else "R1"
    line = _one_clear_line(r, "irb_bias", f"instance {inst}", param, "kit range")
    assert line.startswith("iris: error:")
    assert not list((repo / "build").rglob(".tmp-*")), "a half-written aside folder was left"


# ------------------------------------------------------------------ CDL models
def test_unknown_device_model_is_named_before_lvs(tmp_path):
    cdl = tmp_path / "t.cdl"
    cdl.write_text(".SUBCKT t A B VSS\nQ1 A B VSS VSS npn13G3 Nx=1\n.ENDS\n")
    with pytest.raises(IrisError, match="Q1 uses model 'npn13G3', not a device the kit's LVS deck extracts"):
        check_cdl(cdl, "t")
    cdl.write_text(".SUBCKT t A B VSS\nX1 A B VSS nokit_cell\n.ENDS\n")
    with pytest.raises(IrisError, match="'nokit_cell', neither defined in this file nor a kit device"):
        check_cdl(cdl, "t")
    gds = BUILD / "cells" / "irb_bias" / "irb_bias.gds"
    cdl.write_text(".SUBCKT irb_bias VBIAS VCC VSS\nQM VBIAS MID VSS VSS npn13G3 Nx=1\n.ENDS\n")
    _one_clear_line(_run(["-m", "iris_entropy.verify", "lvs", str(gds), str(cdl)]), "npn13G3")
    # every committed LVS input passes the same check
    for name in ("irb_bias", "irb_cml_buf"):
        check_cdl(BUILD / "cells" / name / f"{name}.lvs.cdl", name)
    assert {"npn13g2", "rppd", "sg13_lv_nmos", "sg13_lv_pmos", "ptap1"} <= tech.device_models()


# ------------------------------------------------------------------ report arguments
@pytest.mark.parametrize("args,name", [(["iris_entropy.puf.report", "--dies", "0"], "--dies"),
                                       (["iris_entropy.puf.report", "--dies", "1"], "--dies"),
                                       (["iris_entropy.puf.report", "--challenges", "0"], "--challenges"),
                                       (["iris_entropy.puf.report", "--trim-ps", "-4"], "--trim-ps"),
                                       (["iris_entropy.trng.report", "--periods-ns", "0"], "--periods-ns"),
                                       (["iris_entropy.cml.report", "--workers", "0"], "--workers")])
def test_report_arguments_out_of_range_are_one_line(args, name):
    _one_clear_line(_run(["-m", *args]), name)


# ------------------------------------------------------------------ the kit
def test_missing_kit_is_one_line(tmp_path, monkeypatch):
    env = {**os.environ, "PDK_ROOT": str(tmp_path)}
    line = _one_clear_line(_run(["-m", "iris_entropy.cli", "check-tools"], env=env), "kit not found")
    assert str(tmp_path) in line
    monkeypatch.setattr(tech, "KIT_NAME", "nokit")
    with pytest.raises(KitError, match="kit not found: .*nokit"):
        tech.kit_root()
