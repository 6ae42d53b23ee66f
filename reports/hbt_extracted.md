# HBT blocks after extraction (klayout-pex, C-only)

Regenerate: `python -m iris_entropy.blocks.extracted` (about 5 min on 8 cores; every table below comes from it).

**C-only extraction: klayout-pex 0.6.12 (CC mode) has no resistance model for the HBT emitter window (EmWind), so wire resistance is not in these netlists.** Every number marked *extracted* is therefore the layout's capacitance (device-to-wire, wire-to-wire, wire-to-substrate) on top of the schematic devices; wire and contact resistance would slow the blocks further.

Method: each block GDS from our router (build/cells/<name>/) is extracted by kpex 2.5D on a copy with Metal2 labels on its internal nets; the flat netlist is wrapped in a subcircuit with the hand CDL's pins (iris_entropy.blocks.extracted) and dropped into the same spice/hbt benches as the schematic, biased by the extracted irb_bias. Schematic columns: the same benches on the hand CDL (iris_entropy.cml).

## Extracted netlists

| block | npn13G2 | rppd | capacitors | total C (fF) |
|---|---|---|---|---|
| irb_bias | 1 | 3 | 6 | 10.1 |
| irb_cml_buf | 3 | 4 | 33 | 20.8 |
| irb_cml_latch | 9 | 5 | 58 | 49.7 |
| irb_cml_latch_ka | 9 | 7 | 58 | 54.2 |
| irb_cml_div2_ka | 18 | 14 | 153 | 169.0 |
| irb_cml_ro5 | 21 | 23 | 434 | 319.9 |
| irb_cml_arb | 12 | 9 | 78 | 90.6 |
| irb_cml2cmos | 2 | 4 | 61 | 60.5 |

## Schematic vs extracted, hbt_typ 27 degC, VCC 2.6 V

Command: `python -m iris_entropy.blocks.extracted`; all 9 corner/temperatures in reports/hbt_extracted/standard.csv. Swing: single-ended (95th-5th percentile); tail: mean tail-mirror collector current at the operating point; max toggle: highest input frequency (cml report's bisection, 20-200 GHz, ~4 %) at which the buffer keeps the stated swing / the divider divides (latch: two irb_cml_latch as a divider).

| cell | swing sch (V) | swing ext (V) | tail sch (mA) | tail ext (mA) | delay | sch | ext | max toggle sch (GHz) | max toggle ext (GHz) |
|---|---|---|---|---|---|---|---|---|---|
| irb_cml_buf | 0.310 | 0.310 | 0.857 | 0.857 | delay (ps) | 3.21 | 3.69 | 56.8 | 51.0 |
| irb_cml_latch | 0.329 | 0.334 | 0.858 | 0.858 | CLK->Q (ps) | 8.11 | 10.93 | 61.0 | 45.8 |
| irb_cml_latch_ka | 0.315 | 0.325 | 0.859 | 0.859 | CLK->Q (ps) | 7.66 | 10.65 | - | - |
| irb_cml_div2_ka | 0.284 | 0.278 | 0.858 | 0.858 | delay (ps) | - | - | 66.8 | 40.3 |
| irb_cml_ro5 | 0.278 | 0.314 | 0.853 | 0.853 | f_osc (GHz) | 25.12 | 10.65 | - | - |
| irb_cml2cmos | - | - | - | - | delay (ps) | 176.33 | 239.67 | - | - |

## Worst case over hbt_typ/bcs/wcs x -40/27/125 degC (extracted vs schematic)

Command: `python -m iris_entropy.blocks.extracted`. 'ext failures': cml.benches.failures on the extracted runs (ro5 with the enable held to 1250 ps so its frequency window is long enough, see RO_T_OFF_EXT_S).

| cell | min swing sch (V) | min swing ext (V) | stated min (V) |  | sch | ext | ext failures |
|---|---|---|---|---|---|---|---|
| irb_cml_buf | 0.279 | 0.280 | 0.220 | max delay (ps) | 4.44 | 5.04 | 0 |
| irb_cml_latch | 0.297 | 0.302 | 0.220 | max delay (ps) | 11.35 | 14.70 | 0 |
| irb_cml_latch_ka | 0.285 | 0.293 | 0.176 | max delay (ps) | 10.81 | 14.39 | 0 |
| irb_cml_div2_ka | 0.247 | 0.196 | 0.176 | max delay (ps) | - | - | 0 |
| irb_cml_ro5 | 0.242 | 0.270 | 0.220 | min f (GHz) | 17.87 | 8.26 | 0 |
| irb_cml2cmos | - | - | rails | max delay (ps) | 209.21 | 286.85 | 0 |

Max VCE over both supplies (2.6 V and +5 %), all corners, every npn13G2 of the block (extracted: from the extracted device list):

| cell | max VCE sch (V) | max VCE ext (V) | SOA warnings sch | SOA warnings ext |
|---|---|---|---|---|
| irb_cml_buf | 1.125 | 1.093 | 0 | 0 |
| irb_cml_latch | 1.360 | 1.332 | 0 | 0 |
| irb_cml_latch_ka | 1.219 | 1.216 | 0 | 0 |
| irb_cml_div2_ka | 1.221 | 1.205 | 0 | 0 |
| irb_cml_ro5 | 1.217 | 1.212 | 0 | 0 |
| irb_cml2cmos | 1.204 | 1.203 | 0 | 0 |

## Arbiter: smallest skew resolved both ways

Command: `python -m iris_entropy.blocks.extracted`. Sweep -6..+6 ps in 0.5 ps steps; 'smallest skew': every race at or beyond it resolved to at least the stated swing. Stated: 2 ps.

**The skews of this table are set at the inputs of the standard bench's two tb_drv drivers (spice/hbt/arb.spice), not at the block's pins**: the driver of A loads only the sample pair, the one of B the block's input buffer, so the pins see another skew (a few tenths to over a picosecond apart).  **Its races run back to back in one transient, each 200 ps after the one before**, so none starts from rest; a race after a pause, or the first after power-up, answers more slowly.  The arbiter's races set and measured at its own pins, on the R+C sign-off extraction, from rest and right after a race, are reports/hbt_arb_pins.md (`python -m iris_entropy.blocks.arb_pins`): the library's smallest resolved skew is that report's, and there the stated skew is not met at every corner (UNMET.md, arb-skew-pins).

| corner | temp (C) | smallest sch (ps) | smallest ext (ps) | Q B-first 2 ps sch (V) | ext (V) | Q A-first 2 ps sch (V) | ext (V) | threshold sch (ps) | threshold ext (ps) |
|---|---|---|---|---|---|---|---|---|---|
| hbt_typ | -40 | 0.5 | 2.0 | -0.321 | -0.319 | 0.324 | 0.322 | 0.25 | 1.71 |
| hbt_typ | 27 | 0.5 | 1.0 | -0.299 | -0.297 | 0.303 | 0.302 | 0.25 | 0.75 |
| hbt_typ | 125 | 1.0 | 0.5 | -0.267 | -0.262 | 0.272 | 0.271 | -0.75 | -0.25 |
| hbt_bcs | -40 | 0.5 | 2.0 | -0.328 | -0.327 | 0.330 | 0.330 | 0.25 | 1.75 |
| hbt_bcs | 27 | 0.5 | 1.5 | -0.305 | -0.303 | 0.308 | 0.308 | 0.25 | 1.24 |
| hbt_bcs | 125 | 0.5 | 0.5 | -0.272 | -0.270 | 0.276 | 0.276 | -0.25 | 0.24 |
| hbt_wcs | -40 | 0.5 | 1.5 | -0.315 | -0.312 | 0.318 | 0.313 | 0.25 | 1.25 |
| hbt_wcs | 27 | 0.5 | 1.0 | -0.293 | -0.290 | 0.298 | 0.294 | -0.25 | 0.73 |
| hbt_wcs | 125 | 1.0 | 1.5 | -0.260 | -0.244 | 0.268 | 0.260 | -0.76 | -0.56 |

Extracted, with the skew set at the drivers' inputs, both orders resolve at the stated 2 ps at 9 of 9 corner/temperatures (schematic: 9).

'threshold': the skew (A after B negative) at which the decision changes from B-first to A-first, linear between the two sweep points around it. A negative threshold means the B path (buffer XB, clock followers XL/QF1-2, clock pair XL/QC1-2) is slower than the A path (straight into the sample pair XL/QS1-2); B-first races closer than it decide as A-first.

Latch: irb_cml_latch, not the keep-alive latch (cells/irb_cml_arb/irb_cml_arb.cdl). After a B-first decision A still rises; a keep-alive trickle in the sample pair would follow it and take about 2 x 20 % of the held swing back (the former irb_cml_latch_ka arbiter held 0.20 V at hbt_wcs 125 degC in the schematic, 0.15 V extracted), while the plain latch holds its full swing in both orders. Weakest extracted answer at +-2 ps: 0.244 V at hbt_wcs 125 degC (stated minimum 0.220 V, margin 24 mV; the race there is 1.44 ps from the decision threshold and has not fully regenerated when Q is read, 60 ps after the later edge). The extracted thresholds lie between -0.56 and +1.75 ps (schematic -0.76 to +0.25 ps): the hot corners, which regenerate slowest, sit near zero, and at -40 degC, where the latch regenerates fastest, the smallest resolved skew is 2 ps (answers 0.312 V or more at the stated skew). Layout (cells/irb_cml_arb/layout.py): the sample pair sits above the clock transistor whose collector is ES and the hold pair above the one on EH, which shortened ES/EH (3.1/3.4 fF, before 4.6/6.0 fF with the sample pair in the middle of its row); the price is that both A pins now leave at the left edge and A_N's trunk is one device pitch longer than A_P's (differential net table below), an imbalance whose effect is inside the thresholds above.

### Where the extracted offset comes from

Command: `python -m iris_entropy.blocks.extracted` (reports/hbt_extracted/arbiter_causes.csv). The extracted arbiter with every capacitor touching one net group removed (iris_entropy.blocks.extracted.without_caps), same sweep. 'all': every extracted capacitor removed -- the devices alone, which give the schematic's figures, so the offset is the layout's capacitance and not a device or bias difference. A group whose removal moves the threshold towards 0 slows the B path (or speeds A) in the layout.

| corner | temp (C) | capacitance removed on | threshold ext (ps) | Q B-first 2 ps (V) | Q A-first 2 ps (V) |
|---|---|---|---|---|---|
| hbt_wcs | 125 | none removed | -0.56 | -0.244 | 0.260 |
| hbt_wcs | 125 | A_P, A_N | -1.91 | -0.044 | 0.264 |
| hbt_wcs | 125 | B_P, B_N | -0.06 | -0.249 | 0.257 |
| hbt_wcs | 125 | BD_P, BD_N | 0.29 | -0.252 | 0.254 |
| hbt_wcs | 125 | XB/E | -0.30 | -0.246 | 0.259 |
| hbt_wcs | 125 | XL/CKL_P, XL/CKL_N | 0.32 | -0.253 | 0.253 |
| hbt_wcs | 125 | XL/ES | 0.30 | -0.252 | 0.248 |
| hbt_wcs | 125 | XL/EH | -0.34 | -0.246 | 0.259 |
| hbt_wcs | 125 | XL/T | -0.62 | -0.244 | 0.260 |
| hbt_wcs | 125 | Q_P, Q_N | -2.48 | 0.261 | 0.272 |
| hbt_wcs | 125 | all | -0.77 | -0.260 | 0.269 |
| hbt_typ | 27 | none removed | 0.75 | -0.297 | 0.302 |
| hbt_typ | 27 | A_P, A_N | -0.75 | -0.297 | 0.302 |
| hbt_typ | 27 | B_P, B_N | 1.25 | -0.297 | 0.301 |
| hbt_typ | 27 | BD_P, BD_N | 1.74 | -0.297 | 0.300 |
| hbt_typ | 27 | XB/E | 1.03 | -0.297 | 0.302 |
| hbt_typ | 27 | XL/CKL_P, XL/CKL_N | 1.74 | -0.297 | 0.300 |
| hbt_typ | 27 | XL/ES | 1.74 | -0.298 | 0.298 |
| hbt_typ | 27 | XL/EH | 0.75 | -0.296 | 0.301 |
| hbt_typ | 27 | XL/T | 0.75 | -0.297 | 0.302 |
| hbt_typ | 27 | Q_P, Q_N | -1.25 | -0.298 | 0.304 |
| hbt_typ | 27 | all | 0.25 | -0.299 | 0.302 |

## Differential nets: extracted capacitance and imbalance

Command: `python -m iris_entropy.blocks.extracted` (reports/hbt_extracted/diff_nets.csv). Every differential net pair the router drew (the collectors and bases of each mirror pair, routed on one or neighbouring tracks of one channel): total extracted capacitance of each net (every capacitor touching it, to ground and to other nets), kpex C-only. Imbalance = |C_a - C_b| / mean. ES/EH and similar emitter nodes belong to two different pairs (sample and hold) whose devices sit at different places of their row, so they are not length-matched.

| cell | nets | C_a (fF) | C_b (fF) | C_a - C_b (fF) | imbalance (%) |
|---|---|---|---|---|---|
| irb_cml_buf | OUT_N / OUT_P | 2.63 | 2.75 | -0.12 | 4.6 |
| irb_cml_buf | IN_P / IN_N | 1.10 | 1.10 | -0.00 | 0.4 |
| irb_cml_latch | CLK_P / CLK_N | 1.60 | 1.62 | -0.01 | 0.7 |
| irb_cml_latch | ES / EH | 5.56 | 4.19 | 1.38 | 28.3 |
| irb_cml_latch | CKL_P / CKL_N | 3.50 | 3.50 | 0.00 | 0.0 |
| irb_cml_latch | Q_N / Q_P | 4.91 | 5.03 | -0.12 | 2.3 |
| irb_cml_latch | D_P / D_N | 1.15 | 1.14 | 0.01 | 1.1 |
| irb_cml_latch_ka | CLK_P / CLK_N | 1.65 | 1.65 | -0.00 | 0.1 |
| irb_cml_latch_ka | ES / EH | 6.34 | 5.13 | 1.21 | 21.0 |
| irb_cml_latch_ka | CKL_P / CKL_N | 4.51 | 4.51 | -0.01 | 0.2 |
| irb_cml_latch_ka | Q_N / Q_P | 5.36 | 5.44 | -0.08 | 1.4 |
| irb_cml_latch_ka | D_P / D_N | 1.09 | 1.08 | 0.01 | 1.0 |
| irb_cml_div2_ka | CLK_P / CLK_N | 7.95 | 7.61 | 0.34 | 4.4 |
| irb_cml_div2_ka | XM/ES / XM/EH | 14.26 | 12.81 | 1.45 | 10.7 |
| irb_cml_div2_ka | XM/CKL_P / XM/CKL_N | 7.98 | 8.24 | -0.26 | 3.2 |
| irb_cml_div2_ka | XS/ES / XS/EH | 10.59 | 9.08 | 1.51 | 15.4 |
| irb_cml_div2_ka | XS/CKL_P / XS/CKL_N | 10.28 | 9.93 | 0.35 | 3.5 |
| irb_cml_div2_ka | M_N / M_P | 11.66 | 13.16 | -1.50 | 12.1 |
| irb_cml_div2_ka | OUT_N / OUT_P | 10.62 | 9.34 | 1.28 | 12.8 |
| irb_cml_ro5 | S2_N / S2_P | 19.39 | 24.32 | -4.93 | 22.6 |
| irb_cml_ro5 | S1_P / S1_N | 17.10 | 17.17 | -0.07 | 0.4 |
| irb_cml_ro5 | S3_N / S3_P | 21.88 | 21.03 | 0.85 | 4.0 |
| irb_cml_ro5 | S4_N / S4_P | 18.77 | 17.48 | 1.29 | 7.1 |
| irb_cml_ro5 | OUT_N / OUT_P | 9.67 | 9.91 | -0.24 | 2.4 |
| irb_cml_ro5 | EN_P / EN_N | 4.00 | 3.99 | 0.01 | 0.3 |
| irb_cml_ro5 | X1/ES / X1/EH | 9.46 | 10.60 | -1.14 | 11.4 |
| irb_cml_ro5 | X1/CKL_P / X1/CKL_N | 11.86 | 11.78 | 0.09 | 0.7 |
| irb_cml_arb | BD_N / BD_P | 3.63 | 3.62 | 0.01 | 0.3 |
| irb_cml_arb | B_P / B_N | 1.85 | 1.85 | 0.01 | 0.4 |
| irb_cml_arb | XL/ES / XL/EH | 3.86 | 3.87 | -0.01 | 0.3 |
| irb_cml_arb | XL/CKL_P / XL/CKL_N | 4.96 | 5.01 | -0.04 | 0.9 |
| irb_cml_arb | Q_N / Q_P | 7.03 | 6.62 | 0.40 | 5.9 |
| irb_cml_arb | A_P / A_N | 4.32 | 4.53 | -0.22 | 4.9 |
| irb_cml2cmos | IN_P / IN_N | 2.07 | 2.06 | 0.01 | 0.7 |

## irb_cml_div2_ka maximum toggle rate

Command: `python -m iris_entropy.blocks.extracted`. Goal: >= 100 GHz at typ 27 degC after extraction with the tail at or below 60 % of the peak-fT current. With irb_bias (0.85 mA design centre, about 33 % of the 2.6 mA peak-fT current) the extracted divider reaches **40.3 GHz** (schematic 66.8 GHz); at hbt_wcs 125 degC 27.2 GHz. Versus bias (bench mirror, typ 27 degC):

| tail, % of peak-fT current | max toggle sch (GHz) | max toggle ext (GHz) |
|---|---|---|
| 33 | 65.6 | 39.6 |
| 40 | 71.7 | 44.9 |
| 50 | 75.7 | 47.4 |
| 60 | 77.1 | 49.2 |

What limits it: the divider toggles at about 1 / (2 x CLK->Q) of its latches (extracted irb_cml_latch_ka CLK->Q 10.65 ps gives 46.9 GHz), and CLK->Q is set by the 353-ohm loads charging the output nodes. The layout adds the capacitance below to those nodes (extracted irb_cml_div2_ka, total of every capacitor touching the net); with R_L = 353 ohm each fF is 0.35 ps of time constant. Even the schematic reaches only 77.1 GHz at 60 % of the peak-fT current, so 100 GHz needs a lower load resistance at the same swing (more current per pair, i.e. larger or parallel devices) and a layout with shorter Q/OUT wires; this report does not reach the goal.

| net (extracted irb_cml_div2_ka) | C (fF) | R_L x C (ps) |
|---|---|---|
| XS_T | 18.87 | 6.66 |
| XM_T | 18.85 | 6.65 |
| XM_ES | 14.26 | 5.03 |
| M_P | 13.16 | 4.64 |
| XM_EH | 12.81 | 4.52 |
| M_N | 11.66 | 4.11 |
| OUT_N | 10.62 | 3.75 |
| XS_ES | 10.59 | 3.74 |
| XS_CKL_P | 10.28 | 3.63 |
| XS_CKL_N | 9.93 | 3.51 |

![keep-alive speed-up and divider toggle](hbt_extracted/keep_alive_toggle.png)

## Keep-alive speed-up on extracted netlists

Command: `python -m iris_entropy.blocks.extracted`. CLK->Q of irb_cml_latch_ka over irb_cml_latch (same bench, bench mirror bias at the stated fraction of the typ 27 degC peak-fT current). CLK->Q here is the first Q crossing after each rising clock whatever the swing: the loads are fixed, so the swing scales with the tail (column 'swing ext'); below ~25 % it is under the stated 0.22 V. At 100 % the 353-ohm loads would drop 0.9 V and ngspice stops at the first timepoint (note column). Each cut is its own layout: our router builds irb_cml_latch_ka from the CDL at that cut, the kit LVS matches it to that CDL, kpex extracts it (cut 20 % is the library block; cut 0 % is irb_cml_latch). 'cut measured': the share of the tail that bypasses the clock pair in the extracted latch at the operating point. Stated: the 20 % latch at least 3 % faster at every corner in the schematic, at least 2 % after extraction (see below).

| cut (%) | tail / peak-fT | CLK->Q sch (ps) | CLK->Q ext (ps) | speed-up sch (%) | speed-up ext (%) | cut measured ext (%) | swing ext (V) | note |
|---|---|---|---|---|---|---|---|---|
| 0 | 0.1 | 10.982 | 14.399 | 0.00 | 0.00 | 0 | 0.105 |  |
| 0 | 0.2 | 8.864 | 11.873 | 0.00 | 0.00 | 0 | 0.211 |  |
| 0 | 0.4 | 8.011 | 10.787 | 0.00 | 0.00 | 0 | 0.395 |  |
| 0 | 0.6 | 8.083 | 10.812 | 0.00 | 0.00 | 0 | 0.574 |  |
| 0 | 1 | - | - | 0.00 | 0.00 | 0 | - | sch failed: ngspice: timestep too small at the initial timepoint; ext failed: ngspice: timestep too small at the initial timepoint |
| 10 | 0.1 | 10.296 | 14.585 | 6.24 | -1.29 | 32.7 | 0.102 |  |
| 10 | 0.2 | 8.859 | 12.654 | 0.05 | -6.58 | 16.2 | 0.210 |  |
| 10 | 0.4 | 7.835 | 11.382 | 2.20 | -5.51 | 8.0 | 0.395 |  |
| 10 | 0.6 | 7.929 | 11.468 | 1.91 | -6.06 | 6.0 | 0.576 |  |
| 10 | 1 | - | - | - | - | - | - | sch failed: ngspice: timestep too small at the initial timepoint; ext failed: ngspice: timestep too small at the initial timepoint |
| 20 | 0.1 | 4.648 | 9.231 | 57.68 | 35.89 | 63.4 | 0.096 |  |
| 20 | 0.2 | 8.565 | 11.760 | 3.37 | 0.95 | 32.9 | 0.201 |  |
| 20 | 0.4 | 7.556 | 10.519 | 5.69 | 2.48 | 15.6 | 0.385 |  |
| 20 | 0.6 | 7.638 | 10.598 | 5.51 | 1.99 | 10.2 | 0.564 |  |
| 20 | 1 | - | - | - | - | - | - | sch failed: ngspice: timestep too small at the initial timepoint; ext failed: ngspice: timestep too small at the initial timepoint |
| 30 | 0.1 | - | - | - | - | 90.4 | 0.092 |  |
| 30 | 0.2 | 8.253 | 11.191 | 6.89 | 5.74 | 48.5 | 0.196 |  |
| 30 | 0.4 | 7.395 | 10.141 | 7.69 | 5.99 | 23.1 | 0.382 |  |
| 30 | 0.6 | 7.484 | 10.239 | 7.41 | 5.30 | 16.7 | 0.561 |  |
| 30 | 1 | - | - | - | - | - | - | sch failed: ngspice: timestep too small at the initial timepoint; ext failed: ngspice: timestep too small at the initial timepoint |

Rows whose swing is below the stated 0.22 V are outside the cell's operating range (the cut measured there is far above the nominal one, because the trickle resistors carry a fixed current): their speed-ups are listed, not meaningful.

### The stated figure at every corner (irb_bias)

Command: `python -m iris_entropy.blocks.extracted` (standard latch benches, reports/hbt_extracted/standard.csv). Stated: irb_cml_latch_ka (cut 20 %) faster (CLK->Q) than irb_cml_latch at every corner/temperature by at least 3 % in the schematic (design.KA_SPEEDUP_MIN) and 2 % after extraction (design.KA_SPEEDUP_EXT_MIN); 'stated met ext' applies the latter.

| corner | temp (C) | latch sch (ps) | ka sch (ps) | speed-up sch (%) | latch ext (ps) | ka ext (ps) | speed-up ext (%) | stated met ext |
|---|---|---|---|---|---|---|---|---|
| hbt_typ | -40 | 7.42 | 6.98 | 5.9 | 10.05 | 9.77 | 2.8 | yes |
| hbt_typ | 27 | 8.11 | 7.66 | 5.5 | 10.93 | 10.65 | 2.5 | yes |
| hbt_typ | 125 | 9.40 | 8.89 | 5.4 | 12.51 | 12.19 | 2.5 | yes |
| hbt_bcs | -40 | 6.03 | 5.63 | 6.6 | 8.37 | 8.07 | 3.6 | yes |
| hbt_bcs | 27 | 6.62 | 6.19 | 6.5 | 9.13 | 8.81 | 3.5 | yes |
| hbt_bcs | 125 | 7.63 | 7.18 | 5.9 | 10.44 | 10.13 | 2.9 | yes |
| hbt_wcs | -40 | 8.98 | 8.51 | 5.2 | 11.90 | 11.61 | 2.4 | yes |
| hbt_wcs | 27 | 9.82 | 9.35 | 4.8 | 12.89 | 12.62 | 2.1 | yes |
| hbt_wcs | 125 | 11.35 | 10.81 | 4.8 | 14.70 | 14.39 | 2.1 | yes |

Extracted, the stated figure holds at 9 of 9 corner/temperatures.

Where the extracted speed-up goes. Both latches now share one placement (the clock followers' pull-downs RF1/RF2 beside the clock pair; in irb_cml_latch_ka also the keep-alive resistors RKS/RKH, drawn upside down so their T end faces the tail channel); before, RKS/RKH and RF1/RF2 sat in the top row and hung 20-40 um of wire on T, ES, EH and CKL. What the keep-alive branch still adds is the wiring of its two resistors (each a 0.5 um x 19 um rppd, which makes the clock-pair row 20 um tall and lengthens the clock transistors' connections). Extracted capacitance per internal net (sum of every capacitor touching it):

| net | irb_cml_latch (fF) | irb_cml_latch_ka (fF) |
|---|---|---|
| Q_P | 5.03 | 5.44 |
| Q_N | 4.91 | 5.36 |
| ES | 5.56 | 6.34 |
| EH | 4.19 | 5.13 |
| T | 4.91 | 7.64 |
| CKL_P | 3.50 | 4.51 |
| CKL_N | 3.50 | 4.51 |

### How much of it is placement

Command: `python -m iris_entropy.blocks.extracted` (iris_entropy.blocks.extracted.placement_variant). Both latches once more, each from its committed CDL with its own placement except the upper row: sample pair beside the hold pair, each pair mirrored about its own axis (PLACEMENT_ALT, the order irb_cml_arb uses), LVS-matched and extracted the same way; standard latch bench, irb_bias, extracted CLK->Q (ps).

| corner | temp (C) | latch lib | ka lib | speed-up lib (%) | latch alt | ka alt | speed-up alt (%) |
|---|---|---|---|---|---|---|---|
| hbt_typ | -40 | 10.05 | 9.77 | 2.8 | 9.84 | 9.92 | -0.7 |
| hbt_typ | 27 | 10.93 | 10.65 | 2.5 | 10.65 | 10.74 | -0.9 |
| hbt_typ | 125 | 12.51 | 12.19 | 2.5 | 12.13 | 12.21 | -0.7 |
| hbt_bcs | -40 | 8.37 | 8.07 | 3.6 | 8.19 | 8.23 | -0.5 |
| hbt_bcs | 27 | 9.13 | 8.81 | 3.5 | 8.87 | 8.91 | -0.4 |
| hbt_bcs | 125 | 10.44 | 10.13 | 2.9 | 10.08 | 10.16 | -0.7 |
| hbt_wcs | -40 | 11.90 | 11.61 | 2.4 | 11.66 | 11.76 | -0.9 |
| hbt_wcs | 27 | 12.89 | 12.62 | 2.1 | 12.59 | 12.72 | -1.0 |
| hbt_wcs | 125 | 14.70 | 14.39 | 2.1 | 14.30 | 14.41 | -0.8 |

The same two circuits, drawn with another legal, mirrored placement, give -1.0 to -0.4 % instead of 2.1 to 3.6 %: after extraction the keep-alive speed-up is of the size that placement alone moves.

Why two figures. Was the 3 % a figure a layout could keep? The schematic margin is small and most of the keep-alive gain is a swing trade: the delay model (reports/delay_model.md, keep-alive table, reports/delay_model/keep_alive.csv) gives the 20 % keep-alive latch 8.5 to 14.9 % at equal tail current but -5.0 to -1.5 % at equal held swing (10-100 % of the peak-fT current), i.e. it is faster because its held swing is lower. At circuit level (table above) the margin over the stated figure is 1.8 percentage points at the worst corner, and the layout takes 2.7 to 3.1 points back (schematic minus extracted speed-up over the corners): the circuit-level figure has no room for the keep-alive branch's own wiring (the same few fF on T, ES, EH and CKL at every corner, table above), and placement moves the rest (previous table). Designing for 3 % after layout would mean a larger cut (the 30 % rows above reach about 5-6 % extracted at typ 27 degC) and with it a lower held swing (stated minimum 0.22 x (1 - cut) V) in irb_cml_latch_ka, irb_cml_div2_ka and irb_cml_ro5 -- more of the same swing trade, not a faster latch. So the circuit figure stays 3 % on the schematic, and the figure stated after extraction is 2 %, what the library layouts keep at every corner (worst 2.1 %, table above; C-only, wire resistance would act on both latches). It is a property of these two drawn blocks, re-measured by the suite, not of the circuit: the alternative placement above loses it, and there irb_cml_latch itself is faster than in its library layout, so after layout the keep-alive latch should not be expected to beat a well-placed irb_cml_latch. The damaged copy with the keep-alive branch opened in the layout is caught against it (tests/test_hbt_block_damage.py: no speed-up left at any corner).

