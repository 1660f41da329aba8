# ember-margin

ember-margin tells an SRAM team what bias temperature instability does to an IHP SG13G2 macro
over its life. It builds 6T and 8T bit cells from the kit's low-voltage devices, puts a threshold
shift on every transistor through a series gate source, and measures read SNM, hold SNM and the
write trip point in two independent ways: the largest square of the butterfly curves and a sweep
that flips the cell (two opposite noise sources, or the bit line). Everything is driven by tclsh,
which fills SPICE deck templates, runs ngspice in batch mode and reads the results back.

The cells are measured fresh and aged by two methods at every corner (tt, ss, ff, sf, fs) and at
the nominal supply of the kit's Liberty header, +12.5% and +25%. The table method takes its
threshold shifts from the duty-cycle table of *Aging Degradation Impact on the Stability of
6T-SRAM Bit-cell* (Section 4.2, Table 2), with the duty of each device taken from the net on its
gate. The occupancy method draws oxide traps per device from a CET map fitted to the same table
and gives each device its shift by Eq. 1 of *Bias Temperature Instability analysis of FinFET
based SRAM cells* (Section II). Its Monte Carlo runs samples 1 to 50 at every corner, each
sample one deck at 1e8 s and at ten years, and the report gives the mean, standard deviation and
3-sigma point of each figure beside the fresh and table-method figures, with plots and the
published trends.

The periphery cells are characterised with ngspice from the kit's SPICE subcircuits into our own
Liberty: today `sg13g2_inv_4`, `sg13g2_buf_8`, `sg13g2_nand2_1` and `sg13g2_nand3_1`, fresh at tt in
`build/lib/tt/ember_margin_tt.lib` and at end of life in `build/lib/tt_eol/ember_margin_tt_eol.lib`.
The end-of-life library carries the table method's shifts on every transistor (50:50 profile),
and `build/reports/periphery.md` gives its delay ratios to the fresh library. The design note
*Periphery characterisation* describes the arcs, the measurement, the grids, the end-of-life
netlists and the Liberty. The other corners and cells, and the derates, follow.

## Set-up

Two commands do all the set-up on a fresh machine:

```
make          # installs missing Debian packages, runs every bit-cell deck, writes the report,
              # the periphery Liberty and its end-of-life delay ratios
make test     # unit tests, hand calculations and a docutils parse of doc/*.rst,
              # ending with "N passed, N failed"
```

`make` builds the whole product: the fresh and table decks of both bit cells at the five corners,
occupancy samples 1 to 50 at every corner (520 decks in all), and every periphery cell at every
library corner (today four cells at tt and `tt_eol`, 14 arc runs of 1,972 grid points). From an
empty `build/` of a clean clone, `make` took 5,415 s on 2 cores (`taskset -c 0,1`, commit
8a90eb8), while `make signoff-full` of the same commit ran on the other six cores for its first
70 minutes. That `make signoff-full` took 4,186 s on six cores, 2,041 s of it the bit-cell benches
of `bitcells-full`.

`make` uses every core by default, because the Makefile adds `-j` with the core count to
`MAKEFLAGS`. The count is what `nproc` gives with `OMP_NUM_THREADS` and `OMP_THREAD_LIMIT` left
out, so a shell that sets them to 1 still gets every core, and `taskset` still narrows it. Each
ngspice run is held to one thread, so one deck takes one core, and `make -j1` runs one deck at a
time. `make test` runs each test file in its own tclsh in the same way, keeps each file's output
and counts under `build/tests/results/`, and then prints them in file order with one summary line
(`tclsh tests/all.tcl -collect`). `tclsh tests/all.tcl NAME.test` runs one file in the foreground.
`make` ends by printing a results table for each cell and writing the report to
`build/reports/bitcells.md`. That step is `tclsh bin/ember report`, which `make report` runs.
The report reads the merged `samples.tsv` and `decks.tsv` (`-in`, `-decks`), names the commit
of the run and marks it "with local changes" when anything under `bin`, `tcl`, `decks`,
`cells`, `data` or the Makefile differs from that commit. `make` leaves every tracked file as it
was. The committed sample `reports/bitcells.md` is refreshed from the same tables by
`make report-sample`.

The machine must also provide ngspice 45 and the ihp-sg13g2 kit under `$PDK_ROOT`. ember sets
`PDK=ihp-sg13g2` itself for every ngspice run. The default environment of this machine points
`PDK` at another kit, and the kit's `.spiceinit` finds its compiled device models through
`$PDK`, so a deck would otherwise load the wrong models.

## The CI sample and sign-off

`signoff`, the project's sign-off tool, is needed by `make signoff`, `make signoff-full` and CI,
not by `make test`. It reads each written Liberty with OpenSTA and Yosys, re-simulates its tables,
re-runs the bit-cell benches on its own netlists and plants the deliberate test bugs of
`tests/faults/` in a copy of the project, one at a time. Only a run whose last line reads
`SIGNOFF PASS` is signed off.

CI builds a fixed sample and not the whole product, because the whole product does not fit its
time. The sample is one list in the Makefile (`SAMPLE_COUNT`, `SAMPLE_PAIR` and
`SAMPLE_CORNER_CELLS`), and `SCOPE=sample` narrows every target to it.

| | CI sample (`make sample`, `make signoff`) | whole product (`make`, `make signoff-full`) |
|---|---|---|
| bit cells | fresh, table and occupancy samples 1 to 3, both cells, every corner | occupancy samples 1 to 50, both cells, every corner |
| periphery | every cell at `tt` and `tt_eol`, and `sg13g2_inv_4`, `sg13g2_buf_8` and `sg13g2_nand2_1` at every other library corner | every cell at every library corner |
| signoff configurations | `bitcells`, `periphery-tt`, `periphery-corners` | `bitcells-full`, `periphery-full` |

`make signoff-full` runs `make` and the two full configurations, and writes `reports/signoff.md`
with each configuration's verdict, the worst arc error and the kit median of each cell and
corner, the commit and the date. Every accuracy figure in the design notes names that report's
run. The faults and the committed Liberty samples (`[[rebuilt]]`) stay in the CI configurations.

`make checks` runs our own checks of the shift path: the reference deck (`make check-reference`),
threshold playback (`make check-playback`) and the `delvto` second simulation
(`make check-second-simulation`), the energy and leakage of `sg13g2_inv_4` against a second
simulation (`make check-energy`), and the mapping of a small design with every written library
(`make check-mapping`). `.ci/run` runs the tests, builds the sample from an empty `build/`, runs
these checks and then the three CI configurations, and prints the seconds of each stage and the
total. A test listed as a `miss:` row in `signoff/pending` may fail without failing `make test`,
and one that passes while listed fails it.

## Layout

| path | contents |
|---|---|
| `bin/ember` | command line: `bitcell`, `bench`, `pending`, `report`, `plot`, `reference`, `playback`, `delvto`, `occupancy`, `char`, `merge`, `mapping`, `netlist`, `energy`, `ratios`, `verdicts` |
| `tcl/ember/` | the core of the package: kit access, the deck runner, netlist templates, the pending list and statistics |
| `tcl/ember/bitcell/` | the bit-cell decks and stability methods, the result tables, the report and its plots |
| `tcl/ember/char/` | the periphery characteriser: cells and arcs from the kit, measurement decks, grids and interpolation, the Liberty writer, the delay ratios and the mapping check |
| `tcl/ember/checks/` | our own checks, apart from the flow: the independent reference, threshold playback, the `delvto` second simulation, energy and leakage |
| `data/grids/` | the slew and load grid of each periphery cell, refined by `make grids` outside CI |
| `liberty/` | a committed sample of the written Liberty, compared by signoff's `[[rebuilt]]` |
| `designs/`, `yosys/`, `sta/` | the predecoder that `make check-mapping` maps with Yosys and times with OpenSTA |
| `tcl/ember/ageing/` | stress profiles, the duty-cycle table, the occupancy method and shift sets |
| `data/` | `duty_table.tsv`, generated by `tools/extract_duty_table.tcl`, and `cet_map.tcl`, generated by `tools/fit_cet_map.tcl` |
| `tools/` | dependency set-up, the copy of the source documents, the table extractor and the CET map fit |
| `decks/` | SPICE deck templates |
| `cells/` | the bit cells |
| `signoff/` | signoff configurations of the CI sample and of the whole product, locked limits and the pending list |
| `tests/` | tcltest files, `tests/cases/` for inputs we write, `tests/fixtures/` for the source documents, `tests/faults/` for deliberate test bugs |
| `reports/` | `bitcells.md`, the committed sample of the report, and the six plots it shows (`reports/plots/`), refreshed by `make report-sample`; `periphery.md`, the delay ratios of the end-of-life library, refreshed by `make periphery-report-sample` |
| `doc/` | design notes and the design review |

`ember help` prints the usage of every command. Every `-in`, `-decks` and `-out` option defaults to a
path under `build/` in the current folder, so the commands are run from the project's root.

Results go to `build/bitcell/<corner>/<cell>/<set>/` (`samples.tsv`, `deck.tsv` and the run
folder) for the sets `fresh` and `table`, and to `build/bitcell/<corner>/<cell>/occupancy/<K>/`
for occupancy sample K. `make bitcells` merges them into `build/bitcell/samples.tsv` and
`build/bitcell/decks.tsv`. `make bitcells SAMPLES=N` runs occupancy samples 1 to N at every
corner instead of 50 (the CI sample runs 3). `make report` draws one plot per cell, corner and metric at the nominal
supply into `build/plots/` (`tclsh bin/ember plot`, with gnuplot) and writes the report, which
shows the six plots of tt. The columns of `samples.tsv` and the metric names are given in the
design note *Bit-cell stability*, section *Results*, and both ageing methods in the design note
*Ageing methods*.

`make cet-map` refits the CET map (about 15 minutes on one core) and rewrites `data/cet_map.tcl`.
It runs outside CI, and the tests recompute every stored residual from the committed file.
