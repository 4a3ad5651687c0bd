* arr1x2_th: thermal view of arr1x2, written by ovarray thermal
* units: 2 npn13G2_5t; node t<i> = temperature rise of unit i (K); self Rth from the kit card: 3.2600e3*(4/Nx)^0.9 K/W
* mutual: R_m(d) = 1/(2 pi k_Si max(d, 1.000 um)), k_Si = 147.90 W/m/K at 27 C; network = inv(Z) - diag(1/Rth)
.subckt arr1x2_th C B E SUB
XQ0 c b0 e sub t0 npn13G2_5t Nx=1
XR0 B b0 sub rppd w=1e-6 l=38e-6 m=1 b=0
XQ1 c b1 e sub t1 npn13G2_5t Nx=1
XR1 B b1 sub rppd w=1e-6 l=38e-6 m=1 b=0
* mutual thermal coupling network (ohm = K/W)
RTM0_1 t0 t1 8.381484e5
RTG0 t0 0 -8.496541e5
RTG1 t1 0 -8.496541e5
.ends arr1x2_th
