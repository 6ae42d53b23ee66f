* Bench-only helpers for the HBT CML benches (never part of a cell).
* tb_drv: a CML buffer with an IDEAL 0.85 mA tail, used to give stimuli real
* CML edges and source impedance, and (outputs left open) as a fan-out-of-one load.
.subckt tb_drv IN_P IN_N OUT_P OUT_N VCC VSS
XRLP VCC OUT_P VSS rppd w=1u l=1.1u b=0
XRLN VCC OUT_N VSS rppd w=1u l=1.1u b=0
XQ1 OUT_N IN_P E VSS npn13G2 Nx=1
XQ2 OUT_P IN_N E VSS npn13G2 Nx=1
ITAIL E VSS 0.85m
.ends tb_drv
