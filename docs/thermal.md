# Thermal view, extraction and unit-cell current spread

Owner files: `src/thermal.rs`, `scripts/array_common.py`, `scripts/array_spread.py`,
`scripts/pex_array.py`, `scripts/pex_standin_gds.py`, `mk/thermal.mk`, `tests/cases/thermal/`.

## Thermal view (`ovarray thermal`)

```
ovarray thermal --cell arr1x8 --dir <out dir of ovarray array>        # -> <dir>/arr1x8_th.sp
ovarray thermal --cell arr1x8 --sp X_pex.sp --place X.place.csv -o Y.sp [--no-coupling] [--temp-c T]
```

Input: `.subckt <cell> C B E SUB` with one `XQ<i> c b<i> e sub npn13G2 Nx=<n>` per unit (i =
index in `<cell>.place.csv`; Nx must agree) plus any other lines (ballasts, extracted R/C),
which are copied. Output: `.subckt <cell>_th C B E SUB`, every unit an `npn13G2_5t` with its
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
unit, golden 1x2 view (`tests/cases/thermal/arr1x2_th.golden.sp`), bad inputs are errors.

## Extraction (`scripts/pex_array.py`, venv `build/venv-pex`, Python 3.12)
`kpex extract --pdk ihp-sg13g2 --gds X.gds --cell T --2.5D --mode CC` (klayout-pex 0.6.12,
installed by `make setup` through `venv-pex` in mk/thermal.mk). Then the netlist is put into
the bench form: every extracted npn13G2 becomes `XQ<i>` where i is the placed unit nearest to
the device's centre in kpex's LVS database (offset 225 nm on the stand-ins; error if no unit
within half a pitch, two devices on one unit, or an Nx disagreement); `X$k` rppd ->
`XP<k>`; nets `\$n` -> `n<n>`, `sub!` -> `SUB`. Device lines are emitted in unit order, each
followed by its ballast, as in the pre-layout netlist, because the Monte Carlo draws mismatch
in netlist order: pre and post then see the same draws and differ only by what the layout adds.

**What is extracted**: devices and their parameters from the layout (npn13G2 Nx, rppd w/l),
the connectivity (a shorted ballast comes out as `XP B B` and the unit's base on B), and wire
capacitance (KPEX/2.5D: area, fringe, side-wall, to substrate and net to net; 44-46 caps,
45-53 fF on the 8-unit stand-ins). **Wire resistance is not extracted**: KPEX/2.5D `--mode RC`
and `R` stop with "The tech info can't model these layers ... emwind_drw (33/0)" - the
npn13G2 emitter window is in kpex's LVS connectivity but not in its ihp-sg13g2 tech info
(also with `--blackbox`). Consequence: at DC the post-extraction spread equals the
pre-extraction one; bus IR drop along the array is not in the figure yet.

## Benches (`scripts/array_spread.py`)
Per variant (`pre`/`post` x `cpl` (coupled)/`nc` (self-heating only)):
1. base-bus voltage for the target total current (n_emitters x 3 mA x `--density` 0.8) from a
   nominal (typ) DC sweep of VB, log-interpolated; VCE 1.5 V, E and SUB grounded;
2. DC bench: nominal op, every unit's collector current through its own 0 V source `VM<i>`
   (inserted into a bench-side copy of the view), temperature rise `t<i>`, power;
3. MC: `setseed` (tech [mc] seed 12345) once, `mc_source` before every pass, per-instance
   mismatch sections (`hbt_typ_mismatch`: emitter area agauss sigma 10 %; `res_typ_mismatch`:
   rppd sheet/w/l), spread = 3 x std(Ic_i / run mean) pooled over runs and units, in %.
The worst variant is the figure `spread_3sigma_pct` (design = cell, corner `mc`); all are
printed and kept in `build/<cell>/array/spread.json` (+ `*_mc.npz` raw arrays).

Planted fault (`make test`): the ballast-shorted GDS (stand-in: `short=` option of the GDS
script, middle unit) is extracted and benched; `--must-exceed` requires its spread to exceed
the healthy array's, and `check_spec.py --expect-fail spread` requires the row to fail. Its
figures go to `build/<cell>_fault_short_ballast/fault/` so `make check` does not count them.

## Switching to the compiler's arrays
When `ovarray array` writes `<cell>.sp`, `<cell>.place.csv`, `<cell>.gds` and
`<cell>_fault_short_ballast.gds` into `build/<cell>/`, set in mk/thermal.mk
`THERMAL_SRC`/`THERMAL_GDS` to that folder (per-cell paths: replace `$(THERMAL_SRC)/$(1)` by
`$(BUILD)/$(1)/$(1)`), make the spread/pex rules depend on the compiler's target, set
`THERMAL_ARRAYS_*` to its cell names, and drop `$(BUILD)/standin`. If the faulty GDS's top
cell is not `<cell>`, pass it to `pex_array.py --cell`. The thermal view should then come from
`ovarray array` through `write_thermal`.
