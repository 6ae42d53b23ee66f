# irb_cml_latch

Conventional series-gated CML D-latch (the reference for the keep-alive latch).
Transparent while CLK_P > CLK_N, holds while CLK_P < CLK_N.

| pin | dir | meaning |
|---|---|---|
| D_P, D_N | in | data (CML level) |
| CLK_P, CLK_N | in | clock (CML level; shifted down inside by emitter followers QF1/QF2) |
| Q_P, Q_N | out | output (CML level) |
| VBIAS | in | from irb_bias |
| VCC, VSS | supply | 2.6 V, ground |

Sample pair QS1/QS2, hold pair QH1/QH2, clock pair QC1/QC2, tail QT/RT, clock followers
QF1/QF2 with 6.4 kΩ pull-downs. Numbers: `reports/hbt_core.md`.
