* Stand-in stages for the trim bench until the rivals land: the active bias mirror of a
* power stage, as the rivals use it. IREF -> diode-connected npn13G2 (Nx=1) whose base is fed
* through 4 unit rppd in series; each RF cell (npn13G2 Nx=4) gets its base through one unit
* rppd (w=1u l=1u, ~330 ohm) from the same node. Per emitter the base-resistor drop is then
* equal (4 emitters x R = 1 emitter x 4R), so the ratio is Ic = 4 * ncell * Iref up to the
* beta, self-heating and Vce differences that the trim corrects.
* Collectors go to vcol (the stage's choke, DC = VCC) so the bench can meter the stage current.
* pins: vcol gnd iref
.subckt standin_ref iref nb0 gnd
XQR iref nbr gnd gnd npn13G2 Nx=1
XRR1 iref r1 gnd rppd w=1e-6 l=1e-6 m=1 b=0
XRR2 r1 r2 gnd rppd w=1e-6 l=1e-6 m=1 b=0
XRR3 r2 r3 gnd rppd w=1e-6 l=1e-6 m=1 b=0
XRR4 r3 nbr gnd rppd w=1e-6 l=1e-6 m=1 b=0
.ends standin_ref

.subckt standin_cell vcol iref gnd
XRB iref nb gnd rppd w=1e-6 l=1e-6 m=1 b=0
XQ vcol nb gnd gnd npn13G2 Nx=4
.ends standin_cell

* Sizes follow docs/milestone-1.md (ce2): output 10 cells x Nx=4 = 40 emitters at 0.6 mA per
* emitter (24 mA), driver 5 cells = 20 emitters (12 mA); one Nx=1 reference per stage, so the
* reference branch is 1/40 (1/20) of the stage current, inside the 5 % bias-branch budget.
.subckt standin_out vcol gnd iref
XREF iref nb0 gnd standin_ref
XC1 vcol iref gnd standin_cell
XC2 vcol iref gnd standin_cell
XC3 vcol iref gnd standin_cell
XC4 vcol iref gnd standin_cell
XC5 vcol iref gnd standin_cell
XC6 vcol iref gnd standin_cell
XC7 vcol iref gnd standin_cell
XC8 vcol iref gnd standin_cell
XC9 vcol iref gnd standin_cell
XC10 vcol iref gnd standin_cell
.ends standin_out

.subckt standin_drv vcol gnd iref
XREF iref nb0 gnd standin_ref
XC1 vcol iref gnd standin_cell
XC2 vcol iref gnd standin_cell
XC3 vcol iref gnd standin_cell
XC4 vcol iref gnd standin_cell
XC5 vcol iref gnd standin_cell
.ends standin_drv
