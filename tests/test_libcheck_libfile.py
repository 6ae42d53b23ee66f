"""The independent Liberty check's own reader (iris_entropy.libcheck.libfile) and its
damaged copies (iris_entropy.libcheck.damage); no simulation.

Every committed Liberty (lib/*.lib, lib/hbt/*.lib) is read; known values of the typ 27 C
files (copied here by hand from the files) come out in ns / pF / pJ / pW whatever the
file's units; a unit changed in the text rescales exactly the values it governs; each
damage transform changes exactly its target (the two parsed libraries are compared value
by value) and nothing else; off-grid points and bad text raise LibFileError naming the
point / line.
"""
from __future__ import annotations

import numpy as np
import pytest

from iris_entropy.build import REPO
from iris_entropy.errors import IrisError
from iris_entropy.libcheck import damage as D
from iris_entropy.libcheck import libfile as L
from iris_entropy.libcheck.libfile import LibFileError

ROW_LIBS = sorted((REPO / "lib").glob("*.lib"))
HBT_LIBS = sorted((REPO / "lib" / "hbt").glob("*.lib"))
ROW_CELLS = {"irb_puf_sw_1", "irb_vn_1", "irb_samp_dff_1", "irb_samp_dff_2", "irb_glitch_1",
             "irb_tmon_1", "irb_shield_1"}
ROW_TYP = REPO / "lib" / "iris_entropy_typ_1p20V_27C.lib"
HBT_TYP = REPO / "lib" / "hbt" / "iris_entropy_hbt_typ_27C.lib"
_TEXT: dict = {}


def _text(path) -> str:
    if path not in _TEXT:
        _TEXT[path] = path.read_text()
    return _TEXT[path]


def _close(a: float, b: float, rel: float = 1e-9) -> bool:
    return abs(a - b) <= rel * max(abs(a), abs(b), 1e-30)


# ------------------------------------------------------------------ flattening
def _flat(lib: L.Library) -> dict:
    """Every value of a library under a path key, so two libraries compare value by value."""
    out = {("lib", "nom_voltage"): lib.nom_voltage, ("lib", "nom_temperature"): lib.nom_temperature}
    for cn, c in lib.cells.items():
        out[(cn, "area")] = c.area
        out[(cn, "cell_leakage_power")] = c.cell_leakage_power
        for k, (when, v) in enumerate(c.leakage_power):
            out[(cn, "leakage_power", k, when)] = v
        for pn, p in c.pins.items():
            for f in ("direction", "capacitance", "max_capacitance", "clock",
                      "min_pulse_width_high", "min_pulse_width_low", "function"):
                out[(cn, pn, f)] = getattr(p, f)
            for k, t in enumerate(p.timings):
                arc = (cn, pn, "timing", k, t.related_pin, t.timing_type, t.when)
                out[arc + ("timing_sense",)] = t.timing_sense
                for tn, tab in t.tables.items():
                    _flat_table(out, arc + (tn,), tab)
            for k, ip in enumerate(p.internal_power):
                arc = (cn, pn, "internal_power", k, ip.related_pin, ip.when)
                for tn, tab in ip.tables.items():
                    _flat_table(out, arc + (tn,), tab)
    return out


def _flat_table(out: dict, key: tuple, tab: L.Table) -> None:
    for i, x in enumerate(tab.index_1):
        out[key + ("index_1", i)] = x
    for j, x in enumerate(tab.index_2):
        out[key + ("index_2", j)] = x
    for (i, j), v in np.ndenumerate(tab.values):
        out[key + ("v", i, j)] = float(v)


def _diff(a: dict, b: dict) -> set:
    assert a.keys() == b.keys()
    return {k for k in a if a[k] != b[k]}


def _table_keys(flat: dict, cell, pin, related, table, timing_type="*", part="v") -> set:
    return {k for k in flat if k[0] == cell and k[1] == pin and len(k) > 7
            and k[4] == related and table in k and part in k
            and (timing_type == "*" or k[5] == timing_type)}


def _timing(lib, cell, pin, related, timing_type=None) -> L.Timing:
    hits = [t for t in lib.cells[cell].pins[pin].timings if t.related_pin == related
            and (timing_type is None or t.timing_type == timing_type)]
    assert len(hits) == 1, hits
    return hits[0]


# ------------------------------------------------------------------ every committed file
@pytest.mark.parametrize("path", ROW_LIBS + HBT_LIBS, ids=lambda p: p.name)
def test_every_committed_liberty_reads(path):
    lib = L.read(path)
    assert lib.name == path.stem
    if path in ROW_LIBS:
        assert set(lib.cells) == ROW_CELLS
        assert lib.units["ns"] == 1.0 and lib.units["pw"] == 1.0
    else:
        assert len(lib.cells) == 8 and lib.units["ns"] == 1e-3 and lib.units["pw"] == 1e6
    assert lib.units["pf"] == 1.0 and lib.units["pj"] == 1.0
    n_tables = 0
    for c in lib.cells.values():
        assert c.area and c.area > 0 and c.cell_leakage_power > 0
        for p in c.pins.values():
            assert p.direction in ("input", "output")
            if p.direction == "input" and p.name != "VBIAS":
                assert 0 < p.capacitance < 0.05       # pF: a few fF per input
            for t in [*p.timings, *p.internal_power]:
                for tab in t.tables.values():
                    n_tables += 1
                    assert tab.values.shape == (max(len(tab.index_1), 1), max(len(tab.index_2), 1))
                    assert np.all(np.isfinite(tab.values))
            for t in p.timings:
                for name, tab in t.tables.items():
                    if name.startswith(("cell_", "rise_tr", "fall_tr")):
                        assert np.all((tab.values > 0) & (tab.values < 2.0)), (c.name, name)   # ns
    assert n_tables > 0


# ------------------------------------------------------------------ known values
def test_row_typ_known_values():
    lib = L.read(ROW_TYP)
    assert lib.nom_voltage == 1.2 and lib.nom_temperature == 27
    vn = lib.cells["irb_vn_1"]
    assert vn.pins["A"].capacitance == 0.01102 and vn.pins["B"].capacitance == 0.01697
    assert vn.cell_leakage_power == 299.4762 and vn.area == 43.5456
    q = vn.pins["Q"]
    assert q.max_capacitance == 0.04 and q.function == "(A&!B)"
    a_q = _timing(lib, "irb_vn_1", "Q", "A")
    assert a_q.timing_sense == "positive_unate" and a_q.timing_type is None
    assert a_q.tables["cell_rise"].index_1 == (0.02, 0.15, 0.6)
    assert a_q.tables["cell_rise"].index_2 == (0.001, 0.01, 0.04)
    assert a_q.tables["cell_rise"].at(0.15, 0.01) == 0.21458
    assert a_q.tables["cell_rise"].at(0.6, 0.001) == 0.27090
    assert a_q.tables["cell_fall"].at(0.02, 0.04) == 0.18672
    assert a_q.tables["fall_transition"].at(0.6, 0.04) == 0.14844
    pw = [ip for ip in q.internal_power if ip.related_pin == "A"][0]
    assert pw.tables["rise_power"].at(0.02, 0.001) == 0.00501          # pJ
    assert _timing(lib, "irb_vn_1", "Q", "B").timing_sense == "negative_unate"
    assert _timing(lib, "irb_vn_1", "V", "A").timing_sense == "non_unate"

    dff = lib.cells["irb_samp_dff_1"]
    clk = dff.pins["CLK"]
    assert clk.clock and clk.min_pulse_width_high == 0.1625 and clk.min_pulse_width_low == 0.1625
    assert dff.attrs["ff"] == {"args": ["IQ", "IQN"], "next_state": "D", "clocked_on": "CLK"}
    hold = _timing(lib, "irb_samp_dff_1", "D", "CLK", "hold_rising")
    setup = _timing(lib, "irb_samp_dff_1", "D", "CLK", "setup_rising")
    assert hold.tables["rise_constraint"].at(None, None) == 0.065
    assert hold.tables["fall_constraint"].at(0.15, 0.01) == -0.0075     # scalar: point ignored
    assert setup.tables["rise_constraint"].values.shape == (1, 1)
    assert setup.tables["rise_constraint"].at(None, None) == -0.005
    assert _timing(lib, "irb_samp_dff_1", "Q", "CLK").timing_type == "rising_edge"
    assert not lib.cells["irb_vn_1"].pins["A"].clock
    clear = _timing(lib, "irb_shield_1", "ERR", "RST", "clear")
    assert clear.timing_sense == "negative_unate" and set(clear.tables) == {"cell_fall", "fall_transition"}
    preset = _timing(lib, "irb_shield_1", "ERR", "RST", "preset")
    assert preset.timing_sense == "negative_unate" and set(preset.tables) == {"cell_rise", "rise_transition"}


def test_hbt_typ_known_values_in_ns_pf_pw():
    lib = L.read(HBT_TYP)
    assert lib.units["time_unit"] == "1ps" and lib.nom_voltage == 2.6
    buf = lib.cells["irb_cml_buf"]
    arc = _timing(lib, "irb_cml_buf", "OUT_P", "IN_P")
    assert arc.timing_type == "combinational" and arc.timing_sense == "positive_unate"
    rise = arc.tables["cell_rise"]
    assert rise.index_1 == () and rise.index_2 == () and rise.values.shape == (1, 1)
    assert _close(rise.at(None, None), 3.236e-3)                        # 3.236 ps
    assert _close(arc.tables["fall_transition"].at(None, None), 4.276e-3)
    assert _close(_timing(lib, "irb_cml2cmos", "OUT", "IN_P").tables["cell_rise"].at(None, None),
                  0.257375)
    assert buf.pins["IN_P"].capacitance == 0.008407
    assert _close(buf.cell_leakage_power, 2225.7552e6)                   # 2225.7552 uW in pW
    assert buf.attrs["static_supply_current_ma"] == 0.85606
    assert buf.attrs["dont_use"] == "true"
    assert buf.pins["IN_P"].attrs["complementary_pin"] == "IN_N"
    assert buf.pins["OUT_P"].attrs["complementary_pin"] == "OUT_N"
    assert ["static_supply_current_ma", "cell", "float"] in lib.attrs["define"]
    latch = lib.cells["irb_cml_latch"]
    assert latch.pins["CLK_P"].clock and latch.pins["CLK_N"].clock
    assert _timing(lib, "irb_cml_latch", "Q_P", "CLK_P").timing_type == "rising_edge"
    assert lib.cells["irb_cml_ro5"].pins["OUT_P"].timings == []


# ------------------------------------------------------------------ units
def _unit_swap(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def test_ps_time_unit_reads_in_ns():
    text = _text(ROW_TYP)
    a = _flat(L.parse(text))
    b = _flat(L.parse(_unit_swap(text, 'time_unit : "1ns";', 'time_unit : "1ps";')))
    changed = _diff(a, b)
    for k in changed:   # every time value (table values of delays/constraints, slew index,
        # pulse widths) 1000x smaller; nothing else
        assert _close(b[k], a[k] / 1000), k
        assert ("index_1" in k or ("timing" in k and "v" in k)
                or k[-1].startswith("min_pulse_width")), k
    assert any("index_1" in k for k in changed) and any(k[-1] == "min_pulse_width_high"
                                                        for k in changed)
    assert not any(("internal_power" in k and "v" in k) or "index_2" in k for k in changed)


def test_power_and_voltage_units():
    text = _text(ROW_TYP)
    lib = L.parse(text)
    nw = L.parse(_unit_swap(text, 'leakage_power_unit : "1pW";', 'leakage_power_unit : "1nW";'))
    assert _close(nw.cells["irb_vn_1"].cell_leakage_power, 299.4762e3)
    mv = L.parse(_unit_swap(text, 'voltage_unit : "1V";', 'voltage_unit : "1mV";'))
    assert _close(mv.nom_voltage, 1.2e-3)
    e0 = [ip for ip in lib.cells["irb_vn_1"].pins["Q"].internal_power if ip.related_pin == "A"][0]
    e1 = [ip for ip in mv.cells["irb_vn_1"].pins["Q"].internal_power if ip.related_pin == "A"][0]
    # internal energy unit = capacitive_load_unit x voltage_unit^2
    assert _close(e1.tables["rise_power"].at(0.02, 0.001), e0.tables["rise_power"].at(0.02, 0.001) * 1e-6)


def test_cap_unit_off_divides_every_capacitance_by_1000():
    text = _text(ROW_TYP)
    new, desc = D.cap_unit_off(text)
    assert "ff" in desc
    a, b = _flat(L.parse(text)), _flat(L.parse(new))
    changed = _diff(a, b)
    caps = {k for k in a if k[-1] in ("capacitance", "max_capacitance") and a[k] is not None}
    assert caps and caps <= changed
    for k in changed:
        assert _close(b[k], a[k] / 1000), k
        # a capacitance, a load index, or an internal energy (cap unit x V^2)
        assert k in caps or "index_2" in k or "internal_power" in k, k
    assert not any(k[2] == "timing" and "v" in k for k in changed if len(k) > 2)
    with pytest.raises(LibFileError, match="not pf"):
        D.cap_unit_off(new)


@pytest.mark.parametrize("old,new,match", [
    ('time_unit : "1ns";', 'time_unit : "1xs";', r"line 16: unknown time_unit '1xs'"),
    ('leakage_power_unit : "1pW";', 'leakage_power_unit : "1kJ";', r"line 14: unknown leakage_power_unit '1kJ'"),
    ("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,zf);", r"line 12: unknown capacitive_load_unit \(1, zf\)"),
    ('voltage_unit : "1V";', 'voltage_unit : "1A";', r"line 17: unknown voltage_unit '1A'"),
])
def test_unknown_unit_is_named(old, new, match):
    with pytest.raises(LibFileError, match=match):
        L.parse(_unit_swap(_text(ROW_TYP), old, new))


def test_missing_capacitive_load_unit_raises_not_guessed():
    text = _unit_swap(_text(ROW_TYP), "  capacitive_load_unit (1,pf);\n", "")
    with pytest.raises(LibFileError, match="no capacitive_load_unit"):
        L.parse(text)


# ------------------------------------------------------------------ syntax
MINI = r"""/* a small library */
library (mini) {
  time_unit : "1ps" ;
  capacitive_load_unit (1, ff);
  leakage_power_unit : "1nW";
  lu_table_template (t2x3) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("1, 2");
    index_2 ("10, 20, 40");
  }
  lu_table_template (t1) {
    variable_1 : input_net_transition;
    index_1 ("5, 50");
  }
  cell (c1) {
    area : 1.5 ;
    my_attr : "x y";
    leakage_power () { when : "A"; value : 2.5; }
    leakage_power () { value : 4; }
    pin (A, B) { direction : input; capacitance : 3; }
    pin (Y) {
      direction : output;
      function : "A & \
B";
      timing () {
        related_pin : "A B";
        timing_sense : positive_unate;
        cell_rise (t2x3) {
          values ("1, 2, 3", \
                  "4, 5, 6");   /* 2 loads x 3 slews, stored load-first */
        }
        cell_fall (t1) { values ("7, 8"); }
        rise_transition (scalar) { values ("9"); }
      }
    }
  }
}
"""


def test_templates_scalar_and_continuations():
    lib = L.parse(MINI)
    c = lib.cells["c1"]
    assert c.area == 1.5 and c.attrs["my_attr"] == "x y"
    assert c.leakage_power == [("A", 2500.0), (None, 4000.0)]          # nW -> pW
    assert c.pins["A"].capacitance == c.pins["B"].capacitance == 0.003   # fF -> pF
    assert c.pins["Y"].function == "A & B"
    arcs = c.pins["Y"].timings
    assert [t.related_pin for t in arcs] == ["A", "B"]                 # "A B": one arc each
    rise = arcs[0].tables["cell_rise"]
    # index from the template (none in the table), transposed to slew first, in ns / pF
    assert rise.index_1 == (0.01, 0.02, 0.04) and rise.index_2 == (0.001, 0.002)
    assert rise.values.shape == (3, 2)
    assert _close(rise.at(0.02, 0.002), 5e-3)      # file: load 2 (row 2), slew 20 (col 2)
    assert _close(rise.at(0.04, 0.001), 3e-3)
    fall = arcs[0].tables["cell_fall"]             # 1-D (slew only)
    assert fall.index_1 == (0.005, 0.05) and fall.index_2 == ()
    assert _close(fall.at(0.05, None), 8e-3) and _close(fall.at(0.05, 123.0), 8e-3)
    assert _close(arcs[1].tables["rise_transition"].at(None, None), 9e-3)


def test_table_at_off_grid_raises_naming_the_point():
    t = _timing(L.read(ROW_TYP), "irb_vn_1", "Q", "A").tables["cell_rise"]
    assert t.at(0.15 * (1 + 1e-12), 0.01 * (1 - 1e-12)) == 0.21458       # within 1e-9 rel
    with pytest.raises(LibFileError, match=r"0\.1 is not on index_1"):
        t.at(0.1, 0.01)
    with pytest.raises(LibFileError, match=r"0\.02 is not on index_2"):
        t.at(0.15, 0.02)
    with pytest.raises(LibFileError, match="None is not on index_2"):
        t.at(0.15, None)
    assert issubclass(LibFileError, IrisError)


def _bad(text: str, match: str):
    with pytest.raises(LibFileError, match=match):
        L.parse(text)


def test_bad_texts_name_the_line():
    good = MINI
    _bad(good.rstrip()[:-1], r"line 2: group 'library \(mini\)' opened here is never closed")
    _bad(good + "}\n", r"line 39: '}' with no open group")
    _bad(good.replace('values ("7, 8");', 'values ("7, 8, 9");'),
         r"line 33: cell c1 pin Y timing \(related_pin A B\) cell_fall: values .* do not match")
    _bad(good.replace('"4, 5, 6"', '"4, 5"'), r"line 30: .*cell_rise: values \(2 row\(s\) of \[3, 2\]\)")
    _bad(good.replace("cell_fall (t1)", "cell_fall (t9)"), r"line 33: .*template 't9'")
    _bad(good.replace("area : 1.5 ;", "area : big ;"), r"line 17: area is not a number: 'big'")
    _bad(good.replace('my_attr : "x y";', 'my_attr : "x y;'), r"line 18: quoted string not closed on its line")
    _bad(good.replace("load-first */", "load-first"), r"line 31: comment '/\*' never closed")
    _bad(good.replace("pin (Y) {\n      direction : output;", "pin (Y) {"), r"line 22: cell c1 pin Y has no direction")
    _bad("cell (x) { }\n", r"line 1: expected one library group, found 0")
    _bad(good.replace("area : 1.5 ;", "area ; 1.5 ;"), r"line 17: expected ':' or '\(' after 'area'")


def test_read_names_the_file(tmp_path):
    p = tmp_path / "broken.lib"
    p.write_text(MINI + "}\n")
    with pytest.raises(LibFileError, match=r"broken\.lib: line 39"):
        L.read(p)
    with pytest.raises(LibFileError, match="cannot read"):
        L.read(tmp_path / "absent.lib")


# ------------------------------------------------------------------ damaged copies
def _check_only(text, new, expect_keys: set):
    a, b = _flat(L.parse(text)), _flat(L.parse(new))
    changed = _diff(a, b)
    assert changed and changed <= expect_keys, changed - expect_keys
    return a, b, changed


def _lines_changed(text, new) -> int:
    t, n = text.splitlines(), new.splitlines()
    assert len(t) == len(n)
    return sum(x != y for x, y in zip(t, n))


def test_double_delay_changes_only_its_table():
    text = _text(ROW_TYP)
    new, desc = D.double_delay(text, "irb_vn_1", "Q", "A")
    assert desc == "irb_vn_1 A->Q cell_rise x2"
    a, b, changed = _check_only(text, new, _table_keys(_flat(L.parse(text)), "irb_vn_1", "Q", "A", "cell_rise"))
    assert len(changed) == 9 and all(_close(b[k], 2 * a[k]) for k in changed)
    assert _lines_changed(text, new) == 3


@pytest.mark.parametrize("factor", [1.06, 0.94, 1.11, 0.89])
def test_scale_table_just_past_limits(factor):
    text = _text(ROW_TYP)
    new, _ = D.scale_table(text, "irb_vn_1", "Q", "B", "fall_transition", factor)
    keys = _table_keys(_flat(L.parse(text)), "irb_vn_1", "Q", "B", "fall_transition")
    a, b, changed = _check_only(text, new, keys)
    assert changed == keys and all(_close(b[k], factor * a[k]) for k in changed)


def test_scale_table_on_a_ps_file_and_a_power_table():
    text = _text(HBT_TYP)
    was = _timing(L.parse(text), "irb_cml_buf", "OUT_P", "IN_P").tables["rise_transition"].at(None, None)
    new, _ = D.scale_table(text, "irb_cml_buf", "OUT_P", "IN_P", "rise_transition", 1.06)
    arc = _timing(L.parse(new), "irb_cml_buf", "OUT_P", "IN_P")
    assert _close(arc.tables["rise_transition"].at(None, None), was * 1.06)
    row = _text(ROW_TYP)
    new, desc = D.double_power(row, "irb_samp_dff_1", "Q", "CLK", "fall_power")
    keys = _table_keys(_flat(L.parse(row)), "irb_samp_dff_1", "Q", "CLK", "fall_power")
    a, b, changed = _check_only(row, new, keys)
    assert changed == keys and all(_close(b[k], 2 * a[k]) for k in changed)
    assert "fall_power x2" in desc


def test_swap_rise_fall():
    text = _text(ROW_TYP)
    new, desc = D.swap_rise_fall(text, "irb_vn_1", "Q", "A")
    assert "cell_rise<->cell_fall" in desc and "rise_transition<->fall_transition" in desc
    flat = _flat(L.parse(text))
    keys = set().union(*(_table_keys(flat, "irb_vn_1", "Q", "A", t) for t in
                         ("cell_rise", "cell_fall", "rise_transition", "fall_transition")))
    _check_only(text, new, keys)
    old, dam = _timing(L.parse(text), "irb_vn_1", "Q", "A"), _timing(L.parse(new), "irb_vn_1", "Q", "A")
    for x, y in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
        assert np.array_equal(dam.tables[x].values, old.tables[y].values)
        assert np.array_equal(dam.tables[y].values, old.tables[x].values)
    assert len(new) == len(text)


def test_flip_timing_sense():
    text = _text(ROW_TYP)
    for related, was, now in (("A", "positive_unate", "negative_unate"),
                              ("B", "negative_unate", "positive_unate")):
        new, desc = D.flip_timing_sense(text, "irb_vn_1", "Q", related)
        a, b, changed = _check_only(text, new, {k for k in _flat(L.parse(text))
                                                if k[:2] == ("irb_vn_1", "Q") and k[-1] == "timing_sense"
                                                and k[4] == related})
        assert len(changed) == 1 and [b[k] for k in changed] == [now] and was in desc
        assert _lines_changed(text, new) == 1
    with pytest.raises(LibFileError, match="non_unate"):
        D.flip_timing_sense(text, "irb_vn_1", "V", "A")


def test_hold_to_setup():
    text = _text(ROW_TYP)
    for cell, pin in (("irb_samp_dff_1", "D"), ("irb_shield_1", "P"), ("irb_shield_1", "SIN")):
        new, desc = D.hold_to_setup(text, cell, pin, "CLK")
        flat = _flat(L.parse(text))
        keys = _table_keys(flat, cell, pin, "CLK", "rise_constraint", "hold_rising") | \
            _table_keys(flat, cell, pin, "CLK", "fall_constraint", "hold_rising")
        _check_only(text, new, keys)
        old, dam = L.parse(text), L.parse(new)
        s = _timing(old, cell, pin, "CLK", "setup_rising")
        h = _timing(dam, cell, pin, "CLK", "hold_rising")
        for t in ("rise_constraint", "fall_constraint"):
            assert h.tables[t].at(None, None) == s.tables[t].at(None, None)
        assert _lines_changed(text, new) == 2


def test_shift_constraint_in_file_units():
    text = _text(ROW_TYP)
    new, desc = D.shift_constraint(text, "irb_samp_dff_1", "D", "CLK", "hold_rising",
                                   "fall_constraint", 0.011)
    keys = _table_keys(_flat(L.parse(text)), "irb_samp_dff_1", "D", "CLK", "fall_constraint",
                       "hold_rising")
    a, b, changed = _check_only(text, new, keys)
    assert changed == keys and all(_close(b[k], a[k] + 0.011) for k in changed)
    assert "+11 ps" in desc
    # a ps file: the same 11 ps is 11 file units, read back as 0.011 ns
    ps = _unit_swap(text, 'time_unit : "1ns";', 'time_unit : "1ps";')
    new_ps, _ = D.shift_constraint(ps, "irb_samp_dff_1", "D", "CLK", "setup_rising",
                                   "rise_constraint", -0.011)
    before = _timing(L.parse(ps), "irb_samp_dff_1", "D", "CLK", "setup_rising")
    after = _timing(L.parse(new_ps), "irb_samp_dff_1", "D", "CLK", "setup_rising")
    assert _close(after.tables["rise_constraint"].at(None, None),
                  before.tables["rise_constraint"].at(None, None) - 0.011)


def test_attribute_damage_for_cap_leakage_and_pulse_width():
    text = _text(ROW_TYP)
    new, _ = D.scale_attr(text, "irb_vn_1", "A", "capacitance", 1.11)
    a, b, changed = _check_only(text, new, {("irb_vn_1", "A", "capacitance")})
    assert _close(b[("irb_vn_1", "A", "capacitance")], 0.01102 * 1.11)
    new, _ = D.shift_attr(text, "irb_samp_dff_1", "CLK", "min_pulse_width_high", 0.011)
    _, b, _ = _check_only(text, new, {("irb_samp_dff_1", "CLK", "min_pulse_width_high")})
    assert _close(b[("irb_samp_dff_1", "CLK", "min_pulse_width_high")], 0.1625 + 0.011)
    hbt = _text(HBT_TYP)
    new, _ = D.scale_attr(hbt, "irb_cml_buf", None, "cell_leakage_power", 0.89)
    _, b, _ = _check_only(hbt, new, {("irb_cml_buf", "cell_leakage_power")})
    assert _close(b[("irb_cml_buf", "cell_leakage_power")], 2225.7552e6 * 0.89)


def _group_span(text, cell, pin, kind, related, timing_type=None, table=None):
    """The character span of one timing / internal_power group (or one table in it),
    found with the syntax tree alone."""
    lib = L.library_group(L.parse_groups(text))
    c = [g for g in lib.children("cell") if g.args == [cell]][0]
    p = [g for g in c.children("pin") if pin in g.args][0]
    hits = [g for g in p.children(kind) if g.get("related_pin") == related
            and (timing_type is None or g.get("timing_type") == timing_type)]
    assert len(hits) == 1
    g = hits[0] if table is None else hits[0].children(table)[0]
    return g.start, g.end


def _only_inside(text, new, span):
    s, e = span
    tail = len(text) - e
    assert text[:s] == new[:s] and text[e:] == new[len(new) - tail:]


def test_damage_outside_the_target_is_byte_identical():
    text = _text(ROW_TYP)
    new, _ = D.double_delay(text, "irb_puf_sw_1", "Y1", "S", "cell_fall")
    _only_inside(text, new, _group_span(text, "irb_puf_sw_1", "Y1", "timing", "S", table="cell_fall"))
    new, _ = D.swap_rise_fall(text, "irb_puf_sw_1", "Y1", "S")
    _only_inside(text, new, _group_span(text, "irb_puf_sw_1", "Y1", "timing", "S"))
    new, _ = D.flip_timing_sense(text, "irb_vn_1", "Q", "B")
    _only_inside(text, new, _group_span(text, "irb_vn_1", "Q", "timing", "B"))
    new, _ = D.hold_to_setup(text, "irb_shield_1", "SIN", "CLK")
    _only_inside(text, new, _group_span(text, "irb_shield_1", "SIN", "timing", "CLK", "hold_rising"))
    new, _ = D.double_power(text, "irb_shield_1", "ERR", "RST", "fall_power")
    _only_inside(text, new, _group_span(text, "irb_shield_1", "ERR", "internal_power", "RST",
                                        table="fall_power"))
    new, _ = D.cap_unit_off(text)
    s = text.index("capacitive_load_unit")
    _only_inside(text, new, (s, text.index(";", s)))


@pytest.mark.parametrize("call,match", [
    (lambda t: D.double_delay(t, "nokit_cell", "Q", "A"), "no cell 'nokit_cell'"),
    (lambda t: D.double_delay(t, "irb_vn_1", "Z", "A"), "has no pin 'Z'"),
    (lambda t: D.double_delay(t, "irb_vn_1", "Q", "Z"), "no timing group with a cell_rise"),
    (lambda t: D.double_power(t, "irb_vn_1", "Q", "A", "cell_rise"), "not an internal power table"),
    (lambda t: D.scale_table(t, "irb_samp_dff_1", "D", "CLK", "rise_constraint", 1.1), "give timing_type"),
    (lambda t: D.swap_rise_fall(t, "irb_shield_1", "ERR", "CLK"), "has cell_rise but not cell_fall"),
    (lambda t: D.hold_to_setup(t, "irb_vn_1", "Q", "A"), "no hold_rising/setup_rising"),
    (lambda t: D.flip_timing_sense(t, "irb_samp_dff_1", "D", "CLK"), "no timing_sense"),
    (lambda t: D.scale_table(t, "irb_vn_1", "Q", "A", "cell_rise", 1.0), "changes nothing"),
])
def test_damage_missing_target_raises(call, match):
    with pytest.raises(LibFileError, match=match):
        call(_text(ROW_TYP))


def test_swap_of_equal_tables_raises():
    text = _text(HBT_TYP)
    D.swap_rise_fall(text, "irb_cml_buf", "OUT_P", "IN_P")       # the real file swaps
    tabs = _timing(L.parse(text), "irb_cml_buf", "OUT_P", "IN_P").tables
    ps = {k: f'values ("{tabs[k].at(None, None) * 1e3:.3f}");' for k in tabs}   # the file's ps text
    equal = _unit_swap(text, ps["cell_fall"], ps["cell_rise"])                     # cell_fall = cell_rise
    equal = _unit_swap(equal, ps["fall_transition"], ps["rise_transition"])       # fall = rise transition
    with pytest.raises(LibFileError, match="changes nothing"):
        D.swap_rise_fall(equal, "irb_cml_buf", "OUT_P", "IN_P")
