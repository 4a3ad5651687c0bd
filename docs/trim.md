# Bias trim: dac5 current DAC, trim register, calibration on the three rivals (issue 5)

`make trim` (long, in `make`) / `make trim-short` (in `make test`). Views:
`designs/dac5/dac5.spice` (the DAC), `benches/trim/{ce2,cascode2,diff}.toml` (one config per
rival), `rtl/trim_reg.v` (register), `ovflow/trim/cal.py` (code search, MC, planted fault),
`ovflow/trim/cosim.py` (Verilator/d_cosim co-simulation), `klayout/dac5_layout.py` +
`ovflow/trim/layout.py` (layout, DRC, LVS). Output under `build/<rival>/trim/`,
`build/<rival>/figures/trim_*.json` and `build/dac5/`. The stand-in stages of the first
version are gone (no target uses them any more).

All numbers below are from `make trim` on this tree (sizing of commit 593bfc9); the tables it
writes are `build/<rival>/trim/codes_long.txt`, `mc30.txt`, `codes_short_fault_msb-low.txt`,
`cosim_*.txt` and `build/dac5/rl*/dac5_signoff.txt`.

## 1. What is trimmed

Each stage of each rival is biased by a replica mirror (designs/<rival>/<rival>.sp.in): the
reference current flows into the stage's BB node (pin IREF1 = driver, IREF2 = output), where a
reference npn13G2 (Nx=1), its base fed through the unit ballast scaled by the emitter ratio and
its collector on BB, sets the voltage from which every array unit takes its DC base current
through its own ballast rppd. The trim bench drives each IREF pin with one dac5 (the
differential rival has one IREF per stage feeding both halves: one DAC per stage).

- Netlist: `ovflow.rivals.netlist.write_netlist(rival, build/<rival>/trim/netlist)`, the same
  rendering the rival benches use (sizing/sizing.toml + designs/<rival>/bias.toml +
  resize.toml); nothing is copied or edited. The bench around it is the DC bench's: VCC 1.5 V,
  50-ohm terminations on the RF pins.
- Target per stage: the sizing's `iq_ma` (ce2, cascode2: 12.06 / 24.13 mA; diff: the
  half-circuit value x 2 = 12.06 / 24.12 mA).
- Stage current: the sum of the collector currents of the stage's lower arrays
  (`@q.<path>.qnpn13g2[ic]`, the devices `ovflow.rivals.dc.stage_of` assigns to the stage), as the rival
  DC bench measures it.

The reference current the stages need (ideal sources, probe on this sizing): 0.39-0.55 mA
(ce2), 0.31-0.38 mA (cascode2), 0.44-0.56 mA (diff) from the fast to the slow corner. BB sits
at 0.91 V (fast), 0.97 V (typ) and 1.14-1.21 V (slow, hbt_wcs at 85 C).

## 2. DAC

I(iout) = Iu·(K0 + code), code 0..31, K0 = 16 fixed units, reset (mid) code 16 -> 32 Iu.
Range ×2.94 (47/16); relative step 1/(K0 + code) = 6.25 % at code 0, so the residue after a
code search is at most ±3.1 % (half a step), ±2.3 % at code 6.

**Devices.** Unit source: one sg13_lv_pmos finger **w=8u** l=1u; each weight 2^i is 2^i unit
fingers behind a series switch of 2^i fingers of **w=4u** l=0.13u; the 16-unit fixed part
behind an always-on 16-finger switch; master 4 units diode-connected into an rppd (w=0.5u,
length `dac_rl_um`); a minimum inverter per bit drives its switch. No cascode (no headroom for
one, see compliance).

**Compliance (changed in this version).** The output is the stage's BB node, up to 1.21 V at
the slow corner, which leaves 0.3 V across source and switch. The first version's units
(w=4u source, w=2u switch) were measured (probe deck, dac5 alone into a voltage source at
mos_ss / res_wcs / 85 C, code 31, relative to its current at 0.9 V) at 0.945 at 1.2 V,
0.902 at 1.25 V and 0.823 at 1.3 V. Doubling both widths (lower overdrive, lower switch drop)
gives 0.964 / 0.944 / 0.900 at the same voltages: the knee moves up by about 50 mV. Cost:
the source and switch rows are 4 + 2 um taller (cell 93.5 x 26.9 um at rl 24.8 um, was
93.5 x 20.9 um), the DAC current is unchanged (it is set by the master).

What that buys at the slowest set (hbt_wcs-mos_ss-T85), measured in the calibration with the
DAC in place: the chosen codes hold BB at 1.19-1.21 V and the stage within ±1 %; the top
code 31 still reaches **1.154 x target** (ce2 output, BB 1.284 V), 1.174 x (diff output,
BB 1.304 V), 1.271 x (cascode2 output, BB 1.262 V). That is 15-27 % of current in reserve
above the slowest corner, against a part-to-part spread of the pre-trim current of σ ≈ 3 %
(MC below). The slow corner is reached with margin; the limit is not moved anywhere.

**Centring (`dac_rl_um`).** Iu ≈ (VCC − Vsg)/(4 R), so the codes in units scale with the
master length. The rule: the slowest and fastest set's (fractional) codes symmetric in the
range, (K0 + c_slow)(K0 + c_fast) = 47·16. `ovflow.trim.cal --form long` prints this advice per
stage. Both stages of a rival share one length (their optima differ by ~7 %, ~3 points of
±30 % headroom), so there is one dac5 cell per rival:

| rival | dac_rl_um | advice drv / out | codes used drv / out (15 sets) | headroom above fastest / beyond slowest (units) |
|---|---|---|---|---|
| ce2 | 26.6 | 27.5 / 26.0 | 4..19 / 5..22 | +25..29 % / +23..33 % |
| cascode2 | 38.6 | 40.1 / 37.6 | 6..16 / 6..20 | +36..38 % / +32..47 % |
| diff | 24.8 | 25.5 / 24.2 | 5..18 / 5..21 | +31..34 % / +28..39 % |

(The cascode's stages need ~2/3 of the others' reference current: its lower arrays have more
emitters at lower current density, hence the longer master.)

Supply cost: (K0 + code + 4)·Iu per stage, the reference current plus the master's 4 units.
Measured (both DACs of a rival, post-trim, `-i(VCC_DAC)`): ce2 1.063 mA at typ (0.935 ..
1.202 mA over the 15 sets), cascode2 0.743 mA (0.714 .. 0.809), diff 1.129 mA (1.034 ..
1.223). The rivals' quiescent figure (ovflow/rivals/dc.py: supply + ideal reference currents) already
counts the reference part; the masters add about 0.1 mA to it.

## 3. Register and co-simulation

`rtl/trim_reg.v`: NSTAGE × 5 bits (NSTAGE = 2 for every rival), three-wire serial load (clk,
sdi, shift) into a staging register, `load` copies it to the DAC codes (double buffer);
asynchronous `rst` sets every code to mid (16). Verilator model built by `vlnggen` under
`build/dac5/trim_reg/`; in ngspice a `d_cosim` with adc_bridge inputs and dac_bridge outputs
(delays 10 ps). `ovflow/trim/cosim.py` renders the rival the same way, resets, shifts the typ codes in
at 50 MHz, loads, and compares the stage currents (same collector-current meter, in transient)
with the DC code sweep after reset (mid code), mid-shift (unchanged) and after load.

Measured (long: every rival at hbt_typ-mos_tt-T27; short: ce2 at typ): all six currents per
rival within **0.00 %** of the DC values (tolerance 0.5 %): ce2 codes 11/12 -> 11.963 /
23.819 mA after load, cascode2 10/11 -> 12.157 / 24.038 mA, diff 11/12 -> 12.205 / 24.340 mA.

## 4. Calibration (ovflow/trim/cal.py)

Per model set, one deck runs one operating point per code (the same code in both stages),
from code 0 up to the first code past the reset code at which every stage is above 1.6 x
its target; the code closest to target is picked per stage; a second deck runs both stages at
their codes together (the post-trim figure, and a check that the stages do not interact). The
code reaches the DAC bits through testbench B sources (PWL of a code voltage).

Why one op per code: a dc sweep over the code (each point starting from the last) converges
only through gmin stepping at the hot sets and stops at some points (hbt_bcs/hbt_typ at 85 C:
"timestep too small" inside the driver array), after which ngspice spends minutes on the
transient op; each code's operating point on its own converges directly. An operating point
that fails is detected (its rows are dropped); a sweep may end early only above 1.2 x target,
else the run fails.

Model sets. Long: each tech corner's hbt/res/cap set at its own temperature × the five
`cornerMOSlv` sections (`[mos_lv_corners]`): **15 sets per rival**. The first version also
stepped every set through -40/27/85 C (45 sets); with the rivals that is not cheap and not
robust (the hot hbt_typ/hbt_bcs sets do not converge reliably, see above), so it was dropped.
Short: the three tech corners as they stand (typ, slow, fast) — the same three sets as the
long form's hbt_typ-mos_tt-T27, hbt_wcs-mos_ss-T85 and hbt_bcs-mos_ff-T-40, with the same
codes.

### Code table (long form, codes drv/out and post-trim error %)

| model set | ce2 codes | ce2 post % | cascode2 codes | cascode2 post % | diff codes | diff post % |
|---|---|---|---|---|---|---|
| hbt_typ-mos_tt-T27 (**typ**) | 11/12 | -0.80/-1.29 | 10/11 | +0.81/-0.38 | 11/12 | +1.17/+0.91 |
| hbt_typ-mos_ss-T27 | 13/14 | +1.03/+0.31 | 11/12 | -0.34/-1.64 | 12/13 | -0.06/-0.41 |
| hbt_typ-mos_ff-T27 | 10/11 | +0.34/-0.04 | 9/10 | +1.89/+0.84 | 9/10 | -1.06/-1.06 |
| hbt_typ-mos_sf-T27 | 11/12 | +1.42/+0.91 | 9/10 | -0.57/-1.60 | 10/11 | +0.13/-0.00 |
| hbt_typ-mos_fs-T27 | 12/13 | +0.18/-0.42 | 10/12 | -1.60/+0.79 | 11/12 | -1.00/-1.23 |
| hbt_wcs-mos_tt-T85 | 18/20 | +0.92/-1.07 | 14/18 | -1.30/-0.08 | 16/19 | -0.50/+0.26 |
| hbt_wcs-mos_ss-T85 (**slow**) | 19/22 | -0.74/-0.73 | 16/20 | +0.15/+0.70 | 18/21 | +0.34/+0.70 |
| hbt_wcs-mos_ff-T85 | 16/19 | +0.13/+0.71 | 13/16 | +0.16/-1.09 | 15/17 | +1.01/-0.36 |
| hbt_wcs-mos_sf-T85 | 17/20 | +0.57/+0.95 | 14/17 | +1.02/-0.53 | 15/18 | -0.98/-0.00 |
| hbt_wcs-mos_fs-T85 | 18/21 | -1.05/-0.85 | 15/19 | -0.51/+0.37 | 17/20 | -0.03/+0.53 |
| hbt_bcs-mos_tt-T-40 | 5/6 | -0.09/+1.35 | 7/7 | +0.50/-1.20 | 6/7 | -0.25/+1.40 |
| hbt_bcs-mos_ss-T-40 | 6/7 | -0.39/+0.87 | 8/8 | -0.19/-1.87 | 7/8 | -0.74/+0.75 |
| hbt_bcs-mos_ff-T-40 (**fast**) | 4/5 | +0.11/+1.75 | 6/6 | +1.10/-0.61 | 5/5 | +0.15/-1.97 |
| hbt_bcs-mos_sf-T-40 | 4/5 | -2.07/-0.43 | 6/7 | -1.38/+1.33 | 6/6 | +1.99/-0.19 |
| hbt_bcs-mos_fs-T-40 | 6/6 | +1.81/-0.77 | 7/8 | -1.92/+0.60 | 7/7 | +1.45/-0.71 |

| rival | pre-trim error at the reset code (15 sets) | worst post-trim | where | spec row "trim" (±5 %) |
|---|---|---|---|---|
| ce2 | -13.8 % .. +48.2 % | **2.07 %** | drv, hbt_bcs-mos_sf-T-40 | PASS, margin 2.9 |
| cascode2 | -9.8 % .. +46.9 % | **1.92 %** | drv, hbt_bcs-mos_fs-T-40 | PASS, margin 3.1 |
| diff | -10.5 % .. +42.6 % | **1.99 %** | drv, hbt_bcs-mos_sf-T-40 | PASS, margin 3.0 |

`trim_err_pct` (the worst stage's post-trim error) per set is written with design = the
rival into build/<rival>/figures/trim_<set>.json; `ovflow/report/spec.py` shows the trim row
per rival.

The reset (mid) code leaves the typical part 11-24 % above target (pre-trim at typ: ce2
+14.8/+10.6 %, cascode2 +23.7/+17.7 %, diff +17.1/+13.2 %) and the fast corner up to +48 %
until the register is loaded: the range is centred on the corner spread, not on typ. If the
power-up current matters, a reset code of ~12 would centre it at typ.

### Monte Carlo

Tech `[mc]` mismatch sections at typ (HBT, MOS, rppd, MIM per instance: the DAC units and
master, the replica reference and every array unit), seed 12345 + job index (2 decks), the trim
redone per sample as on every part. 30 runs (long), 10 runs (short: the first 5 of each deck,
same seeds):

| rival | pre-trim σ drv / out | codes drv / out | post-trim worst (σ) | worst DNL | monotonic |
|---|---|---|---|---|---|
| ce2 | 3.30 / 3.13 % | 10..14 / 10..14 | **1.58 %** (0.99 / 0.94 %) | 0.18 LSB | yes |
| cascode2 | 2.48 / 2.87 % | 9..11 / 10..12 | **1.86 %** (1.20 / 1.13 %) | 0.19 LSB | yes |
| diff | 3.23 / 2.95 % | 9..12 / 11..14 | **1.57 %** (0.95 / 0.73 %) | 0.17 LSB | yes |

Figure `trim_err_pct` at corner `mc30_typ` (`mc10_typ` in the short form). Not done:
mismatch at the slow/fast sets (the kit has mismatch sections only at typ); the slow-corner
reserve of 15-27 % above covers about 5σ of the typ spread.

### Planted fault

`--fault msb-low`: every DAC's MSB input tied low, so only codes 0..15 exist; the search then
cannot reach the slow corner. Run on every rival in the long form, on ce2 in the short form;
`ovflow.report.spec --expect-fail trim` on its figures (kept in build/<rival>/trim/fault_figures/,
outside the tree `make check` reads) must see the row fail, or the target fails. Measured at
slow: ce2 -10.2 / **-16.1 %** (codes 15/15), cascode2 -2.8 / -12.5 %, diff -6.9 / -12.8 %:
the row FAILS for all three, as it must; typ and fast stay within ±2 %.

## 5. Layout (klayout/dac5_layout.py)

Kit PCells only (SG13_dev pmos, nmos, rppd, ntap1, ptap1), wired in M1/M2/M3; one slice per
weight, left to right b0..b4, fixed, master; source row, switches and the inverters' PMOS in
one NWell tied by ntap1 on the VCC rail; ptap1 on the GND rail; master rppd at the right end
outside the well. Rows now 8 um (sources) and 4 um (switches) high. One cell per master
length: 93.5 × 26.9 um (rl 24.8, diff), × 28.7 (26.6, ce2), × 40.7 (38.6, cascode2: the
vertical master resistor sets the height; a folded resistor would bring it back to ~27 um).
DRC (kit run_drc.py --no_density): **clean** at all three lengths. LVS (run_lvs.py deep)
against a CDL generated from dac5.spice: **match** at all three, and a planted mismatch (MS0
gate moved to bn1) is reported as a mismatch. The long form checks every length the configs
use, the short form the longest.

## 6. Times and targets

This machine (8 cores; the scripts at 2 jobs and the DRC at --mp 2, as in CI), from an empty
build/dac5 and build/<rival>/trim: `make trim` 9 min 40 s (three layouts with DRC about
1-1.3 min each; calibration, MC, faults and co-simulation the rest); `make trim-short`
2 min 30 s .. 3 min 33 s over three runs (the one layout with DRC 1-1.5 min of it).

Targets: `trim` (MAIN_TARGETS), `trim-short` (TEST_TARGETS), per rival
`trim-cal-long@<rival>`, `trim-cal-short@<rival>`, `trim-mc30@<rival>`, `trim-mc10@<rival>`,
`trim-fault@<rival>`, `trim-cosim-long@<rival>`, `trim-cosim-short@<rival>`; `trim-layout`,
`trim-layout-short`, `trim-layout@<rl>`, `trim-so`.

## 7. Notes

- `rivals-clean-figures` (mk/rivals.mk) deletes build/<rival>/figures as a whole, the trim
  figures with it; in `make`/`make test` the trim targets come after the rivals' (fragments
  are included in name order and run without -j), so the spec table has both. Run in parallel
  (`make -j`), the order would not hold.
- The rival benches still bias with an ideal trim (`ovflow.rivals.dc.trim_sets`); this bench is where
  the DAC's 5-bit residue and compliance are measured.
