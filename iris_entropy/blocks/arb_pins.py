"""irb_cml_arb: races set and measured at the block's own pins, on the R+C extraction.

``python -m iris_entropy.blocks.arb_pins`` writes ``reports/hbt_arb_pins.md`` and
``reports/hbt_arb_pins/races.csv``.

The standard bench (spice/hbt/arb.spice, reports/hbt_extracted.md) applies a race's skew
to the inputs of two tb_drv drivers that are not equally loaded (A drives the sample pair
only, B the block's input buffer), so the skew its pins see is another one.  Here the
races are driven straight at the pins, as a user's two paths meet them and as the Liberty
does (:func:`iris_entropy.blocks.liberty.tran_deck`: ideal differential CML edges, 0.3 V,
:data:`EDGE_S` linear ramps, one extracted irb_bias, one extracted irb_cml_buf on Q), on
the R+C extraction (the library's sign-off) of block, bias and load.  Each race starts
with A and B low, from each of two states (:data:`STARTS`): ``rest``, the race alone in its
transient from the DC operating point (a user's first challenge, or one after a pause: a
race after idle answers more slowly than one right after another race), and ``after``, the
race :data:`RACE_S` after an earlier race of the other order that the arbiter resolved
(:data:`PRIOR_PS`); a skew counts as resolved only when both starts resolve it.  The skew
is measured, not assumed: the zero crossing of B_P - B_N less that of A_P - A_N.  Q_P - Q_N is read :data:`benches.ARB_DECIDE_S` after the later pin
crossing (the read time of reports/hbt_extracted.md); A first must give at least the
stated swing, B first at most its negative (``benches.arb_resolved``).
"""
from __future__ import annotations

import csv
import io
import sys
from dataclasses import dataclass

import numpy as np

from .. import sim
from ..build import REPO
from ..cml import benches as B
from ..cml import design
from ..command import report_command
from ..errors import IrisError
from . import liberty as L

REPORT = REPO / "reports" / "hbt_arb_pins.md"
CSV = REPO / "reports" / "hbt_arb_pins" / "races.csv"
COMMAND = "python -m iris_entropy.blocks.arb_pins"
SKEWS_PS = (1.0, -1.0, 1.5, -1.5, 2.0, -2.0, 2.5, -2.5, 3.0, -3.0, 4.0, -4.0)
STARTS = ("rest", "after")
PRIOR_PS = 10.0            # the earlier race of an ``after`` start: the other order, well resolved
EDGE_S = 8 * L.PS          # 0-100 % ramps of the race edges (the case's)
FIRST_S = 100 * L.PS
RACE_S = 400 * L.PS        # one race: edges, decision, both low again, settle
FALL_S = 200 * L.PS        # after a race's first edge both inputs fall (the arbiter re-arms)
TMAX_S = 0.25 * L.PS


@dataclass(frozen=True)
class Race:
    corner: str
    temp_c: float
    skew_set_ps: float
    skew_pins_ps: float
    q_v: float
    start: str = "rest"

    @property
    def resolved(self) -> bool:
        return B.arb_resolved(self.q_v, self.skew_pins_ps * 1e-12)


def stimulus(skews_ps) -> L.Stimulus:
    """Races of ``skews_ps`` in one transient, :data:`RACE_S` apart, the first from the
    DC operating point (A and B low)."""
    a, b = [], []
    for k, s in enumerate(skews_ps):
        t0 = FIRST_S + k * RACE_S
        ta, tb = (t0, t0 + s * L.PS) if s >= 0 else (t0 - s * L.PS, t0)
        a += [ta, t0 + FALL_S]
        b += [tb, t0 + FALL_S]
    return L.Stimulus({"A": (0, tuple(a)), "B": (0, tuple(b))}, FIRST_S + len(skews_ps) * RACE_S, {},
                      tmax_s=TMAX_S, edge_s=EDGE_S)


def sequence(skew_ps: float, start: str) -> tuple[float, ...]:
    """The races of one transient that measures ``skew_ps`` from ``start``: the race alone
    (``rest``), or after a resolved race of the other order (``after``)."""
    if start == "rest":
        return (skew_ps,)
    if start == "after":
        return (-PRIOR_PS if skew_ps > 0 else PRIOR_PS, skew_ps)
    raise IrisError(f"irb_cml_arb race start {start!r}: one of {', '.join(STARTS)}")


def deck(skews_ps) -> str:
    return L.tran_deck("irb_cml_arb", stimulus(skews_ps), rc=True)


def _crossings(t, d) -> np.ndarray:
    return np.asarray(B.crossings(t, d))


def races(result: sim.Result, corner: str, temp_c: float, skews_ps) -> list[Race]:
    """Every race of one transient of :func:`stimulus` (``skews_ps``), read at its pins."""
    vec = result.vectors()
    t = vec["time"]
    da = L._vector(vec, "v(A_P)") - L._vector(vec, "v(A_N)")
    db = L._vector(vec, "v(B_P)") - L._vector(vec, "v(B_N)")
    q = L._vector(vec, "v(Q_P)") - L._vector(vec, "v(Q_N)")
    ca, cb = _crossings(t, da), _crossings(t, db)
    out = []
    for k, s in enumerate(skews_ps):
        t0 = FIRST_S + k * RACE_S
        win = lambda c: c[(c > t0 - 20 * L.PS) & (c < t0 + FALL_S / 2)]   # noqa: E731
        wa, wb = win(ca), win(cb)
        if len(wa) != 1 or len(wb) != 1:
            raise IrisError(f"irb_cml_arb race {s:+g} ps at {corner} {temp_c:g} C: "
                            f"{len(wa)} A and {len(wb)} B pin crossings, want one each")
        late = max(wa[0], wb[0])
        qv = float(np.interp(late + B.ARB_DECIDE_S, t, q))
        out.append(Race(corner, temp_c, s, round(float(wb[0] - wa[0]) * 1e12, 3), qv))
    return out


def measure(corners=None, label: str = "report", skews_ps=SKEWS_PS, starts=STARTS) -> list[Race]:
    """Every race of ``skews_ps`` from every start of ``starts`` at every (corner, temp)
    (default: the 9 of the HBT reports), one transient per race and start; an ``after``
    start's earlier race must itself resolve."""
    corners = corners or [(c, t) for c in design.CORNERS for t in design.TEMPS_C]
    if not skews_ps or any(not np.isfinite(s) or s == 0 for s in skews_ps):
        raise IrisError(f"irb_cml_arb races {list(skews_ps)!r}: want one or more non-zero skews in ps")
    plan = [(c, t, s, st, sequence(s, st)) for c, t in corners for st in starts for s in skews_ps]
    jobs = [sim.Job(deck=deck(seq), corner=c, temp_c=t,
                    name=f"arb_pins_{label}/{c}_{t:g}_{st}_{s:+g}".replace("+", "p").replace("-", "m"))
            for c, t, s, st, seq in plan]
    out = []
    for (c, t, s, st, seq), r in zip(plan, sim.run_many(jobs)):
        rs = races(r, c, t, seq)
        (r.run_dir / "out.raw").unlink()
        if not all(p.resolved for p in rs[:-1]):
            raise IrisError(f"irb_cml_arb at {c} {t:g} C: the earlier race {seq[0]:+g} ps of the "
                            f"{s:+g} ps race did not resolve ({rs[0].q_v:+.3f} V)")
        last = rs[-1]
        out.append(Race(c, t, last.skew_set_ps, last.skew_pins_ps, last.q_v, st))
    return out


# ------------------------------------------------------------------ report
FIELDS = ["corner", "temp_c", "start", "skew_set_ps", "skew_pins_ps", "q_v", "resolved"]


def csv_text(rs: list[Race]) -> str:
    buf = io.StringIO()
    w = csv.writer(buf, lineterminator="\n")
    w.writerow(FIELDS)
    for r in rs:
        w.writerow([r.corner, f"{r.temp_c:g}", r.start, f"{r.skew_set_ps:g}", f"{r.skew_pins_ps:.3f}", f"{r.q_v:.4f}", r.resolved])
    return buf.getvalue()


def read_csv() -> list[Race]:
    if not CSV.is_file():
        raise IrisError(f"{CSV} missing: run {COMMAND}")
    with CSV.open() as f:
        rows = list(csv.DictReader(f))
    if not rows or set(rows[0]) != set(FIELDS):
        raise IrisError(f"{CSV}: want the columns {', '.join(FIELDS)} and one row a race: run {COMMAND}")
    try:
        rs = [Race(r["corner"], float(r["temp_c"]), float(r["skew_set_ps"]), float(r["skew_pins_ps"]),
                   float(r["q_v"]), r["start"]) for r in rows]
    except (TypeError, ValueError) as exc:
        raise IrisError(f"{CSV}: unreadable row ({exc}): run {COMMAND}") from None
    if {r.start for r in rs} != set(STARTS):
        raise IrisError(f"{CSV}: races from {sorted({r.start for r in rs})}, want every start of {list(STARTS)}")
    return rs


def smallest_both_ways_ps(rs: list[Race]) -> float | None:
    """Smallest |skew| from which every race of one corner, both orders, resolves."""
    mags = sorted({abs(r.skew_set_ps) for r in rs})
    ok = [m for m in mags if all(r.resolved for r in rs if abs(r.skew_set_ps) >= m)]
    return ok[0] if ok else None


def at_stated(rs: list[Race]) -> list[Race]:
    return [r for r in rs if abs(r.skew_set_ps) == design.ARB_SKEW_MIN_PS]


def worst(rs: list[Race]) -> Race:
    """The race whose answer is least on its own side (the most negative margin)."""
    return min(rs, key=lambda r: r.q_v * (1 if r.skew_pins_ps > 0 else -1))


def summary(rs: list[Race]) -> str:
    """The unmet list's figure: the races at the stated skew that miss (over both starts),
    the worst one, and the smallest skew resolved everywhere."""
    st = at_stated(rs)
    bad = [r for r in st if not r.resolved]
    if not st:
        raise IrisError(f"{CSV}: no race at the stated {design.ARB_SKEW_MIN_PS:g} ps")
    w = worst(st)
    return (f"{len(bad)} of {len(st)} races at +-{design.ARB_SKEW_MIN_PS:g} ps miss (from rest and after a race); "
            f"worst Q {w.q_v:+.3f} V at {w.skew_pins_ps:+.2f} ps from {w.start}, {w.corner} {w.temp_c:g} C; "
            f"smallest skew resolved both ways everywhere {smallest_everywhere_text(rs)}")


def smallest_everywhere_ps(rs: list[Race]) -> float | None:
    """The largest over corner/temperatures of :func:`smallest_both_ways_ps` (None: some
    corner/temperature resolves no measured skew both ways)."""
    per = [smallest_both_ways_ps([r for r in rs if (r.corner, r.temp_c) == ct])
           for ct in dict.fromkeys((r.corner, r.temp_c) for r in rs)]
    return None if None in per else max(per)


def smallest_everywhere_text(rs: list[Race]) -> str:
    m = smallest_everywhere_ps(rs)
    return f"{m:g} ps" if m is not None else f"above {max(abs(r.skew_set_ps) for r in rs):g} ps"


def _q(rs: list[Race], skew: float, start: str) -> str:
    q = [r.q_v for r in rs if r.skew_set_ps == skew and r.start == start]
    return f"{q[0]:+.3f}" if q else "-"


def render(rs: list[Race], seconds: float) -> str:
    swing = design.swing_min_v("irb_cml_arb")
    corners = list(dict.fromkeys((r.corner, r.temp_c) for r in rs))
    sk = design.ARB_SKEW_MIN_PS
    lines = ["# irb_cml_arb: races at its own pins (R+C)", "",
             f"Regenerated by `{COMMAND}` ({seconds / 60:.1f} min; every race in "
             "`reports/hbt_arb_pins/races.csv`).", "",
             __doc__.split("\n\n", 1)[1].strip().replace("\n", " "), "",
             f"Stated: both orders resolve at {sk:g} ps (at least {swing:.2f} V at the read time).", "",
             f"| corner | temp (C) | smallest skew resolved both ways, both starts (ps) | Q at -{sk:g} ps, rest / after (V) | "
             f"Q at +{sk:g} ps, rest / after (V) | wrong or unresolved races |", "|---|---|---|---|---|---|"]
    for c, t in corners:
        cr = [r for r in rs if (r.corner, r.temp_c) == (c, t)]
        small = smallest_both_ways_ps(cr)
        bad = ", ".join(f"{r.skew_pins_ps:+g} ps {r.start}: {r.q_v:+.3f} V" for r in cr if not r.resolved) or "-"
        lines.append(f"| {c} | {t:g} | {f'{small:g}' if small is not None else '> ' + str(max(SKEWS_PS))} | "
                     f"{_q(cr, -sk, 'rest')} / {_q(cr, -sk, 'after')} | {_q(cr, sk, 'rest')} / {_q(cr, sk, 'after')} | "
                     f"{bad} |")
    lines += ["", f"At the pins: {summary(rs)}.  The stated {sk:g} ps is a row of UNMET.md (arb-skew-pins) "
              "while any race at it misses.", ""]
    return "\n".join(lines)


def main(argv=None) -> int:
    return report_command(__name__, __doc__, f"write {REPORT.relative_to(REPO)} (irb_cml_arb races at its pins, R+C)", argv, measure, CSV, csv_text, REPORT, render)


if __name__ == "__main__":
    sys.exit(main())
