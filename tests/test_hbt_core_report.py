"""reports/hbt_core.md's post-extraction section (python -m iris_entropy.cml.report
--post-extraction): built from the committed CSVs of the schematic and extraction
commands, every corner, the R+C figure the CSV holds; a missing CSV is a clear error."""
from __future__ import annotations

import csv

import pytest

from iris_entropy.cml import design
from iris_entropy.cml import report as R


def test_post_extraction_section_carries_the_csv_figures():
    md = R.post_extraction_md()
    assert md[1] == R.POST_BEGIN and md[-1] == R.POST_END
    rows = {ln.split(" | ")[0].lstrip("| "): ln for ln in md if ln.startswith("| ")}
    with open(R.RC_CSV, newline="") as fh:
        rc = {(r["cell"], r["corner"], float(r["temp_c"]), r["figure"]): float(r["r_plus_c"])
              for r in csv.DictReader(fh)}
    # the div2 swing at the slow hot corner, R+C, is the CSV's value in its column
    cells = rows["div2_ka swing (V)"].strip("| ").split(" | ")[1:]
    ct = [(c, t) for c in design.CORNERS for t in design.TEMPS_C]
    assert len(cells) == len(ct) == 9
    col = cells[ct.index(("hbt_wcs", 125.0))]
    assert col.split(" / ")[2] == f"**{rc[('irb_cml_div2_ka', 'hbt_wcs', 125.0, 'swing_v')]:.3f}**"


def test_missing_csv_is_named(monkeypatch, tmp_path):
    monkeypatch.setattr(R, "RC_CSV", tmp_path / "rc_vs_conly.csv")
    with pytest.raises(FileNotFoundError, match="rc_vs_conly.csv is missing: run python -m iris_entropy.blocks"):
        R.post_extraction_md()
