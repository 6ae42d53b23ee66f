# irb_cml_latch_ka

Keep-alive series-gated CML D-latch: irb_cml_latch plus two trickle resistors RKS/RKH
from the upper-pair emitter nodes to the tail node. They take a cut (default 20 %) of the
tail current away from the clock pair and keep both upper pairs conducting, so the pair the
clock selects next is already on (reference 000, §4). Same pins and function as
irb_cml_latch.

Generated, not hand-edited: `python -c "from iris_entropy.cml.netlist import write_latch_ka; write_latch_ka(20)"`
(cut 0–30 %; the committed file is 20 %). Speed-up against irb_cml_latch per corner and against
bias fraction: `reports/hbt_core.md`.
