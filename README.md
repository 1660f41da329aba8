# ember-margin

ember-margin tells an SRAM team what bias temperature instability does to an IHP SG13G2 macro
over its life. It builds 6T and 8T bit cells from the kit's low-voltage devices, puts a threshold
shift on every transistor through a series gate source, and measures read SNM, hold SNM and the
write trip point in two independent ways: the largest square of the butterfly curves and a sweep
that flips the cell (two opposite noise sources, or the bit line). Everything is driven by tclsh,
which fills SPICE deck templates, runs ngspice in batch mode and reads the results back.

The first release measures the fresh cells at every corner (tt, ss, ff, sf, fs) and at the
nominal supply of the kit's Liberty header, +12.5% and +25%. The ageing methods, the periphery
Liberty and the derates follow.

## Set-up

Two commands do all the set-up on a fresh machine:

```
make          # installs missing Debian packages, runs every bit-cell deck, prints the results
make test     # unit tests, hand calculations and a docutils parse of doc/*.rst,
              # ending with "N passed, N failed"
```

`make` uses every core by default, because the Makefile adds `-j$(nproc)` to `MAKEFLAGS`. Each
ngspice run is held to one thread, so one deck takes one core, and `make -j1` runs one deck at a
time. `make` ends by printing a results table for each cell and writing the tables to
`reports/bitcells.md`. That step is `tclsh bin/ember report`, which `make report` runs.

The machine must also provide ngspice 45 and the ihp-sg13g2 kit under `$PDK_ROOT`. ember sets
`PDK=ihp-sg13g2` itself for every ngspice run. The default environment of this machine points
`PDK` at another kit, and the kit's `.spiceinit` finds its compiled device models through
`$PDK`, so a deck would otherwise load the wrong models.

`signoff`, the project's sign-off tool, is needed by `make signoff` and by CI, not by
`make test`. `make signoff` runs `signoff run signoff/bitcells.toml`, which re-runs the benches
at every locked corner and judges them. Only a run whose last line reads `SIGNOFF PASS` is
signed off. `.ci/run` runs the tests, rebuilds the decks from an empty `build/` and runs signoff.

## Layout

| path | contents |
|---|---|
| `bin/ember` | command line: `bitcell`, `bench`, `pending`, `report` |
| `tcl/ember/` | the package: kit access, deck runner, netlist templates, stability methods |
| `decks/` | SPICE deck templates |
| `cells/` | the bit cells |
| `signoff/` | signoff configuration, locked limits and the pending list |
| `tests/` | tcltest files, `tests/cases/` for inputs we write |
| `doc/` | design notes and the design review |

Results go to `build/bitcell/<corner>/<cell>/<set>/` (`samples.tsv`, `deck.tsv` and the run
folder), and `make bitcells` merges them into `build/bitcell/fresh.tsv`. The columns of
`samples.tsv` and the metric names are given in the design note *Bit-cell stability*, section
*Results*.
