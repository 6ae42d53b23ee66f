"""The committed Liberty equals a fresh characterisation, bit for bit, at every
corner: the row cells (`make liberty`, lib/) and the HBT blocks
(`python -m iris_entropy.blocks.liberty`, lib/hbt/; its typ 27 C corner is compared
in tests/test_hbt_block_liberty.py, from the characterisation made there), both
from the extracted netlists.  This holds because the extraction is written in
canonical form (iris_entropy.verify.canonical, tests/test_extraction_canonical.py)
and ngspice is deterministic on one thread.  One test per corner so they spread
over the workers.

All of them run in `make test`: the three HBT corners (~3.5 min on 2 cores) and the
five row corners (setup/hold and pulse width found by bisection, see
iris_entropy.rowcells.liberty)."""
import pytest

from iris_entropy.blocks import liberty as HL
from iris_entropy.rowcells import liberty as L
from iris_entropy.verify import limits

pytestmark = [pytest.mark.slow]
HBT_CORNERS = [c for c in HL.CORNERS if c != ("hbt_typ", 27.0)]


@pytest.mark.parametrize("corner", L.CORNERS, ids=lambda c: c.name)
def test_row_liberty_regenerates_bit_for_bit(corner, ci_row):
    fresh = L.library_text(corner, L.characterise(corner, L.CELLS, tag=f"regen_{corner.name}"))
    same = limits.same_text(fresh, L.lib_path(corner).read_text())
    ci_row("Liberty", f"{corner.name} regenerated", same, "bit-for-bit" if same else "differs")
    assert same, f"{L.lib_path(corner)} differs from a fresh characterisation: run make liberty"


@pytest.mark.parametrize("corner,temp_c", HBT_CORNERS, ids=lambda v: str(v))
def test_hbt_block_liberty_regenerates_bit_for_bit(corner, temp_c, ci_row):
    fresh = HL.render(HL.characterise(corner, temp_c, label=f"regen_{corner}_{temp_c:g}"), corner, temp_c)
    path = HL.lib_path(corner, temp_c)
    same = limits.same_text(fresh, path.read_text())
    ci_row("HBT block Liberty", f"{HL.corner_name(corner, temp_c)} regenerated", same,
           "bit-for-bit" if same else "differs")
    assert same, f"{path} differs from a fresh characterisation: run {HL.COMMAND}"
