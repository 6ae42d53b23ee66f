"""Arbiter PUF: kit-mismatch Monte Carlo of irb_cml_arb behind an irb_puf_sw_1
chain, response metrics, and the HBT mismatch verification."""
