* npn13G2, two emitters (Nx=2, never m=2), le=0.9 um we=0.07 um; substrate is the global sub!
.subckt NPN_NX2 C B E
Q1 C B E sub! npn13G2 le=0.9u we=0.07u Nx=2
.ends NPN_NX2
