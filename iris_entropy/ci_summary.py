"""Render build/ci-summary.md from pytest reports.

Input: one dict per test phase (nodeid, when, outcome, duration_s, props), as
collected by tests/conftest.py.  Stage = the test module; its time is the sum
of its tests' durations (CPU-side seconds, not wall, since tests run in
parallel), and the wall time of the whole run is given separately.
"""
from __future__ import annotations

from collections import defaultdict


def _stage(nodeid: str) -> str:
    module = nodeid.split("::", 1)[0]
    return module.rsplit("/", 1)[-1].removesuffix(".py").removeprefix("test_")


def render(reports: list[dict], wall_s: float, unmet_md: str = "") -> str:
    rows, damages = [], []
    outcome_by_test: dict[str, str] = {}
    stage_s: dict[str, float] = defaultdict(float)
    stage_counts: dict[str, dict[str, int]] = defaultdict(lambda: defaultdict(int))
    for rep in reports:
        stage_s[_stage(rep["nodeid"])] += rep["duration_s"]
        if rep["when"] == "call" or rep["outcome"] != "passed":
            outcome_by_test[rep["nodeid"]] = rep["outcome"] if rep["when"] == "call" else (
                "error" if rep["outcome"] == "failed" else rep["outcome"])
        if rep["when"] != "call":
            continue  # user_properties repeat on the teardown report
        for key, value in rep["props"]:
            if key == "ci_row":
                rows.append(value)
            elif key == "ci_damage":
                damages.append(value)
    for nodeid, outcome in outcome_by_test.items():
        stage_counts[_stage(nodeid)][outcome] += 1

    out = ["# iris-entropy CI summary", ""]
    out.append("## Cell x check")
    out.append("")
    if rows:
        out.append("| cell | check | result | figure |")
        out.append("|---|---|---|---|")
        for r in sorted(rows, key=lambda r: (r["cell"], r["check"])):
            out.append(f"| {r['cell']} | {r['check']} | {'pass' if r['passed'] else 'FAIL'} | {r['figure']} |")
    else:
        out.append("(no cell rows recorded)")
    out += ["", "## Damaged copies", ""]
    if damages:
        out.append("| damaged copy | caught by | caught | figure |")
        out.append("|---|---|---|---|")
        for d in sorted(damages, key=lambda d: d["mutation"]):
            out.append(f"| {d['mutation']} | {d['check']} | {'yes' if d['caught'] else 'NO'} | {d['figure']} |")
    else:
        out.append("(no damaged copies recorded)")
    out += ["", "## Stages", "",
            "| stage (test module) | passed | failed | error | xfailed (unmet list) | skipped | test seconds |",
            "|---|---|---|---|---|---|---|"]
    for stage in sorted(stage_s):
        c = stage_counts[stage]
        out.append(f"| {stage} | {c['passed']} | {c['failed']} | {c['error']} | {c['xfailed']} | {c['skipped']} | "
                   f"{stage_s[stage]:.1f} |")
    out += ["", f"Wall time of the test run: {wall_s:.1f} s", ""]
    if unmet_md:
        # UNMET.md one heading level down, so it sits inside this summary
        out += [("#" + line) if line.startswith("#") else line for line in unmet_md.splitlines()] + [""]
    return "\n".join(out)
