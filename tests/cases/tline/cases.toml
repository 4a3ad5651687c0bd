# Sanity bands for our closed-form line model (src/tline.rs), checked by cargo test
# (tline::tests::case_bands) and, for the [[ladder]] lines, by ngspice in `make tline-check`.
# The bands are physics, not our own output: a 3 um Al strip ~10 um over a ground in SiO2
# must land near these numbers (quasi-static microstrip; published SiGe BEOL lines at
# 30 GHz: 0.3-1 dB/mm, eps_eff 2.7-3.5 with air above).

[[case]]
metal = "TopMetal2"
ground = "Metal1"
width_um = 4.0
z0 = [75.0, 100.0]
eps_eff = [2.5, 3.2]
loss_db_mm_30ghz = [0.25, 1.0]

[[case]]
metal = "TopMetal2"
ground = "Metal1"
width_um = 19.0
z0 = [42.0, 55.0]           # the 50 ohm line is about 2 h wide
eps_eff = [2.7, 3.4]
loss_db_mm_30ghz = [0.2, 0.8]

[[case]]
metal = "TopMetal1"
ground = "Metal1"
width_um = 10.0
z0 = [45.0, 70.0]           # thinner oxide (5.0 um): lower Z0
eps_eff = [2.7, 3.5]
loss_db_mm_30ghz = [0.3, 1.5]

# Lines whose SPICE ladder ngspice must reproduce (|dS| <= 0.02 over 1-100 GHz).
[[ladder]]
width_um = 12.0
length_um = 500.0

[[ladder]]
width_um = 4.0
length_um = 150.0

[[ladder]]
width_um = 20.0
length_um = 1400.0
