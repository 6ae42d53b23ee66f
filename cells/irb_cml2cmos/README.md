# irb_cml2cmos

CML (VCC = 2.6 V domain) to full-swing 1.2 V CMOS for the row cells. OUT is low while
IN_P > IN_N (inverting; the Liberty arc IN_P -> OUT is negative_unate).

| pin | dir | meaning |
|---|---|---|
| IN_P, IN_N | in | CML input |
| OUT | out | 1.2 V CMOS |
| VCC | supply | 2.6 V (emitter followers) |
| VDD | supply | 1.2 V (CMOS part) |
| VSS | supply | ground |

Emitter followers and 1:1 rppd dividers bring the CML pair to a ~0.8 V common mode within
the 1.2 V devices' range; a five-transistor NMOS-input amplifier and two inverters make the
rail-to-rail output. Delay and duty cycle per corner: `reports/hbt_core.md`.
