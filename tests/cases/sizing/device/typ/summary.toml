# Hand-written test summary in the device bench's format (NOT the device bench's output).
# vknee: VCE where IC falls to 90 % of its 1.5 V value, read off a one-off ngspice IC-VCE
# probe of npn13G2 Nx=1 at ~2 mA (tests/cases/sizing/probe); limits from tech [npn13G2].
provenance = "hand probe tests/cases/sizing/probe (coarse test data, NOT the device sweep)"
vknee_v = 0.4
icmax_per_emitter_ma = 3.0
bvceo_v = 1.6
bvcbo_v = 4.8
peak_ft_ghz = 357.0
jc_peak_ft_ma = 2.75
peak_fmax_ghz = 469.4
jc_peak_fmax_ma = 2.48
msg30_db_at_peak_fmax = 18.1

[cascode]
# The probe's cascode biases the upper base at 1.45 V: lower device at VCE ~0.55 V.
vce_ce_max_v = 0.55
