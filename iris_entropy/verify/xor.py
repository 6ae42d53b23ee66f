"""Geometric equality of two layout cells: per-layer XOR of merged regions.

The kit PCells draw a layer as several abutting or overlapping pieces, so
polygon lists are never compared; each layer is merged first and the XOR area
is measured.  Text labels are not part of a Region and are compared on their
own as (layer, string, position, rotation, size) records.  Both layouts are read at
the kit database unit (0.001 um).
"""
from __future__ import annotations

import functools
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .. import tech


@dataclass
class XorResult:
    """Outcome of :func:`xor_cells`; ``equal`` only if every layer and label matches."""

    area_um2: dict[tuple[int, int], float] = field(default_factory=dict)  # layer -> XOR area
    only_in_ref_labels: list[tuple] = field(default_factory=list)
    only_in_ours_labels: list[tuple] = field(default_factory=list)

    @property
    def equal(self) -> bool:
        return (all(a == 0.0 for a in self.area_um2.values())
                and not self.only_in_ref_labels and not self.only_in_ours_labels)

    def differing_layers(self) -> dict[tuple[int, int], float]:
        return {k: v for k, v in self.area_um2.items() if v != 0.0}

    def summary(self) -> str:
        parts = [f"{ln}/{dt}: {a:.6f} um2" for (ln, dt), a in sorted(self.differing_layers().items())]
        if self.only_in_ref_labels:
            parts.append(f"labels only in reference: {self.only_in_ref_labels}")
        if self.only_in_ours_labels:
            parts.append(f"labels only in ours: {self.only_in_ours_labels}")
        return "equal" if not parts else "; ".join(parts)


def _load(gds: Path) -> kdb.Layout:
    layout = kdb.Layout()
    layout.read(str(gds))
    if abs(layout.dbu - tech.DBU_UM) > 1e-12:
        raise ValueError(f"{gds}: database unit {layout.dbu} um, expected {tech.DBU_UM} um")
    return layout


def _cell(layout: kdb.Layout, name: str, where: Path) -> kdb.Cell:
    cell = layout.cell(name)
    if cell is None:
        raise ValueError(f"cell {name!r} not found in {where}")
    return cell


def _labels(layout: kdb.Layout, cell: kdb.Cell) -> set[tuple]:
    found = set()
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            shape = it.shape()
            if shape.is_text():
                text = shape.text.transformed(it.trans())
                found.add((info.layer, info.datatype, text.string, text.x, text.y, text.trans.rot, text.size))
            it.next()
    return found


def xor_cells(ref_gds: Path, ref_cell: str, our_gds: Path, our_cell: str) -> XorResult:
    """Compare cell ``ref_cell`` of ``ref_gds`` with ``our_cell`` of ``our_gds``.

    Returns the XOR area in um^2 per (layer, datatype) with shapes in either cell,
    and the labels present on one side only.
    """
    ref_layout, our_layout = _load(Path(ref_gds)), _load(Path(our_gds))
    ref = _cell(ref_layout, ref_cell, ref_gds)
    ours = _cell(our_layout, our_cell, our_gds)
    result = XorResult()
    keys = {(i.layer, i.datatype) for lay in (ref_layout, our_layout)
            for i in (lay.get_info(li) for li in lay.layer_indexes())}
    dbu2 = tech.DBU_UM ** 2
    for ln, dt in sorted(keys):
        regions = []
        for layout, cell in ((ref_layout, ref), (our_layout, ours)):
            li = layout.find_layer(ln, dt)
            region = kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li))
            regions.append(region.merged())
        if regions[0].is_empty() and regions[1].is_empty():
            continue  # layer used by other cells of the files only
        result.area_um2[(ln, dt)] = (regions[0] ^ regions[1]).area() * dbu2
    ref_labels, our_labels = _labels(ref_layout, ref), _labels(our_layout, ours)
    result.only_in_ref_labels = sorted(ref_labels - our_labels)
    result.only_in_ours_labels = sorted(our_labels - ref_labels)
    return result


# Layers on which a copied standard cell would show: diffusion, gate and first metal.
KIT_COPY_LAYERS = ("Activ", "GatPoly", "Metal1")
KIT_STDCELL_GDS = ("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")


def _merged(layout: kdb.Layout, cell: kdb.Cell, layer_name: str) -> kdb.Region:
    ln, dt = tech.layer(layer_name)
    li = layout.find_layer(ln, dt)
    return kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li)).merged()


@functools.lru_cache(maxsize=4)
def _kit_regions(kit_gds: Path, layers: tuple[str, ...]) -> tuple[tuple[str, tuple[kdb.Region, ...]], ...]:
    kit = _load(kit_gds)
    return tuple((kc.name, tuple(_merged(kit, kc, ln) for ln in layers)) for kc in kit.each_cell())


def kit_twins(our_gds: Path, our_cell: str, kit_gds: Path | None = None,
              layers: tuple[str, ...] = KIT_COPY_LAYERS) -> list[str]:
    """Names of the kit standard cells whose merged ``layers`` all XOR to nothing
    against ``our_cell`` (both at their own origin).  Empty means: not a copy."""
    kit_gds = Path(kit_gds) if kit_gds else tech.kit_file(*KIT_STDCELL_GDS)
    ours_layout = _load(Path(our_gds))
    ours = [_merged(ours_layout, _cell(ours_layout, our_cell, our_gds), ln) for ln in layers]
    return [name for name, regs in _kit_regions(kit_gds, tuple(layers))
            if all((a ^ b).is_empty() for a, b in zip(ours, regs))]
