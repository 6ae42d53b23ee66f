"""Vector sets for the row cells' function checks (see func_check)."""
from __future__ import annotations

import itertools

from .func_check import VectorSet


def _exhaustive(n):
    return list(itertools.product((0, 1), repeat=n))


def _clocked(data_seq, clk_first=True):
    """Each data word held for a CLK low step then a CLK high step (data changes with CLK low)."""
    out = []
    for word in data_seq:
        out.append((0,) + tuple(word))
        out.append((1,) + tuple(word))
    return out


def puf_sw():
    vec = _exhaustive(3)
    # gray-ish walk so every input toggles with the others at both values
    walk = vec + [(1, 0, 0), (1, 0, 1), (0, 1, 1), (0, 1, 0), (1, 1, 0), (0, 0, 1)]
    return VectorSet(["A0", "A1", "S"], ["Y0", "Y1"], walk, 1.0)


def vn():
    walk = _exhaustive(2) + [(1, 0), (0, 1), (1, 1), (0, 0), (1, 0)]
    return VectorSet(["A", "B"], ["Q", "V"], walk, 1.0)


def samp_dff():
    data = [(1,), (0,), (0,), (1,), (1,), (0,), (1,), (0,)]
    return VectorSet(["CLK", "D"], ["Q"], _clocked(data), 1.0)


def shield():
    # columns: CLK P RST SIN
    seq = []
    def cyc(p, rst, sin):
        seq.append((0, p, rst, sin))
        seq.append((1, p, rst, sin))
    cyc(0, 1, 0); cyc(1, 1, 1); cyc(1, 0, 1); cyc(0, 0, 0); cyc(1, 0, 1)   # clean line: ERR stays 0
    cyc(1, 0, 0)                                                          # return stuck low (open)
    cyc(0, 0, 0); cyc(1, 0, 1)                                            # sticky
    cyc(0, 1, 0); cyc(0, 0, 0); cyc(1, 0, 1)                              # cleared, clean again
    cyc(0, 0, 1)                                                          # return stuck high (short)
    cyc(1, 0, 1); cyc(1, 1, 1)
    return VectorSet(["CLK", "P", "RST", "SIN"], ["ERR", "SOUT"], seq, 1.0)


def glitch_static():
    """RST then quiet supply: FLAG cleared by RST and stays 0 (the glitch itself is an analog test)."""
    return VectorSet(["RST"], ["FLAG"], [(1,), (1,), (0,), (0,), (0,), (1,), (0,), (0,)], 1.0)


VECTORS = {
    "irb_puf_sw_1": puf_sw,
    "irb_vn_1": vn,
    "irb_samp_dff_1": samp_dff,
    "irb_samp_dff_2": samp_dff,
    "irb_shield_1": shield,
    "irb_glitch_1": glitch_static,
}
