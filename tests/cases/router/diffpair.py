"""Layout source of the router test case ``diffpair`` (tests/cases/router/diffpair.cdl).

Rows bottom-up: tail npn with the substrate tie; the differential pair,
mirrored; the two loads, mirrored.  VEE strap at the bottom, VB in the
middle channel below the pair, VCC at the top.
"""
from pathlib import Path

from iris_entropy.router import BlockSpec

HERE = Path(__file__).resolve().parent

SPEC = BlockSpec(
    name="diffpair",
    cdl=HERE / "diffpair.cdl",
    rows=[["RT1", "Q3"],
          ["Q1", "Q2"],
          ["R1", "R2"]],
    straps={"VEE": 0, "VB": 1, "VCC": 3},
    mirror_pairs=[("Q1", "Q2"), ("R1", "R2")],
    diff_nets=[("OUTP", "OUTN"), ("INP", "INN")],
)
