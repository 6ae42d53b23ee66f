"""The committed row-cell Liberty equals a fresh characterisation, bit for bit, at
every corner (`make liberty` from the extracted netlists; ngspice is deterministic).
One test per corner so the corners spread over the workers."""
import pytest

from iris_entropy.rowcells import liberty as L


@pytest.mark.slow
@pytest.mark.parametrize("corner", L.CORNERS, ids=lambda c: c.name)
def test_liberty_regenerates_bit_for_bit(corner, ci_row):
    fresh = L.library_text(corner, L.characterise(corner, L.CELLS, tag=f"regen_{corner.name}"))
    same = fresh == L.lib_path(corner).read_text()
    ci_row("Liberty", f"{corner.name} regenerated", same, "bit-for-bit" if same else "differs")
    assert same, f"{L.lib_path(corner)} differs from a fresh characterisation: run make liberty"
