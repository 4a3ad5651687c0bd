* dac5_fold: dac5 (dac5.spice) at one static code, as a nominal-corner simulation view. The
* n = 16 + code unit fingers that conduct (the fixed part and the weights whose bit is high)
* are one mirror leg of n fingers behind one switch of n fingers with its gate at ground, as
* the bit inverters hold it; the legs that are off and the inverters are left out. The DAC's
* devices and per-finger geometry are unchanged, so at a nominal corner (all fingers alike) the
* output current equals dac5's to the off legs' leakage: measured 2e-5 relative at worst over
* codes 0..31, the three corners and 0.4-1.3 V at the output; every run of make test checks
* it to 1e-4 (ovflow/rivals/dacfold.py). The short form's nominal drive sweeps use it (48 PSP transistors
* become 6: the transient runs several times faster); a mismatch draw, the long form and
* every signed-off figure use dac5.
* pins: vcc gnd iout
.subckt dac5_fold vcc gnd iout n=32 rl=25
XMM pg pg vcc vcc sg13_lv_pmos w=32u l=1u ng=4 m=1
XRM pg gnd gnd rppd w=0.5e-6 l={rl*1e-6} m=1 b=0
XMF df pg vcc vcc sg13_lv_pmos w={8u*n} l=1u ng={n} m=1
XSF df gnd iout vcc sg13_lv_pmos w={4u*n} l=0.13u ng={n} m=1
.ends dac5_fold
