"""reports/liberty_check.md and reports/liberty_check/verdicts.csv: every entry the
independent check measured, per cell x entry x corner, the Liberty value, the
independent value and their ratio.  Written by ``python -m iris_entropy.libcheck``."""
from __future__ import annotations

import csv
import io
import math

from ..build import REPO
from .compare import FAMILY, Verdict

OUT_MD = REPO / "reports" / "liberty_check.md"
OUT_CSV = REPO / "reports" / "liberty_check" / "verdicts.csv"
CSV_FIELDS = ("corner", "cell", "family", "kind", "pin", "related", "slew_ns", "load_pf", "state",
              "liberty", "independent", "ratio", "ok", "note")


def _num(v) -> str:
    if v is None:
        return "-"
    if isinstance(v, float) and math.isnan(v):
        return "-"
    return f"{v:.5g}"


def rows(verdicts: list[Verdict]) -> list[dict]:
    out = []
    for v in verdicts:
        e = v.entry
        out.append({"corner": e.corner, "cell": e.cell, "family": FAMILY[e.kind], "kind": e.kind, "pin": e.pin,
                    "related": e.related or "", "slew_ns": _num(e.slew_ns), "load_pf": _num(e.load_pf),
                    "state": e.state or e.text, "liberty": _num(v.lib_value), "independent": _num(v.indep_value),
                    "ratio": _num(v.ratio), "ok": "yes" if v.ok else "NO", "note": v.note})
    return out


def csv_text(verdicts: list[Verdict]) -> str:
    buf = io.StringIO()
    w = csv.DictWriter(buf, fieldnames=CSV_FIELDS, lineterminator="\n")
    w.writeheader()
    w.writerows(rows(verdicts))
    return buf.getvalue()


def read_csv() -> list[dict]:
    with OUT_CSV.open(newline="") as f:
        return list(csv.DictReader(f))


def worst_by_family(verdicts: list[Verdict]) -> dict[str, Verdict]:
    """Per entry family, the verdict furthest from its independent value: by ratio away from 1,
    constraints (values near or below zero) by their difference."""
    out: dict[str, Verdict] = {}

    def dist(v: Verdict) -> float:
        if v.lib_value is None or v.indep_value is None or math.isnan(v.indep_value):
            return math.nan
        if v.family == "constraint":
            return abs(v.lib_value - v.indep_value)
        r = v.ratio
        return abs(math.log(r)) if r > 0 else math.inf

    for v in verdicts:
        d = dist(v)
        if math.isnan(d):
            continue
        cur = out.get(v.family)
        if cur is None or d > dist(cur):
            out[v.family] = v
    return out


def worst_text(v: Verdict) -> str:
    if v.family == "constraint":
        return f"{(v.lib_value - v.indep_value) * 1e3:+.1f} ps ({v.entry.key})"
    return f"{v.ratio:.3f} ({v.entry.key})"
