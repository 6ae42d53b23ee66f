"""reports/row_cells.md is what its command gives today (`python -m iris_entropy.rowcells.report`):
every table in it regenerated, so a committed report is never stale by a line."""
from iris_entropy.rowcells import report
from iris_entropy.verify import limits


def test_row_cells_report_is_current():
    fresh = report.text()
    assert limits.same_text(fresh, report.OUT.read_text()), \
        f"{report.OUT} differs from a fresh run: run python -m iris_entropy.rowcells.report"
