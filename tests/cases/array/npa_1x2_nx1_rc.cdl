* npa_1x2_nx1_rc: LVS netlist (CDL) of a 1x2 array of npn13G2 Nx=1 with RC base ballast: per unit
* a DC ballast of 3 rppd w=0.5e-6 l=25.675e-6 in series from BB (drawn 39998.1 ohm nominal)
* and an RF cap_cmim w=4e-6 l=13.11e-6 (80.0 fF nominal) from B; unit i = row-major
* placement index i (npa_1x2_nx1_rc.place.csv); its internal base node is b<i>. Written by ovarray array.
.SUBCKT npa_1x2_nx1_rc C B E SUB BB
Q0 C b0 E SUB npn13G2 le=0.9e-6 we=0.07e-6 Nx=1 m=1
C0 B b0 cap_cmim w=4e-6 l=13.11e-6 m=1
R0_0 b0_1 b0 SUB rppd w=0.5e-6 l=25.675e-6 b=0 m=1
R0_1 b0_2 b0_1 SUB rppd w=0.5e-6 l=25.675e-6 b=0 m=1
R0_2 BB b0_2 SUB rppd w=0.5e-6 l=25.675e-6 b=0 m=1
Q1 C b1 E SUB npn13G2 le=0.9e-6 we=0.07e-6 Nx=1 m=1
C1 B b1 cap_cmim w=4e-6 l=13.11e-6 m=1
R1_0 b1_1 b1 SUB rppd w=0.5e-6 l=25.675e-6 b=0 m=1
R1_1 b1_2 b1_1 SUB rppd w=0.5e-6 l=25.675e-6 b=0 m=1
R1_2 BB b1_2 SUB rppd w=0.5e-6 l=25.675e-6 b=0 m=1
.ENDS npa_1x2_nx1_rc
