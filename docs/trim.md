# Bias trim: dac5 current DAC, trim register, calibration (issue 5)

`make trim` (long) / `make trim-short` (CI). Views: `designs/dac5/dac5.spice` (the DAC),
`benches/trim/standin.{spice,toml}` (the stages it biases until the rivals land),
`rtl/trim_reg.v` (register), `scripts/trim_cal.py` (code search, MC, planted fault),
`scripts/trim_cosim.py` (Verilator/d_cosim co-simulation), `klayout/dac5_layout.py` +
`scripts/trim_layout.py` (layout, DRC, LVS). Output under `build/standin/` and `build/dac5/`.

## 1. What is trimmed

Each power stage is biased by an HBT mirror: the reference current goes into a diode-connected
npn13G2 (Nx=1) whose base is fed through 4 unit rppd (w=1u, l=1u, ~330 ohm each) in series;
every RF cell (npn13G2 Nx=4) takes its base through one unit rppd from the same node. Per
emitter the base-resistor drop is then the same, so Ic = 4·ncell·Iref up to beta, Vce and
self-heating differences. The stand-in stages are sized like `docs/milestone-1.md` (ce2):
output 10 cells = 40 emitters at 0.6 mA/emitter (**target 24 mA**), driver 5 cells = 20 emitters
(**target 12 mA**). The stage current is the collector current of its array (metered by the
V source that stands for the choke).

The dac5 sources Iref from VCC = 1.5 V. What moves the stage current (stand-in, mid code 16):

| source of spread | measured |
|---|---|
| DAC unit current Iu (rppd ±, PMOS Vsg, temperature) | 17.9 µA (wcs/ss/85 C) .. 23.8 µA (bcs/ff/-40 C), typ 20.4 µA |
| mirror ratio Ic/Iref (beta, self-heating: 1.5 V Vce on the array, ~0.85 V on the reference) | 38.0 .. 46.9, typ 42.5 (design 40) |
| both, pre-trim error of the stage current at reset code, 45 model sets | -9.3 % .. +50.1 % |
| HBT area mismatch (kit: `qarea = agauss(1, 0.1)` per instance, independent of Nx) | σ ≈ 13-14 % at typ (one reference device per stage dominates) |
| DAC + rppd mismatch alone (HBT mismatch off) | σ ≈ 0.55 % |

## 2. DAC: range and LSB arithmetic

I(iout) = Iu·(K0 + code), code 0..31, K0 = 16 fixed units, reset (mid) code 16 → 32 Iu.

- **Range.** The code search must reach the target at every corner *and* on a chip whose
  reference HBT is off by its mismatch. Corners alone need Iref from 0.666× (bcs/ff/-40 C,
  +50 % pre-trim) to 1.10× (wcs/ss/85 C, -9.3 %) of the reset value: a ratio of 1.65. The
  kit's HBT mismatch, 3σ ≈ ±40 % on the stage current, alone needs 1/1.4 .. 1/0.6 = ×2.3;
  stacked worst-case on the extreme corners that would be ×3.8. A linear DAC spans
  (K0+31)/K0; K0 = 16 gives 47/16 = **×2.94**. Centred on the corner spread (codes 6 (fast) ..
  19 (slow)), the headroom is (16+6)/16 = +37 % above the fast corner and 47/(16+19) = +34 %
  below the slow corner: about 2.5σ of the kit's HBT mismatch on top of the worst corners,
  more than 3σ at typ.
- **LSB.** After a code search the error is at most half a step. The relative step is
  1/(K0+code): 6.25 % at code 0, 4.5 % at code 6 (fastest corner), 2.9 % at code 19.
  Half-step bound: **±3.1 %** anywhere in range, ±2.3 % at the corners used, inside ±5 % with
  1.9 points left for DAC nonlinearity (measured worst DNL 0.49 LSB in the MC, monotonic) and
  the test's current measurement. (The brief's rule "LSB ≤ 2×5 % of target" is met with margin:
  worst LSB = 6.25 % of the current at that code.)
- K0 = 12 would reach ×3.6 but its first steps are 8.3 % (±4.2 % bound): too close to 5 %.
  A sixth bit is the way to get more range at this resolution.
- Iu is set by a master: 4 unit PMOS in diode connection into an rppd (w=0.5u, l=**18.8 um**
  for the stand-in stages, ~37 kohm); Iu ≈ (VCC − Vsg)/(4R), 20.4 µA typ. That length is the only
  per-stage parameter (`dac_rl_um` in the bench config); it was set so that the corner codes
  sit symmetrically in the range ((16+c_slow)(16+c_fast) ≈ 47·16).
- Devices: unit source = one sg13_lv_pmos finger w=4u l=1u (long L: output resistance and Vt
  matching, 4 µm² per unit); each weight 2^i is 2^i unit fingers; its series switch is 2^i
  fingers of w=2u l=0.13u so every unit sees the same switch drop; an always-on 16-finger
  switch sits in series with the fixed part for the same reason. Bit high = current on
  (a minimum inverter per bit drives the PMOS switch gate).
- **No cascode.** The reference node sits at Vbe + drop = 0.81 V (85 C) .. 0.90 V (-40 C), which
  leaves 0.6-0.69 V across source + switch; a cascode needs another ~0.2-0.3 V of Vds,sat and
  would starve the cold corner. The unit's output resistance is ~18 kohm at mid code
  (ΔI/I ≈ 0.8 % per 100 mV), and the code search absorbs it, since it runs at the real node
  voltage.
- Supply cost: 28·Iu + 4·Iu ≈ 0.65 mA per stage at typ, 1.3 mA for both: inside the 5 %
  bias-branch allowance (1.9 mA) of the milestone-1 quiescent budget.

## 3. Register and co-simulation

`rtl/trim_reg.v`: NSTAGE × 5 bits, three-wire serial load (clk, sdi, shift) into a staging
register, `load` copies it to the DAC codes (double buffer: no bias glitch while shifting);
asynchronous `rst` sets every code to mid (16). Verilator model built by `vlnggen` under
`build/dac5/trim_reg/` (never committed); in ngspice it is a `d_cosim` with adc_bridge inputs and
dac_bridge outputs, bridge and d_cosim delays 10 ps (the 1 ns defaults would add a cycle).
`trim_cosim.py` resets, shifts the typ codes in at 50 MHz, loads, and checks the stage
currents against the DC code sweep at three instants: after reset (mid code), mid-shift
(unchanged), after load (post-trim). Measured: all six within **0.01 %** (tolerance 0.5 %).

## 4. Calibration (trim_cal.py)

Generic over stages: a config names the netlists, the DUT lines and per stage its target,
meter and DAC master length; the script adds one dac5 per stage on node `iref_<stage>`. Per
model set: one deck sweeps all 32 codes (all stages at once), the code closest to target is
picked per stage, then a second deck runs all stages at their chosen codes together (the
post-trim figure, and a check that stages do not interact). Model sets: each tech corner's
hbt/res/cap set × the five `cornerMOSlv` sections listed in the new `[mos_lv_corners]` table
of tech/sg13g2.toml; long form at each of the three corner temperatures (-40/27/85 C,
45 sets), short form the three tech corners as they stand (typ, slow, fast).

Long form, stand-in stages (build/standin/trim/codes_long.txt):

| | codes used | pre-trim error (reset code) | worst post-trim |
|---|---|---|---|
| output, 24 mA | 6 .. 19 | -9.3 % .. +48.8 % | 2.16 % |
| driver, 12 mA | 6 .. 17 | -3.1 % .. +50.1 % | **2.23 %** (hbt_bcs/mos_sf/-40 C) |

Selected rows (codes out/drv): typ 12/11; hbt_wcs-mos_ss 85 C 19/17; hbt_bcs-mos_ff -40 C 6/6.
`trim_err_pct` per set goes to build/standin/figures/trim_<set>.json (spec row "trim", PASS,
margin 2.8 points).

The reset (mid) code leaves the typical chip 16-19 % above target and the fast corner 50 %
above until the register is loaded; the reset is mid-code as asked. If power-up current
matters, a reset code of 12 (or K0 = 20) would centre it at typ at the cost of range.

**Monte Carlo** (tech [mc] mismatch sections at typ, seed 12345 + job index, per-sample
recalibration, as each chip is trimmed): 30 runs: pre-trim σ 14.2 % (out) / 13.9 % (drv),
codes 4..18, **post-trim worst 1.98 %** (σ 1.0 %), worst DNL 0.49 LSB, all monotonic.
Figure `trim_err_pct` at corner `mc30_typ`. Short form: 10 runs (same seeds, first 10 samples
per job). Not done: mismatch at the slow/fast corners (the kit has HBT mismatch only at typ).

**Planted fault** (`make trim-fault`, in both forms): every DAC's MSB tied low; the search
can then reach only code 15: slow corner post-trim -12.1 % (out), row "trim" FAILS, which
`check_spec.py --expect-fail trim` requires. The fault figures stay in
build/standin/trim/fault_figures/, outside the tree `make check` reads.

## 5. Layout (klayout/dac5_layout.py)

Kit PCells only (SG13_dev pmos, nmos, rppd, ntap1, ptap1), wired in M1 (local), M2 (horizontal
trunks/straps), M3 (verticals). One slice per weight, left to right b0..b4, fixed, master; the
source row, switches and the inverters' PMOS share one NWell tied by 15 ntap1 on the VCC rail;
6 ptap1 on the GND rail; master rppd at the right end outside the well. Cell 93.5 × 20.9 µm
(0.002 mm²). DRC (kit run_drc.py --no_density): **clean**. LVS (run_lvs.py deep) against a CDL
generated from dac5.spice (so they cannot drift; bulk nodes go to the tap devices the kit LVS
extracts): **match**, and a planted mismatch (MS0 gate moved to bn1) is reported as a mismatch,
so the pass is not an exit-code artefact.

Matching: each weight is a contiguous finger block (gradient-minded: the fixed block and MSB
next to the master). A true common-centroid split (MSB and fixed block halved either side of
the master) would cut the gradient error; the measured DAC mismatch (0.55 % σ of the total)
is already small next to the HBT mirror's.

## 6. Hooking up the rivals (not done: no rival netlists on main yet)

1. A config per rival, like benches/trim/standin.toml: `includes` = the rival netlist,
   `dut` = its instance with `IREF1`/`IREF2` tied to `iref_drv`/`iref_out` and a V source per
   stage that meters the stage's collector current, `[[stage]]` targets from the sizing
   (ce2: 12/24 mA), and `dac_rl_um` per stage.
2. Re-centre `dac_rl_um`: run `trim_cal.py --form long`, then scale rl so that
   (16 + code_slowest)(16 + code_fastest) ≈ 752 (symmetric headroom).
3. `make trim TRIM_CFG=benches/trim/<rival>.toml` (mk/trim.mk takes the design name and the
   layout's rl from the config); if the stages' rl differ, run trim_layout.py once per value.
4. The register's NSTAGE is 2 (both rivals have two stages; the differential rival needs one
   DAC per stage, feeding both halves' mirror).

Times on this machine (2 jobs): `make trim-short` about 1 min 50 s (layout DRC ~60 s of it),
`make trim` about 3 min 40 s.
