# Device characterisation: npn13G2 unit cells at VCE = 1.5 V

Bench: `benches/device/*.tmpl` (ngspice decks), driven by `ovflow/device/bench.py`, checked
by `ovflow/device/check.py`. Run `make device` (long) or `make device-short` (CI). Numbers
below are from the long form (Nx 1..10, 0.1 mA/emitter steps, 0.1..3.0 mA/emitter).

## Method
- Bias: ideal bias tees (1 H / 1 F, testbench only). The `portnum` V sources carry their z0
  in series at DC too: measured 80 mV lost off VCE at 1.6 mA with `dc 1.5 z0 50` on the
  collector. With the tees the collector sits at 1.500000 V at every point (the bench fails
  if it does not).
- Density placement: a forward Gummel (VBE 0.60..1.15 V) per Nx, log-interpolated, then
  each point's IC is re-measured in the S-parameter run (column `ic_ma`).
- S-parameters 10..60 GHz in 5 GHz steps, 50 ohm. fT = |h21(40 GHz)| x 40 GHz and
  fMAX = sqrt(U(40 GHz)) x 40 GHz, the -20 dB/dec extrapolation of the process spec (A.s).
  The |h21| slope between 20 and 60 GHz at the peak is -19.7..-19.9 dB/dec (checked).
  `mag_db` is MAG if K > 1 else MSG, at 30 GHz; CE K at 30 GHz is 0.17..0.33 (MSG everywhere).
- Corners: typ (hbt_typ, 27 C), slow (hbt_wcs, 85 C), fast (hbt_bcs, -40 C), self-heating on.

## What the model scales with
- Only `Nx`. The VBIC card scales caps ~Nx (cje Nx^0.975), resistances ~1/Nx (rb Nx^-0.95),
  ikf/itf ~Nx, rth ~Nx^-0.9, cth ~Nx^0.95; tf does not scale. `le`/`we` are accepted and
  ignored: S at 30 GHz with le/we = 2.5/0.2 um equals the 0.9/0.07 um result exactly
  (max |dS| = 0, `le_we_max_abs_ds30`).
- Per emitter the unit is nearly Nx-invariant: at typ peak fT 355.4 (Nx=1) .. 357.8 GHz (Nx=5),
  peak fMAX 471.9 (Nx=1) .. 466.3 GHz (Nx=8), MSG30 at peak fMAX 18.31 .. 18.19 dB. What does
  change with Nx is heat: junction rise at 3 mA/emitter is 51 K (Nx=1) vs 64 K (Nx=10), and
  the substrate network (Rsub = 300+100 Nx ohm, Csub = 23-1.5 Nx fF) does not scale linearly.

## Peaks per corner (CE unit, VCE 1.5 V, density <= 3 mA/emitter)
| corner | peak fT GHz (at mA/em) | peak fMAX GHz (at mA/em) | MSG30 dB at peak fMAX | vknee V |
|---|---|---|---|---|
| typ  | 357.8 (2.7) | 471.9 (2.9, Nx=1) | 18.31 | 0.39 |
| slow | 273.6 (2.7) | 340.6 (2.7, Nx=1) | 17.02 | 0.44 |
| fast | 495.8 (2.7) | 691.0 (3.0, Nx=1) | 19.80 | 0.33 |

The fast corner is hbt_bcs at -40 C, so it sits above the 431 GHz quoted for bcs at 27 C.
Typ agrees with the kit spec (fT 350 / fMAX 450 GHz target at VCE 1.2 V).

## Cascode unit
CE npn13G2 + CB npn13G2, same Nx, collector at 1.5 V. The CB base is held 0.6 V above the CE
base, so the CE device sits at VCE = 0.600..0.610 V and the CB device at ~0.9 V. Swept
0.4..0.9 V: MSG30 at 2 mA/em is flat within 0.4 dB from 0.5 to 0.8 V at every corner (typ 36.4..36.7 dB) and
fT rises 249 -> 282 GHz; 0.6 V keeps most of it and leaves the CB device, whose collector
carries the swing, the larger share of the supply. Results (typ/slow/fast): peak fT 261/181/388
GHz, peak MSG30 37.0/33.4/41.0 dB. K at 30 GHz is negative (-0.79/-0.64/-0.89 minimum) and at
fast |S22| reaches 1.0006: the bare cascode, even with an ideal CB base ground, is potentially
unstable and shows a slightly negative output resistance. Mason's U is ill-conditioned there
(it swings negative, or to 800 GHz at 0.1 mA), so the cascode CSV carries `fmax_ghz = nan`.
The sizing must stabilise the cascode (CB base resistance/damping, output loading).

## Load-line inputs
- Knee: the VCE where IC falls to 90 % of IC(1.5 V), at fixed VBE, isothermal at the
  junction rise of the bias point (self-heating off, `dtemp` set from the VBIC thermal node).
  A self-heated DC sweep credits the knee with the thermal rise of IC and gives ~1.1 V, which
  an RF cycle never sees. Typ: 0.18 V at 1 mA/em, 0.28 at 2, 0.36 at 2.7, 0.39 at 3.0
  (Nx=1 and 10 agree within 3 mV). `vknee_v` in summary.toml is the maximum (at 3 mA/em):
  0.39 typ, 0.44 slow, 0.33 fast.
- Current limit: 3 mA/emitter (PCell Icmax; model valid below it; proc ICMAX 3.5 mA).
- BVCEO 1.6 V (min 1.4), BVCBO 4.8 V (min 3.8) from the process spec, not the model. The
  model's base current reverses (avalanche) at VCE 1.89 V (1 mA/em, typ), 1.74 V (fast);
  above ~2 mA/em it does not reverse below 2 V. A PA swinging to ~2.6 V peak exceeds BVCEO:
  the base must see a low DC impedance (BVCER regime, towards BVCBO), and the cascode splits it.

## npn13G2L / npn13G2V as unit cells (Nx=1, le=2.5 um, CE at VCE 1.5 V, up to PCell Icmax)
| device (typ) | peak fT | peak fMAX | MSG30 | Icmax | BVCEO/BVCBO |
|---|---|---|---|---|---|
| npn13G2 0.07x0.9   | 355 GHz | 472 GHz | 18.3 dB | 3.0 mA | 1.6 / 4.8 V |
| npn13G2l 0.07x2.5  | 358 GHz | 457 GHz | 18.5 dB | 6.5 mA | 1.6 / 4.8 V |
| npn13G2v 0.12x2.5  | 113 GHz | 282 GHz | 15.8 dB | 1.0 mA | 2.5 / 8.5 V |

(slow/fast in summary.toml `[[lv_compare]]`.) L and V peaks sit at the edge of their Icmax
(taken as the PCell Iarea per um of emitter length; an assumption). npn13G2L is no better:
same breakdown, ~3 % lower fMAX, at most 4 stripes (26 mA/device vs 30 mA for Nx=10). The V
device buys 0.9 V of BVCEO but loses 2.5 dB MSG at 30 GHz and two thirds of fT, and carries at
most 4.1 mA per device (Nx=4) against 30 mA for npn13G2 Nx=10 (3.4 vs 45 mA/um2). **npn13G2 is the unit.**

## Recommended density
fT reaches 90 % of its peak from 1.2 mA/em and MSG30 is within 1 dB of its maximum from
1.4-1.5 mA/em at all corners; the peak is at 2.7-2.9 mA/em, against the 3 mA limit. For a PA
whose instantaneous current must stay below Icmax, bias the unit cells at **1.5-2.0
mA/emitter** (fT >= 93 % of peak; MSG30 0.9 dB (at 1.5) to 0.5 dB (at 2.0) below its value
at 3 mA; knee 0.23-0.28 V typ) and let the RF peak reach 3 mA/emitter.

## Outputs and plots (under build/device/<corner>/)
`sweep_ce.csv`, `sweep_cascode.csv`, `summary.toml`;
`sweep_ce.png`, `sweep_cascode.png` (fT/fMAX and MAG/MSG vs density per Nx),
`knee.png` (isothermal output curves, knees marked), `lv_compare.png` (long form).
Decks and logs: `build/device/<corner>/run/`.
