"""Every specify number of every model against the Liberty corner files, read apart from the
writer (iris_entropy.verify.specify_bounds: its own Liberty reader and table choice): min <=
typ <= max, typ the typical corner's value, min and max the smallest and largest over the
corners.  A writer that returns min and max the wrong way round, or takes one corner for
another, fails here whatever it writes into the models."""
from __future__ import annotations

import re

import pytest

from iris_entropy import specify_delays as S
from iris_entropy.blocks.cells import HBT_CELLS
from iris_entropy.verify import specify_bounds as SB

MODELS = S.model_cells()


def _bounds(cell, text=None):
    text = text if text is not None else (S.CELLS_DIR / cell / f"{cell}.v").read_text()
    return SB.check_model(cell, text, cell in HBT_CELLS)


@pytest.mark.parametrize("cell", MODELS)
def test_specify_numbers_are_the_corner_spread(cell, ci_row):
    bs = _bounds(cell)
    bad = [b.text() for b in bs if not b.ok]
    ci_row(cell, "specify min:typ:max = smallest:typical:largest corner (independent reader)", not bad,
           f"{len(bs)} numbers" + (f"; {bad[0]}" if bad else ""))
    assert not bad, bad


def test_every_specify_number_is_held():
    """The count of numbers held equals the count of min:typ:max triples in the models, and
    there are some with corners that differ (a swap is visible)."""
    bs = [b for c in MODELS for b in _bounds(c)]
    assert len(bs) >= 50
    assert sum(b.liberty[0] < b.liberty[2] for b in bs) >= 40


def test_independent_reader_finds_the_issues_figure():
    """irb_samp_dff_1 CLK -> Q rise: 0.23162 ns at the fast corner, 0.49316 ns at the slow one."""
    b, = [b for b in _bounds("irb_samp_dff_1") if b.what == "posedge CLK => Q rise"]
    assert b.liberty[0] == pytest.approx(0.23162, abs=1e-6) and b.liberty[2] == pytest.approx(0.49316, abs=1e-6)


def _writer_damaged(monkeypatch, triple):
    monkeypatch.setattr(S, "_triple", triple)
    return {c: S.written(c, (S.CELLS_DIR / c / f"{c}.v").read_text()) for c in MODELS}


WRITER_DAMAGES = {
    "min and max exchanged": lambda v, typ: (max(v.values()), v[typ], min(v.values())),
    "min and max both the typical": lambda v, typ: (v[typ], v[typ], v[typ]),
    "max the second largest": lambda v, typ: (min(v.values()), v[typ], sorted(v.values())[-2]),
    "min the typical": lambda v, typ: (v[typ], v[typ], max(v.values())),
}


@pytest.mark.parametrize("damage", sorted(WRITER_DAMAGES))
def test_a_damaged_writer_is_caught(damage, monkeypatch, ci_damage):
    """The writer itself damaged (issue 45: one that swaps min and max passed CI), every model
    rewritten by it: the independent check fails on them."""
    models = _writer_damaged(monkeypatch, WRITER_DAMAGES[damage])
    bad = [b for c, text in models.items() for b in _bounds(c, text) if not b.ok]
    caught = len(bad) >= 10
    ci_damage(f"specify writer: {damage}", "specify numbers vs Liberty corners (independent)", caught)
    assert caught, len(bad)


def test_one_number_one_digit_off_is_caught():
    text = (S.CELLS_DIR / "irb_samp_dff_1" / "irb_samp_dff_1.v").read_text()
    bad = text.replace("0.23162:0.32723:0.49316", "0.23162:0.32723:0.49326", 1)
    assert bad != text
    assert [b.what for b in _bounds("irb_samp_dff_1", bad) if not b.ok] == ["posedge CLK => Q rise"]


def test_unreadable_specify_is_one_error():
    text = (S.CELLS_DIR / "irb_samp_dff_1" / "irb_samp_dff_1.v").read_text()
    with pytest.raises(SB.SpecifyBoundError, match="min:typ:max"):
        _bounds("irb_samp_dff_1", re.sub(r"0\.23162:0\.32723:0\.49316", "0.32723", text, count=1))
    with pytest.raises(SB.SpecifyBoundError, match="no specify"):
        _bounds("irb_samp_dff_1", "module m; endmodule\n")
