"""Verify the kit's HBT mismatch model: sigma of the VBE difference of a pair vs Nx.

The kit's npn13G2 subcircuit draws ``area = agauss(1, 0.1, 1)`` per instance in
the ``hbt_*_mismatch`` sections, whatever Nx is.  If that is the whole story,
sigma(dVBE) = sqrt(2) * Vt * ln-spread of the area ~ sqrt(2) * 0.1 * Vt for every
Nx -- no Pelgrom 1/sqrt(area) shrink.  This module measures it: many diode-
connected pairs in one operating-point run, same current density per Nx.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .. import sim
from ..errors import IrisError

MISMATCH_CORNER = sim.Corner("hbt_typ_mismatch", "mos_tt_mismatch", "res_typ_mismatch")
I_PER_NX_A = 0.25e-3  # collector current per emitter finger (Nx = 1), near the CML tail density


class MismatchInputError(IrisError):
    """Bad pair count or Nx."""


@dataclass
class PairSpread:
    nx: int
    n_pairs: int
    sigma_dvbe_v: float
    sigma_ci_v: tuple[float, float]  # ~95 % confidence interval of sigma
    dvbe_v: np.ndarray


def pair_deck(nx_list, n_pairs: int, seed: int) -> str:
    """Operating-point deck: n_pairs diode-connected pairs per Nx; .options seed fixes the draws."""
    if n_pairs < 3:
        raise MismatchInputError(f"n_pairs must be >= 3, got {n_pairs}")
    lines = [f".options seed={int(seed)}"]
    for nx in nx_list:
        if int(nx) != nx or not 1 <= nx <= 10:
            raise MismatchInputError(f"Nx must be an integer 1..10 (kit range), got {nx!r}")
        i_a = I_PER_NX_A * nx
        for k in range(n_pairs):
            for side in "ab":
                node = f"n{nx}_{k}{side}"
                lines.append(f"I{node} 0 {node} {i_a:g}")
                lines.append(f"XQ{node} {node} {node} 0 0 npn13G2 Nx={int(nx)} le=0.9u we=0.07u")
    lines.append(".op")
    return "\n".join(lines) + "\n"


def measure(nx_list=(1, 4), n_pairs: int = 200, seed: int = 1, temp_c: float = 27.0,
            name: str = "puf/mismatch") -> list[PairSpread]:
    """sigma of dVBE per Nx (volts) from one mismatch-corner op run."""
    res = sim.run(pair_deck(nx_list, n_pairs, seed), corner=MISMATCH_CORNER, temp_c=temp_c, name=name)
    vec = res.vectors()
    out = []
    for nx in nx_list:
        a = np.array([vec[f"v(n{nx}_{k}a)"][0] for k in range(n_pairs)])
        b = np.array([vec[f"v(n{nx}_{k}b)"][0] for k in range(n_pairs)])
        d = a - b
        s = float(np.std(d, ddof=1))
        # chi-square approx interval for a normal sigma
        half = 1.96 / np.sqrt(2 * (n_pairs - 1))
        out.append(PairSpread(int(nx), n_pairs, s, (s * (1 - half), s * (1 + half)), d))
    return out
