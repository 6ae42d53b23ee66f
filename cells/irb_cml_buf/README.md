# irb_cml_buf

One-level CML buffer: OUT = IN. All CML pins swing between VCC and VCC − 0.3 V.

| pin | dir | meaning |
|---|---|---|
| IN_P, IN_N | in | differential data |
| OUT_P, OUT_N | out | differential data, OUT_P high when IN_P > IN_N |
| VBIAS | in | from irb_bias |
| VCC, VSS | supply | 2.6 V, ground |

Pair Q1/Q2 with 353 Ω rppd loads, tail mirror QT/RT fed by VBIAS, and a 1 kΩ resistor RC
between pair and tail that takes the place of a latch's clock level, so the tail's VCE stays
below BVCEO. Numbers (swing, delay, toggle rate): `reports/hbt_core.md`.
