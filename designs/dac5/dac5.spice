* dac5: 5-bit binary-weighted PMOS current DAC that sources the reference current of an
* HBT bias mirror (IREF pin of a stage). Drawn from sg13_lv_pmos/nmos only.
*   I(iout) = Iu * (16 + code),  code = b4..b0 (0..31); reset (mid) code 16 -> 32 Iu.
* Range 16..47 Iu (x2.94) covers the 3x5 corner spread of the rivals' bias mirrors (x1.4) with
* about +-20 % to spare on either side for mismatch; the largest relative step, 1/16 = 6.25 % at
* code 0, bounds the post-trim error to about +-3.1 % (docs/trim.md).
* Iu is set by the master: a 4-unit PMOS diode into an rppd resistor, Iu ~ (VCC - Vsg)/(4 R);
* rl (um) is the only per-stage parameter.
* Unit source: one finger w=8u l=1u (long L for output resistance and Vt matching; wide for a
* low overdrive: the output (the stage's BB node) sits at up to 1.2 V at the slow corner, which
* leaves 0.3 V across source and switch; no cascode for the same reason, and the code search
* absorbs the finite output resistance). Each weight is built from unit fingers and has its
* series switch built from unit fingers (w=4u l=0.13u per unit) so every unit sees the same
* switch drop. Bit high = current on (the inverter turns the PMOS switch on).
* pins: vcc gnd iout b0 b1 b2 b3 b4
.subckt dac5 vcc gnd iout b0 b1 b2 b3 b4 rl=25
* master: 4 units, diode connected, current set by the rppd
XMM pg pg vcc vcc sg13_lv_pmos w=32u l=1u ng=4 m=1
XRM pg gnd gnd rppd w=0.5e-6 l={rl*1e-6} m=1 b=0
* fixed part: 16 units behind an always-on switch of 16 unit fingers
XMF df pg vcc vcc sg13_lv_pmos w=128u l=1u ng=16 m=1
XSF df gnd iout vcc sg13_lv_pmos w=64u l=0.13u ng=16 m=1
* binary part: weight 2^i = 2^i unit fingers, switch of 2^i unit fingers
XM0 d0 pg vcc vcc sg13_lv_pmos w=8u l=1u ng=1 m=1
XS0 d0 bn0 iout vcc sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XM1 d1 pg vcc vcc sg13_lv_pmos w=16u l=1u ng=2 m=1
XS1 d1 bn1 iout vcc sg13_lv_pmos w=8u l=0.13u ng=2 m=1
XM2 d2 pg vcc vcc sg13_lv_pmos w=32u l=1u ng=4 m=1
XS2 d2 bn2 iout vcc sg13_lv_pmos w=16u l=0.13u ng=4 m=1
XM3 d3 pg vcc vcc sg13_lv_pmos w=64u l=1u ng=8 m=1
XS3 d3 bn3 iout vcc sg13_lv_pmos w=32u l=0.13u ng=8 m=1
XM4 d4 pg vcc vcc sg13_lv_pmos w=128u l=1u ng=16 m=1
XS4 d4 bn4 iout vcc sg13_lv_pmos w=64u l=0.13u ng=16 m=1
* bit inverters: bn_i = not b_i
XN0 bn0 b0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XP0 bn0 b0 vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XN1 bn1 b1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XP1 bn1 b1 vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XN2 bn2 b2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XP2 bn2 b2 vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XN3 bn3 b3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XP3 bn3 b3 vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XN4 bn4 b4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XP4 bn4 b4 vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends dac5
