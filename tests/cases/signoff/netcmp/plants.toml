# Planted differences between a block's LVS netlist and the netlist its benches simulate, each
# on case c-9 (tests/fixtures/cases/c-9: lvs_ce2.cdl against sim_ce2.sp in the S-parameter
# bench's deck), run by ovflow/signoff/test_netcmp.py. A plant replaces `find` (which must occur
# exactly once) by `put` in one file: "lvs" (lvs_ce2.cdl) or "sim" (sim_ce2.sp). `expect`:
# "agree", or the difference lines the comparison must print (each given whole); `lines`: how
# many it must print in all (left out: at least those expected).

[[plant]]
name = "two connections of a top-cell rppd swapped"
file = "lvs"
find = "RRs1 n1 b1 GND"
put = "RRs1 b1 n1 GND"
expect = ["RRs1 / XRs1: node 1 on b1 vs n1, node 2 on n1 vs b1"]
lines = 1

[[plant]]
name = "a reference HBT one emitter more (Nx)"
file = "lvs"
find = "QQr1 IREF1 y1 z1 GND npn13G2 le=0.9e-6 we=0.07e-6 Nx=1 m=1"
put = "QQr1 IREF1 y1 z1 GND npn13G2 le=0.9e-6 we=0.07e-6 Nx=2 m=1"
expect = ["QQr1 / XQr1: nx 2 vs 1"]
lines = 1

[[plant]]
name = "a VCC bypass doubled (m)"
file = "lvs"
find = "CCma VCC GND cap_cmim w=57.680e-6 l=57.680e-6 m=1"
put = "CCma VCC GND cap_cmim w=57.680e-6 l=57.680e-6 m=2"
expect = ["CCma / XCma: m 2 vs 1"]
lines = 1

[[plant]]
name = "a bias-node MIM missing from the LVS netlist"
file = "lvs"
find = "CCb2 IREF2 GND cap_cmim w=57.680e-6 l=57.680e-6 m=1\n"
put = ""
expect = ["XCb2 (cap_cmim): only in the simulated netlist"]
lines = 1

[[plant]]
name = "a MIM only in the LVS netlist"
file = "lvs"
find = "CCo c2 OUT"
put = "CCx IN GND cap_cmim w=1e-6 l=1e-6 m=1\nCCo c2 OUT"
expect = ["CCx (cap_cmim): only in the LVS netlist"]
lines = 1

[[plant]]
name = "an emitter rppd of the output array one grid step longer"
file = "lvs"
find = "RE7 e7 E SUB rppd w=10e-6 l=1.33e-6"
put = "RE7 e7 E SUB rppd w=10e-6 l=1.335e-6"
expect = ["npa_1x8_nx4_rc_re_es: RE7 / XRE7: l 1.335e-06 vs 1.33e-06"]
lines = 1

[[plant]]
name = "a unit's RF cap of the output array on BB instead of B"
file = "lvs"
find = "C5 B b5"
put = "C5 BB b5"
expect = ["npa_1x8_nx4_rc_re_es: C5 / XC5: node 1 on bb vs b"]
lines = 1

[[plant]]
name = "the ports C and B of the output array swapped in its .SUBCKT line"
file = "lvs"
find = ".SUBCKT npa_1x8_nx4_rc_re_es C B E SUB BB ES"
put = ".SUBCKT npa_1x8_nx4_rc_re_es B C E SUB BB ES"
expect = ["npa_1x8_nx4_rc_re_es: pin 1: b vs c", "npa_1x8_nx4_rc_re_es: pin 2: c vs b"]

[[plant]]
name = "a DAC switch one grid step wider"
file = "lvs"
find = "MS0 d0 bn0 iout nwell sg13_lv_pmos W=4u"
put = "MS0 d0 bn0 iout nwell sg13_lv_pmos W=4.005u"
expect = ["dac5 (rl=15.5): MS0 / XS0: w 4.005e-06 vs 4e-06"]
lines = 1

[[plant]]
name = "a DAC inverter's NMOS bulk in the n-well"
file = "lvs"
find = "MN0 bn0 b0 gnd sub"
put = "MN0 bn0 b0 gnd nwell"
expect = ["dac5 (rl=15.5): MN0 / XN0: node 4 on vcc vs gnd"]
lines = 1

[[plant]]
name = "the DAC's substrate tie missing (its sub pin then joins nothing)"
file = "lvs"
find = "Rptap1 gnd sub ptap1 A=3.6504p P=18.72u\n"
put = ""
expect = ["dac5 (rl=15.5): pin sub: only in the LVS netlist, joined to no pin both have",
          "dac5 (rl=15.5): RRM / XRM: node 3 on sub vs gnd"]

[[plant]]
name = "the second DAC on the first stage's bias node"
file = "lvs"
find = "XDAC2 VDAC GND IREF2"
put = "XDAC2 VDAC GND IREF1"
expect = ["XDAC2 / XDAC2: pin iout on iref1 vs iref2"]
lines = 1

[[plant]]
name = "a line's resistor piece narrower than the strip"
file = "lvs"
find = "RSib n1 IREF1 res_topmetal2 w=12u"
put = "RSib n1 IREF1 res_topmetal2 w=10u"
expect = ["RSib / XSib: w 1e-05 vs 1.2e-05"]
lines = 1

[[plant]]
name = "a line's resistor piece on another metal"
file = "lvs"
find = "RSib n1 IREF1 res_topmetal2"
put = "RSib n1 IREF1 res_topmetal1"
expect = ["RSib / XSib: model res_topmetal1 vs res_topmetal2 (the piece of tl_in_shunt_b)"]
lines = 1

[[plant]]
name = "the driver's emitter left on its own node (strap not joined)"
file = "lvs"
find = "XQ1 c1 b1 GND GND b1 z1"
put = "XQ1 c1 b1 e1 GND b1 z1"
expect = ["XQ1 / XQ1: pin e on e1 vs gnd"]
lines = 1

[[plant]]
name = "a DAC bit not a pin of the top cell"
file = "lvs"
find = "D2_3 D2_4\n"
put = "D2_3\n"
expect = ["bench net dac2_b4 (driven by VDAC2B4): not a pin of the LVS top cell"]
lines = 1

[[plant]]
name = "the simulated interstage MIM one grid step wider"
file = "sim"
find = "XCis  c1 n2 cap_cmim w=10.455e-6"
put = "XCis  c1 n2 cap_cmim w=10.460e-6"
expect = ["CCis / XCis: w 1.0455e-05 vs 1.046e-05"]
lines = 1

[[plant]]
name = "the simulated driver without its emitter strap"
file = "sim"
find = "XSe1  e1 GND GND tl_strap\n"
put = ""
expect = ["XQ1 / XQ1: pin e on gnd vs e1"]
lines = 1

[[plant]]
name = "the same sizes in other notations, within a tenth of a grid step"
file = "lvs"
find = "CCin IN n1 cap_cmim w=10.040e-6 l=10.040e-6 m=1"
put = "CCin IN n1 cap_cmim w=10.04u l=10.0404e-6"
expect = "agree"
