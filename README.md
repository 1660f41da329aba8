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
make          # installs missing Debian packages, then runs every bit-cell deck
make test     # unit tests and hand calculations, ending with "N passed, N failed"
```

The machine must also provide ngspice 45, the ihp-sg13g2 kit under `$PDK_ROOT`, and `signoff`,
the project's sign-off tool. `signoff run signoff/bitcells.toml` re-runs the benches at every
locked corner and judges them. Only a run whose last line reads `SIGNOFF PASS` is signed off.
`.ci/run` runs the tests, rebuilds the decks from an empty `build/` and runs signoff.

## Layout

| path | contents |
|---|---|
| `bin/ember` | command line: `bitcell`, `bench`, `pending` |
| `tcl/ember/` | the package: kit access, deck runner, netlist templates, stability methods |
| `decks/` | SPICE deck templates |
| `cells/` | the bit cells |
| `signoff/` | signoff configuration, locked limits and the pending list |
| `tests/` | tcltest files, `tests/cases/` for inputs we write, `tests/faults/` for deliberate test bugs |
| `doc/` | design notes and the design review |

Results go to `build/bitcell/<corner>/<cell>/<set>/` (`samples.tsv`, `deck.tsv` and the run
folder), and `make bitcells` merges them into `build/bitcell/fresh.tsv`.
