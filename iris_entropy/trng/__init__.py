"""Jitter entropy source (irb_cml_ro5 -> irb_cml2cmos -> irb_samp_dff_1 -> irb_vn_1):
entropy estimators, the stochastic ring-oscillator model, and the ring's jitter."""
