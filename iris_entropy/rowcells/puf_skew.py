"""Nominal path skew of irb_puf_sw_1: top path (to Y0) against bottom path (to Y1).

``python -m iris_entropy.rowcells.puf_skew [--cdl]`` prints the table.

An arbiter PUF is only as good as its switch's symmetry: with no mismatch the two
edges racing down the chain must stay together, so that the kit's mismatch decides
the race.  The bench is a three-stage chain of the cell (extracted netlist by
default, all parasitic C; ``--cdl`` for the hand CDL) at one corner: one step drives
A0 and A1 of stage 1 together, stage 3 loads stage 2 as a real chain would, and the
delays of stage 2 are measured at 50 % VDD:

* S=0 (straight): top = A0->Y0, bottom = A1->Y1;
* S=1 (cross):    top = A1->Y0, bottom = A0->Y1;

for a rising and a falling step (every stage inverts, so stage 2 sees the opposite
edge).  ``skew`` = top - bottom delay of stage 2 and ``race`` = Y0 - Y1 arrival
at stage 2's outputs (what the next stage inherits).  All stages carry the same S.
"""
from __future__ import annotations



from ..command import parser
from ..verify import limits
from .. import sim
from .func_check import MOS_SECTION, SUPPLY_V
from ..cml.benches import crossings
from .libdeck import _vec
from .netlist import Subckt, cell_cdl, extracted_cached, to_ngspice

CELL = "irb_puf_sw_1"
# top - bottom path delay of one stage: 1 ps is under 1 % of the ~115 ps stage delay; the
# old cell (path 1 two inverters longer) was 45..53 ps off
MAX_SKEW_PS = 1.0
VDD_V = SUPPLY_V
T_RISE, T_FALL, T_END = 0.5e-9, 2.5e-9, 4.5e-9
SLEW_S = 50e-12


def deck(sub: Subckt, process: str = "tt") -> str:
    v = VDD_V[process]
    lines = [to_ngspice(sub), "VSS VSS 0 0", f"VDD VDD 0 {v}"]
    r = SLEW_S / 0.6
    step = (f"PWL(0 0 {T_RISE - r / 2:.4e} 0 {T_RISE + r / 2:.4e} {v} "
            f"{T_FALL - r / 2:.4e} {v} {T_FALL + r / 2:.4e} 0)")
    for s in (0, 1):
        lines.append(f"VS_{s} S_{s} 0 {s * v}")
        lines.append(f"VIN_{s} in_{s} 0 {step}")
        a0, a1 = f"in_{s}", f"in_{s}"
        for k in (1, 2, 3):
            y0, y1 = f"y0_{s}_{k}", f"y1_{s}_{k}"
            lines.append(f"X{s}_{k} {' '.join({'A0': a0, 'A1': a1, 'S': f'S_{s}', 'Y0': y0, 'Y1': y1, 'VDD': 'VDD', 'VSS': 'VSS'}[p] for p in sub.pins)} {sub.name}")
            a0, a1 = y0, y1
        # stage 3's outputs see a fourth stage's worth of input load, roughly
        lines.append(f"C0_{s} {a0} 0 2f")
        lines.append(f"C1_{s} {a1} 0 2f")
    lines.append(f".tran 1p {T_END:.4e}")
    return "\n".join(lines) + "\n"


def _t50(t, y, level, t0):
    cs = [c for c in crossings(t, y, level) if c > t0]
    if not cs:
        raise RuntimeError(f"no crossing after {t0 * 1e9:.2f} ns")
    return cs[0]


def measure(sub: Subckt | None = None, process: str = "tt", temp_c: float = 27.0, tag: str = "puf_skew") -> dict:
    """{(S, edge): dict(top_ps, bottom_ps, skew_ps, race_ps)}; edge names stage 1's input step."""
    sub = sub or extracted_cached(CELL)
    res = sim.run(deck(sub, process), corner={"mos": MOS_SECTION[process]}, temp_c=temp_c,
                  name=f"{tag}_{process}_{temp_c:g}")
    vec = res.vectors()
    t = vec["time"]
    half = VDD_V[process] / 2
    out = {}
    for s in (0, 1):
        a0, a1 = _vec(vec, f"y0_{s}_1"), _vec(vec, f"y1_{s}_1")
        y0, y1 = _vec(vec, f"y0_{s}_2"), _vec(vec, f"y1_{s}_2")
        for edge, t0 in (("rise", T_RISE - SLEW_S), ("fall", T_FALL - SLEW_S)):
            ta0, ta1 = _t50(t, a0, half, t0), _t50(t, a1, half, t0)
            ty0, ty1 = _t50(t, y0, half, t0), _t50(t, y1, half, t0)
            top_in, bot_in = (ta0, ta1) if s == 0 else (ta1, ta0)
            top, bot = ty0 - top_in, ty1 - bot_in
            out[(s, edge)] = dict(top_ps=top * 1e12, bottom_ps=bot * 1e12,
                                  skew_ps=(top - bot) * 1e12, race_ps=(ty0 - ty1) * 1e12)
    return out


def skew_ok(skew_ps: float) -> bool:
    """One path skew within MAX_SKEW_PS either way."""
    return limits.at_most(abs(skew_ps), MAX_SKEW_PS)


def table(m: dict) -> str:
    rows = ["| S | stage-1 step | top (Y0) ps | bottom (Y1) ps | top - bottom ps | Y0 - Y1 arrival ps |",
            "| --- | --- | --- | --- | --- | --- |"]
    for (s, edge), d in sorted(m.items()):
        rows.append(f"| {s} ({'straight' if s == 0 else 'cross'}) | {edge} | {d['top_ps']:.2f} | "
                    f"{d['bottom_ps']:.2f} | {d['skew_ps']:+.2f} | {d['race_ps']:+.2f} |")
    return "\n".join(rows)


def main(argv=None):
    ap = parser(__name__, __doc__, "irb_puf_sw_1 top/bottom path skew")
    ap.add_argument("--cdl", action="store_true", help="hand CDL instead of the extracted netlist")
    ap.add_argument("--process", default="tt", choices=sorted(VDD_V))
    ap.add_argument("--temp", type=float, default=27.0)
    args = ap.parse_args(argv)
    sub = cell_cdl(CELL) if args.cdl else extracted_cached(CELL)
    print(table(measure(sub, args.process, args.temp, tag="puf_skew_cdl" if args.cdl else "puf_skew")))


if __name__ == "__main__":
    main()
