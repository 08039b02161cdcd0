# Run times

Each figure below is wall time from one run on this project's development machine (8 cores), with the command pinned to two cores by `taskset -c 0,1` unless a row says otherwise, so that it stands for the CI machine. `nproc` then reports 2, which is also the number of ngspice jobs that ketch starts.

## Build and tests

| part | command | cores | seconds |
|---|---|---|---|
| whole build from an empty build folder | `make build` | 2 | 44.4 |
| tables, nmos and pmos with nine L columns and twelve VDS columns at three corners and at mos_ff and 85 C, rppd, cap_cmim, shunt and follower | `make tables` | 2 | 35.0 |
| whole-core sizing with the bias block and the predictions at tt, ss and ff, schematics, netlists and six bench decks | `make size` | 2 | 15.7 |
| stage-1 layout in Magic | `make layout` (sizing included) | 2 | 20.5 |
| stored predictions against ngspice on lna_top at tt, ss and ff, after `make build` | `tclsh design/predictions.tcl` | 2 | 1.9 |
| tests, summed from the per-file times that `make test` prints in `bash .ci/run` | `make test` | 2 | 1333.2 |
| of which the fresh mos_ss tables of both devices and their comparisons | `tclsh tests/table.test -match 'table-fresh-*'` | 2 | 1.2 to 1.3 |
| of which the planted table faults, each on a copy with fresh tables | `tclsh tests/planted.test -match 'planted-table-*'` | 2 | 10.2 to 10.7 |
| of which every planted fault (173 patches, one copy of the package each) and the harness tests | `tclsh tests/planted.test` | 2 | 1039.3 |
| of which the whole-core tests, one sizing and emit shared by all, ngspice at tt and every corner for start-up | `tclsh tests/whole.test` | 2 | 89.6 |
| of which the bias block against ngspice | `tclsh tests/bias.test` | 2 | 61.2 |
| of which the noise study at one point | `tclsh tests/noise.test` | 2 | 30.7 |
| whole CI on a clean clone with an empty HOME | `bash .ci/run` | 2 | 1472.9 |

## Sign-off

| part | command | cores | seconds |
|---|---|---|---|
| drc, lvs and pex on lna_stage1, wire resistance extracted | `signoff run signoff/lna.toml --only drc,lvs,pex` | 2 | 9.7 to 11.0 |
| of which drc, as signoff reports it | | 2 | 9 to 10 |
| of which lvs | | 2 | 1 to 4 |
| of which pex | | 2 | 5 to 6 |
| whole run, the rows on the schematic of lna_top included | `signoff run signoff/lna.toml` | 2 | 107.4 |

## Benches on the schematic

Each row is `taskset -c 0,1 signoff sim signoff/lna.toml BENCH --schematic`, which runs the bench at every corner its rows name, two decks at a time. The tran bench is a 20,000-step transient of 10 ps at each of three corners and takes most of the whole run. The noise bench cannot be run this way (Core results, Rows), and takes about 0.2 s a corner in `ketch::bench::run`.

| bench | corners | cores | seconds |
|---|---|---|---|
| op, eight CF codes by alter | tt, ss, ff, hot | 2 | 1.7 |
| ac | tt, ss, ff | 2 | 1.1 |
| sp, notch off and mu over eight CF codes to 20 GHz | tt, ss, ff, hot | 2 | 2.6 |
| startup, 5 us | tt, ss, ff, hot | 2 | 8.1 |
| tran, two tones | tt, ss, ff | 2 | 91.9 |

The checks run side by side, so the parts add up to more than the whole.

Most of the planted run is the 34 whole-core faults, each of which sizes and emits the design again in its copy (about 16 s) before its tests run.

## Table build against one process a point

`tclsh design/runtime_tables.tcl JOBS` builds the nmos table at mos_tt (2,541 bias points in one .dc sweep a corner) and then runs 40 points of the same sweep, drawn with a fixed seed, as one ngspice process each. It scales the second time to the whole table.

| jobs | table build, s | one process a point, s a point | whole table that way, s | ratio |
|---|---|---|---|---|
| 2 | 1.36 | 0.110 | 281 | 206 |
| 1 | 1.14 | 0.180 | 458 | 402 |

Most of a single-point run is ngspice starting and loading the PSP models, which the sweep pays once a corner.
