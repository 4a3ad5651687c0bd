* npa_1x2_nx1_rc: ngspice subcircuit of a 1x2 array of npn13G2 Nx=1 with RC base ballast: per unit
* a DC ballast of 3 rppd w=0.5e-6 l=25.675e-6 in series from BB (drawn 39998.1 ohm nominal)
* and an RF cap_cmim w=4e-6 l=13.11e-6 (80.0 fF nominal) from B; unit i = row-major
* placement index i (npa_1x2_nx1_rc.place.csv); its internal base node is b<i>. Written by ovarray array.
.subckt npa_1x2_nx1_rc C B E SUB BB
XQ0 C b0 E SUB npn13G2 Nx=1
XC0 B b0 cap_cmim w=4e-6 l=13.11e-6 m=1
XR0_0 b0_1 b0 SUB rppd w=0.5e-6 l=25.675e-6 m=1 b=0
XR0_1 b0_2 b0_1 SUB rppd w=0.5e-6 l=25.675e-6 m=1 b=0
XR0_2 BB b0_2 SUB rppd w=0.5e-6 l=25.675e-6 m=1 b=0
XQ1 C b1 E SUB npn13G2 Nx=1
XC1 B b1 cap_cmim w=4e-6 l=13.11e-6 m=1
XR1_0 b1_1 b1 SUB rppd w=0.5e-6 l=25.675e-6 m=1 b=0
XR1_1 b1_2 b1_1 SUB rppd w=0.5e-6 l=25.675e-6 m=1 b=0
XR1_2 BB b1_2 SUB rppd w=0.5e-6 l=25.675e-6 m=1 b=0
.ends npa_1x2_nx1_rc
