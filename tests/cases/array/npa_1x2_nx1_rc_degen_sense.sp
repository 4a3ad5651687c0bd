* npa_1x2_nx1_rc_degen_sense: ngspice subcircuit of a 1x2 array of npn13G2 Nx=1 with RC base ballast: per unit
* a DC ballast of 3 rppd w=0.5e-6 l=25.675e-6 in series from BB (drawn 39998.1 ohm nominal)
* and an RF cap_cmim w=4e-6 l=13.11e-6 (80.0 fF nominal) from B; unit i = row-major
* placement index i (npa_1x2_nx1_rc_degen_sense.place.csv); its internal base node is b<i>, its emitter node e<i>. Written by ovarray array.
* Emitter degeneration per unit: Re = rppd w=4e-6 l=0.5e-6 from e<i> to E (drawn 49.95 ohm nominal,
* body mismatch MATRPPD sigma(dR/R) = 1.06 % of the drawn w x l),
* Ce = 1 cap_cmim plate(s) w=4e-6 l=49.29e-6 in parallel from e<i> (PLUS, top plate) to E
* (300.0 fF nominal per unit).
* Emitter sense tap per unit: Rs = rppd w=1.33e-6 l=0.5e-6 from e<i> to ES (drawn 149.9 ohm nominal):
* pin ES is the average of the units' emitter voltages.
.subckt npa_1x2_nx1_rc_degen_sense C B E SUB BB ES
XQ0 C b0 e0 SUB npn13G2 Nx=1
XC0 B b0 cap_cmim w=4e-6 l=13.11e-6 m=1
XR0_0 b0_1 b0 SUB rppd w=0.5e-6 l=25.675e-6 m=1 b=0
XR0_1 b0_2 b0_1 SUB rppd w=0.5e-6 l=25.675e-6 m=1 b=0
XR0_2 BB b0_2 SUB rppd w=0.5e-6 l=25.675e-6 m=1 b=0
XRE0 e0 E SUB rppd w=4e-6 l=0.5e-6 m=1 b=0
XCE0 e0 E cap_cmim w=4e-6 l=49.29e-6 m=1
XRS0 e0 ES SUB rppd w=1.33e-6 l=0.5e-6 m=1 b=0
XQ1 C b1 e1 SUB npn13G2 Nx=1
XC1 B b1 cap_cmim w=4e-6 l=13.11e-6 m=1
XR1_0 b1_1 b1 SUB rppd w=0.5e-6 l=25.675e-6 m=1 b=0
XR1_1 b1_2 b1_1 SUB rppd w=0.5e-6 l=25.675e-6 m=1 b=0
XR1_2 BB b1_2 SUB rppd w=0.5e-6 l=25.675e-6 m=1 b=0
XRE1 e1 E SUB rppd w=4e-6 l=0.5e-6 m=1 b=0
XCE1 e1 E cap_cmim w=4e-6 l=49.29e-6 m=1
XRS1 e1 ES SUB rppd w=1.33e-6 l=0.5e-6 m=1 b=0
.ends npa_1x2_nx1_rc_degen_sense
