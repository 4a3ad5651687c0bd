# Thermal view, extraction and unit-cell current spread

Owner files: `src/thermal.rs`, `ovflow/array/common.py`, `ovflow/array/spread.py`,
`ovflow/array/pex.py`, `mk/thermal.mk`, `tests/cases/thermal/` (the golden 1x2 view only).
The benches run on the compiler's arrays (`ovarray array`, docs/compiler.md).

## Thermal view (`ovarray thermal`)

```
ovarray thermal --cell arr1x8 --dir <out dir of ovarray array>        # -> <dir>/arr1x8_th.sp
ovarray thermal --cell arr1x8 --sp X_pex.sp --place X.place.csv -o Y.sp [--no-coupling] [--temp-c T]
```

Input: `.subckt <cell> C B E SUB [BB]` with one `XQ<i> c b<i> e sub npn13G2 Nx=<n>` per unit (i =
index in `<cell>.place.csv`; Nx must agree) plus any other lines (ballasts, extracted R/C),
which are copied. Output: `.subckt <cell>_th` with the input's pins (`BB` is the DC bias pin of
an RC-ballast array, `ovarray array --rf-cap-ff`: cmim from B to b<i>, rppd from BB), every unit an `npn13G2_5t` with its
thermal node `t<i>` (node voltage = temperature rise in K, current = heat in W), plus the
coupling network. Library use: `thermal::write_thermal(tech, cell, units, netlist_text,
&Options { coupling }, temp_c, out_path)` (temp name, then rename).

### Model
Steady state, `dT = Z P`:

* **Self**, `Z_ii = Rth(Nx)`: the kit's own value, read at run time from the `rth` line of
  `npn13G2_5t` in `libs.tech/ngspice/models/sg13g2_hbt_mod.lib`:
  `rth = 1*selft*3.26E+03*(4/Nx)**0.9` K/W, i.e. 11.35 kK/W at Nx=1, 6.08 k at Nx=2,
  3.26 k at Nx=4, 1.43 k at Nx=10. ngspice agrees: 27.9 K at 2.458 mW (Nx=1), 33.6 K at
  10.3 mW (Nx=4). The card's `Rt t 0 1e9` only keeps the node defined.
* **Mutual**, `Z_ij = R_m(d) = 1 / (2 pi k_Si(T) max(d, r_near))`, d = centre-to-centre
  emitter distance from the placement file. A point heat source on the surface of a
  semi-infinite silicon half-space (adiabatic top, isothermal far field), temperature seen
  at distance d. `k_Si(T) = 148 W/m/K (T/300 K)^-1.3` (Glassbrenner & Slack, Phys. Rev. 134,
  A1058 (1964); power-law fit over 250-500 K), at the ambient (typ corner, 27 C: 147.9 W/m/K).
  `r_near = 1 um` clamps the law where the source (the deep-trench collector box, about 2 um
  across) is not a point: R_m <= 1.08 kK/W, below every self Rth. Parameters: `[thermal]` in
  tech/sg13g2.toml. Numbers: R_m = 215 K/W at 5 um, 154 K/W at 7 um, 19 K/W at 56 um.
  What it leaves out: BEOL heat spreading and the heat sink through the metal (makes coupling
  smaller in reality), deep-trench walls between units (also smaller), a finite die thickness
  (larger far-field coupling). It is a comparison model, not a signed-off block.

### Realisation in SPICE
A resistor network. Each `npn13G2_5t` already has `Rth_i` from `t` to ground inside the
model; the view adds `G_ext = Z^-1 - diag(1/Rth_i)` (Cholesky inverse, error if Z is not
positive definite): `RTM<i>_<j>` = `-1/G_ext_ij` between `t_i` and `t_j`, `RTG<i>` =
`1/sum_j G_ext_ij` from `t_i` to ground. Internal + external network then has impedance
matrix exactly Z. The `RTG` shunts are negative: any passive link to a neighbour would leak
heat away and lower a unit's own Z_ii below the kit's Rth_i; the negative shunt restores it.
Why not controlled sources: a unit's dissipation is only visible inside the model (as the
current into `t`), so a source would have to rebuild it from terminal V and I. Static only
(no mutual thermal capacitance). The DC bench checks the realisation each run:
`dT_i = Rth_i P_i + sum_j R_m(d_ij) P_j` with Rth_i measured from the uncoupled view and R_m
recomputed independently in Python (agrees to 0.003-0.02 %; the bench fails above 1 %).

cargo tests (`cargo test thermal`): Rth from the kit card, symmetric Z and G_ext, R_m
decreasing with distance and clamped, network reproduces Z (G_total Z = I), no coupling for 1
unit, golden 1x2 view (`tests/cases/thermal/arr1x2_th.golden.sp`), the RC-ballast pin set
(C B E SUB BB) carried through, bad inputs are errors.


## Arrays benched (mk/thermal.mk)
| form | arrays | MC runs |
|---|---|---|
| short (`make test`) | `pa_ce2_output` (sizing table ce2 output: 1x10 Nx=4), `npa_1x8_nx1` | 10 |
| long (`make`) | the six stage arrays `pa_<rival>_<stage>` of sizing/sizing.toml, `npa_1x8_nx1`, `npa_2x4_nx1`, `npa_4x4_nx1` | 30 |

`npa_*` are the compiler's own arrays (mk/array.mk, build/arrays/<cell>/: Nx=1, 10 kohm
rppd per unit). `pa_*` are compiled here into build/spread/<cell>/ as ovflow/array/sizing.py
does (cells in the fewest rows of <= 16; per-unit ballast = r_base_stab_ohm x cells, i.e. 76-149
ohm; the table's `ballast_ohm` and `rf_cap_ff` take over, with `--rf-cap-ff`, once the sizing
gives them), without the DRC/LVS of `make arrays`. The stage list is read from the sizing table
at make parse time (`python3 -m ovflow.array.common stages sizing/sizing.toml`, stdlib only).
Bias: a stage array at its own quiescent jq_ma_per_emitter / 3 mA (ce2 0.201, cascode2 0.126,
diff 0.251 x Icmax); the `npa_*` arrays at the ce2 output's (0.201). Every array is benched
again at 0.8 x Icmax (`THERMAL_COMPARE_DENSITY`) for comparison: printed and in spread.json,
not a spec figure.

## Extraction (`ovflow/array/pex.py`, venv `build/venv-pex`, Python 3.12)
**Capacitance and devices**: `kpex extract --pdk ihp-sg13g2 --gds X.gds --cell T --2.5D --mode
CC --blackbox True` (klayout-pex 0.6.12, installed by `make setup` through `venv-pex`, with
scipy; `--blackbox` keeps MIM caps as `cap_cmim` devices, `XC<k>`, instead of plain C). Every
extracted npn13G2 becomes `XQ<i>`, i = the placed unit nearest to the device's centre in
kpex's LVS database (offset 225 nm; error if no unit within half a pitch, two devices on one
unit, or an Nx disagreement); `X$k` rppd -> `XP<k>`; nets `\$n` -> `n<n>`, `sub!` -> `SUB`;
pins C B E SUB [BB]. Device lines in unit order, each followed by what hangs on its base
(breadth first through internal nodes, cmim first: RF cap, then the ballast segments from the
base outward), as in the pre-layout netlist: the Monte Carlo draws mismatch in netlist order, so pre and post see the
same draws and differ only by what the layout adds. Connectivity is the layout's: the shorted
ballast comes out as `XP B B` with the unit's base on B.

**Wire resistance** (own, `--no-wire-r` turns it off). kpex's own `--mode R`/`RC` still stops
on "The tech info can't model these layers ... emwind_drw (33/0)" (the HBT emitter window is in
its LVS connectivity, not in its ihp-sg13g2 tech info). So ovflow/array/pex.py takes kpex's LVS
database (same connectivity, same net shapes) and for each of the nets C, E, B, BB:
rasterises the net's Metal1..TopMetal2 shapes on a 0.1 um grid (a pixel is metal if its
centre is), joins neighbouring pixels with 1/R_sheet (tech `[beol.*].sheet_ohm_sq`), joins the
layers through every via cut with 1/R_cut shared over the cut's pixels (new tech table
`[cut_resistance]`, proc spec 2.14: Via1-4 9, TopVia1 2.2, TopVia2 1.1 ohm/cut). Ports: each
device with a terminal on the net (its contact cuts, Cont or EmWind, assigned to the nearest
such device within 2 um, tied together on Metal1: emitter, collector, ballast head) and the
pin (the top cell's pin-layer shapes carrying the net's label), held at 0 V. 1 A into each
port (sparse LU) gives the port resistance matrix; its inverse is written as resistors between
every pair of ports and from each port to the pin (`RW<net>_<i>_<j>`): the exact DC equivalent.
The device's terminal in the netlist moves to its own port node (`E_w<dev>`, ...).
Left out: the device contact cuts themselves (the same for every unit; the emitter's is in the
kit model) and everything below Metal1 inside the PCells (in the models). Time: 2-18 s per
array (16 units). Measured port-to-pin R: emitter 0.91 ohm per Nx=4 unit (its Via1..TopVia1
stack: 32 Via1, 54 Via2-4, 20 TopVia1 cuts), 3.9 ohm per Nx=1 unit; collector 0.85-0.95 ohm
(Nx=4), 3.0-3.6 (Nx=1); base feed 10.4-53 ohm (one Via1 of 9 ohm at the B stub, then the thin
Metal1 feed along the row). Hand check, 1x8 base feed: 19.8 - 10.1 ohm over 46 um of Metal1 at
0.11 ohm/sq = 88 squares, i.e. a 0.5 um feed, as drawn. Not yet checked against a field
solver; there is no automated test of the solver beyond the bench's pre/post comparison.

## Benches (`ovflow/array/spread.py`)
Per variant (`pre`/`post` x `cpl` (coupled)/`nc` (self-heating only)):
1. bias voltage for the target total current (n_emitters x 3 mA x density) from a nominal (typ)
   DC sweep (0.70-1.10 V by 2 mV, then on to 2.5 V by 5 mV only if not reached: a large
   ballast drops I_B R_B), log-interpolated; VCE 1.5 V, E and SUB grounded. Pins C B E SUB:
   the bias goes on B. Pins C B E SUB BB: the bias goes on BB; B (RF, behind the cmim caps) gets
   1 Gohm to ground so the DC solution has no floating node;
2. DC bench: nominal op, every unit's collector current through its own 0 V source `VM<i>`
   (inserted into a bench-side copy of the view), temperature rise `t<i>`, power; with
   coupling, dT = Rth P + Rm P is checked against the model recomputed in Python (< 1 %);
3. MC: `setseed` (tech [mc] seed 12345) once, `mc_source` before every pass, per-instance
   mismatch sections (`hbt_typ_mismatch`: emitter area `agauss(1, 0.1, 1)`, i.e. 10 % 1-sigma
   per instance whatever its Nx; `res_typ_mismatch`), spread = 3 x std(Ic_i / run mean) pooled
   over runs and units, in %. (With few units the run mean follows the units: the 2-unit
   pa_diff_driver reads lower for that reason.)
The worst variant is the figure `spread_3sigma_pct` (design = cell, corner `mc`) in
build/spread/<cell>/figures/spread_mc.json; all variants and the 0.8 comparison are printed and
kept in build/spread/<cell>/array/spread.json (+ `*_mc.npz` raw arrays).

## Measured (long form, 30 runs, seed 12345, sizing of 2026-12-16; spread 3-sigma % pre_nc / pre_cpl / post_nc / post_cpl; peak dT nominal, no coupling / coupled)
Stage arrays with the RC ballast (54.1 kohm + 140 fF per unit for ce2/diff, 83.1 kohm + 172 fF
for the cascode; docs/milestone-1.md section 11); the compiler's own Nx=1 arrays with 10 kohm,
biased at the ce2 output's density.

| array | density | spread at the sizing bias | dT K | spread at 0.8 x Icmax | dT K |
|---|---|---|---|---|---|
| pa_ce2_output 1x12 Nx4 | 0.168 | 11.95 / 11.94 / 11.72 / 11.71 | 9.8 / 11.2 | 13.2 / 13.7 / 13.1 / 13.6 | 47.0 / 53.4 |
| pa_ce2_driver 1x6 Nx4 | 0.168 | 11.88 / 11.87 / 11.63 / 11.62 | 9.8 / 10.8 | 13.2 / 13.4 / 13.1 / 13.3 | 47.0 / 51.5 |
| pa_cascode2_output 2x10 Nx4, VCE 0.61 V | 0.101 | 8.31 / 8.31 / 8.29 / 8.29 | 2.4 / 2.9 | - | - |
| pa_cascode2_driver 1x10 Nx4, VCE 0.61 V | 0.101 | 8.22 / 8.21 / 8.18 / 8.18 | 2.4 / 2.7 | - | - |
| pa_diff_output 1x6 Nx4 | 0.168 | 11.88 / 11.87 / 11.63 / 11.62 | 9.8 / 10.8 | 13.2 / 13.4 / 13.1 / 13.3 | 47.0 / 51.5 |
| pa_diff_driver 1x3 Nx4 | 0.168 | 10.41 / 10.41 / 10.21 / 10.20 | 9.8 / 10.4 | 11.5 / 11.6 / 11.4 / 11.5 | 47.0 / 49.7 |
| npa_1x8_nx1 10 kohm | 0.168 | 23.5 / 23.3 / 22.5 / 22.3 | 8.6 / 9.1 | 18.0 / 17.8 / 17.1 / 16.9 | 40.9 / 43.6 |
| npa_2x4_nx1 10 kohm | 0.168 | 23.5 / 23.3 / 22.5 / 22.4 | 8.6 / 9.0 | 18.0 / 17.8 / 17.1 / 17.0 | 40.9 / 43.0 |
| npa_4x4_nx1 10 kohm | 0.168 | 25.3 / 25.1 / 24.7 / 24.4 | 8.6 / 9.1 | 19.4 / 19.2 / 19.0 / 18.8 | 40.9 / 43.4 |

Each stage array is benched at its own device's VCE (sizing `vce_v`): 1.5 V for the CE stages,
0.61 V for the cascode's lower device (at 1.5 V it would read 11.7 %: self-heating). (The
cascode arrays' 0.8 x Icmax comparison needs BB beyond the bias sweep and is not run.)

**The CE stage arrays miss the 10 % row by 0.4-2 points** (worst: pa_ce2_output 11.95 %); the
cascode's pass (8.2-8.3 %).
Reading the numbers:
* The kit draws 10 % 1-sigma of emitter area per instance whatever its Nx: unballasted, 30 %
  3-sigma plus self-heating (the 10 kohm Nx=1 arrays, I_B R_B about 5 mV: 22-25 %).
* The RC ballast is capped at 130 mV of quiescent drop (the trim DAC's compliance at the slow
  corner, docs/milestone-1.md section 11): x = I_B R_B / VTc = 2.9, predicted 11.5 %, measured
  11.6-11.95 %. The first sizing's 165 kohm (x = 10.4) measured 9.5-10.0 % but needed BB at
  2.1 V at the slow corner. A base ballast reaches 10 % only near x = 10 (its floor is 6.2 %
  with beta falling with density), and a 1.5 V supply cannot bias that drop at the slow corner.
* The cascode's lower devices run at 0.30 mA/emitter and 0.6 V: little self-heating (g 0.06)
  and beta nearly flat in density (floor 1.6 %), so the same 130 mV cap gives 8.2-8.3 %
  (predicted 7.8 %; the rppd's own mismatch is the difference).
* Coupling changes the spread by < 0.1 point at the sizing bias (a strong unit heats its
  neighbours too: part of its extra heat is common-mode); extraction lowers it 0.2-1 point
  (the 0.9-3.9 ohm per-unit via stacks degenerate each emitter).
* Peak temperature rise at the sizing bias 2.4-9.8 K (coupling adds 0.3-1.4 K); at 0.8 x
  Icmax 41-47 K, 43-53 K coupled.

## Planted fault (`make test`: spread-fault)
The compiler's `npa_1x8_nx1_fault_short_ballast.gds` (mk/array.mk `array-faults` rule: Metal1
across unit 4's rppd) is extracted (the fault comes out as `XP B B`, unit 4's base on B) and
benched post-layout with the same MC draws as the healthy array; `--must-exceed` requires its
spread to exceed the healthy one's (27.4 % post-layout > the healthy worst 22.2 %, healthy post_nc 21.2 %, 10 runs;
unit 4 draws 0.696 mA against 0.590; the shorted `XP` is kept next to its unit so the draws
stay paired), and `ovflow.report.spec --expect-fail spread` requires the row to fail. Its figures go to
build/spread/<cell>_fault_short_ballast/fault/ so `make check` does not count them.
**Doubt**: the healthy 1x8 misses the row too (22.2 %), and so does every other array, so there
is no passing array to plant the fault on; the expect-fail alone proves nothing and the
paired `--must-exceed` comparison is what shows the fault. The target says so in a `note:`
line. `THERMAL_FAULT_OF=pa_ce2_output` plants the same fault on a stage array instead
(klayout/plant_fault.py, private TMPDIR).

## Run times (this machine, other jobs running)
Short form (`make FORM=short thermal-views spread spread-fault`, arrays already compiled):
about 1 min (kpex + wire R 8-18 s per array, benches about 6 s per array incl. the 0.8
comparison). Long form (`make -j2 FORM=long thermal-views spread`): 1 min 54 s.
