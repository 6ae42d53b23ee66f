# irb_bias

Bias generator for every HBT CML tail. Supply VCC = 2.6 V ± 5 %.

| pin | dir | meaning |
|---|---|---|
| VBIAS | out | base voltage of every tail mirror (≈1.07 V at 27 °C); connect to each CML cell's VBIAS |
| VCC | supply | 2.6 V |
| VSS | supply | ground (also substrate of the rppd) |

A Vbe multiplier (one npn13G2, three rppd): VBIAS = (1 + R1/R2)·Vbe. Each tail mirror
(npn13G2 Nx=1 over 235 Ω rppd) then carries ≈ (R1/R2)·Vbe/R_E ≈ 0.85 mA at hbt_typ 27 °C,
falling with temperature like the peak-fT current; load and bias resistors are the same
rppd, so the CML swing does not follow the resistor corner. Measured currents against the
peak-fT current: `reports/hbt_core.md`.
