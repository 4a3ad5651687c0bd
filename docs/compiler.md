# ovarray array: the npn13G2 power-cell compiler (issue 3)

`ovarray array` tiles IHP SG13G2 `npn13G2` unit cells, each with its own rppd base ballast,
into a power transistor and writes every view the flow needs. Code: `src/array.rs`
(CLI, checks, ballast choice, atomic write), `src/array/plan.rs` (floorplan, EM sizing),
`src/pcell.rs` (kit PCells via KLayout + cache), `src/gds.rs`, `src/lef.rs`, `src/netlist.rs`,
`klayout/pcell.py`, `klayout/plant_fault.py`, `scripts/signoff.py`, `mk/array.mk`.

## Usage

    ovarray array --nx 1 --rows 2 --cols 4 --ballast-ohm 10000 --out build/arrays/npa_2x4_nx1
    ovarray array --nx 4 --units 10 --ballast-ohm 80 --name pa_out --out DIR

`--nx` 1..10 emitters per unit (the VBIC model scales with Nx only; le/we stay at the PCell's
0.9 x 0.07 um), `--units N` (one row) or `--rows R --cols C` (at most 16 x 16),
`--ballast-ohm` per unit, `--name` (default `npa_<R>x<C>_nx<N>`), `--pcell-cache`
(default `$OV_PCELL_CACHE` or `build/pcells`). Bad input (0 units, Nx outside 1..10, more than
16x16, a ballast no rppd in the pitch can draw, missing kit) gives one `error:` line, exit 2,
and no files: views are written to a temporary folder and renamed at the end.

stdout reports size and area, the drawn ballast (w, l, nominal R), pitch, every bus width
next to what the EM rule needs, cuts per unit, how many PCells KLayout had to make, and the
compile time.

## Views (in DIR)

| file | content |
|---|---|
| `<cell>.gds` | top cell + the two kit PCell variants (npn13G2 Nx, rppd w/l), 1 nm units, 5 nm grid, HBTs unrotated |
| `<cell>.sp` | `.subckt <cell> C B E SUB`; `XQ<i> C b<i> E SUB npn13G2 Nx=<n>`, `XR<i> B b<i> SUB rppd w= l= m=1 b=0` |
| `<cell>.cdl` | LVS netlist: `Q<i> C b<i> E SUB npn13G2 le= we= Nx= m=1`, `R<i> B b<i> SUB rppd w= l= b=0 m=1` |
| `<cell>.lef` | MACRO (lef21, `MACRO name ;` line fixed), CLASS BLOCK, SIZE = boundary, pins on the GDS pin shapes, OBS = drawn metal minus pins |
| `<cell>.place.csv` | `ovarray::place` CSV; row `i` is netlist unit `i` (row-major), x/y = emitter centre in nm, GDS coordinates |

Pins: C = TopMetal2 band along the top edge, E = TopMetal1 band along the bottom edge,
B = Metal2 stub at the left edge, SUB = Metal1 bottom side of the ptap ring. Each is a shape on
the metal's pin layer (x/2) over drawing, with its label (x/25) inside.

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

Ballast: R = Rsh l/w + 2 Rend/w (`[rppd]`: 260 ohm/sq, 35 ohm um per head); w = 1 um unless
l would exceed 100 um (then 0.5 um) or fall below 0.5 um (then wider, up to the pitch);
w on 10 nm, l on 5 nm. The drawn nominal R is reported and written in the netlist headers.

## Sign-off (scripts/signoff.py)

`drc`: kit `run_drc.py --no_density` (only the minimum-density/fill rules are off; all others
incl. recommended are checked), verdict counted from the `.lyrdb`. `lvs`: kit `run_lvs.py
--run_mode=deep`, verdict read from the log (the runner exits 0 on mismatch). One result line
with the time; exit 1 on violation/mismatch, 2 if no verdict; `--expect-fail` for planted faults.
LVS compares pins (C B E SUB), device counts, Nx of each HBT and w/l of each rppd (checked: a
CDL with a wrong Nx, a wrong rppd w or a renamed pin label fails).

## Make targets

- `make arrays-short` (CI): 1x1, 1x8, 2x4, 4x4 at Nx=1, 10 kohm ballast (the thermal benches'
  values): compile, DRC clean, LVS match -> `build/arrays/<cell>/signoff.txt`.
- `make array-faults` (CI): copies of the 1x8 GDS edited by `klayout/plant_fault.py`, written as
  `build/arrays/npa_1x8_nx1/npa_1x8_nx1_fault_<kind>.gds`: `drop_unit` and `short_ballast`
  (Metal1 across the middle unit's rppd) must fail LVS, `bus_spacing` (emitter TopMetal1 1.0 um
  from the collector strip, TM1.b is 1.64) must fail DRC. All three are caught.
- `make arrays` (long): the above plus 16x16 and the six stage arrays of `sizing/sizing.toml`
  (`scripts/array_sizing.py`: Nx=4, cells in one row, ballast per unit = r_base_stab_ohm x cells
  so the parallel units give the table's stage resistance) -> `build/arrays/sizing_signoff.txt`.
- `cargo test` (tests/array.rs): SPICE/CDL/GDS/placement device counts (HBT and rppd instances,
  EmWind shapes = units x Nx), LEF pins = GDS pin shapes with their labels, on grid, inside the
  boundary; golden 1x2 views in `tests/cases/array/` (SPICE, CDL, LEF, placement, GDS summary;
  `OV_BLESS=1` regenerates); PCell cache (a rerun with no KLayout works and gives the same GDS);
  bad inputs (0 units, Nx 0/11, 17x17, 1x17, impossible or negative ballast, missing kit).

## Measured (this machine, ballast 10 kohm, Nx=1 unless noted)

| array | size um | area mm^2 | compile | DRC | LVS |
|---|---|---|---|---|---|
| 1x1 | 10.9 x 50.3 | 0.0005 | 7 ms | 13.8 s | 4.4 s |
| 1x8 | 51.5 x 50.3 | 0.0026 | 2 ms (4.9 s cold: KLayout makes 2 PCells) | 13.6 s | 4.3 s |
| 2x4 | 28.3 x 98.0 | 0.0028 | 2 ms | 13.7 s | 4.2 s |
| 4x4 | 28.3 x 193.4 | 0.0055 | 2 ms | 15.7 s | 4.7 s |
| 16x16 | 144.1 x 766.1 | 0.110 | 20-29 ms | 19-31 s | 5.5-5.9 s |
| ce2 output 1x10 Nx=4, 80 ohm | 121.6 x 13.9 | 0.0017 | | 15.7 s | 4.2 s |
| cascode2 output 1x16 Nx=4, 149 ohm | 194.5 x 18.7 | 0.0036 | | 16.4 s | 4.4 s |

Also DRC clean / LVS match: 2x2 Nx=3 60 ohm, 8x16 Nx=4 150 ohm (two-stripe rails), 3x3 Nx=10.
run_drc.py `--mp 1` takes about 14 s on small arrays; `--mp 2` took about 60 s (split decks).
Short form (`arrays-short` + `array-faults`): about 1.3 + 0.5 min; cargo tests about 6 s.

## Limits and doubts

- The 10 kohm ballast is a 38 um rppd under every HBT: it sets the y pitch (47.7 um) and most of
  the area. A folded (multi-segment) rppd would shrink it but its LVS extraction is untested.
- TopMetal2 collector rails run over the TopMetal1 emitter rails (and wide collector strips over
  emitter metal): C-E overlap capacitance of about 12 aF/um^2 (2.8 um oxide), a few fF on the
  small arrays, to be seen in extraction.
- The PCells' own substrate rings are not contacted; the contacted ring surrounds the array.
