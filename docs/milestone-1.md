# Milestone 1: sizing, lossy line model, hand analysis, spec confirmed

Sizing as code: `ovarray size` (src/size.rs, src/size/*.rs) → committed `sizing/sizing.toml`
(read by the rival netlists) and `sizing/sizing.md` (the full table, every element), regenerated
by `make sizing`; `make sizing-check` (CI) regenerates it from the committed input snapshot
`sizing/inputs/typ/` and diffs. Inputs: the device bench's long typ sweep (docs/device.md;
plots `build/device/typ/sweep_ce.png`, `sweep_cascode.png`, `knee.png`), snapshotted by
`make sizing`. Method: the reference dissertation's, sections 2.5.4, 2.8, 2.9, 3.2.
Sections 1-6 and 8-11 are the hand analysis of earlier sizings (typ, 30 GHz, VCC 1.5 V: hand
estimates from sweep two-ports and our lossy elements, not simulations), each marked where it
stands; section 7's line figures are what `ovarray tline` computes, section 12 is the present
method (its values: sizing/sizing.md; the rivals' benches measure: docs/rivals.md).

## 1. Sizing table (summary; full table in sizing/sizing.md)

<!-- earlier design -->
*Earlier design (the section-11 sizing of 2026-12-16 (RC base ballast), superseded by section 12's bias network; sizing/sizing.md holds this design's table): not remade by `make`, not this design's figures.*

As re-sized on 2026-12-16 after the rivals' benches (section 11: ballast drop capped for the
bias compliance, 1 dB more Psat margin for the slow corner). The first sizing's figures are
kept in sections 2-10 where they explain the method; section 11 lists what changed.
**Superseded for the bias network by section 12** (emitter ballast, small Rb parallel to the
RF cap, mirror bias per stage): the table below is the section-11 sizing; the committed
sizing/sizing.toml and sizing/sizing.md hold the section-12 one.

| | ce2 | cascode2 | diff (per half; 2 halves) |
|---|---|---|---|
| unit cell | npn13G2 Nx=4 | same | same |
| driver / output cells | 6 / 12 (24 / 48 emitters) | 10 / 20 (40 / 80; output 2x10) | 3 / 6 (12 / 24) |
| Iq density, mA/emitter | 0.50 | 0.30 | 0.50 |
| Iq driver + output, mA | 12.1 + 24.1 = 36.2 | 12.1 + 24.1 = 36.2 | 2 x (6.0 + 12.1) = 36.2 |
| Imax output (2.7 mA/em), mA | 130 | 216 | 65 per half |
| Ropt driver / output, ohm | 32.7 / 16.4 | 13.0 / 6.5 | 65.4 / 32.7 |
| series base R (K = 1.1 at 30 GHz), ohm: one lumped rppd per stage in the RF path | 13.6 / 6.8 | 13.6 / 6.8 | 27.1 / 13.6 |
| RC base ballast per unit: DC rppd from BB / RF cap_cmim from B | 54.1 kohm / 140 fF (capped) | 83.1 kohm / 172 fF (capped) | 54.1 kohm / 140 fF (capped) |
| unit-cell spread, 3 sigma: predicted / Monte Carlo (spread bench, worst variant) | 11.5 / 11.9 % | 7.8 / 8.3 % | 11.5 / 11.9 % |
| quiescent drop across the ballast (typ) / at Psat, output | 130 / 121 mV more | 130 / 267 mV more | 130 / 121 mV more |
| networks | high-pass pi: shunt stub, series MIM, shunt stub | same | same; CM stubs |
| core area estimate | 0.19 mm^2 | 0.21 mm^2 | 0.40 mm^2 |
| unit line | TopMetal2 12 um over Metal1, Z0 61.8 ohm, 0.33 dB/mm, Q 14 | | |

Unit cell: Nx within 3 % of the best peak fMAX (all Nx: 466-472 GHz, the model scales with Nx
only) and then the largest Nx whose emitter total over the three rivals is within 10 % of the
fewest (Nx=1: 171, Nx=4: 180, Nx=10: 210): fewer cells and less wiring for 5 % more array.
Peak instantaneous current 2.7 mA/emitter = 0.9 x Icmax, so the hottest unit at the +10 %
spread limit stays inside the model's 3 mA validity.
<!-- end earlier design -->

## 2. Load line and output device (ce2; the others alike)

<!-- earlier design -->
*Earlier design (the first sizing's hand analysis, before the re-sizes of sections 11 and 12; sizing/sizing.md holds this design's table, docs/rivals.md its figures): not remade by `make`, not this design's figures.*

- Swing: Vp = VCC - Vknee = 1.5 - 0.39 = 1.11 V (knee at 3 mA/em, typ; 0.44 slow → 1.06 V,
  -0.4 dB Psat). Cascode: two knees, Vp = 0.72 V.
- Class: the quiescent budget (below) allows 0.60 mA/emitter against Imax 2.7 mA/emitter:
  Iq/Imax = 0.22, class AB, conduction angle 213°. For a cosine clipped at zero with
  Iq + Ipk = Imax: I1 = 0.53 Imax, Idc = 0.37 Imax at full swing.
- Output array from Psat: target at the device = 12 dBm + 1.5 dB (VBIC is 1-2 dB optimistic at
  saturation, dissertation 3.2.7) + output-network loss (1.08 dB) = 14.6 dBm →
  I1 = 2P/Vp → 38 emitters → 10 cells of 4 = 40 emitters, Imax 108 mA, I1 57.1 mA,
  Ropt = Vp/I1 = 19.5 ohm, Psat(device) = ½·1.11 V·57.1 mA = 15.0 dBm → 13.9 dBm at the pad,
  12.4 dBm after the 1.5 dB model margin.
- Driver at half the output area (A_n = A_{n+1}/G with G ≥ 3 dB, dissertation 2.9.2):
  20 emitters, Ropt_drv = 2 Ropt = 38.9 ohm; it can deliver ~3 dB below Psat, far more than the
  ~1 dBm the output stage needs at saturation.
- Breakdown: the collector peaks at VCC + Vp = 2.6 V > BVCEO 1.6 V, < BVCBO 4.8 V. This works
  only in the BVCER regime: low DC base impedance. The base sees the stabilising resistor
  (8-38 ohm) plus a feed stub (< 1 ohm) from the bias; the stress bench must confirm.
  The cascode halves the stress but at 1.5 V cannot use it.
<!-- end earlier design -->

## 3. Gain budget per stage (ce2, 30 GHz)

<!-- earlier design -->
*Earlier design (the first sizing's hand analysis, before the re-sizes of sections 11 and 12; sizing/sizing.md holds this design's table, docs/rivals.md its figures): not remade by `make`, not this design's figures.*

| item | dB |
|---|---|
| bare output/driver array MSG at 0.60 mA/em (K = 0.22) | 15.6 |
| stabilised to K = 1.1 by a series base R: MAG = MSG·(K - √(K²-1)) | 13.7 |
| realised stage gains (load line, not conjugate) driver / output | 13.4 / 12.8 |
| input / interstage / output network loss (stubs Q 12-13, MIM Q 20) | -1.0 / -1.6 / -1.1 |
| transducer gain at 30 GHz | **22.4** (cascode 24.9, diff 24.4) |

7 dB above the limit: it pays for the stability margin over 1-100 GHz, layout parasitics
(> 0.5 dB per stage in the dissertation), the slow corner (MSG30 -1.3 dB per stage) and the
3 dB of compression at Psat. The device gain falls ~6 dB/octave, so with matches centred on
30 GHz the gain peaks near 23 GHz and 30 GHz lands on the upper 3-dB edge. The sizing tilts
the gain as the dissertation does (3.2.8): input and interstage matched at 32.7-36 GHz, output
kept at 30 GHz where the load line must hold, S11(30 GHz) ≤ -15 dB. Estimated 3-dB bands
(first-order frequency scaling of the 30 GHz two-ports, ±30 %): ce2 18.9-32.5 GHz, cascode
16.4-38.4, diff 19.9-32.0: 12-22 GHz wide, 30 GHz inside by 2 GHz or more.
<!-- end earlier design -->

## 4. Efficiency bound at 1.5 V

<!-- earlier design -->
*Earlier design (the first sizing's hand analysis, before the re-sizes of sections 11 and 12; sizing/sizing.md holds this design's table, docs/rivals.md its figures): not remade by `make`, not this design's figures.*

At full swing Vp/VCC = 0.74: ideal class A η = Vp/(2 VCC) = 37 %, class B = (π/4)(Vp/VCC) = 58 %;
our 213° class AB gives 53 % drain efficiency for the output stage. With the driver's DC at its
drive level and the gain 3 dB compressed: PAE at Psat ≈ 31 % (ce2), 34 % (diff), 22 % (cascode,
smaller swing, more current). The 12 % limit is reachable with a large margin; the loss that is
not in this estimate (interconnect, ballast, bias) would have to take more than half of it.
<!-- end earlier design -->

## 5. Quiescent budget

<!-- earlier design -->
*Earlier design (the first sizing's hand analysis, before the re-sizes of sections 11 and 12; sizing/sizing.md holds this design's table, docs/rivals.md its figures): not remade by `make`, not this design's figures.*

40 mA limit → ÷1.05 for the ±5 % post-trim error → 38.1 mA → 5 % kept for the bias-mirror
reference branches → **36.2 mA in the arrays**. This, not the device, sets the bias:
0.38-0.75 mA/emitter against the device bench's recommended 1.5-2.0 mA/emitter for a class-A
unit (docs/device.md), so every rival is class AB (Iq 14-28 % of Imax) and the stages pay
~2.7 dB of MSG each. The cascode needs 96 emitters for the same power (0.72 V swing) and sits at
0.38 mA/emitter, close to the bottom of useful gain.
<!-- end earlier design -->

## 6. Area budget (core, pads excluded)

<!-- earlier design -->
*Earlier design (the first sizing's hand analysis, before the re-sizes of sections 11 and 12; sizing/sizing.md holds this design's table, docs/rivals.md its figures): not remade by `make`, not this design's figures.*

| mm² | ce2 | cascode2 | diff |
|---|---|---|---|
| arrays (PCell bbox + 2 um, ×2 for wiring/ballast) | 0.004 | 0.006 | 0.003 |
| lines (straight stubs, width + 2×2h keep-out) | 0.108 | 0.138 | 0.227 |
| MIM (series caps + 5 pF bypasses) | 0.016 | 0.017 | 0.033 |
| bias/trim allowance | 0.020 | 0.020 | 0.020 |
| core (×1.3 packing) | **0.19** | **0.24** | **0.37** |
| with 10/10/16 pads of 100 um pitch | 0.29 | 0.34 | 0.53 |

Lines dominate. Figure `area_mm2` (build/sizing/figures/area_typ.json, bench "sizing
estimate") carries the largest, 0.37 mm². The layout bounding box replaces it later.

**Feeds.** A quarter wave at 30 GHz on the unit line is 1449 um; with its keep-out one feed
covers 0.074 mm², four (ce2) 0.30 mm², eight (diff) 0.59 mm² — over the whole budget. So the
feeds are the matching networks' own shunt stubs (80-300 pH, 190-680 um), shorted at their far
end by a 5 pF cap_cmim bypass (X = 1 ohm at 30 GHz) to the bias: the dissertation's Ka-band
choice (3.2.8), which also shunts the HBT terminals below the band (low-frequency stability)
and, for the pad-side stubs that go straight to ground, gives the pads an ESD path.
<!-- end earlier design -->

## 7. Own lossy line model (`ovarray tline`, src/tline.rs)

No field solver exists here; closed forms only: Hammerstad-Jensen Z0/eps_eff with thickness
correction (air above; the 1.5 um oxide + 0.4 um nitride cover is neglected, eps_eff low by a
few %), Wheeler incremental-inductance conductor loss for strip and ground (edge crowding
included), strip R = √(R_dc² + R_hf²), Metal1 ground as a one-sided slab surface impedance
(it is thinner than the skin depth at 30 GHz), G from tan δ = 0.002 (assumed; tech [tline]).
TopMetal2 12 um over Metal1: Z0 61.8 ohm, eps_eff 2.83, R 0.92 ohm/mm DC, 4.6 ohm/mm at
30 GHz, 0.33 dB/mm, Q 14; a 100 pH shorted stub is 273 um long with Q 14. The thin Metal1
ground carries a third of the loss. SPICE view: RLGC ladder, ≤ λ/20 at 100 GHz per section,
series branch R0 + L0 + Σ R_k‖L_k least-squares fitted to R(f), L(f) over 1-100 GHz (error
≤ 1.5 % R, ≤ 3 % L on the checked lines); ngspice reproduces the closed-form S-parameters within |ΔS| ≤ 0.009
(`make tline-check`). Tests: DC R = sheet·L/W, √f slope, known-geometry Z0, ladder vs closed form.

## 8. Differential rival specifics

<!-- earlier design -->
*Earlier design (the first sizing's hand analysis, before the re-sizes of sections 11 and 12; sizing/sizing.md holds this design's table, docs/rivals.md its figures): not remade by `make`, not this design's figures.*

Half-circuit per side into 50 ohm (100 ohm differential; a testbench balun is the rivals'
decision). CM degeneration stubs 80 pH (driver) and 40 pH (output), sized for 10 dB less CM
transadmittance at 30 GHz; they carry 12 / 24 mA quiescent (33 mA for the output pair at Psat; 12 um line, EM limit 192 mA). Caution: the
even harmonics are common mode. If the CM inductor blocks 2f0, the output pair steers a fixed
current and Psat ≤ 2 × ½ Vp (2/π)(2 Iq) = 11.9 dBm at the pad, below 12 dBm: the class-AB
design needs its 2f0 current, so the CM inductor must stay small (as sized) or get a 2f0 trap.
<!-- end earlier design -->

## 9. Spec table, row by row

<!-- earlier design -->
*Earlier design (the first sizing's hand analysis, before the re-sizes of sections 11 and 12; sizing/sizing.md holds this design's table, docs/rivals.md its figures): not remade by `make`, not this design's figures.*

| row | specification | hand analysis | verdict |
|---|---|---|---|
| gain ≥ 15 dB | 15 | 22-25 dB at 30 GHz | confirmed |
| 3-dB BW ≥ 6 GHz | 6 | 12-22 GHz with gain tilt | confirmed |
| S11 ≤ -10 dB | -10 | -15 by design (tilt trades down to -15) | confirmed |
| K > 1, 1-100 GHz | 1 | bare K 0.22 (CE), -0.71 (cascode); base R gives 1.1 at 30 GHz only | confirmed; **risk**, sp bench decides |
| OP1dB ≥ 9 dBm | 9 | ≈ Psat - 2 dB (class AB) = 11.6-11.9 | confirmed |
| Psat ≥ 12 dBm | 12 | 13.6-13.9 model-level; 12.1-12.4 after 1.5 dB model margin | confirmed; tight |
| peak PAE ≥ 12 % | 12 | 22-34 % at Psat | confirmed |
| Iq ≤ 40 mA | 40 | 36.2 mA nominal in the arrays; binding, forces class AB | confirmed |
| trim ≤ ±5 % | 5 | reserved in the quiescent budget | confirmed |
| spread ≤ 10 % 3σ | 10 | RC base ballast: 7.0-8.4 % predicted, MC 7.7-10.0 % (section 10); peak current derated 0.9 | **risk**: ce2/diff at the limit; spread bench decides |
| area ≤ 0.5 mm² | 0.5 | 0.19 / 0.24 / 0.37 core; diff 0.53 with pads | confirmed (core = pads excluded) |

No row is physically unreachable at 1.5 V, so **no revision is proposed**. The rows to watch:
Psat (12.1-12.4 dBm after the model margin), K over 1-100 GHz (cascode), Iq (it sets the class),
diff area if pads count as core, and the diff 2f0 caution.
<!-- end earlier design -->

## 10. Unit-cell current spread and the RC base ballast

<!-- earlier design -->
*Earlier design (the first sizing's hand analysis, before the re-sizes of sections 11 and 12; sizing/sizing.md holds this design's table, docs/rivals.md its figures): not remade by `make`, not this design's figures.*

The kit gives every npn13G2 instance a 10 % emitter-area sigma whatever its Nx
(`qarea = agauss(1, 0.1, 1)`), so without ballast the units of an array spread by 30 % (3σ)
and self-heating adds to it; the spread bench measured 17-19 % with 10 kohm per unit
(docs/thermal.md). At a fixed terminal VBE, IC and IB both scale with the area factor.
With a base ballast Rb per unit and self-heating dT = Rth·Vce·IC, to first order
d(ln IC) = F·d(ln A), F = (1 + yb - x) / ((1 + yb)(1 - g) + x·gb), x = IB·Rb/VTc,
yb = IB·Rb/VTb, g = φc·Rth·Vce·IC/VTc, gb = φb·Rth·Vce·IC/VTb; VTc = dVBE/dln IC and
VTb = dVBE/dln IB (isothermal, series resistances included), φ = -dVBE/dT at constant IC (c)
or IB (b), all from the device bench at the stage's density; Rth = 3.26 kK/W at Nx=4 (kit
card). With a constant beta it is the textbook 1/(1 + x - g); here beta falls with density
(ce2 at 0.60 mA/emitter: VTc 48.7 mV, VTb 37.5 mV, β 782, φc 0.82, φb 1.10 mV/K, g 0.20,
gb 0.35), so a large Rb holds IB, not IC, and the spread has a floor as Rb grows:
3σ·(r - 1)/((1 - g)r + gb), r = VTc/VTb: 6.5 % (ce2), 2.2 % (cascode, lower device at
0.6 V and 0.38 mA/emitter), 6.7 % (diff). The textbook form predicted 7 % for 55 kohm where
the Monte Carlo gave 10.8 %; this form gives 10.9 % there (and 8.1 % vs 8.9 % MC at 165 kohm).
The sizing asks max(7 %, 1.25 × floor): x = 10.4 → **165 kohm** per unit (ce2),
89.5 kohm (cascode2, 7 %), 124 kohm (diff). Such a ballast cannot sit in the RF path (the
stabilising resistor is 8-37 ohm per stage), hence the **RC ballast**: DC through the rppd
from a bias pin BB, RF through each unit's own cap_cmim from pin B, X_C = 0.2·|X_in| of one
unit at 30 GHz (145-178 fF, X_C 30-37 ohm against X_in -149 to -183 ohm), with the caps in
the stage model so the input and interstage networks absorb them (not merged into their
series MIM). `make sizing-ballast` runs the Monte Carlo (30 runs, all mismatch, coupled
thermal view) on the six signed-off stage arrays: ce2 9.5 / 10.0 %, cascode2 7.7 / 7.8 %,
diff 8.0 / 10.0 % (driver / output), 1-2 points above the prediction: the rppd's own
mismatch (kit: 1.5 % sheet, 10 nm on w per segment) and mutual heating are not in the
formula. Cost: the DC drop across the ballast is 0.51 V (ce2) at quiescence, so BB sits at
1.35 V (cascode2 1.01 V), and under drive the average base current rises: at Psat the output stage's ballast
would drop another **332 mV (ce2), 266 mV (cascode2), 201 mV (diff)**, 4-7 VTc, if the stage
kept its class-AB DC current; it cannot, so the stage self-biases toward class B/C and loses
gain and Psat. This upper bound says the large-signal bench decides, and that an adaptive
(drive-following) BB bias is probably needed. The base feed is now tens of kohm per unit,
which also puts the 2.6 V collector peak near open-base breakdown (BVCEO 1.6 V): the stress
bench must confirm BVCER with this feed. Levers if either fails: lower density (the floor
falls with it), a wider rppd (half the w mismatch), or accepting more spread.
<!-- end earlier design -->

## 11. Re-size after the rivals' benches (2026-12-16)

<!-- earlier design -->
*Earlier design (the re-size of 2026-12-16 and what the rivals' benches measured on it, before section 12's bias network): not remade by `make`, not this design's figures.*

The rivals' benches (docs/rivals.md) on the first sizing showed two things the typ sweep could
not: (1) with 124-165 kohm of DC ballast per unit the bias node BB sits at 1.36-1.39 V at typ
and needs 2.1 V at the slow corner (hbt_wcs, 85 C: beta about 3x lower, so 3x the drop); the
trim DAC sources BB from VCC = 1.5 V and stays a current source only up to about 1.2 V
(measured: -5 % at 1.2 V, -10 % at 1.3 V output), so that chip cannot be biased at slow, nor
at typ without losing the DAC's linearity; (2) at slow, OP1dB sat 3-5 dB below Psat (not the
2 dB of section 2) and Psat 2.3 dB below typ, so OP1dB (ce2 7.0, diff 7.9 dBm) and the diff's
Psat (11.9 dBm) missed.

Changes (`ovarray size`, both stated in the table's [assumptions]):
- **Ballast drop cap** `--ballast-drop-max-mv 130`: the ballast is the spread target's unless
  its quiescent drop Ib Rb exceeds (1.2 V - 0.81 V slow VBE) / 3 = 130 mV. Every stage is now
  capped: 54 kohm (ce2, diff), 83 kohm (cascode). Measured BB: 0.91-0.98 V at typ/fast,
  1.14-1.20 V at slow.
- **Psat margin 2.5 dB** (was 1.5): more cells at lower density (ce2 6/12, diff 3/6 per half,
  cascode 10/20). A bench sweep of the alternatives on the old table (driver/output current
  split 16-52 %, +4 % Iq, larger driver or output alone) found the split already optimal and
  only larger devices moving OP1dB at slow.

Result (long form): the diff passes every specified RF row and Iq at all three corners (OP1dB at
slow 9.4 dBm, Psat 13.2 dBm); ce2 misses the 3-dB band at slow and OP1dB at slow; the cascode
misses OP1dB everywhere. **The spread row now misses for ce2 and diff (11.9 %)** and passes
for the cascode (8.3 %, its lower device at 0.6 V): with the kit's 10 % per-instance area
mismatch a CE base ballast needs about 0.5 V of drop at typ (1.5 V at slow) to reach 10 %,
which the 1.5 V supply cannot bias. The limit is not revised (the
revision window was this milestone, and a miss is reported, not hidden): the row is a miss of
the architecture, and the levers left (an emitter ballast, a per-unit replica trim) are
written down in docs/rivals.md.
<!-- end earlier design -->

## 12. Bias network re-sized: emitter ballast, small Rb, mirror per stage

The RC base ballast of sections 10-11 (54-83 kohm DC from pin BB per unit, replica into a 5 pF
node) starved the base under drive on the benches. The new network was validated by hand in
ngspice and then put into `ovarray size` (src/size/ballast.rs, src/size/design.rs); every rule
is an option stated in the table's [assumptions], and every value is in the generated
sizing/sizing.md and sizing/sizing.toml (no figure is typed here).

- **Base, per unit**: RF through the unit's cap_cmim from pin B (unchanged rule) with a small
  DC rppd **Rb = 8 |X_C|** in parallel (`--rb-over-xc`; pin BB tied to B at block level): the
  DC path carries 1/8 of the cap's RF current, in quadrature. The table gives its quiescent
  drop and its drop per mA of rectified base current.
- **Emitter, per unit**: rppd **Re** to the emitter bus, sized for the spread target
  (`--spread-target-pct`; the option's doc states the calibration against the array bench),
  bypassed by a cap_cmim **Ce**, the smallest with |Re || (ESR + 1/(j w Ce))| <= 0.2 / gm at
  30 GHz (`--ze-gm-ratio`; gm = Ic / VTc, ESR from the MIM Q).
- **Spread with emitter degeneration**: eliminating d ln IB from the small-signal equations
  of section 10 with dVBE = -IB Rb d ln IB - IC Re d ln IC gives
  F = (1 + (r - 1) x) / ((1 - g)(1 + r x) + gb x + xe), xe = IC Re / VTc (IE ~ IC), with the
  thermal terms at dP/dIC = VCE - IC Re. xe = 0 is section 10's factor; the emitter term has
  no floor (F ~ 1/xe). Re's own mismatch (MATRPPD / sqrt(W L), the rppd at the EM width
  Nx x 3 mA at 1.2 mA/um) moves IC by xe / D of it, added in quadrature.
- **Stage two-port**: per unit, Rb || RF cap in series with the base and Z_E = Re || Ce in the
  emitter (Z' = Z + Z_E [[1, 1], [1, 1]]), scaled by the cells, in `stage()` and
  `stage_y_at()` before the stabilising resistor; matches, gain, band and K follow as before.
- **Feeds**: the base-side stubs (in_shunt_b, mid_shunt_b; per half for diff) end on the
  stage's bias node and its bypass MIM, like the collector stubs on VCC; the DC reaches pin B
  through them and the lumped stabilising rppd.
- **Swing**: by default the load line keeps the full swing and the emitter drop (quiescent
  and at the saturated DC current) is reported. `--drop-in-swing` takes the saturated drop off
  the swing instead (iterated: more emitters, lower density, deeper class AB); that moves the
  arrays to a density whose gain misses the gain row at slow (plan_biased's doc), so it is not
  the default. Re is capped so that its saturated drop takes at most a third of VCC - knee
  (`--emitter-drop-max-pct`); a capped Re misses its spread target and the table says so.
- **Unit cell**: Nx = 4 is pinned in mk/sizing.mk (`--unit-nx 4`): the compiler draws the
  per-unit Re (2.5 um wide per emitter for Nx x 3 mA) only up to Nx = 4 in the unit pitch,
  and the near-best-fMAX rule ties Nx = 4 and Nx = 8 on the emitter total.
- **Mirror reference per stage** (dissertation 2.6): npn13G2 of Nx_ref emitters at the units'
  density, Rb_ref = Rb Nx / Nx_ref, Re_ref = Re Nx / Nx_ref, I_ref from the trim DAC;
  Nx_ref = round(5 % x Iq limit / 2 / jq) in 1..10 (`--bias-ref-pct`; one per stage, the diff's
  halves share it). The references count in Iq: jq = (limit / 1.05) / (emitters + 2 Nx_ref).
