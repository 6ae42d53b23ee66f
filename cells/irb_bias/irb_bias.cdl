* irb_bias -- bias generator for every HBT CML tail (VCC = 2.6 V +-5 %).
* A Vbe multiplier: VBIAS = (1 + R1/R2) * Vbe(QM).  Each tail mirror
* (npn13G2 Nx=1 over a 235 ohm rppd) then carries about (R1/R2)*Vbe/R_E,
* ~0.85 mA at 27 degC: it falls with temperature as Vbe does, which keeps it
* near a constant fraction of the peak-fT current, and every load resistor is
* the same rppd, so the swing I*R_L does not depend on the resistor corner.
.SUBCKT irb_bias VBIAS VCC VSS
*.PININFO VBIAS:O VCC:B VSS:B
* feed: sets QM near 0.4 mA
RFEED VCC VBIAS VSS rppd w=0.5u l=5.63u b=0
* divider: R1 = 2.4 kohm, R2 = 8.5 kohm
R1 VBIAS MID VSS rppd w=0.5u l=4.45u b=0
R2 MID VSS VSS rppd w=0.5u l=16.465u b=0
QM VBIAS MID VSS VSS npn13G2 we=0.07u le=0.9u Nx=1
.ENDS irb_bias
