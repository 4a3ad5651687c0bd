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
  3.26 k at Nx=4, 1.43 k at Nx=10 (the DC bench below derives each unit's Rth from the
  uncoupled view in every run). The card's `Rt t 0 1e9` only keeps the node defined.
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
recomputed independently in Python (the bench fails above 1 %).

cargo tests (`cargo test thermal`): Rth from the kit card, symmetric Z and G_ext, R_m
decreasing with distance and clamped, network reproduces Z (G_total Z = I), no coupling for 1
unit, golden 1x2 view (`tests/cases/thermal/arr1x2_th.golden.sp`), the RC-ballast pin set
(C B E SUB BB) carried through, bad inputs are errors.


## Arrays benched (mk/thermal.mk)
| form | arrays | MC runs |
|---|---|---|
| short (`make test`) | every stage array `pa_<rival>_<stage>` of sizing/sizing.toml, `npa_1x8_nx1` | tech `[mc] runs_short` |
| long (`make`) | the same, `npa_2x4_nx1`, `npa_4x4_nx1` | tech `[mc] runs_long` |

`npa_*` are the compiler's own arrays (mk/array.mk, build/arrays/<cell>/: Nx=1, the plain
`ARRAY_RB` rppd per unit). `pa_*` are compiled here into build/spread/<cell>/ with the arguments
ovflow/array/common.py gives them from the sizing table (cells in the fewest rows of <= 16, the
per-unit base rppd with its RF cap, the emitter rppd Re with its bypass Ce and the sense tap
Rs), without the DRC/LVS of `make arrays` (`make stage-signoff` runs those). The stage list is
read from the sizing table at make parse time (`python3 -m ovflow.array.common stages
sizing/sizing.toml`, stdlib only). Bias: a stage array at its own quiescent jq_ma_per_emitter
over the model's Icmax, at its own device's VCE (the sizing's `vce_v`: the cascode's lower
device sits well below VCC); the `npa_*` arrays at the ce2 output's. Every array is benched again
at 0.8 x Icmax (`THERMAL_COMPARE_DENSITY`) for comparison: printed and in spread.json, not a
spec figure. The stage arrays as this sizing gives them:

<!-- generated: make docs-refresh, ovflow/report/docs.py, region stage-arrays -->
Generated by `make docs-refresh` (ovflow/report/docs.py) from `sizing/sizing.toml`, as ovflow/array/common.py compiles the stage arrays (`ovarray array` arguments) and biases them:

| array | rows x cols | Nx | Rb ohm | RF cap fF | Re ohm | Ce fF | Rs ohm | bias x Icmax | VCE V |
|---|---|---|---|---|---|---|---|---|---|
| pa_ce2_driver | 1x4 | 4 | 278.7 | 152.3 | 41.51 | 2976 | 124.5 | 0.254 | 1.50 |
| pa_ce2_output | 1x8 | 4 | 278.7 | 152.3 | 41.51 | 2976 | 124.5 | 0.254 | 1.50 |
| pa_cascode2_driver | 1x7 | 4 | 232.2 | 182.8 | 54.29 | 2151 | 162.9 | 0.144 | 0.70 |
| pa_cascode2_output | 1x14 | 4 | 232.2 | 182.8 | 54.29 | 2151 | 162.9 | 0.144 | 0.70 |
| pa_diff_driver | 1x2 | 4 | 278.7 | 152.3 | 41.51 | 2976 | 124.5 | 0.254 | 1.50 |
| pa_diff_output | 1x4 | 4 | 278.7 | 152.3 | 41.51 | 2976 | 124.5 | 0.254 | 1.50 |
<!-- end generated: stage-arrays -->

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
pin (the top cell's pin-layer shapes carrying the net's label), held at 0 V. A unit current into
each port in turn (sparse LU) yields the port resistance matrix; its inverse is written as resistors between
every pair of ports and from each port to the pin (`RW<net>_<i>_<j>`): the exact DC equivalent.
The device's terminal in the netlist moves to its own port node (`E_w<dev>`, ...).
Left out: the device contact cuts themselves (the same for every unit; the emitter's is in the
kit model) and everything below Metal1 inside the PCells (in the models). Not yet checked
against a field solver; there is no automated test of the solver beyond the bench's pre/post
comparison.

<!-- earlier design -->
*Earlier design (the stage arrays with the RC base ballast and the emitter straight on its via stack, before the per-unit emitter rppd; read by hand from their extraction): not remade by `make`, not this design's figures.*

Time: 2-18 s per array (16 units). Measured port-to-pin R: emitter 0.91 ohm per Nx=4 unit (its
Via1..TopVia1 stack: 32 Via1, 54 Via2-4, 20 TopVia1 cuts), 3.9 ohm per Nx=1 unit; collector
0.85-0.95 ohm (Nx=4), 3.0-3.6 (Nx=1); base feed 10.4-53 ohm (one Via1 of 9 ohm at the B stub,
then the thin Metal1 feed along the row). Hand check, 1x8 base feed: 19.8 - 10.1 ohm over 46 um
of Metal1 at 0.11 ohm/sq = 88 squares, i.e. a 0.5 um feed, as drawn.
<!-- end earlier design -->

## Benches (`ovflow/array/spread.py`)
Per variant (`pre`/`post` x `cpl` (coupled)/`nc` (self-heating only)):
1. bias voltage for the target total current (n_emitters x 3 mA x density) from a nominal (typ)
   DC sweep (0.70-1.10 V by 2 mV, then on to 2.5 V by 5 mV only while the target lies beyond:
   a large ballast drops I_B R_B), log-interpolated; C at the stage device's VCE, E and SUB grounded. Pins C B E SUB:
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

## Measured

<!-- generated: make thermal-doc, ovflow/report/thermal.py, region spread, design d71c5704f7ee of sizing/sizing.toml -->
Generated by `make thermal-doc` (ovflow/report/thermal.py) from the spread bench's last run (`make spread`, long form (30 runs), seed 12345): build/spread/<cell>/array/spread.json. Spread: 3 sigma in %, pre_nc / pre_cpl / post_nc / post_cpl (pre-layout or extracted, without or with mutual heating); dT: the peak temperature rise at the nominal point, without / with mutual heating.

| array | size | bias x Icmax | VCE V | spread at the sizing bias % | dT K | spread at 0.8 x Icmax % | dT K | figure % |
|---|---|---|---|---|---|---|---|---|
| pa_cascode2_driver | 1x7 Nx=4 | 0.144 | 0.70 | 10.83 / 10.76 / 10.62 / 10.56 | 3.4 / 3.8 | - | - | 10.83 |
| pa_cascode2_output | 1x14 Nx=4 | 0.144 | 0.70 | 10.89 / 10.79 / 10.77 / 10.67 | 3.4 / 4.0 | - | - | 10.89 |
| pa_ce2_driver | 1x4 Nx=4 | 0.254 | 1.50 | 8.84 / 8.75 / 8.56 / 8.47 | 13.7 / 14.7 | 6.3 / 6.2 / 6.0 / 6.0 | 34.9 / 37.5 | 8.84 |
| pa_ce2_output | 1x8 Nx=4 | 0.254 | 1.50 | 9.36 / 9.16 / 9.15 / 8.96 | 13.7 / 15.2 | 6.7 / 6.5 / 6.5 / 6.3 | 34.7 / 38.7 | 9.36 |
| pa_diff_driver | 1x2 Nx=4 | 0.254 | 1.50 | 6.40 / 6.39 / 6.22 / 6.21 | 13.7 / 14.1 | 4.5 / 4.5 / 4.4 / 4.4 | 35.2 / 36.2 | 6.40 |
| pa_diff_output | 1x4 Nx=4 | 0.254 | 1.50 | 8.84 / 8.75 / 8.56 / 8.47 | 13.7 / 14.7 | 6.3 / 6.2 / 6.0 / 6.0 | 34.9 / 37.5 | 8.84 |
| npa_1x8_nx1 | 1x8 Nx=1, 10 kohm | 0.254 | 1.50 | 22.16 / 21.95 / 21.08 / 20.88 | 13.0 / 13.8 | 17.9 / 17.8 / 17.1 / 16.9 | 40.9 / 43.6 | 22.16 |
| npa_2x4_nx1 | 2x4 Nx=1, 10 kohm | 0.254 | 1.50 | 22.16 / 21.98 / 21.10 / 20.92 | 13.0 / 13.6 | 17.9 / 17.8 / 17.1 / 17.0 | 40.9 / 42.9 | 22.16 |
| npa_4x4_nx1 | 4x4 Nx=1, 10 kohm | 0.254 | 1.50 | 23.91 / 23.66 / 23.22 / 22.99 | 13.0 / 13.8 | 19.4 / 19.2 / 19.0 / 18.8 | 40.9 / 43.4 | 23.91 |

The figure of each array is its worst variant. Against the spread row's limit (10 %): 4 of 9 arrays pass (4 of 6 stage arrays); the worst is npa_4x4_nx1 at 23.91 %.
<!-- end generated: spread -->

### The earlier design's reading (RC base ballast)

The reading of the first stage arrays' spread, kept for the physics it explains (a base
ballast's floor, self-heating, coupling, extraction): those arrays had no emitter
degeneration, and the row now rests on the per-unit emitter rppd.

<!-- earlier design -->
*Earlier design (the stage arrays of the 2026-12-16 sizing: RC base ballast of 54.1 kohm + 140 fF per unit for ce2/diff, 83.1 kohm + 172 fF for the cascode, no emitter degeneration; 30 runs, seed 12345): not remade by `make`, not this design's figures.*

The CE stage arrays missed the 10 % row by 0.4-2 points (worst: the ce2 output array,
11.95 %); the cascode's passed (8.2-8.3 %).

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
<!-- end earlier design -->

## Planted fault (`make test`: spread-fault)
A copy of the stage array `THERMAL_FAULT_OF` (default the ce2 output array) with Metal1 across
the middle unit's emitter rppd Re (klayout/plant_fault.py `short_re`, private TMPDIR), the
spread row's lever, is extracted and benched post-layout with the same MC draws as the healthy
array; `--must-exceed` requires its spread to exceed the healthy one's, and
`ovflow.report.spec --expect-fail spread` requires the row to fail. Its figures go to
build/spread/<cell>_fault_short_re/fault/ so `make check` does not count them; the generated
table of the run that planted it (`make thermal-doc-short` in `make test`:
build/spread/spread-short.md) states both spreads. When the healthy array misses the row too,
the expect-fail alone proves nothing and the paired `--must-exceed` comparison is what shows
the fault: the target then says so in a `note:` line. The output stage arrays also carry the
specification's layout faults (`make stage-faults`: one unit dropped, one unit's base rppd
shorted), caught by LVS against the array's own CDL.

## Run times
Each bench prints its seconds per variant and keeps them in build/spread/<cell>/array/spread.json
(`seconds`); make prints the wall time of the whole run at its end.
