# irb_cml_ro5

Five-stage differential CML ring oscillator, the jitter source, with enable.
Stage 1 is an irb_cml_latch_ka clocked by EN, stages 2–5 are irb_cml_buf; the loop closes
through one crossed pair.

| pin | dir | meaning |
|---|---|---|
| EN_P, EN_N | in | enable, CML level: EN_P > EN_N runs the ring; EN_P < EN_N freezes it in a static state |
| OUT_P, OUT_N | out | ring output (stage 5, CML level) |
| VBIAS | in | from irb_bias |
| VCC, VSS | supply | 2.6 V, ground |

The enable holds the loop open instead of switching a tail off: a tail with no current
leaves its collector floating near VCC and its VCE above BVCEO. Frequency per corner:
`reports/hbt_core.md`.
