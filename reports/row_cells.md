# Row cells (issue #6) — status report

Seven CMOS row cells for the sg13g2 row, drawn by our own placer/router on a row
fabric whose rules are measured from the shipped cells by script.

## What is done and tested

| step | state |
|---|---|
| (1) row rules measured by script (`iris_entropy/rowcells/row_rules.py`) | done; `tests/test_row_rules.py` |
| (2) hand CDL + Verilog (specify blocks, UDP flop) for all 7 cells; ngspice vs Verilog | done for the 6 logic cells at tt 1.2 V and ss 1.08 V |
| (3) layout (gdstk, `cells/<cell>/layout.py` -> `rowcells/row_layout.py`) | all 7: kit DRC 0, kit LVS match, Magic+Netgen match |
| (4) LEF (`rowcells/lef_writer.py`, committed in `cells/<cell>/`) | done, regenerated bit-for-bit in the suite |
| (5) abutment array DRC | done: each cell x2 between inv_1, nand2_1, dfrbpq_1, fill_1; normal row, flipped row on it, normal row on that: kit DRC 0 |
| (6) Liberty | **not done**: characteriser written (`rowcells/liberty.py`), comb. NLDM tables run once for irb_vn_1 at tt/27 °C; no `lib/*.lib` written yet |
| (7) ORFS block `flow/iris_block/` | **not started** |
| (8) datasheets | **not written** |

Row rules measured from the kit (`python -m iris_entropy.rowcells.row_rules`):
height 3.78, CoreSite 0.48, Metal1 rails 0.44 centred on both edges, tie Activ
-0.15..0.15 (mirrored at the top), tie pSD -0.18..0.18, PMOS pSD 1.76..3.60,
NWell 1.75..4.17, pSD/NWell overhang 0.07/0.24, tie contacts every 0.48 from x=0.16.
Every cell carries the full-width P+ tie under VSS and N+ tie under VDD.

### Fabric (row_layout.py)
Columns every 0.48 um (source/drain contacts on even, gates on odd columns); NMOS
W 0.74 / PMOS W 1.12, L 0.13 (the kit inv_1 sizes); Metal1 vertical and Metal2
horizontal on a 0.48 x 0.42 grid with a line-end rule (no two nets on neighbouring
grid points along a layer); Dijkstra maze router with net-order rip-up; greedy
diffusion-sharing placement tried from every start unit. Pins on Metal1 + Metal1.pin,
labels on 8/25, prBoundary 189/4. H1's MOS primitives had not landed, so the row
MOS are drawn by the fabric itself (to be switched once `devices/` has sg13_lv_*).

### Cells (width x 3.78 um; nearest kit cell width for comparison)
| cell | MOS | width um | kit neighbour (width) | function |
|---|---|---|---|---|
| irb_puf_sw_1 | 18 | 13.44 | mux2_1 (4.80) | S=0: Y0=!A0, Y1=!A1; S=1: Y0=!A1, Y1=!A0; path 1 has 2 extra inverters |
| irb_vn_1 | 16 | 11.52 | xor2_1 (3.84) | V=A^B, Q=A&!B (combinational) |
| irb_samp_dff_1 | 22 | 20.16 | dfrbpq_1 (12.96) | rising-edge D flop, TG master/slave |
| irb_samp_dff_2 | 24 | 21.12 | dfrbpq_2 | same, double output inverter |
| irb_glitch_1 | 22 | 16.32 | – | sticky FLAG on supply event, RST clears |
| irb_tmon_1 | 38 | 34.56 | – | 7-stage ring + toggle flop, FOUT = f_ring/2 when EN=1 |
| irb_shield_1 | 42 | 34.56 | – | SOUT=P; at CLK rise mis<=SIN^P; sticky ERR, RST clears |

Our cells are 1.5-3x the kit's area: one transistor pair per 0.96 um column, no
split gates, a transmission gate costs two columns. Compaction is future work.

### Measured (ngspice, hand CDL, tt 1.2 V)
* irb_tmon_1 FOUT: 1.177 GHz at -40 °C, 1.156 GHz at 27 °C, 1.120 GHz at 125 °C
  (-0.35 MHz/K, about -300 ppm/K: weak; a user counts FOUT against a reference
  clock). EN=0: no toggling.
* irb_glitch_1: a +0.5 V, 3 ns VDD spike sets FLAG; +0.1 V does not; **a VDD dip is
  not detected** (dips of -0.2..-0.6 V, 0.1..3 ns all leave FLAG=0): the hold node R
  sits ~0.3 V under VDD after reset (charge sharing with RSTB) so the dip comparator
  MPD never gets |Vgs| > Vt. Recorded as a strict xfail test. Redesign needed.
* irb_vn_1 (Magic-extracted with all parasitic C, tt 27 °C, CLoad 1 fF / slew 20 ps):
  A->V rise 113 ps, fall 108 ps; pin cap A 8.1 fF, B 15.6 fF.
* Resolution time constant of irb_samp_dff: **not measured yet** (needed for the datasheet).

## Tests (tests/test_row_*.py)
* test_row_rules (1), test_row_function (12 CDL tt/ss + 6 extracted tt+ss + 3 damaged
  puf_sw copies: select tied to VSS, A0/A1 swapped, inner node m0 cut — each caught by
  the vector set), test_row_layout (DRC of all cells in one gallery GDS, abutment DRC,
  7 x kit LVS + Magic/Netgen, 7 LEF bit-for-bit, LVS catching a cut (Metal2 removed),
  XOR against every kit cell), test_row_analog (tmon, glitch spike, glitch dip xfail).
* 40 tests of rules/function/layout passed in 256 s wall on 8 workers while the machine
  was at load ~30 (other engineers); single runs alone: a function check 0.5-2.5 s,
  a cell DRC 18-36 s, the gallery / abutment DRC ~40 s each, LVS 5-10 s, Magic LVS <1 s.
  Estimated single-core total ~4-5 min on an idle machine.
* Damage case "Liberty delay halved" not implemented (no Liberty yet).

## What remains
1. Glitch sensor: working dip detection (reference hold without charge sharing) and a
   stated threshold/width table.
2. Liberty writer + runs at the 5 corners (tt -40/27/125, ss 1.08 V 125 °C, ff 1.32 V
   -40 °C) into `lib/`; setup/hold/min-pulse bisection is coded in liberty.py but unrun;
   OpenSTA read test; halved-delay damage test. Note: one 12-deck corner run took 170 s
   at load 30 — budget needs fewer points or a cached build step.
3. ORFS block `flow/iris_block/`, its DRC/LVS.
4. Datasheets (kit-cell comparison in the same ngspice run), samp_dff tau.
5. Area compaction (split gates, shared TG columns).
