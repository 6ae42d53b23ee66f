# HBT blocks after extraction (klayout-pex, C-only)

Regenerate: `python -m iris_entropy.blocks.extracted` (about 6 min on 2 cores; every table below comes from it).

**C-only extraction: klayout-pex 0.6.12 (CC mode) has no resistance model for the HBT emitter window (EmWind), so wire resistance is not in these netlists.** Every number marked *extracted* is therefore the layout's capacitance (device-to-wire, wire-to-wire, wire-to-substrate) on top of the schematic devices; wire and contact resistance would slow the blocks further.

Method: each block GDS from our router (build/cells/<name>/) is extracted by kpex 2.5D on a copy with Metal2 labels on its internal nets; the flat netlist is wrapped in a subcircuit with the hand CDL's pins (iris_entropy.blocks.extracted) and dropped into the same spice/hbt benches as the schematic, biased by the extracted irb_bias. Schematic columns: the same benches on the hand CDL (iris_entropy.cml).

## Extracted netlists

| block | npn13G2 | rppd | capacitors | total C (fF) |
|---|---|---|---|---|
| irb_bias | 1 | 3 | 9 | 9.3 |
| irb_cml_buf | 3 | 4 | 44 | 19.2 |
| irb_cml_latch | 9 | 5 | 81 | 49.9 |
| irb_cml_latch_ka | 9 | 7 | 84 | 61.3 |
| irb_cml_div2_ka | 18 | 14 | 189 | 153.3 |
| irb_cml_ro5 | 21 | 23 | 473 | 295.4 |
| irb_cml_arb | 12 | 11 | 135 | 102.0 |
| irb_cml2cmos | 2 | 4 | 73 | 57.7 |

## Schematic vs extracted, hbt_typ 27 degC, VCC 2.6 V

Command: `python -m iris_entropy.blocks.extracted`; all 9 corner/temperatures in reports/hbt_extracted/standard.csv. Swing: single-ended (95th-5th percentile); tail: mean tail-mirror collector current at the operating point; max toggle: highest input frequency (cml report's bisection, 20-200 GHz, ~4 %) at which the buffer keeps the stated swing / the divider divides (latch: two irb_cml_latch as a divider).

| cell | swing sch (V) | swing ext (V) | tail sch (mA) | tail ext (mA) | delay | sch | ext | max toggle sch (GHz) | max toggle ext (GHz) |
|---|---|---|---|---|---|---|---|---|---|
| irb_cml_buf | 0.310 | 0.310 | 0.857 | 0.857 | delay (ps) | 3.21 | 3.65 | 56.8 | 51.0 |
| irb_cml_latch | 0.329 | 0.334 | 0.858 | 0.858 | CLK->Q (ps) | 8.11 | 11.67 | 61.0 | 43.4 |
| irb_cml_latch_ka | 0.315 | 0.324 | 0.859 | 0.859 | CLK->Q (ps) | 7.66 | 11.38 | - | - |
| irb_cml_div2_ka | 0.284 | 0.277 | 0.858 | 0.858 | delay (ps) | - | - | 66.8 | 40.3 |
| irb_cml_ro5 | 0.278 | 0.317 | 0.853 | 0.853 | f_osc (GHz) | 25.12 | 10.83 | - | - |
| irb_cml2cmos | - | - | - | - | delay (ps) | 176.33 | 239.03 | - | - |

## Worst case over hbt_typ/bcs/wcs x -40/27/125 degC (extracted vs schematic)

Command: `python -m iris_entropy.blocks.extracted`. 'ext failures': cml.benches.failures on the extracted runs (ro5 with the enable held to 1250 ps so its frequency window is long enough, see RO_T_OFF_EXT_S).

| cell | min swing sch (V) | min swing ext (V) | stated min (V) |  | sch | ext | ext failures |
|---|---|---|---|---|---|---|---|
| irb_cml_buf | 0.279 | 0.280 | 0.220 | max delay (ps) | 4.44 | 4.99 | 0 |
| irb_cml_latch | 0.297 | 0.301 | 0.220 | max delay (ps) | 11.35 | 15.49 | 0 |
| irb_cml_latch_ka | 0.285 | 0.292 | 0.176 | max delay (ps) | 10.81 | 15.28 | 0 |
| irb_cml_div2_ka | 0.247 | 0.196 | 0.176 | max delay (ps) | - | - | 0 |
| irb_cml_ro5 | 0.242 | 0.272 | 0.220 | min f (GHz) | 17.87 | 8.39 | 0 |
| irb_cml2cmos | - | - | rails | max delay (ps) | 209.21 | 286.09 | 0 |

Max VCE over both supplies (2.6 V and +5 %), all corners, every npn13G2 of the block (extracted: from the extracted device list):

| cell | max VCE sch (V) | max VCE ext (V) | SOA warnings sch | SOA warnings ext |
|---|---|---|---|---|
| irb_cml_buf | 1.125 | 1.097 | 0 | 0 |
| irb_cml_latch | 1.360 | 1.325 | 0 | 0 |
| irb_cml_latch_ka | 1.219 | 1.216 | 0 | 0 |
| irb_cml_div2_ka | 1.221 | 1.205 | 0 | 0 |
| irb_cml_ro5 | 1.217 | 1.213 | 0 | 0 |
| irb_cml2cmos | 1.204 | 1.203 | 0 | 0 |

## Arbiter: smallest skew resolved both ways

Command: `python -m iris_entropy.blocks.extracted`. Sweep -6..+6 ps in 0.5 ps steps; 'smallest skew': every race at or beyond it resolved to at least the stated swing. Stated: 2 ps.

| corner | temp (C) | smallest sch (ps) | smallest ext (ps) | Q B-first 2 ps sch (V) | ext (V) | Q A-first 2 ps sch (V) | ext (V) |
|---|---|---|---|---|---|---|---|
| hbt_typ | -40 | 0.5 | 1.5 | -0.254 | -0.254 | 0.322 | 0.321 |
| hbt_typ | 27 | 0.5 | 2.0 | -0.237 | -0.228 | 0.301 | 0.300 |
| hbt_typ | 125 | 1.0 | 4.0 | -0.210 | 0.263 | 0.270 | 0.269 |
| hbt_bcs | -40 | 0.5 | 1.0 | -0.260 | -0.260 | 0.329 | 0.329 |
| hbt_bcs | 27 | 0.5 | 2.0 | -0.241 | -0.241 | 0.306 | 0.306 |
| hbt_bcs | 125 | 1.0 | 3.0 | -0.214 | 0.272 | 0.274 | 0.274 |
| hbt_wcs | -40 | 0.5 | 1.5 | -0.249 | -0.249 | 0.317 | 0.315 |
| hbt_wcs | 27 | 0.5 | 2.5 | -0.233 | 0.269 | 0.296 | 0.294 |
| hbt_wcs | 125 | 1.5 | 5.0 | -0.204 | 0.249 | 0.266 | 0.263 |

## irb_cml_div2_ka maximum toggle rate

Command: `python -m iris_entropy.blocks.extracted`. Goal: >= 100 GHz at typ 27 degC after extraction with the tail at or below 60 % of the peak-fT current. With irb_bias (0.85 mA design centre, about 33 % of the 2.6 mA peak-fT current) the extracted divider reaches **40.3 GHz** (schematic 66.8 GHz); at hbt_wcs 125 degC 27.2 GHz. Versus bias (bench mirror, typ 27 degC):

| tail, % of peak-fT current | max toggle sch (GHz) | max toggle ext (GHz) |
|---|---|---|
| 33 | 65.6 | 40.3 |
| 40 | 71.7 | 44.9 |
| 50 | 75.7 | 48.3 |
| 60 | 77.1 | 50.1 |

What limits it: the divider toggles at about 1 / (2 x CLK->Q) of its latches (extracted irb_cml_latch_ka CLK->Q 11.38 ps gives 43.9 GHz), and CLK->Q is set by the 353-ohm loads charging the output nodes. The layout adds the capacitance below to those nodes (extracted irb_cml_div2_ka, total of every capacitor touching the net); with R_L = 353 ohm each fF is 0.35 ps of time constant. Even the schematic reaches only 77.1 GHz at 60 % of the peak-fT current, so 100 GHz needs a lower load resistance at the same swing (more current per pair, i.e. larger or parallel devices) and a layout with shorter Q/OUT wires; this report does not reach the goal.

| net (extracted irb_cml_div2_ka) | C (fF) | R_L x C (ps) |
|---|---|---|
| XM_T | 16.83 | 5.94 |
| XS_T | 15.25 | 5.38 |
| M_P | 12.64 | 4.46 |
| XM_EH | 12.07 | 4.26 |
| XM_ES | 11.81 | 4.17 |
| M_N | 11.30 | 3.99 |
| OUT_N | 10.51 | 3.71 |
| XS_ES | 10.42 | 3.68 |
| XS_EH | 9.39 | 3.32 |
| OUT_P | 9.26 | 3.27 |

![keep-alive speed-up and divider toggle](hbt_extracted/keep_alive_toggle.png)

## Keep-alive speed-up on extracted netlists

Command: `python -m iris_entropy.blocks.extracted`. CLK->Q of irb_cml_latch_ka over irb_cml_latch (same bench, bench mirror bias at the stated fraction of the typ 27 degC peak-fT current). CLK->Q here is the first Q crossing after each rising clock whatever the swing: the loads are fixed, so the swing scales with the tail (column 'swing ext'); below ~25 % it is under the stated 0.22 V. At 100 % the 353-ohm loads would drop 0.9 V and ngspice stops at the first timepoint (note column). Each cut is its own layout: our router builds irb_cml_latch_ka from the CDL at that cut, the kit LVS matches it to that CDL, kpex extracts it (cut 20 % is the library block; cut 0 % is irb_cml_latch). 'cut measured': the share of the tail that bypasses the clock pair in the extracted latch at the operating point. Stated: the 20 % latch at least 3 % faster at every corner.

| cut (%) | tail / peak-fT | CLK->Q sch (ps) | CLK->Q ext (ps) | speed-up sch (%) | speed-up ext (%) | cut measured ext (%) | swing ext (V) | note |
|---|---|---|---|---|---|---|---|---|
| 0 | 0.1 | 10.982 | 14.903 | 0.00 | 0.00 | 0 | 0.106 |  |
| 0 | 0.2 | 8.864 | 12.513 | 0.00 | 0.00 | 0 | 0.210 |  |
| 0 | 0.4 | 8.011 | 11.547 | 0.00 | 0.00 | 0 | 0.394 |  |
| 0 | 0.6 | 8.083 | 11.603 | 0.00 | 0.00 | 0 | 0.574 |  |
| 0 | 1 | - | - | 0.00 | 0.00 | 0 | - | sch failed: ngspice: timestep too small at the initial timepoint; ext failed: ngspice: timestep too small at the initial timepoint |
| 10 | 0.1 | 10.296 | 15.611 | 6.24 | -4.75 | 32.7 | 0.102 |  |
| 10 | 0.2 | 8.859 | 13.461 | 0.05 | -7.58 | 16.2 | 0.208 |  |
| 10 | 0.4 | 7.835 | 11.912 | 2.20 | -3.16 | 8.0 | 0.390 |  |
| 10 | 0.6 | 7.929 | 11.921 | 1.91 | -2.74 | 6.0 | 0.571 |  |
| 10 | 1 | - | - | - | - | - | - | sch failed: ngspice: timestep too small at the initial timepoint; ext failed: ngspice: timestep too small at the initial timepoint |
| 20 | 0.1 | 4.648 | 10.240 | 57.68 | 31.29 | 63.4 | 0.096 |  |
| 20 | 0.2 | 8.565 | 12.760 | 3.37 | -1.97 | 32.9 | 0.203 |  |
| 20 | 0.4 | 7.556 | 11.173 | 5.69 | 3.24 | 15.6 | 0.384 |  |
| 20 | 0.6 | 7.638 | 11.149 | 5.51 | 3.92 | 10.2 | 0.563 |  |
| 20 | 1 | - | - | - | - | - | - | sch failed: ngspice: timestep too small at the initial timepoint; ext failed: ngspice: timestep too small at the initial timepoint |
| 30 | 0.1 | - | - | - | - | 90.4 | 0.093 |  |
| 30 | 0.2 | 8.253 | 12.220 | 6.89 | 2.34 | 48.5 | 0.198 |  |
| 30 | 0.4 | 7.395 | 10.841 | 7.69 | 6.12 | 23.1 | 0.380 |  |
| 30 | 0.6 | 7.484 | 10.824 | 7.41 | 6.72 | 16.7 | 0.559 |  |
| 30 | 1 | - | - | - | - | - | - | sch failed: ngspice: timestep too small at the initial timepoint; ext failed: ngspice: timestep too small at the initial timepoint |

Rows whose swing is below the stated 0.22 V are outside the cell's operating range (the cut measured there is far above the nominal one, because the trickle resistors carry a fixed current): their speed-ups are listed, not meaningful.

Where the extracted speed-up goes: the keep-alive resistors are long rppd (19 um at 20 %) whose wiring sits on the nodes that switch. Extracted capacitance per internal net (sum of every capacitor touching it):

| net | irb_cml_latch (fF) | irb_cml_latch_ka (fF) |
|---|---|---|
| Q_P | 6.04 | 5.98 |
| Q_N | 5.96 | 6.43 |
| ES | 4.58 | 8.14 |
| EH | 4.05 | 7.49 |
| T | 3.87 | 12.77 |
| CKL_P | 5.20 | 4.80 |
| CKL_N | 5.12 | 4.70 |

