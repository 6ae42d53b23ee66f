"""Which layers the committed row-cell LEFs give each signal pin and the OBS: the reading
behind UNMET.md's row row-pins-metal1 and README.md's list of pins that use Metal2.

Read from the LEF text itself (``PIN .. PORT .. LAYER`` and ``OBS .. LAYER`` lines), not from
the writer (:mod:`.lef_writer`)."""
from __future__ import annotations

import re
from pathlib import Path

from ..errors import IrisError
from .netlist import cell_dir


def pin_layers(lef_text: str) -> dict[str, set[str]]:
    """Signal pin -> the layers of its PORT shapes (power and ground pins left out)."""
    out = {}
    for m in re.finditer(r"^\s*PIN (\S+)\n(.*?)^\s*END \1\s*$", lef_text, re.M | re.S):
        body = m.group(2)
        if re.search(r"^\s*USE (POWER|GROUND) ;", body, re.M):
            continue
        out[m.group(1)] = set(re.findall(r"^\s*LAYER (\S+) ;", body, re.M))
    return out


def obs_layers(lef_text: str) -> set[str]:
    m = re.search(r"^\s*OBS\s*$(.*?)^\s*END\s*$", lef_text, re.M | re.S)
    return set(re.findall(r"^\s*LAYER (\S+) ;", m.group(1), re.M)) if m else set()


def lef_path(cell: str) -> Path:
    path = cell_dir(cell) / f"{cell}.lef"
    if not path.is_file():
        raise IrisError(f"{path} missing: run make")
    return path


def metal2_pins(cells) -> dict[str, list[str]]:
    """cell -> its signal pins with a port shape on any layer but Metal1 (cells with none left out)."""
    out = {}
    for c in cells:
        pins = pin_layers(lef_path(c).read_text())
        if not pins:
            raise IrisError(f"{lef_path(c)}: no signal pin read")
        bad = sorted(p for p, layers in pins.items() if layers - {"Metal1"})
        if bad:
            out[c] = bad
    return out


def metal2_obs_cells(cells) -> list[str]:
    return [c for c in cells if obs_layers(lef_path(c).read_text()) - {"Metal1", "Via1"}]
