"""The kit's Magic tech mis-extracts npn13G2 -- documented here, not patched.

Expected from our npn13G2 Nx=2 (what KLayout LVS and klayout-pex extract):
    npn13G2 le=0.9u we=0.07u Nx=2, emitter on the E pin.
Magic with the kit's ihp-sg13g2.magicrc instead writes one device whose
emitter node reaches nothing (the emitter contact layer is not connected),
with le and we swapped and no Nx.  HBT cells are therefore extracted with
klayout-pex.  If this test fails, the kit fixed its Magic tech.
"""
from __future__ import annotations

import pytest

from iris_entropy.tech import parse_si
from iris_entropy.verify import points
from iris_entropy.verify.magic import npn_extraction_defect

FIXED = "if this fails the kit fixed it: switch HBT extraction to Magic"


@pytest.mark.slow
def test_magic_npn13g2_defect_is_still_present(test_build_dir):
    point = points.build_point("NPN_NX2", test_build_dir)
    p = point.devices["npn13G2"]
    le_m, we_m, nx = p.get("le_um", 0.9) * 1e-6, p.get("we_um", 0.07) * 1e-6, p["nx"]
    got = npn_extraction_defect(point.gds, point.top, test_build_dir / "magic")
    evidence = (f"Magic extracted: {got.device_line!r} (netlist {got.netlist}); types Magic "
                f"ignores in extraction: {got.nonelectrical_types}")
    assert got.emitter_floating, f"emitter is connected now; {FIXED}. {evidence}"
    assert got.le is not None and got.we is not None, evidence
    swapped = (parse_si(got.le) == pytest.approx(we_m) and parse_si(got.we) == pytest.approx(le_m))
    assert swapped, f"le/we no longer swapped; {FIXED}. {evidence}"
    assert got.nx is None or int(got.nx) != nx, f"Nx={nx} now extracted; {FIXED}. {evidence}"
