# ovarray

A Rust compiler that tiles IHP SG13G2 `npn13G2` unit cells into power transistors (per-unit
`rppd` base ballast, per-unit emitter degeneration rppd with its bypass MIM and an emitter sense
tap to a bus the stage's bias reference rides on, shared emitter ground bus, substrate ring)
and writes SPICE, CDL, GDS, LEF and
a thermal netlist — and the design flow around it that sizes, simulates and compares three
two-stage 30 GHz driver rivals (two-stage CE, two-stage cascode, differential CE).

## Two commands

On a fresh machine of the `chip` kind (ngspice 45, KLayout 0.30, Rust, Python 3.11, the kit under
`PDK_ROOT=/opt/pdk`):

```sh
make        # set up (Python venv under build/, cargo fetch + build) and run the main job
make test   # short form of every bench, cargo test, planted faults and the spec check (CI)
```

`.ci/run` calls `make test` and nothing else. `make help` lists every view target. `make test`
writes only under `build/` (git-ignored). So does `make`, except for the sizing table, which it
regenerates from its own device sweep and then uses: `sizing/sizing.toml`, `sizing/sizing.md`
and the snapshot `sizing/inputs/typ/`. The pages of `docs/` that a run remakes land under
`build/docs/`; only two targets write into `docs/`, `make docs-update` and `make docs-refresh`,
and neither command runs them (see Figures in the docs). Both commands end by failing when a
tracked file other than those changed during the run (`ovflow/tracked.py`). The kit is the one
the technology file names (`tech/sg13g2.toml`, `[kit]`): `ovarray`, the flow and the Makefile
set `PDK` to it for every tool they start, whatever the shell's `PDK` says (this machine's shell
says `sky130A`); `PDK_ROOT` says only where kits are installed, and a technology file naming a
kit that is not there is refused. Both commands run their independent benches, corners and
sign-offs side by side on `nproc` job slots (`JOBS=2 make test` to set it) and print their wall
time at the end.

Both end with the report of this run's figures in three sections (blocks to be signed off, test
vehicles, planted faults) and then **one list of open figures**: every row of every block in
`spec/blocks.toml` (the rivals, their stage arrays, dac5) that misses its limit, failed as a
bench, or was not measured in this run, with block, row, corner, value and limit. The list is
also written to `build/open-figures.txt`; `make check` fails while it holds a row.

A row once met fails `make test` (CI) when a later run misses it, fails it as a bench or does
not measure it: `spec/met.toml` records every row, block and corner `make test` has met, and the
end of `make test` checks this run's figures against it, and against every block's DRC and LVS
(recorded or not), naming block, row, corner, value and why; the LVS of a rival's block layout
passes only when the kit's LVS matches and the LVS netlist it matched is, device by device, the
netlist the rival's benches simulate (a difference is named in the why). Every row names its
corners: the post-trim error's are the trim bench's model sets and its Monte Carlo (short form:
typ, slow, fast, mc10_typ), the trim DAC's DRC and LVS every master length the rivals use, each
resolved for the run's form (`spec/blocks.toml`). The unit-cell spread is held there over the
short form's fixed-seed Monte Carlo (10 draws): a spread past 10 % on any stage array or rival
fails CI, while the open list keeps the row until the specification's 30 draws are run. The core
area counts only from a block layout: a rival without one (cascode2, diff today) has its area
row not measured, whatever the sizing's estimate says. `make test` fails, too, when it meets a row the
record does not hold yet, so the record keeps up. The record is of the short form; `make` (the
long form, other drive levels and Monte Carlo counts) leaves its misses on the open list. A
planted fault counts as caught only against its unfaulted design passing the same check in the
same run (the layout faults: a DRC-clean, LVS-matched layout); against a failing or undecided
one it is inconclusive. Every fault's verdict is recorded (`build/faults/`) and never stops the
run: an asserted fault that is not shown caught (not caught, inconclusive, or a bench failure)
stands on the open list in both forms, `make` still ends with its report and list, and `make
test` fails on it after printing them.

## One array by hand

After `make setup` the compiler is `build/cargo/release/ovarray` (`ovarray --help`, and
`--help` after each subcommand). A 1 x 8 array of Nx = 4 units with a 280-ohm base ballast,
its views written into a folder of its own, then looked at in KLayout with the kit's layers:

```sh
build/cargo/release/ovarray array --nx 4 --rows 1 --cols 8 --ballast-ohm 280 --name my_array --out build/my_array
ls build/my_array          # my_array.gds .lef .sp .cdl .place.csv _th.sp (thermal view)
KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -e build/my_array/my_array.gds
```

The whole ce2 block (`make layout-ce2`) lands in `build/ce2/layout/ce2.gds`; `make help` lists
every target.

## Layout of the repository

| path | what |
|---|---|
| `tech/sg13g2.toml` | every technology fact (models, corners, BEOL, layers), read by Rust and Python |
| `spec/spec.toml` | the specification table: the specification's figure, limit in force, reason, bench |
| `spec/blocks.toml` | the blocks to be signed off, the rows and corners each must show, sign-off checks |
| `src/` | the Rust crate `ovarray` (one module per view) |
| `ovflow/` | Python: the design flow, one package, run as modules from the repository root (`build/venv/bin/python -m ovflow.rivals.sp ce2 --corner typ`); one folder per flow |
| `ovflow/tracked.py` | the check at the end of `make` and `make test` that no tracked file changed but the sizing table `make` rewrites |
| `ovflow/common.py` | shared helpers: tech file, kit paths, ngspice runs and sessions, figures files (`common.ROOT`, the repository root) |
| `ovflow/device/` | npn13G2 unit characterisation (`bench.py`) and its checks (`check.py`) |
| `ovflow/sizing/` | checks of the sizing table: ballast Monte Carlo against the spread formula (`ballast.py`), line model SPICE vs closed form (`tline.py`); the table itself is `sizing/` |
| `ovflow/array/` | stage arrays: compile + sign off (`sizing.py`), extraction (`pex.py`), unit-current spread (`spread.py`), shared deck pieces (`common.py`) |
| `ovflow/rivals/` | the three rivals: netlist, S-parameter/DC/drive-sweep/MC benches (the trim DAC in each), large-signal MC (`mcls.py`), bias trade-off (`tradeoff.py`), the adaptive bias's loop gain (`loop.py`), stress, planted faults, rows from other benches, tuning |
| `ovflow/trim/` | dac5 bias trim: calibration and MC (`cal.py`), register co-simulation (`cosim.py`), the register alone against a case table (`rtlcheck.py`), layout + DRC/LVS (`layout.py`) |
| `ovflow/layout/` | block layouts: ce2 whole from its netlist (`block.py` driving `klayout/block_layout.py`), every line of a rival drawn alone (`lines.py`); docs/layout.md (`ovflow/report/layout.py`) |
| `ovflow/signoff/` | DRC and LVS with the kit's KLayout decks, judged from their real output (`drclvs.py`); a block's LVS netlist compared device by device with the netlist its benches simulate (`netcmp.py`); damaged copies of an LVS netlist for planted faults (`plant_cdl.py`) |
| `ovflow/report/` | the spec checker and open list (`spec.py`, its self-test `test_spec.py`), the rivals' report (`rivals.py`), the bias trade-off report (`bias.py`, docs/bias.md), the measured sections of docs/thermal.md, docs/compiler.md and docs/device.md (`thermal.py`, `arrays.py`, `device.py`), the marks of the docs' figures, the regions made from committed inputs and the step that takes the pages of `build/docs/` into `docs/` (`docs.py`) |
| `sizing/` | the sizing table (`sizing.toml`, `sizing.md`) and the device-sweep snapshot it is made from (`inputs/`); `make` rewrites them from its own device sweep |
| `benches/` | ngspice decks and control scripts |
| `klayout/` | KLayout Python run with `klayout -zz` (kit PCells, DRC/LVS drivers) |
| `mk/` | Makefile fragments, one per view, included by the root Makefile |
| `tests/cases/` | test inputs the project writes itself (golden views, planted figures) |
| `tests/fixtures/` | files from elsewhere the tests hold the project to: the specification as written, and planted cases (`cases/c-*`, each README giving the verdict it must get: run by `make test`) |
| `spec/met.toml` | the rows once met, by block and corner: a later miss of one fails `make test` |
| `docs/` | milestone reports and datasheets (where their figures come from: below) |

## Python packages

The venv (`build/venv`) installs `numpy`, `scikit-rf` and `matplotlib` from PyPI, as the specification
names them.

## Figures in the docs

A figure of the product in `docs/` stands in a region that names the make target and the
generator that make it, or under a mark that says it is an earlier design's (or an earlier
run's) where it stands.

- A region made from a run (`make rivals`, `make bias-report`, `make layout-doc`, `make
  thermal-doc`, `make arrays-doc`, `make device-doc`; `make` runs them all) is written with
  its page under `build/docs/`, its images under `build/docs/img/` (the page's links are the
  same there as in `docs/`). `make docs-update` takes those regions into the pages of the same
  name in `docs/`, leaving the rest of each page as committed, and the images into
  `docs/img/`. Look at `build/docs/` first; then commit what it took in.
- A region made from the committed sizing and trim configs is re-rendered in place by `make
  docs-refresh`.

Those two targets are the only ones that write into `docs/`, and neither `make` nor `make
test` runs them: `make test` fails when a recipe of any other target `make help` lists (and of
every target those run) names a path under `docs/` or runs one of them
(`ovflow/test_outputs.py`). A generator marks a figure whose run is older than the code or
design that computes it. `make test` rejects a figure typed by hand outside such a region, a
region whose design inputs changed since its run (`python -m ovflow.report.docs mark-earlier
FILE --why ...`, run by hand, marks it until the run is repeated and taken in), and a stage
array quoted at a size the sizing table no longer has (`ovflow/test_docs.py`, with planted
cases in `tests/cases/docs/`). What it cannot see: a figure in prose without a word that
reports a result, and a description (not a figure) that outlived its design: whoever changes
the design keeps those true.
