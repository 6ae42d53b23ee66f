"""Layout source of the router test case ``latch`` (tests/cases/router/latch.cdl).

Rows bottom-up: tail (Nx=2) with the substrate tie; clock pair, mirrored;
data pair outside and hold pair inside, both mirrored about the same axis;
loads, mirrored.  Straps: VEE at the bottom, VB below the clock pair, VCC on top.
"""
from pathlib import Path

from iris_entropy.router import BlockSpec

HERE = Path(__file__).resolve().parent

SPEC = BlockSpec(
    name="latch",
    cdl=HERE / "latch.cdl",
    rows=[["RT1", "Q7"],
          ["Q5", "Q6"],
          ["Q1", "Q3", "Q4", "Q2"],
          ["R1", "R2"]],
    straps={"VEE": 0, "VB": 1, "VCC": 4},
    mirror_pairs=[("Q5", "Q6"), ("Q1", "Q2"), ("Q3", "Q4"), ("R1", "R2")],
    diff_nets=[("QP", "QN"), ("DP", "DN"), ("CLKP", "CLKN")],
)
