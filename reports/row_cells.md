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
| (6) Liberty | generator `python -m iris_entropy.rowcells.liberty [--corner NAME]` (see below); run for all 5 corners — see 'Liberty' for what is committed |
| (7) ORFS block `flow/iris_block/` | config/Verilog/SDC + runner `python -m iris_entropy.rowcells.flow_block` + `tests/test_flow_block.py`; see 'Block' |
| (8) datasheets | `python -m iris_entropy.rowcells.datasheet` -> `cells/<cell>/datasheet.md/.png` |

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
| irb_puf_sw_1 | 16 | 11.52 | mux2_1 (4.80) | S=0: Y0=!A0, Y1=!A1; S=1: Y0=!A1, Y1=!A0; both paths TG mux + 1 inverter, mirrored layout |
| irb_vn_1 | 16 | 11.52 | xor2_1 (3.84) | V=A^B, Q=A&!B (combinational) |
| irb_samp_dff_1 | 22 | 20.16 | dfrbpq_1 (12.96) | rising-edge D flop, TG master/slave |
| irb_samp_dff_2 | 24 | 21.12 | dfrbpq_2 | same, double output inverter |
| irb_glitch_1 | 68 | 62.40 | – | sticky FLAG on a VDD dip or spike >= 0.5 V, RST clears (33 of the 68 MOS are hold/kick capacitors) |
| irb_tmon_1 | 38 | 34.56 | – | 7-stage ring + toggle flop, FOUT = f_ring/2 when EN=1 |
| irb_shield_1 | 42 | 34.56 | – | SOUT=P; at CLK rise mis<=SIN^P; sticky ERR, RST clears |

Our cells are 1.5-3x the kit's area: one transistor pair per 0.96 um column, no
split gates, a transmission gate costs two columns. Compaction is future work.

### Measured (ngspice, hand CDL, tt 1.2 V)
* irb_tmon_1 FOUT: 1.177 GHz at -40 °C, 1.156 GHz at 27 °C, 1.120 GHz at 125 °C
  (-0.35 MHz/K, about -300 ppm/K: weak; a user counts FOUT against a reference
  clock). EN=0: no toggling.
* irb_glitch_1 (second design, hand CDL): a -0.5 V dip or +0.5 V spike of 3 ns sets FLAG
  at tt and ss (27, -40*, 125 C) and ff (27, -40, 125 C); +-0.1 V never does; quiet supply
  for 300 ns keeps FLAG low at every corner (*ss -40 C needs 0.6 V). Table with its command:
  cells/irb_glitch_1/datasheet.md (`python -m iris_entropy.rowcells.datasheet --cell irb_glitch_1`).
  **The drawn cell (Magic-extracted) does not meet it yet** -- see the section below.
* irb_vn_1 (Magic-extracted with all parasitic C, tt 27 °C, CLoad 1 fF / slew 20 ps):
  A->V rise 113 ps, fall 108 ps; pin cap A 8.1 fF, B 15.6 fF.
* Resolution time constant of irb_samp_dff: **not measured yet** (needed for the datasheet).

## Session 2 (H5 continued): lean tests, Liberty, block, datasheets

### Test cost (task 1)
`taskset -c 0 .venv/bin/python -m pytest -p no:xdist tests/test_row_*.py`:
42 passed, 1 xfailed in **172 s** before the changes (load ~40 on the 8-core box) and
**188 s** after them at load ~50 (noise dominates; the 2031 s figure was not reproduced
single-core).  The single-core cost is far inside the 12-min share; what costs is kit DRC
(gallery 13-65 s, abutment 23-30 s, depending on load) and the kit LVS of each cell.
Changes (no check weakened): function decks print/max step 5 ps -> 20 ps (outputs are
logic levels sampled at the end of 1 ns steps with 50 ps edges); tmon ring 2 ps -> 5 ps;
the Magic extraction is built once per source state
(`netlist.extracted_cached`: build/rowcells/ext/<cell>/<sha1 of layout.py, CDL, fabric,
magic wrapper>/) and shared by the function tests, Liberty and datasheets.  Every row test
now records `ci_row` / `ci_damage` entries.

### Liberty (task 2)
`iris_entropy/rowcells/liberty.py`, one ngspice run holding many cell copies (own VDD
source each) per measurement, all runs of a corner in parallel (`sim.run_many`):
corners `typ_1p20V_m40C`, `typ_1p20V_27C`, `typ_1p20V_125C` (tt 1.2 V), `slow_1p08V_125C`
(ss 1.08 V), `fast_1p32V_m40C` (ff 1.32 V) -> `lib/iris_entropy_<corner>.lib`.
Extracted netlists (Magic, all parasitic C).  3x3 slew (0.02/0.15/0.6 ns) x load
(1/10/40 fF) NLDM delay + transition + internal energy for the comb arcs (puf_sw 6 arcs,
vn 4, shield P->SOUT); CLK->Q tables and energy for both samp_dff (a first fast CLK pulse
captures a defined 0: the DC start state is arbitrary); shield CLK->ERR (rising_edge) and
RST->ERR (clear); setup/hold rise/fall (bisection on a 7.5 ps grid in -0.30..0.66 ns,
one single-copy run per probe; the value is the smallest grid offset that captures, the
top of the range must capture; issue 7 replaced the earlier coarse 60 ps + 9-point fine
sweep, same grid) for D (samp_dff) and SIN, P (shield); min pulse width high/low
(samp_dff, bisection on a 2.5 ps grid in 0.02..0.66 ns); input pin capacitance; leakage averaged over all static input states
(tmon: EN=0 only).  irb_glitch_1 and irb_tmon_1: pins, capacitance, leakage, no arcs.
Tests `tests/test_liberty.py`: OpenSTA reads all 5 corners; per arc cell one table point
(middle slew/load, typ 27 C) re-simulated with a single copy must be within 10 %; a copy of
the Liberty with that vn_1 cell_rise halved must be caught (> 10 % off).
A first characterisation at typ 27 C (4 cells, before the refactor) gave for irb_samp_dff_1:
setup rise/fall -0.030/0.025 ns, hold rise/fall 0.035/-0.020 ns, min pulse high/low
0.157/0.150 ns, CLK->Q 0.229..0.564 ns, CLK 4.4 fF, D 15.6 fF, leakage 496 pW.

### Block (task 3)
`flow/iris_block/`: `iris_block.v` (every row cell once: tmon FOUT sampled by samp_dff_1,
vn pair into an 8-bit shift register, puf_sw from a counter, shield driven by an LFSR bit,
glitch flag resynchronised by samp_dff_2; kit flops/gates synthesised around them),
`constraint.sdc` (10 ns clock; FOUT and FLAG false paths: asynchronous by design),
`config.mk` (ADDITIONAL_LEFS, ADDITIONAL_TYP/SLOW/FAST_LIBS = our typ 27 C / slow / fast
Liberty, ADDITIONAL_GDS from build/rowcells, DONT_USE_CELLS = our cells, FILL_CELLS =
sg13g2_fill_1/2 only, core 99.84 x 100.08 um in a 140 um die — the platform PDN ring needs
~17 um core-to-die, a 5 um margin failed with PDN-0351; the 89.76 um core failed pin access
(DRT-0073, u_puf/A0) once irb_glitch_1 grew to 62.40 um, at density 0.60 and 0.50).
Runner `iris_entropy/rowcells/flow_block.py` (WORK_HOME=build/flow/iris_block; kit DRC
--no_density on 6_final.gds; `write_cdl -include_fillers` with our CDL + kit stdcell CDL;
kit LVS deep; OpenSTA typ with report_checks through u_vn/V and u_shld/ERR).

**Status at hand-over (honest):**
* **No `lib/*.lib` is committed yet.** The five corners were run in parallel at machine
  load ~140; after 63 min every corner died on the sim's 900 s per-deck limit (an MPW /
  CLK->Q deck).  The same MPW deck alone takes 34 s single-core, so it is load, not
  convergence.  `JOB_TIMEOUT_S = 3600` is now set; run the corners one after another:
  `for c in typ_1p20V_27C slow_1p08V_125C fast_1p32V_m40C typ_1p20V_m40C typ_1p20V_125C;
  do .venv/bin/python -m iris_entropy.rowcells.liberty --corner $c; done`.
  `tests/test_liberty.py` and `tests/test_flow_block.py` fail until those files exist.
* Block trial (`build/flow_trial/`, a pins-only Liberty in build/ used only to check the
  flow/DRC/LVS, never committed): ORFS to 6_final.gds in 30m52s wall at load ~140, about
  2m40s CPU; all 7 row cells placed; **kit DRC (--no_density, --mp=2) 0 violations (78 s)**;
  **kit LVS (deep) match** for iris_block and every master (7 row cells + 13 kit cells)
  once the write_cdl output is followed by the master CDL text (write_cdl writes only the
  top subcircuit; fixed in `flow_block.write_block_cdl`).  The STA step (needs the real
  Liberty) is not run yet.
* Datasheets: all 7 written (`python -m iris_entropy.rowcells.datasheet`).  Kit cell and our
  CDL are pre-layout, our extracted has parasitic C; leakage from a DC op.  E.g. samp_dff_1
  vs dfrbpq_1: area 76.2 vs 49.0 um2, CLK->Q 182/178 ps (CDL), 274/256 ps (extracted) vs
  179/171 ps, leakage 521 vs 534 pW.  The committed .md were written before the header
  was renamed to "delay after 1st / 2nd event"; rerun the command to refresh.
* Glitch dip detection (task 5): not started; still the strict xfail.
* No `make liberty` target: the Makefile is not mine; the command is the Python module.

## Tests (tests/test_row_*.py)
* test_row_rules (1), test_row_function (12 CDL tt/ss + 6 extracted tt+ss + 3 damaged
  puf_sw copies: select tied to VSS, A0/A1 swapped, inner node m0 cut — each caught by
  the vector set), test_row_layout (DRC of all cells in one gallery GDS, abutment DRC,
  7 x kit LVS + Magic/Netgen, 7 LEF bit-for-bit, LVS catching a cut (Metal2 removed),
  XOR against every kit cell), test_row_analog (tmon; glitch: dip/spike at tt and ss, sub-threshold dips, quiet supply at 125 C, RST clear; extracted-netlist glitch strict xfail).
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

## Session 3 (issue 6 helper): Liberty committed, symmetric PUF switch

### Liberty generated (all 5 corners)
`taskset -c 4-7 .venv/bin/python -m iris_entropy.rowcells.liberty` (4 cores, machine load
~25-33 from other sessions): 52.9 min wall for the five corners one after another —
typ_1p20V_m40C 854 s, typ_1p20V_27C 755 s, typ_1p20V_125C 621 s, slow_1p08V_125C 448 s,
fast_1p32V_m40C 494 s.  New: `--cell NAME` re-characterises only that cell and replaces
its group in the existing files (every other cell's text is left byte-identical); the
redesigned irb_puf_sw_1 took 18-125 s per corner that way (load-dependent).  tests/test_liberty.py: OpenSTA
reads all 5 corners; the re-simulated middle point of one arc per cell (single copy,
typ 27 C) agrees with the committed tables (worst < 0.05 %: same decks, one copy instead of
nine); the halved vn_1 cell_rise is caught (50 % off).

### irb_puf_sw_1 redesigned: both paths the same stages (task: 0 % PUF uniqueness)
Before, path 1 (to Y1) was TG mux + 3 inverters and path 0 TG mux + 1 inverter, so every
stage skewed the race by ~50 ps and the challenge, not mismatch, decided it.  Now both paths
are a TG mux + one inverter (same devices); the select inverter is split in two parallel
halves, one at each end, and the cell is placed and routed by hand
(`cells/irb_puf_sw_1/layout.py`) as a mirror image about its centre column (A0<->A1,
m0<->m1, Y0<->Y1), input tracks of equal length with one full-length static neighbour each.
Straight and cross stay distinct routes (S=0: Y0=!A0, Y1=!A1; S=1: Y0=!A1, Y1=!A0).
16 MOS, 11.52 um wide (was 18 MOS, 13.44 um).  Kit DRC 0, kit LVS and Magic/Netgen match,
function tests tt/ss pass, LEF regenerated, datasheet regenerated, Liberty regenerated for
all 5 corners (`--cell irb_puf_sw_1`).  Pin access: the block router runs Metal2
vertically, so each signal pin keeps Metal1 under a Metal2 grid point with none of our
Metal2 between it and the cell edge (a first hand layout with Metal2 tracks over every
pin failed ORFS with DRT-0073 "No access point for u_puf/A0"; see layout.py).

Nominal top (to Y0) minus bottom (to Y1) delay of the middle stage of a three-stage chain
(`python -m iris_entropy.rowcells.puf_skew`, Magic-extracted netlist, tt 1.2 V, 27 C;
S=0 top=A0->Y0 / bottom=A1->Y1, S=1 top=A1->Y0 / bottom=A0->Y1):

| S | step | before ps | after ps |
|---|---|---|---|
| 0 straight | fall | -53.00 | +0.28 |
| 0 straight | rise | -53.14 | +0.21 |
| 1 cross | fall | -45.85 | -0.13 |
| 1 cross | rise | -51.36 | -0.08 |

Hand CDL: 0.00 ps in all four (exactly symmetric).  The stage delay is ~108-123 ps, so the
residual is < 0.3 %.  `tests/test_row_puf_sw.py` checks |top - bottom| <= 1 ps on the
extracted and on the CDL netlist, and that a copy with two extra inverters on path 1 is
caught (52.7 ps).  reports/puf.md and the comment in tests/test_puf_sim.py (not mine, not
regenerated here) still describe the old cell.

### irb_glitch_1: second design (circuit works; drawn cell not yet)
First design (findings kept short): one hold node R supplied its own RSTB inverter, so R sat
0.1-0.3 V under VDD after RST; a dip never gave MPD |Vgs| > Vt, a +0.5 V spike failed at ss,
and at ff 125 C / tt 125 C / ff 27 C a QUIET supply set FLAG within 30 ns..1 us (MPS in
subthreshold charged the floating X).
Second design (cells/irb_glitch_1/irb_glitch_1.cdl, comments there):
* two references: RD (dips) sampled by MPR whose gate RSTB is charged from VDD through a PMOS
  diode (blocks in a dip) and topped up from RD after a delayed RST (RSTD), then kicked
  ABOVE VDD by KU = !RSTD through 8 MOS capacitors; RS (spikes) sampled by a switch with a
  VDD-domain gate (off in a spike) and kicked BELOW VDD by RSTD falling (3 capacitors);
* X is read by NMOS gates only (3 x MNI into XB against a 5-PMOS keeper, Q = !XB), so X is
  not coupled to VDD through PMOS gates;
* a 2-NMOS diode on X drains the sensors' subthreshold current: without it any offset of
  RD/RS from VDD set FLAG on a quiet supply within 300 ns at ff 27/125 C and tt 125 C.
Hand-CDL results (tests in tests/test_row_analog.py; all-corner table in the datasheet):
thresholds at tt 27 C between 0.4 and 0.5 V (dip) and 0.3-0.4 V (spike), 1 ns wide
+-0.5 V events set FLAG; ss -40 C needs 0.6 V.  Smaller capacitor sets (RD 10 / kick 5,
RD 8 / kick 4) lose the dip at tt and ss -- the capacitors are why the cell is 62.4 um wide.
**Open: the drawn cell.**  DRC 0, kit LVS and Magic/Netgen match, abutment clean, function
vectors pass on the extracted netlist -- but on the Magic-extracted netlist (all parasitic C)
a 0.5 V dip or spike does not set FLAG at tt or ss (only ff 125 C; strict xfail
`test_glitch_extracted_dip_and_spike_set_flag`, table in the datasheet).  Measured: X carries
~12 fF of wiring C (3.4 fF of it to RST) against ~4 fF of devices, RS ~7 fF, and RD is
coupled to VDD so strongly that a -0.5 V dip pulls it from 1.33 to 1.1 V within 0.2 ns.
A locality-first placement (X span 43 -> 12 um) did not help (tried, not kept).  Next:
draw the sense core (MPS, MPD, MNX, MNL, MNI, RS/RD switches) as one compact group with
X on short Metal1, the RD/RS capacitors beside it, and shield RD from the VDD rail, or
put the hold capacitors on MIM.
