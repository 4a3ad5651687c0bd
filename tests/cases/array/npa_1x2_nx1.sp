* npa_1x2_nx1: ngspice subcircuit of a 1x2 array of npn13G2 Nx=1 with base ballast rppd
* w=1e-6 l=1.665e-6 (drawn 500.3 ohm nominal); unit i = row-major placement index i
* (npa_1x2_nx1.place.csv); its internal base node is b<i>. Written by ovarray array.
.subckt npa_1x2_nx1 C B E SUB
XQ0 C b0 E SUB npn13G2 Nx=1
XR0 B b0 SUB rppd w=1e-6 l=1.665e-6 m=1 b=0
XQ1 C b1 E SUB npn13G2 Nx=1
XR1 B b1 SUB rppd w=1e-6 l=1.665e-6 m=1 b=0
.ends npa_1x2_nx1
