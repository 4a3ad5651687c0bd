* npa_1x2_nx1_degen: ngspice subcircuit of a 1x2 array of npn13G2 Nx=1 with base ballast rppd
* w=1e-6 l=1.665e-6 (drawn 500.3 ohm nominal); unit i = row-major placement index i
* (npa_1x2_nx1_degen.place.csv); its internal base node is b<i>, its emitter node e<i>. Written by ovarray array.
* Emitter degeneration per unit: Re = rppd w=4e-6 l=0.5e-6 from e<i> to E (drawn 49.95 ohm nominal,
* body mismatch MATRPPD sigma(dR/R) = 1.06 % of the drawn w x l).
.subckt npa_1x2_nx1_degen C B E SUB
XQ0 C b0 e0 SUB npn13G2 Nx=1
XR0 B b0 SUB rppd w=1e-6 l=1.665e-6 m=1 b=0
XRE0 e0 E SUB rppd w=4e-6 l=0.5e-6 m=1 b=0
XQ1 C b1 e1 SUB npn13G2 Nx=1
XR1 B b1 SUB rppd w=1e-6 l=1.665e-6 m=1 b=0
XRE1 e1 E SUB rppd w=4e-6 l=0.5e-6 m=1 b=0
.ends npa_1x2_nx1_degen
