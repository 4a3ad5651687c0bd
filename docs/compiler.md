# ovarray array: the npn13G2 power-cell compiler

`ovarray array` tiles IHP SG13G2 `npn13G2` unit cells, each with its own rppd base ballast
(or, with `--rf-cap-ff`, an RC ballast: DC through the rppd from pin BB, RF through a
per-unit cap_cmim from pin B), into a power transistor and writes every view the flow
needs. Code: `src/array.rs` (CLI, checks, ballast and cap choice, atomic write),
`src/array/plan.rs` (floorplan, EM sizing), `src/array/rc.rs` (the RC tile),
`src/array/degen.rs` (the emitter degeneration tile),
`src/pcell.rs` (kit PCells via KLayout + cache), `src/gds.rs`, `src/lef.rs`, `src/netlist.rs`,
`klayout/pcell.py`, `klayout/plant_fault.py`, `ovflow/signoff/drclvs.py`, `mk/array.mk`.

## Usage

    ovarray array --nx 1 --rows 2 --cols 4 --ballast-ohm 10000 --out build/arrays/npa_2x4_nx1
    ovarray array --nx 4 --units 10 --ballast-ohm 80 --name pa_out --out DIR
    ovarray array --nx 4 --units 8 --ballast-ohm 30000 --rf-cap-ff 140 --name my_rc_array --out DIR

`--nx` 1..10 emitters per unit (the VBIC model scales with Nx only; le/we stay at the PCell's
0.9 x 0.07 um), `--units N` (one row) or `--rows R --cols C` (at most 16 x 16),
`--ballast-ohm` per unit, `--rf-cap-ff` (RC ballast, below), `--name` (default
`npa_<R>x<C>_nx<N>`), `--pcell-cache` (default `$OV_PCELL_CACHE` or `build/pcells`). Bad
input (0 units, Nx outside 1..10, more than 16x16, a ballast no rppd in the pitch can draw,
a cap below MIM.a/MIM.f or beyond MIM.g/100 um long in the pitch, missing kit): one
`error:` line, exit 2, and no files: views are written to a temporary folder and renamed at
the end. Without `--rf-cap-ff` the GDS, SPICE, CDL, LEF and placement views are
byte-identical to those before the RC option (golden tests). `--emitter-ohm R` and
`--emitter-cap-ff C` add per-unit emitter degeneration, `--emitter-sense-ohm S` its sense tap
(below); bad values (zero, negative, a cap or tap without `--emitter-ohm`, an Re, Ce or Rs too
large or too small to draw) fail the same way, and without them every view is byte-identical
to before.

stdout reports size and area, the drawn ballast (w, l, nominal R), pitch, every bus width
next to what the EM rule needs, cuts per unit, how many PCells KLayout had to make, and the
compile time.

## Views (in DIR)

| file | content |
|---|---|
| `<cell>.gds` | top cell + the two kit PCell variants (npn13G2 Nx, rppd w/l), the technology file's database unit (`dbu_nm`) and grid (`grid_nm`), HBTs unrotated |
| `<cell>.sp` | `.subckt <cell> C B E SUB`; `XQ<i> C b<i> E SUB npn13G2 Nx=<n>`, `XR<i> B b<i> SUB rppd w= l= m=1 b=0` (degenerated: `XQ<i> C b<i> e<i> SUB`, `XRE<i>`, `XCE<i>`) |
| `<cell>.cdl` | LVS netlist: `Q<i> C b<i> E SUB npn13G2 le= we= Nx= m=1`, `R<i> B b<i> SUB rppd w= l= b=0 m=1` |
| `<cell>.lef` | MACRO (lef21, `MACRO name ;` line fixed), CLASS BLOCK, SIZE = boundary, pins on the GDS pin shapes, OBS = drawn metal minus pins |
| `<cell>.place.csv` | `ovarray::place` CSV; row `i` is netlist unit `i` (row-major), x/y = emitter centre in nm, GDS coordinates |
| `<cell>_th.sp` | thermal view from `ovarray::thermal::write_thermal` (docs/thermal.md): `.subckt <cell>_th` with the same pins, every unit `npn13G2_5t`, distance-coupled thermal network, typ ambient |

Pins: C = TopMetal2 band along the top edge, E = TopMetal1 band along the bottom edge,
B = Metal2 stub at the left edge, SUB = Metal1 bottom side of the ptap ring. Each is a shape on
the metal's pin layer (x/2) over drawing, with its label (x/25) inside.

## RC ballast (`--rf-cap-ff F`)

Why: the unit-cell spread row needs tens to hundreds of kohm of DC base ballast per unit
(docs/milestone-1.md, unit-cell current spread), which cannot sit in the RF path. Per unit:

- **DC**: the ballast rppd from pin **BB** to the unit base `b<i>`, folded into `n` (odd)
  equal vertical segments at the minimum width 0.5 um (the rppd's own mismatch stays small
  against the HBT's), `SEG_GAP` 0.42 um apart (Sal.b), joined by Metal1 jumpers; the fewest
  segments whose body is not longer than the MIM beside it, at most what the pitch holds
  (Nx=1: 3, Nx=4: 7, Nx=10: 17). Segment 0's top terminal is `b<i>` (Metal1 strip to the
  PCell base bar, with a jog along the bar); the last one drops onto the row's Metal1 bias
  feed, which joins the Metal2 trunk and pin BB (the plain array's B trunk and pin shape).
- **RF**: a kit `cmim` PCell (same cached `klayout -zz` path) from pin **B** to `b<i>`:
  top plate TopMetal1 = PLUS = B, bottom plate Metal5 = MINUS = `b<i>` (the kit LVS
  extracts `cap_cmim` with w = x and l = y of MIM; a swapped C line fails LVS). MIM w x l
  from F with tech `[cmim]` (1.5 fF/um^2 + 40 aF/um of perimeter): square when it fits,
  else the width the pitch allows (pitch - 3 x MIM.c) and longer; 10 nm steps; MIM.a/f/g and
  at most 100 um long, from tech `[cmim_layout]` (rules 6.11). It sits below the row's
  emitter strip (TM1.b from it), over the folded rppd (poly/Metal1 below, Metal5/TopMetal1
  above). The bottom plate reaches the base through a Metal5 tongue and a Via1..Via4
  stack on the base strip; the top plate through a TopMetal1 tongue to a TopVia1 island and
  Via4 onto the row's **Metal4 RF bus**, which passes under the TopMetal1/2 side rails to a
  Metal4 trunk left of the BB trunk and pin B (Metal4). The emitter strip is then only its EM
  height (it used to fill the row), and the side rails keep TM1.b from the caps.
- EM on the RF side: the RF base current at full drive, I_b,rms = I_unit / (8 sqrt 2)
  (|h21| ~ 8 at 30 GHz for fT >= 250 GHz), sizes the Metal4 bus per row, the trunk and the
  cuts (base stack >= 2 cuts per level, island TopVia1/Via4).
- Pins `C B E SUB BB`; SPICE `XC<i> B b<i> cap_cmim w= l= m=1`, `XR<i>_<k>` segments from
  `b<i>` (k = 0) over `b<i>_<k>` to BB (one segment: `XR<i> BB b<i>`); CDL the same as
  `C<i>`/`R<i>_<k>`. The kit LVS merges series resistors by default (a length moved
  from one segment to the next then passes, checked); `ovflow/signoff/drclvs.py` runs it with the
  kit's own `--no_series_res` (and `combine_devices` off, its default), so each segment is
  matched with its own w/l: a length moved between segments (planted CDL fault
  `moved_length`), a wrong segment l, cap w or cap polarity in the CDL fails LVS. LEF gets pin BB (Metal2) and B
  (Metal4). The thermal view keeps the five pins.

Pitch (RC): y = HBT + emitter strip + MIM + island, or HBT + folded rppd + feed, whichever
is lower, + TM1.b. Each compile prints its pitch; the measured table below gives every array's
size as the last run drew it.

## Emitter degeneration (`--emitter-ohm R [--emitter-cap-ff C]`)

Why: the kit's HBT area mismatch is 10 % (1 sigma, per instance) and the unit-cell current
spread must stay <= 10 % (3 sigma); the base ballast alone cannot reach that (docs/milestone-1.md),
local emitter feedback can. Works with the plain and the RC ballast; pins stay `C B E SUB [BB]`.

    ovarray array --nx 4 --units 8 --ballast-ohm 300 --rf-cap-ff 140 --emitter-ohm 50 --emitter-cap-ff 2000 --out DIR

Per unit `i` the HBT's emitter is its own node `e<i>`:

- **Re** (`XRE<i> e<i> E SUB rppd w= l= m=1 b=0`; CDL `RE<i> e<i> E SUB rppd w= l= b=0 m=1`):
  one kit rppd, unrotated, centred under the emitters. Width from EM: the body carries
  I_unit = Nx x Icmax (3 mA/emitter) at `[rppd] jmax_ma_per_um` 1.2 mA/um, so w = 2.5 Nx um
  (10 nm grid, at least the rppd minimum); wider when that body would be shorter than
  0.5 um (small R); l from the kit PCell formula (as the ballast), 5 nm grid. The body's own
  mismatch is reported, sigma(dR/R) = MATRPPD 15 nm / sqrt(w l): 0.37 % for 50 ohm at Nx=4
  (10 x 1.655 um), 1.06 % for 50 ohm at Nx=1 (4 x 0.5 um), small against the HBT's 10 %.
- **Ce** (with `--emitter-cap-ff`; `XCE<i> e<i> E cap_cmim w= l= m=<plates>`): kit cmim
  PCell(s), top plate TopMetal1 = PLUS = `e<i>`, bottom plate Metal5 = MINUS = E (the
  bottom plate's parasitic then lands on the grounded emitter bus). MIM as wide as the
  pitch allows (pitch - 3 x MIM.c) or square, and as long as needed; when one plate would
  exceed MIM.g (5625 um^2) it is split into equal plates stacked down the column (MIMs
  1.2 um apart, Metal5 plates abutting, TopMetal1 straps between the top plates). The CDL
  lists every plate (`CE<i>`, or `CE<i>_<k>`), since LVS runs without device combining.
- stdout and the SPICE/CDL headers state the drawn values, geometry, sigma, the drop and
  dissipation of Re at Icmax, and the block size against the same array without the tile.

**Drawn tile** (below everything else of the unit, so the ballast tiles are unchanged):
the emitter plate's Metal2, and a Metal3 strip over it, run straight down (the plate's
width: 1.85 um at Nx=1, 7.4 um at Nx=4, EM 2 x 2 mA/um) past the ballast tile (Metal1 only;
RC: beside the base stack, checked >= 0.6 um) to the tile: with Ce, first a Via3/Via4 island
(Metal4/5) with TopVia1s to a TopMetal1 pad whose tongue enters the Ce top plate; then the
Ce column; then Re: its top terminal gets a Metal1 pad with three rows of Via1/Via2 to the
lane, its bottom terminal a Metal1..5 pad with three rows of Via1..Via4 and TopVia1s onto the
row's TopMetal1 emitter strip (to the side rails and pin E); the Ce bottom plates' Metal5
runs on down to that pad. Every cut level holds I_unit/jmax (Nx=4: 54 Via1/Via2, 72
Via1..Via4, 12 TopVia1 at Re, 54 Via3/4 and 18 TopVia1 at the island; 30 and 9 needed).
The unit's TopVia1s from the emitter Metal5 onto the old per-row emitter strip over the
HBT are not drawn and that strip is gone: `e<i>` reaches E only through Re and Ce.

**What LVS checks** (kit `run_lvs.py --run_mode=deep --no_series_res`, combine off): each
HBT's emitter on its own net with exactly one rppd of the drawn w/l to E and `plates`
cap_cmim of the drawn w/l from it to E (polarity: a swapped Ce line fails). A short across
Re (planted fault `degen_short_re`: Metal1 over the middle unit's Re terminals of the RC
1x8) puts that HBT on E and reads `RE E E`: LVS mismatch, caught.

The two `arrays-degen` arrays (mk/array.mk) are compiled and signed off by every `make test`;
the measured table below gives their sizes. Further arrays, checked by hand:

<!-- earlier design -->
*Earlier run (compiled and signed off by hand on this machine; the golden 1x2 views are cargo test's, the 2x2 Nx=4 RC array no target builds): not remade by `make`; the measured table below gives the `arrays-degen` arrays as the last run drew them.*

| array | Re | Ce | size um (without tile) | area | DRC | LVS |
|---|---|---|---|---|---|---|
| 1x2 Nx=1, 500 ohm (golden) | 50 ohm, 4 x 0.5 um | - | 17.4 x 18.0 (16.7 x 13.8) | x1.36 | 16.1 s | 5.3 s |
| 1x2 Nx=1 RC 40 k/80 fF (golden) | 50 ohm | 300 fF, 4.0 x 49.3 um | 19.6 x 95.2 (19.6 x 38.4) | x2.48 | 16.7 s | 5.4 s |
| 1x8 Nx=1, 10 k (`arrays-degen`) | 50 ohm | - | 52.2 x 54.8 (51.5 x 50.5) | x1.10 | 15.0 s | 4.4 s |
| 1x8 Nx=4 RC 300/140 fF (`arrays-degen`) | 50 ohm, 10 x 1.655 um | 2 pF, 9.55 x 138.8 um | 103.7 x 182.0 (103.7 x 30.2) | x6.0 | 17.2 s | 4.9 s |
| 2x2 Nx=4 RC 30 k/200 fF | 200 ohm, 10 x 7.43 um | 9 pF, 2 plates 9.55 x 312.3 um | 32.3 x 1336.7 | x24 | 24.3 s | 6.3 s |

The Ce dominates: 2 pF is 1325 um^2 of MIM per Nx=4 unit against its 81 um^2 HBT, so the
column is ~139 um tall in the 11.35 um pitch; Re itself adds about 4-5 um per row.
<!-- end earlier design -->

Limits: Re is drawn unrotated in the unit pitch, so its EM width (2.5 Nx um) fits only up
to Nx=4 (Nx=5: 12.5 um needed, 12.2 um available; also checked: 2x2 Nx=3 RC with 120 ohm /
500 fF DRC clean, LVS match) and small values need width too (Nx=1:
>= 42 ohm, Nx=4: >= 20 ohm): beyond that a one-line error. Re longer than 100 um or a Ce
column longer than 1 mm is refused as too large to draw. The rppd heads are the kit
PCell's single contact bar per end (not sized by the compiler). The thermal view copies Re
and Ce but does not add Re's dissipation as heat (src/thermal.rs, module doc).

## Emitter sense tap (`--emitter-sense-ohm S`, with `--emitter-ohm`)

Why: the degeneration that holds each unit's quiescent current against its mismatch also
holds the stage's average current against drive, and the stage compresses early (docs/bias.md).
The sense tap gives the stage a node that is the average of its units' emitter voltages; the
rival netlists put the stage's bias reference on it, so the bias follows the common part of the
emitter drop under drive while each unit keeps Re || (S + the bus) against its own deviation.

    ovarray array --nx 4 --units 8 --ballast-ohm 279 --rf-cap-ff 152 --emitter-ohm 41.5 --emitter-cap-ff 2976 --emitter-sense-ohm 124.5 --out DIR

- **Rs** per unit (`XRS<i> e<i> ES SUB rppd w= l= m=1 b=0`; CDL `RS<i> e<i> ES SUB rppd w= l=
  b=0 m=1`): one small kit rppd (it carries only the units' imbalance), sized like a ballast
  (w = 1 um preferred, wider for a short body). Pin order `C B E SUB [BB] ES`; LEF pin ES.
- **Drawn**: Rs sits under the unit's emitter lane just above Re's top pad (FEOL and Metal1
  only, so under the Ce column when there is one, else Re moves down to make room); Via1s
  join its top terminal to the lane (`e<i>`); its bottom terminal drops on Metal1 into the
  row's Metal1 sense bus, which crosses every unit between Re's top pad and Rs and ends in a
  Metal2 trunk right of the core; pin ES is a Metal2 stub from the trunk to the right edge.
- **What LVS checks**: one rppd of the drawn w/l from each `e<i>` to ES (a missing tap, or a
  tap on the wrong net, is a device or net mismatch). Checked here: 1x2 Nx=4 RC, 2x2 Nx=4 RC
  and 1x2 Nx=1 plain with the tap, DRC clean and LVS match; the stage arrays of every rival
  carry it (`make stage-signoff`).
- The array benches (ovflow/array/spread.py) load ES as the block does: the stage reference's
  emitter resistor to ground and its current into the bus.

## Tile, pitch and buses

- **Unit**: npn13G2 PCell at the unit origin. Units in a row share the PCell's own pSD/Activ
  substrate ring: x pitch = PCell width - ring width = 5.80 + 1.85 (Nx-1) um.
- **Base**: Metal1 strip from the PCell base bar down over the ring to the top terminal of the
  unit's rppd (centred under the emitters, 0.6 um below the HBT: EXTB.c, pSD.b with margin).
  The bottom terminals of a row lie on one Metal1 feed; a Metal2 trunk on the left joins the
  rows (pin B). y pitch = HBT + rppd + gaps, grown when a bus needs more room.
- **Collector**: Metal1 extends the collector bar upward; Via1..Via4 and Metal2..5 pads to a
  TopMetal1 strip per row; TopVia2 to a TopMetal2 strip per row; TopMetal2 rails at both
  sides and the top band (pin C).
- **Emitter**: Via2..Via4 on the PCell's Metal2 plate; Metal5 extends it down, clear of the
  collector strip, to TopVia1s onto a TopMetal1 strip per row, between the collector strips;
  TopMetal1 rails at both sides (under the TopMetal2 ones) and the bottom band (pin E).
- **Substrate**: contacted ptap ring (Activ + pSD + Cont + Metal1, contacts along every side:
  LU.d1) around everything.

**EM rule** (proc 2.15, 11 years at 105 C; `[beol.*].jmax_ma_per_um`, `[vias.*].jmax_ma`):
every conductor is sized for the model limit Icmax = 3 mA per emitter:
I_unit = 3 Nx mA, I_row = cols x I_unit, I_total = units x I_unit; width >= I / jmax.
Row strips (TopMetal1 E, TopMetal2 C) carry I_row, each side's rails I_total / 2, the pin
bands I_total across the block width; every via level has >= I_unit / jmax_per_cut cuts per
unit (Via1..4 0.4 mA, TopVia1 1.4 mA, TopVia2 10 mA); the Metal5 emitter extension carries
I_unit across the plate width (2 mA/um). No metal is wider than 29 um in both directions
(Slt.c: over 30 um needs slits); a wider rail is split into stripes; a row current needing a
strip over 29 um (16 columns of Nx=10) is refused with an error.

Ballast: R = Rsh l/(w + dw) + 2 Rz/w, the kit rppd PCell's own formula (CbResCalc in the
kit's `sg13g2_pycell_lib/ihp/utility_functions.py`, b = 0; `[rppd]`: Rsh 260 ohm/sq, dw
0.006 um, Rz 35 ohm um per head): 10 kohm at w 1 um is l 38.42 um (9999.6 ohm; the PCell's
label says the same). w = 1 um unless l would exceed 100 um (then 0.5 um) or fall below
0.5 um (then wider, up to the pitch); w on 10 nm, l on 5 nm; the RC fold splits the drawn
value into equal segments with the same formula. The drawn nominal R is reported and
written in the netlist headers. The kit's SPICE `rppd` subcircuit puts the 6 nm in twice
(weff = w + 6 nm, then the r3_cmc card's xw 0.006): simulation sees 0.6 % (w 1 um) to 1.2 %
(w 0.5 um) less than this nominal on long bodies (9881.7 vs 9940.2 ohm at w 1 / l 38.19 um,
ngspice 45, res_typ, 27 C).

## Sign-off (ovflow/signoff/drclvs.py)

`drc`: kit `run_drc.py --mp=1 --no_density --antenna`: the main deck's tables (recommended rules
included), the maximal rule set and the antenna rules (table 7.1, Ant.a-Ant.i, which the runner
runs only with `--antenna`) are checked; only the minimum-density/fill rules are off. The verdict
is counted from the `.lyrdb`, and only from a complete run: every deck these options select must
log its completion (the antenna deck's is the runner's `Completed running Antenna checks.`)
and the report database must hold the antenna rules, else NO RESULT. `lvs`: kit `run_lvs.py
--run_mode=deep`, verdict read from the log (the runner exits 0 on mismatch). One result line
with the time; exit 1 on violation/mismatch, 2 if no verdict; `--expect-fail` for planted faults
(with `--expect-rule P`, a DRC fault counts as caught only by a rule whose name starts with P),
judged against `--nominal`: the unfaulted cell's DRC and LVS run folders of the same run (each
leaves its verdict in `verdict.json`); a fault counts as caught only when those are clean and
matched, and is inconclusive otherwise.
LVS compares pins (C B E SUB), device counts, Nx of each HBT and w/l of each rppd (checked: a
CDL with a wrong Nx, a wrong rppd w or a renamed pin label fails).

The kit's deck gives a size tolerance only to inductors and diodes, so one manufacturing-grid
step (tech `grid_nm`) on an rppd or cap_cmim w/l is past it. `ovflow/signoff/plant_cdl.py`
writes damaged copies of a CDL (the GDS stays as built), each checked to change exactly the value
or the two ports it names:
- `size`: one device's w or l one grid step longer (or its Nx one finger more), in the value's
  own notation (`l=0.625e-6` -> `l=0.630e-6`); the device by name or as the first of its model
  in the top cell;
- `swap`: two ports exchanged in the `.SUBCKT` line of a subcircuit the top cell calls by
  position. The kit matches the top cell's own pins by name, so a swap in an array's own line
  (the array as top cell) is no fault and is refused; it is planted where the block calls the
  compiled arrays by position.

Planted in CI after the undamaged netlist matched, each must fail LVS (build/faults/):
`array-fault-cdl_rppd_l`, `-cdl_cmim_w`, `-cdl_nx` on the RC 1x8 (R0_0 l, C0 w, Q0 Nx), and
`layout-fault-cdl_rppd_l-ce2`, `-cdl_cmim_w-ce2`, `-cdl_swap_cb-ce2` (C and B of the output
array's line in the block), `-cdl_swap_dac-ce2` (b0 and b4 of dac5's line) on the block
(mk/layout.mk). All are caught; each LVS run takes about 6-8 CPU-s on the 1x8 and 11-13 on the
block.

## Make targets

- `make arrays-short` (CI): 1x1, 1x8, 2x4, 4x4 at Nx=1, 10 kohm ballast (the thermal benches'
  values): compile, DRC clean, LVS match -> `build/arrays/<cell>/signoff.txt`.
- `make arrays-short` also builds the RC variants `npa_<R>x<C>_nx1_rc` (1x2, 1x8, 2x4, 4x4;
  40 kohm, 80 fF: compiler test values, `ARRAY_RC_RB`, `ARRAY_RC_CF`): DRC clean, LVS match.
- `make arrays-short` also builds the degenerated arrays (`make arrays-degen`):
  `npa_1x8_nx4_rc_degen` (RC 300 ohm/140 fF, Re 50 ohm, Ce 2 pF; `ARRAY_DG_*`) and
  `npa_1x8_nx1_degen` (10 kohm, Re 50 ohm): DRC clean, LVS match.
- `make array-faults` (CI): copies of the 1x8 GDS edited by `klayout/plant_fault.py`, written as
  `build/arrays/npa_1x8_nx1/npa_1x8_nx1_fault_<kind>.gds`: `drop_unit` and `short_ballast`
  (Metal1 across the middle unit's rppd) must fail LVS, `bus_spacing` (emitter TopMetal1 1.0 um
  from the collector strip, TM1.b is 1.64) must fail DRC. On the RC 1x8: `short_cap` (a
  TopVia1 from the middle unit's top-plate tongue to its bottom plate: B on the base; the
  extracted cap reads `C B B`) and `short_ballast` (one segment shorted) must fail LVS. On
  the degenerated RC 1x8: `short_re` (Metal1 across the middle unit's Re) must fail LVS
  (target `array-fault-degen_short_re`). On the RC 1x8, after its own sign-off, copies of
  its CDL with the first rppd's l or the first cap_cmim's w one grid step longer, or the first
  HBT one finger more, must fail LVS (`array-fault-cdl_rppd_l`, `-cdl_cmim_w`, `-cdl_nx`;
  Sign-off above). All are caught. The dropped unit is also planted in the rivals' output arrays (one cell
  short, `rv-fault-drop-<rival>` in mk/rivals.mk): the output-power bench must see Psat fall
  by at least a quarter of 10 log(N/(N-1)) (docs/rivals.md, planted faults, states the run's
  figures).
- `make arrays` (long): the above plus 16x16 and the six stage arrays of `sizing/sizing.toml`
  (`ovflow/array/sizing.py`: Nx=4, cells in the fewest rows of <= 16, RC ballast per unit = the table's
  `ballast_ohm` and `rf_cap_ff`; the stage's series stabilising resistor `r_base_stab_ohm` is
  a lumped element of the rival, not in the array) -> `build/arrays/sizing_signoff.txt`.
- `make arrays-doc` (long, in `make`): the measured table below from that run
  (`ovflow/report/arrays.py`), into `build/docs/compiler.md`; `make docs-update` takes it here.
  `make test` renders the same table from its short run into `build/arrays/arrays-short.md`.
- `cargo test` (tests/array.rs): SPICE/CDL/GDS/placement device counts (HBT and rppd instances,
  EmWind shapes = units x Nx), LEF pins = GDS pin shapes with their labels, on grid, inside the
  boundary; golden 1x2 views in `tests/cases/array/` (SPICE, CDL, LEF, placement, GDS summary;
  `OV_BLESS=1` regenerates); PCell cache (a rerun with no KLayout works and gives the same GDS);
  bad inputs (0 units, Nx 0/11, 17x17, 1x17, impossible or negative ballast, missing kit,
  --rf-cap-ff 0 / 0.5 / 5000); RC views agree (pins C B E SUB BB in SPICE, CDL, LEF and the
  thermal view; caps and segments per unit in SPICE, CDL and GDS; the ballast chain ends on
  b<i> and BB); golden RC 1x2 views `tests/cases/array/npa_1x2_nx1_rc.*`; degenerated
  views agree (every HBT on its own e<i>, which touches only its Re and Ce; Re/Ce per unit in
  SPICE, CDL, GDS, also with two Ce plates; Re's EM width), bad degeneration inputs, golden
  `npa_1x2_nx1_degen.*` and `npa_1x2_nx1_rc_degen.*`.

## Measured

<!-- generated: make arrays-doc, ovflow/report/arrays.py, region arrays, design d71c5704f7ee of sizing/sizing.toml -->
Generated by `make arrays-doc` (ovflow/report/arrays.py) from the array compiler's last run under build/arrays/ (`make arrays`; `make arrays-short` builds the test arrays alone): the compile logs (`<cell>.compile.txt`), the sign-off files (`<cell>/signoff.txt`) and the stage arrays' sign-off (`sizing_signoff.txt`, ovflow/array/sizing.py). Drawn values are the compiler's nominal ones; DRC is the kit deck without the density rules, LVS the kit deck in deep mode with series resistors kept apart.

| array | units | base ballast | emitter | size um | area mm^2 | compile | DRC | LVS |
|---|---|---|---|---|---|---|---|---|
| npa_16x16_nx1 | 16x16 Nx=1 | 10 kohm | - | 144.1 x 769.8 | 0.1109 | 107 ms | clean, 21 s | match, 5 s |
| npa_1x1_nx1 | 1x1 Nx=1 | 10 kohm | - | 10.9 x 50.5 | 0.0006 | 8.4 s | clean, 14 s | match, 4 s |
| npa_1x2_nx1_rc | 1x2 Nx=1 | 40 kohm DC / 80 fF RF | - | 19.6 x 38.4 | 0.0008 | 8.1 s | clean, 14 s | match, 4 s |
| npa_1x8_nx1 | 1x8 Nx=1 | 10 kohm | - | 51.5 x 50.5 | 0.0026 | 8.3 s | clean, 14 s | match, 4 s |
| npa_1x8_nx1_degen | 1x8 Nx=1 | 10 kohm | Re 50.0 ohm | 52.2 x 54.8 | 0.0029 | 4.0 s | clean, 16 s | match, 4 s |
| npa_1x8_nx1_rc | 1x8 Nx=1 | 40 kohm DC / 80 fF RF | - | 54.9 x 38.4 | 0.0021 | 7.7 s | clean, 17 s | match, 5 s |
| npa_1x8_nx4_rc_degen | 1x8 Nx=4 | 300.6 ohm DC / 140 fF RF | Re 50.0 ohm / Ce 2000 fF | 103.7 x 182.0 | 0.0189 | 16.9 s | clean, 19 s | match, 4 s |
| npa_2x4_nx1 | 2x4 Nx=1 | 10 kohm | - | 28.3 x 98.5 | 0.0028 | 2 ms | clean, 13 s | match, 4 s |
| npa_2x4_nx1_rc | 2x4 Nx=1 | 40 kohm DC / 80 fF RF | - | 31.7 x 75.2 | 0.0024 | 6 ms | clean, 15 s | match, 4 s |
| npa_4x4_nx1 | 4x4 Nx=1 | 10 kohm | - | 28.3 x 194.4 | 0.0055 | 6 ms | clean, 13 s | match, 4 s |
| npa_4x4_nx1_rc | 4x4 Nx=1 | 40 kohm DC / 80 fF RF | - | 32.8 x 149.0 | 0.0049 | 7 ms | clean, 19 s | match, 5 s |
| pa_ce2_driver | 1x4 Nx=4 | 278.7 ohm DC / 152.3 fF RF | Re 41.5 ohm / Ce 2976 fF | 55.0 x 242.3 | 0.0133 | - | clean, 28 s | match, 7 s |
| pa_ce2_output | 1x8 Nx=4 | 278.7 ohm DC / 152.3 fF RF | Re 41.5 ohm / Ce 2976 fF | 103.7 x 250.4 | 0.0260 | - | clean, 32 s | match, 11 s |
| pa_cascode2_driver | 1x7 Nx=4 | 232.2 ohm DC / 182.8 fF RF | Re 54.3 ohm / Ce 2151 fF | 91.4 x 193.8 | 0.0177 | - | clean, 33 s | match, 7 s |
| pa_cascode2_output | 1x14 Nx=4 | 232.2 ohm DC / 182.8 fF RF | Re 54.3 ohm / Ce 2151 fF | 177.3 x 208.8 | 0.0370 | - | clean, 34 s | match, 7 s |
| pa_diff_driver | 1x2 Nx=4 | 278.7 ohm DC / 152.3 fF RF | Re 41.5 ohm / Ce 2976 fF | 31.2 x 240.2 | 0.0075 | - | clean, 26 s | match, 8 s |
| pa_diff_output | 1x4 Nx=4 | 278.7 ohm DC / 152.3 fF RF | Re 41.5 ohm / Ce 2976 fF | 55.0 x 242.3 | 0.0133 | - | clean, 30 s | match, 8 s |
<!-- end generated: arrays -->

The sizing table's stage arrays as `make arrays` compiles them (the sign-off above reads their
sizes back from the compiler):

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

### Checked by hand

<!-- earlier design -->
*Earlier run (arrays compiled and signed off by hand on this machine, no target builds them; times from the layouts before the kit-formula ballast): not remade by `make`; the measured table above is the last run's.*

Also DRC clean / LVS match: 2x2 Nx=3 60 ohm, 8x16 Nx=4 150 ohm (two-stripe rails), 3x3 Nx=10;
RC ballast 2x2 Nx=4 30 kohm / 200 fF (5 segments of 11.4 um, 32.3 x 55.4 um, DRC 12.4 s,
LVS 3.7 s) and 3x3 Nx=10 8 kohm / 600 fF (one segment of 15.3 um, 93.0 x 116.2 um, DRC
13.2 s, LVS 3.7 s). run_drc.py `--mp 1` took about 14 s on small arrays; `--mp 2` took
about 60 s (split decks). The short form (`make -j2 arrays-short array-faults`, cold) took
2.3 min; cargo tests about 6 s. These runs were made without the kit's antenna deck, which the
sign-off now runs too.
<!-- end earlier design -->

## Limits and doubts

- The plain 10 kohm ballast is a 38.4 um rppd under every HBT: it sets the y pitch (48.0 um).
  The RC option folds the rppd (LVS-checked segment by segment, `--no_series_res`); the plain option is kept
  unfolded so its views stay identical.
- RC: the cap's bottom plate (b<i>) sits over the folded rppd (a few fF of poly-to-Metal5
  coupling at the base node), and the Metal4 B bus and trunk run under the TopMetal1/2 side
  rails (B-to-E/C overlap capacitance); to be seen in extraction (kpex).
- RC EM sizing of the B side assumes |h21| >= 8 at 30 GHz and the DC jmax for the RF RMS
  current (the kit has no AC limits).
- TopMetal2 collector rails run over the TopMetal1 emitter rails (and wide collector strips over
  emitter metal): C-E overlap capacitance of about 12 aF/um^2 (2.8 um oxide), a few fF on the
  small arrays, to be seen in extraction.
- The PCells' own substrate rings are not contacted; the contacted ring surrounds the array.
