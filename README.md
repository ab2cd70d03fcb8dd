# mobcap-sizer

mobcap-sizer sizes and signs off two sky130A blocks: a charge-controlled grounded memcapacitor emulator built on one VDTA of two Arbel–Goldminz cells, and the 8x8 register of 8T cells that holds the emulator's V_BS trim word. It is a Tcl tool that drives ngspice, Magic and netgen. Today the VDTA core is built through layout and sign-off. The emulator top, the register and the hand-over views are still open, and each open item is a row in `signoff/pending`.

## Setting up

You need a machine with the sky130A PDK under `$PDK_ROOT` (default `/opt/pdk`) and these tools on `PATH`: Magic, Netgen, ngspice, KLayout, `tclsh` with tcllib, Python 3.11 or newer, and `signoff`, the sign-off command that judges the design. On a fresh machine, two commands do everything:

```sh
make         # builds every layout and netlist into build/
make test    # runs the tests, then signoff run signoff/memcap.toml
```

Only a sign-off whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which is not a sign-off. `.ci/run` installs the Debian packages it uses, runs both commands and prints the pending list.

Density and fill are not judged on these blocks. They are macros for the synapse row of the next release, not finished tiles, so density stays off in their sign-off configurations.

## Working on the design

The device sizes live in `design/memcap/sizes.tcl`, which both the netlist writer and the layout scripts read. After you change it:

```sh
make write                         # rewrite the committed netlist and bias file
make                               # rebuild the netlist and layout in build/
signoff run signoff/memcap.toml    # judge them
```

`make write` rewrites the schematics in `netlist/` and `design/memcap/bias.spice`. They are generated files, and the sign-off fails when a committed copy differs from the one `make` builds. Design inputs that are not limits, such as the stimulus and the V_BS range, are in `spec/memcap.toml`. The limits themselves are in `signoff/memcap.limits.toml` and `signoff/register.limits.toml`, which are locked copies. You can refresh them with `make lock`, and you must never edit them.

While you work on one check, run part of the sign-off, for example `signoff run signoff/memcap.toml --only lvs,spec -v`. To see what a bench prints on the schematic, use `signoff sim signoff/memcap.toml gm_ac --corner ss --schematic`.

## Layout of the repository

| folder | contents |
|---|---|
| `bin/` | `mobcap-sizer`, the command-line entry |
| `tool/` | the Tcl package: specification reading and the netlist writer |
| `spec/` | design inputs of each block |
| `design/` | sizes and generated bias references |
| `netlist/` | the committed SPICE schematics of the leaf cells and the VDTA, written by the tool |
| `layout/` | Magic Tcl scripts of the leaf cells and the VDTA tiling |
| `benches/` | ngspice decks and their measurement scripts |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `tests/` | tcltest suites; `tests/cases/` holds their inputs |
| `doc/` | the VDTA description and the design review table |

## Tests

`tclsh tests/all.tcl` runs every suite and ends with a line `N passed, N failed`. A known failing case stays in the suite and is listed in `tests/misses.txt` with its reason, and it does not fail the run.
