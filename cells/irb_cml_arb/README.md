# irb_cml_arb

PUF arbiter: decides which of two rising edges came first.

| pin | dir | meaning |
|---|---|---|
| A_P, A_N | in | path A edge (CML level; rising = A_P goes high) |
| B_P, B_N | in | path B edge (CML level) |
| Q_P, Q_N | out | Q_P > Q_N: A came first; Q_P < Q_N: B came first |
| VBIAS | in | from irb_bias |
| VCC, VSS | supply | 2.6 V, ground |

B passes one irb_cml_buf, then clocks an irb_cml_latch_ka (keep-alive, 20 % cut) with
D = A and the clock inverted: while B is low the latch follows A; B's (buffered) rising
edge closes it. The buffer's delay offsets the latch's set-up time, so the decision
threshold sits near zero skew. Q holds while B stays high; taking A and B low re-arms it.
Smallest skew resolved in both orders at every corner: `reports/hbt_core.md`.
