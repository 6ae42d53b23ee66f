# irb_cml_div2_ka

Master-slave divide-by-2 of two irb_cml_latch_ka (children in cells/irb_cml_latch_ka).
OUT toggles once per falling CLK edge (CLK_P - CLK_N going negative, when the slave that drives OUT opens): f_OUT = f_CLK / 2.

| pin | dir | meaning |
|---|---|---|
| CLK_P, CLK_N | in | input clock (CML level) |
| OUT_P, OUT_N | out | divided clock (CML level) |
| VBIAS | in | from irb_bias |
| VCC, VSS | supply | 2.6 V, ground |

Maximum input clock per corner: `reports/hbt_core.md`.
