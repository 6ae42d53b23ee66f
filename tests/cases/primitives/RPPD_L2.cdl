* rppd w=0.5 um l=2 um, no bends; body terminal on the substrate sub!
* (not named RPPD: Netgen is case-insensitive and would take the cell for the rppd device)
.subckt RPPD_L2 PLUS MINUS
R1 PLUS MINUS sub! rppd w=0.5u l=2u b=0
.ends RPPD_L2
