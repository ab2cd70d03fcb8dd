# mobcap-sizer

mobcap-sizer sizes and signs off two sky130A blocks: a charge-controlled grounded memcapacitor emulator built on one VDTA of two Arbel–Goldminz cells, and the 8x8 register of 8T cells that holds the emulator's V_BS trim word. The emulator follows "Electronically Adjustable Grounded Memcapacitor Emulator Based on Single Active Component with Variable Switching Mechanism" (P. B. Petrović, Electronics, 2022), called the reference paper below. mobcap-sizer is a Tcl tool that drives ngspice, Magic and netgen. Today the VDTA core is built through layout and sign-off, and the tool fits the design equations to it, predicts the emulator's memcapacitance, and predicts and searches the VDTA's sizes from unit fingers (`doc/tool.rst`). The emulator top, the register and the hand-over views are still open, and each open item is a row in `signoff/pending`.

![Layout of the VDTA](doc/vdta_layout.png)

The picture shows the VDTA as `make` builds it: the two AG cells, each a half cell and its mirror image, with the four mirror cells beside them and the metal4 channel that joins them along the top. `doc/vdta_layout.py` draws it from `build/gds/vdta.gds` with KLayout's Python module (`make picture`).

## Setting up

You need a machine with the sky130A PDK under `$PDK_ROOT` (default `/opt/pdk`) and these tools on `PATH`: Magic, Netgen, ngspice, KLayout, `tclsh` with tcllib, Python 3.11 or newer, gnuplot (for the fit picture of the tool guide), and `signoff`, the sign-off command that judges the design. On a fresh machine, two commands do everything:

```sh
make         # builds every layout, netlist, fit and prediction into build/
make test    # runs the tests, then signoff run signoff/memcap.toml
```

`.ci/run` on a fresh clone took 1310 s on 8 cores on 2026-12-26, of which the sign-off's spec check took 515 s and its fault runs 66 s; the 2-core time was not measured again since the benches of the memcap top were added. `signoff run` spreads its ngspice runs over every core that the process may use, unless you give it `-j N`. Each ngspice run of the tests prints a line as it starts, while the sign-off prints its spec group only when the group ends.

Only a sign-off whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which is not a sign-off. `.ci/run` installs the Debian packages it uses, runs both commands and prints the pending list.

Density and fill are not judged on these blocks. They are macros for the synapse row of the next release, not finished tiles, so density stays off in their sign-off configurations.

## Device flavour

The specification names nfet_01v8 and pfet_01v8, but every VDTA device is the low-Vt flavour (nfet_01v8_lvt and pfet_01v8_lvt). This is a departure from the specification, and it stays in `signoff/pending` as `plan:spec:device_flavour`, so every CI run prints it. The PMOS follower of the AG cell has its gate on a 0 V input, so its source-gate voltage must stay below the 0.81 V half rail at 1.62 V. A regular pfet_01v8 finger of the follower's size at the 3 µA tail finger current needs 1173 mV at ss, -40 °C, 1.62 V, and at least 816 mV at every corner and temperature at 1.62 V. The low-Vt finger needs 648 mV at ss, -40 °C. You can repeat the measurement with

```sh
signoff sim signoff/memcap.toml vdta_op --corner ss,sf,tt,fs,ff --at temp=-40,27,125 --at vdd=1.62
```

## Working on the design

The device sizes live in `design/memcap/sizes.tcl`, which both the netlist writer and the layout scripts read, and the sizes of the emulator's own devices around the VDTA (bias, V_BF0 buffer, RESET tie, Z servo, C1 and C2) in `design/memcap/emulator.tcl`. After you change either:

```sh
make write                         # rewrite the committed netlists, bias file, fit, prediction and unit tables
make                               # rebuild the netlist and layout in build/
signoff run signoff/memcap.toml    # judge them
```

`make write` rewrites the schematics in `netlist/` (the leaf cells, the VDTA and the emulator top `memcap`), `design/memcap/bias.spice`, the copy probes of the vdta_op bench (`benches/copy_probes.spice`), the tool's fit and prediction (`design/memcap/fit.csv`, `fit_points.csv` and `predict.csv`), and the unit tables of the size step (`design/memcap/units.csv`, `pairs.csv` and `unit_points.csv`). They are generated files, and the sign-off fails when a committed copy differs from the one `make` builds. The schematics carry one device line for each drawn finger, at the finger's width, because the kit's models shift the threshold with each device's width. Design inputs that are not limits, such as the stimulus and the V_BS range, are in `spec/memcap.toml`. The limits themselves are in `signoff/memcap.limits.toml` and `signoff/register.limits.toml`, which are locked copies that you must never edit. `make lock` copies them again from the locked specification in `../shared/lock/`, the shared folder beside the project, and it fails where there is no such folder. CI never runs it, because `signoff run` compares the copies with the lock itself.

The decks in `tests/cases/` run on the schematic VDTA outside the sign-off, one corner at a time, through `tests/deck.tcl`. For example, the direct-mode loop with ideal C1, C2, RESET switch and Z servo, and the DC sweep of the outputs:

```sh
tclsh tests/deck.tcl tests/cases/vdta_loop.sp ff 125 1.98
tclsh tests/deck.tcl tests/cases/vdta_dc_sweep.sp ss 125 1.62
```

A fifth argument names another folder with `netlist/` and `design/memcap/bias.spice` to run on, such as `tests/cases/first_vdta` or a folder written by `tests/cases/output_study.tcl`. Each run keeps its deck and log in its own folder under `build/decks/`.

The emulator top has no layout yet, so the sign-off holds its rows, supply and pinch, to its schematic. The `loop` bench runs it in direct mode at both V_BS ends in one deck run and prints `supply_ma` and `pinch_pct` for each end, or, for an end whose mean V_C2 still moves by more than 1 mV from the fourth to the fifth period, no such figure. The `tuning` bench reads C_M at the origin at both V_BS ends from the input impedance, and the `agreement` command bench compares the loop bench's transient with the prediction of the committed fit (`tclsh benches/agreement.tcl FOLDER CORNER` reads a loop run folder by hand). The `servo` command bench breaks the Z servo's loop at the gate of its output stage in a copy of the netlist and prints the phase margin with RESET asserted at both V_BS ends (`tclsh benches/servo.tcl FOLDER` reads a run folder by hand), and the `reset` bench powers the top up with RESET held for 25 µs and prints C2's ripple under RESET and the tuning ratio read after release. `doc/emulator.rst` describes the top, the benches, their figures, the parts of the agreement error and the supply of every branch. To see one point, or to write the branch table at one point:

```sh
signoff sim signoff/memcap.toml loop --schematic --corner ss --at temp=125 --at vdd=1.62
tclsh doc/loop_branches.tcl ff 125 1.98 low
```

While you work on one check, run part of the sign-off, for example `signoff run signoff/memcap.toml --only lvs,spec -v`. To see what a bench prints on the schematic, use `signoff sim signoff/memcap.toml gm_ac --corner ss --schematic`.

The sign-off holds the VDTA to eight project rows for the direct-mode loop, named `loop_*` in `signoff/memcap.toml`. They come from mobcap-sizer architecture, section Budgets, and are not limits of the specification. The `vdta_dc` bench measures them at every corner, at -40, 27 and 125 °C and at 1.62, 1.8 and 1.98 V, at both V_BS ends: the residue, rest current and tracking of the output pairs, the reach of the outputs that drive the input node, the linear span of each cell, and the real admittance of Z at 10 MHz. The VDTA description in `doc/vdta.rst` explains each row and what it measures. To see the figures at one point:

```sh
signoff sim signoff/memcap.toml vdta_dc --corner sf --at temp=-40 --at vdd=1.62
```

## The mobcap-sizer command

`tclsh bin/mobcap-sizer STEP [OPTION VALUE ...]` runs one step. `mobcap-sizer help`, or `--help` after any step, prints the steps and their options. Relative paths are taken from the project's root.

| step | option | default | meaning |
|---|---|---|---|
| write | `--sizes FILE` | `design/memcap/sizes.tcl` | device sizes of the VDTA |
| | `--emulator FILE` | `design/memcap/emulator.tcl` | sizes of the emulator's devices around the VDTA |
| | `--spec FILE` | `spec/memcap.toml` | design inputs |
| | `--out DIR` | `.` | folder that receives `netlist/` and `design/memcap/` |
| fit | `--netlist FILE` | `netlist/vdta.spice` in the `--out` folder | VDTA netlist; give `--out` with it |
| | `--bias FILE` | `design/memcap/bias.spice` | bias references, in the `--out` folder unless `--netlist` is given |
| | `--spec FILE` | `spec/memcap.toml` | design inputs, with the sweeps of `[fit]` |
| | `--limits FILE` | `signoff/memcap.limits.toml` | corners |
| | `--jobs N` | one for each core | ngspice runs at once, 1 or more, at most one for each corner |
| | `--out DIR` | `.` | folder that receives `design/memcap/fit.csv` and `fit_points.csv` |
| predict | `--fit FILE` | `design/memcap/fit.csv` in the `--out` folder | the fit |
| | `--spec FILE` | `spec/memcap.toml` | stimulus, m, k and the steps of `[predict]` |
| | `--limits FILE` | `signoff/memcap.limits.toml` | the corners, each of which the fit must hold once at its process, supply and temperature, and the switching row's limit |
| | `--frequency F` | the stimulus | another input frequency in MHz; prints and writes nothing |
| | `--c1 C` | the stimulus | another C1 in pF; prints and writes nothing |
| | `--out DIR` | `.` | folder that receives `design/memcap/predict.csv` |
| units | `--sizes FILE` | `design/memcap/sizes.tcl` | sizes whose device classes are characterised |
| | `--spec FILE` | `spec/memcap.toml` | design inputs, with the hot points, lengths, voltages and densities of `[units]` |
| | `--limits FILE` | `signoff/memcap.limits.toml` | corners |
| | `--jobs N` | one for each core | ngspice runs at once, 1 or more, at most one for each point |
| | `--out DIR` | `.` | folder that receives `design/memcap/units.csv`, `pairs.csv` and `unit_points.csv` |
| size | `--sizes FILE` | none | sizes to predict (evaluate mode); prints the figures and writes nothing |
| | `--base FILE` | `design/memcap/sizes.tcl` | sizes whose classes, mirrors and replicas the search keeps |
| | `--units FILE` | `design/memcap/units.csv` | the unit table, with `unit_points.csv` beside it |
| | `--spec FILE` | `spec/memcap.toml` | design inputs, with the targets and search lists of `[size]` |
| | `--limits FILE` | `signoff/memcap.limits.toml` | corners |
| | `--out DIR` | `build/size` | folder that receives `sizes.tcl` when every target is met |

`doc/tool.rst` explains what `fit` and `predict` measure and write, with their figures at the five corners, and how the size step models the cells from the unit table, with an example and the model's agreement with the schematic.

`write` checks its inputs before it writes anything:

| input | rule |
|---|---|
| width and length of a finger | a decimal number of µm on the kit's 5 nm grid, from the kit's minimum for its device (0.42 µm wide for both flavours, 0.15 µm long for the nfet and 0.35 µm for the pfet) to 100 µm |
| finger count | a whole decimal number from 1 to 200 (a leading zero does not make it octal) |
| emulator devices | every device of the emulator file, each with a model, a finger width and length as above, a finger count and, for a chain of fingers in series, a series count from 1 to 200 |
| C1 and C2 | MiM units of 2 to 30 µm a side, 1 to 64 of them, whose capacitance from the kit's typical MiM constants is within 1 % of `stimulus.c1_pf` and `stimulus.c2_pf` |
| capacitances, stimulus and bias currents | a finite number above 0, at most 1000 pF, 10 mA, 10 GHz, 1 mA a finger and a 10 mA servo clamp |
| `bias.vbs_finger_ua` | two such currents, the low-V_BS (larger) one first |
| `mirror.m`, `mirror.k` | equal, within 1 part in 10,000, to the ratios of the finger counts in the sizes file (full over scaled in both cells, state over full in the second) |
| `--out` | a folder, or a path where one can be made |

Every table and key of the design inputs must be present. An error names the file and the key, or the line of a sizes file that does not run, and the step exits 1 without writing. The files are written as one set, so a failure leaves every earlier file in place. An unknown step or option prints the usage and exits 2.

## Layout of the repository

| folder | contents |
|---|---|
| `bin/` | `mobcap-sizer`, the command-line entry |
| `tool/` | the Tcl package: specification reading, the netlist writer, the Eq. 4 fit, the Eq. 11 prediction, the unit characterisation and the size step |
| `spec/` | design inputs of each block |
| `design/` | sizes, and the generated bias references, fit, prediction and unit tables |
| `netlist/` | the committed SPICE schematics of the leaf cells, the VDTA and the emulator top, written by the tool |
| `layout/` | Magic Tcl scripts of the leaf cells and the VDTA tiling |
| `benches/` | ngspice decks and their measurement scripts |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `tests/` | tcltest suites and the case deck runner; `tests/cases/` holds their inputs and the case decks, and `tests/faults/` the planted faults |
| `doc/` | the VDTA description, the emulator description, the tool guide, the design review table, and the pictures and tables with their generators; `doc/attempts/` holds the recorded attempts at the pinch bound |

## Tests

`tclsh tests/all.tcl` runs every suite and ends with a line `N passed, N failed`. A known failing case stays in the suite and is listed in `tests/misses.txt` with its reason, and it does not fail the run. The tests take the kit from `$PDK_ROOT`, as the Makefile does. Every ngspice run of a test prints a line naming its deck, corner, temperature and supply as it starts. `make` stops with the name of the missing file when `$PDK_ROOT` holds no Magic start-up file for sky130A, and `make test` when it holds no corner library (`libs.tech/combined/sky130.lib.spice`), before Magic or ngspice starts.
