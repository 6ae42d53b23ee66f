# irb_cml_arb

PUF arbiter: decides which of two rising edges came first.

| pin | dir | meaning |
|---|---|---|
| A_P, A_N | in | path A edge (CML level; rising = A_P goes high) |
| B_P, B_N | in | path B edge (CML level) |
| Q_P, Q_N | out | Q_P > Q_N: A came first; Q_P < Q_N: B came first |
| VBIAS | in | from irb_bias |
| VCC, VSS | supply | 2.6 V, ground |

B passes one irb_cml_buf, then clocks an irb_cml_latch (no keep-alive) with
D = A and the clock inverted: while B is low the latch follows A; B's (buffered) rising
edge closes it. The buffer's delay offsets the latch's set-up time, so the decision
threshold sits near zero skew. Q holds while B stays high; taking A and B low re-arms it.
Smallest skew resolved in both orders at every corner: `reports/hbt_core.md`.

Why not the keep-alive latch: after a B-first decision A still rises, and the keep-alive
trickle in the sample pair follows A and takes about 2 x 20 % of the held swing back
(hbt_wcs 125 degC: 0.20 V instead of 0.26 V), which left no margin after extraction.
The plain latch holds the full swing in both orders (stated minimum 0.22 V, not the
keep-alive cells' 0.176 V). Extracted figures: `reports/hbt_extracted.md`.
