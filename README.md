# ketch

ketch is a Tcl package that sizes a broadband resistive-feedback LNA with a programmable harmonic-rejection notch on IHP SG13G2 from gm/ID tables, emits its xschem schematics, draws its layout in Magic and checks its own numbers in ngspice. The circuit follows the harmonic-rejecting feedback LNA paper (sections LNA Architecture, Programmable Notch and Calibration), moved to the kit's low-voltage devices at 1.2 V.

The same package loads into tclsh, xschem and Magic:

```tcl
lappend auto_path tcl
package require ketch
ketch::lna core -rs 50 -band {300e6 3e9} -vdd 1.2 -ibudget 8e-3 -gain 15
ketch::emit
```

## Commands

| command | does |
|---|---|
| `make` | the main job: tables, sizing, schematics and netlists, layout (`make build`) |
| `make test` | the tests; the last line reads `N passed, N failed, N skipped` |
| `make views` | copies the rebuilt tables, schematics and bench decks over the committed ones |
| `make signoff` | `signoff run signoff/lna.toml` |
| `make wires` | wire resistance and input capacitance of lna_stage1 from the netlist that the last `signoff run` extracted |
| `make xschem` | opens the emitted schematic of `CELL` (default lna_stage1) in xschem |
| `make magic` | opens the layout of `CELL` in Magic |
| `make klayout` | opens the GDS of `CELL` in KLayout with the kit's layer colours |
| `make clean` | removes build/ |

Only a last line of `SIGNOFF PASS` from `signoff` means the design is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, which CI prints.

Every make target sets `PDK=ihp-sg13g2`, because the kit's xschemrc and .spiceinit fail without it. The viewer targets need a display and open what `make` left in build/, for example `make magic CELL=lna_stage1`.

`make test` first checks that ngspice, xschem, magic, patch, tcllib and the kit's files are there, and stops with one line naming what is missing. The design scripts print an error's message alone; set `KETCH_TRACE=1` to get the Tcl traceback as well. `KETCH_JOBS` sets how many ngspice runs go at once (default `nproc`), and `KETCH_BUILD` moves the build folder.

Each file in tests/cases/planted is a deliberate fault written as a patch, with the test file and the tests that must catch it named above the diff. tests/planted.test applies each one to a copy of the package and fails when a named test still passes there. A test file takes tcltest's options, for example `tclsh tests/core.test -match 'core-rf-*'`.

## Outputs

The sizing reads the committed tables in tables/, so that a design does not move when the simulator is rebuilt. `make` also rebuilds the tables into build/tables, and `signoff` compares them byte for byte with the committed ones, as it does the schematics.

A gm/ID table swept at its corner's own temperature in the specification (27 C at mos_tt, 85 C at mos_ss, -40 C at mos_ff) is named DEVICE.CORNER.tsv, for example sg13_lv_nmos.mos_ss.tsv. A table swept at any other temperature (`ketch::table build -temp`) is named DEVICE.CORNER.TEMP.tsv, with TEMP a plain number in C, so that it never replaces the corner's own table. The hot corner reads sg13_lv_nmos.mos_ff.85.tsv and sg13_lv_pmos.mos_ff.85.tsv, which hold mos_ff at 85 C on the same L and VDS grid as the others. Their comment lines name corner mos_ff and temp 85.

A gm/ID table holds one row for each L, VDS and VGS of a four-finger device with source and bulk at ground, in the columns below. Figures are per um of total width w (ng times wf), pmos figures are magnitudes, and the comment lines above the header give the units again. A lookup between two L columns takes VGS as linear in log L and every figure after it as a power of L, so those figures are positive.

| column | unit | holds |
|---|---|---|
| L | um | drawn length |
| vds, vgs | V | drain and gate voltage |
| id_w | A/um | drain current |
| gmid | 1/V | gm / ID |
| gm_gds | | gm / gds |
| ft | Hz | gm / (2 pi cgg), with the overlap capacitances in cgg |
| cgg_w | F/um | gate capacitance with both overlaps |
| cgd_w | F/um | gate-drain capacitance with its overlap |
| gds_w | S/um | output conductance |
| sid_w | A^2/Hz/um | thermal drain noise current density (PSP's sid) |
| sfl_w | A^2/Hz/um | flicker drain noise current density at 1 Hz (PSP's sfl), so the density at f is sfl_w w / f |
| cdg_w | F/um | drain-gate transcapacitance with the overlap (PSP's cdg plus cgdol), so cdg_w - cgd_w is the intrinsic cdg - cgd |
| rgw | ohm um | gate resistance times w (PSP's rg w) |

The model's rg goes as 1/w at a given L whatever the number of fingers, so rgw / w is the gate resistance of a device of any width at that L.

`ketch::table lookup` and `ketch::table load` take CORNER.TEMP in place of the corner (`mos_ff.85`), while `mos_ff` alone keeps meaning -40 C. A CORNER.TEMP at the corner's own temperature (`mos_ff.-40`) reads the plain table. A temperature part that is not a number, a table that is missing and a temperature line that disagrees with the name are refused, and the message names the table. The rppd and cap_cmim tables hold -40, 27 and 85 C in one file for each corner, so their names carry no temperature.

The leakage shunts MK1 to MK4 and the start-up chain MS1 to MS4 of lna_bias (0.15 by 10 um) lie outside the gm/ID tables, and so does the body effect of its follower MN4, whose source sits at v(y). `ketch::table build -shunts` writes shunt.CORNER.tsv, which holds the drain current of the nmos shunt, of the pmos shunt and of the four chain devices in series, with the gate at 1.14, 1.2 and 1.26 V and VDS from 0 to that supply in 10 mV steps. `ketch::table build -follower` writes follower.CORNER.tsv, which holds MN4's VGS at its design current and 0.2 V of VDS with the source from 0 to 0.6 V above the body, and the rise of that VGS over its value at 0 V (shift). Both are built for the four MOS tables that the bias block reads (mos_tt, mos_ss, mos_ff and mos_ff.85) and are named as the gm/ID tables are. Their comment lines give the drawn size, and `ketch::bias::size` refuses a table drawn at another size than the cell's. `ketch::table shunt CORNER -vgs V -vds V` and `ketch::table follower CORNER -vsb V` interpolate linearly between rows and blocks and refuse a point outside the table.

| path | holds |
|---|---|
| build/tables/ | the rebuilt gm/ID, passive, shunt and follower tables |
| build/design/lna.dict | the design database, a Tcl dict saved after each command |
| build/xschem/ | schematics, symbols and netlists (CELL.sch, CELL.sym, CELL.spice) |
| build/xschem/bench_NAME.sch | the testbench schematic of each bench in the database |
| build/benches/ | the bench decks that xschem netlists from them (NAME.sp) |
| build/mag/ | Magic cells, the ones that `signoff` reads |
| build/gds/ | GDS of each drawn cell, for inspection |
| build/runs/ | one folder for each step and process, with every ngspice deck, its .spiceinit and log |
| build/signoff/lna/ | the reports of the last `signoff run` |

## State

Built so far: the gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at mos_tt, mos_ss and mos_ff with nine L columns from 0.13 to 0.52 um and VDS in 0.1 V steps from 0.3 to 0.9 V with 0.05, 0.1, 0.2, 1.2 and 1.26 V, and at mos_ff and 85 C for the hot corner, the rppd and cap_cmim tables, the shunt and follower tables of lna_bias, and the whole core sized by `ketch::lna core`: stage 1 with RF, stages 2 and 3, M5, the bias block lna_bias and the CF bank lna_cfbank, with predictions of gain, noise figure, input impedance, S11, supply current and margins at tt, ss and ff from a small-signal network of the core (`ketch::linear`), each device at the current that the bias block delivers there and with the model's own noise, transcapacitance and gate resistance from the tables. `tclsh design/predictions.tcl` sets the stored predictions against ngspice on the emitted lna_top after `make`. `ketch::emit` writes lna_stage1, lna_core, lna_bias, lna_cfbank and lna_top (without A1) as schematics, and the op, ac, sp, noise, startup and tran benches as xschem testbenches netlisted into benches/. The rows idd, gain, s11 with the notch off, nf, startup and the project's stability_mu are met on the schematic, with the benches' 200 fF on OUT, at every corner they name. lna_stage1 is the only cell drawn, and is extracted with wire resistance. What is not met or not built stands in signoff/pending with its reason. Core results in doc/ give the rows, the predictions against simulation and the stage-1 wiring, and Stage-1 noise in an ideal loop sets the stage-1 noise model against the sized stage in the loop that the model assumes (`tclsh design/noise_study.tcl`).

## Tools

Every tool is used where it lies on the machine. `.ci/run` installs the Debian package of any that is missing.

| tool | used for |
|---|---|
| `signoff` | sign-off: DRC, LVS, extraction, specification rows over corners, rebuilt views, faults |
| ngspice 45 | tables and benches, batch mode, one thread a run |
| xschem | schematics and netlists, batch mode with the kit's xschemrc |
| Magic | layout, with the kit's tech file and device generators |
| netgen, KLayout | LVS and DRC, as `signoff` runs them |
| tclsh 8.6 with tcllib | the package and its tests (tcltest) |

The kit is IHP SG13G2 under `$PDK_ROOT` (default /opt/pdk). Every script sets `PDK=ihp-sg13g2`, because the kit's .spiceinit reads it.

## Layout of the repository

| path | holds |
|---|---|
| tcl/ketch/ | the package |
| design/ | the design scripts that `make` runs |
| tables/ | gm/ID and passive tables, generated by design/tables.tcl |
| xschem/ | emitted schematics and symbols, generated by `ketch::emit` |
| benches/ | bench decks, netlisted by xschem from the emitted testbenches |
| layout/ | Magic batch scripts |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | tcltest files, own cases in tests/cases, files from elsewhere in tests/fixtures |
| doc/ | design review table, run times, results, the stage-1 noise study |
