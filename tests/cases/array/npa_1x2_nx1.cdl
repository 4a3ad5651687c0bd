* npa_1x2_nx1: LVS netlist (CDL) of a 1x2 array of npn13G2 Nx=1 with base ballast rppd
* w=1e-6 l=1.665e-6 (drawn 500.3 ohm nominal); unit i = row-major placement index i
* (npa_1x2_nx1.place.csv); its internal base node is b<i>. Written by ovarray array.
.SUBCKT npa_1x2_nx1 C B E SUB
Q0 C b0 E SUB npn13G2 le=0.9e-6 we=0.07e-6 Nx=1 m=1
R0 B b0 SUB rppd w=1e-6 l=1.665e-6 b=0 m=1
Q1 C b1 E SUB npn13G2 le=0.9e-6 we=0.07e-6 Nx=1 m=1
R1 B b1 SUB rppd w=1e-6 l=1.665e-6 b=0 m=1
.ENDS npa_1x2_nx1
