* A small block in the shape of the flow's LVS netlists: two arrays and a bias cell called by
* position from the top cell, values in exponent and suffix notation, one continuation line,
* and a cell called only by pin name ($PINS).
.SUBCKT arr C B E SUB BB
Q0 C b0 E SUB npn13G2 le=0.9e-6 we=0.07e-6 Nx=2 m=1
C0 B b0 cap_cmim w=4e-6 l=13.11e-6 m=1
R0 BB b0 SUB rppd w=0.5e-6 l=25.675e-6 b=0 m=1
.ENDS arr

.SUBCKT big C B E SUB BB
Q0 C b0 E SUB npn13G2 le=0.9e-6 we=0.07e-6 Nx=4 m=1
C0 B b0 cap_cmim w=9.55e-6 l=10.52e-6 m=1
R0 BB b0 SUB rppd w=0.72e-6 l=0.505e-6 b=0 m=1
Q1 C b1 E SUB npn13G2 le=0.9e-6 we=0.07e-6 Nx=4 m=1
C1 B b1 cap_cmim w=9.55e-6 l=10.52e-6 m=1
R1 BB b1 SUB rppd w=0.72e-6 l=0.505e-6 b=0 m=1
.ENDS big

.subckt bias vcc gnd out sub
MM0 out out vcc vcc sg13_lv_pmos W=32u L=1u ng=4 m=1
RRM out gnd sub rppd w=0.5e-6
+ l=15.5u b=0 m=1
.ends bias

.SUBCKT named P M
CC1 P M cap_cmim w=7e-6 l=7e-6 m=1
.ENDS named

.SUBCKT top IN OUT VCC GND
CCin IN n1 cap_cmim w=10.040e-6 l=10.040e-6 m=1
RRs1 n1 b1 GND rppd w=11.640e-6 l=0.625e-6 b=0 m=1
XQ1 c1 b1 GND GND b1 arr
XQ2 OUT c1 GND GND c1 big
XBIAS VCC GND b1 GND bias
XN1 named $PINS P=VCC M=GND
.ENDS top
