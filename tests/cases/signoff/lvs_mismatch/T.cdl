.SUBCKT T C B E SUB
Q0 C B E SUB npn13G2 le=0.9e-6 we=0.07e-6 Nx=1 m=1
.ENDS T
