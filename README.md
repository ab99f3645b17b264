# sutrack

sutrack is a library of SKY130 standard cells on a 3.33 um row template. It places DFF_SP18_X1, an 18-transistor single-phase static flip-flop, beside the transmission-gate flip-flop DFF_TG_X1, and is built to measure after extraction how much clock energy the leaner flip-flop saves against sky130_fd_sc_hd and sky130_fd_sc_hs.

## Cells

| cell | function |
|---|---|
| INV_X1 | Y = !A |
| NAND2_X1 | Y = !(A & B) |
| AOI21_X1 | Y = !((A1 & A2) \| B1) |
| TAP_X1 | well and substrate tap, ties VPB to VPWR and VNB to VGND |

Every other cell, view and study of the plan is not built yet and is listed in signoff/pending.

## Building and testing

`make` builds the library views under build/: GDS, LEF abstracts, DRC listings and extracted netlists.

`make test` builds everything from source, runs the project's own tests with `tclsh tests/all.tcl` and the pin access check, then runs `signoff run signoff/sutrack.toml` and prints signoff/pending.

| target | what it does |
|---|---|
| `make views` | GDS, LEF abstract and DRC listing of every cell |
| `make extract` | `signoff extract` of every cell into build/extracted |
| `make pins` | pin access check of every cell on the template's tracks |
| `make sizing` | inverter sizing study in study/sizing, report in doc/sizing.rst |
| `make commit-views` | copies build/lef into lef/, never run by CI |

## Sign-off

The machine's `signoff` command is the project's sign-off and a tool that the project needs. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in signoff/pending. No release is made while signoff/pending holds a row.

## Tools

| tool | source |
|---|---|
| magic, netgen, ngspice, yosys, openroad, sta, klayout | the machine image, on PATH |
| SKY130 PDK sky130A | under $PDK_ROOT |
| signoff | the machine's sign-off command, on PATH |
| tclsh 8.6, tcllib, make, git, rsync, patch | Debian packages tcl8.6, tcllib, make, git, rsync and patch |

.ci/run installs any missing Debian package with apt-get. PDK_ROOT must be set, with the sky130A PDK under it.

## Locked files

signoff/sutrack.limits.toml is a copy of the locked specification file. It is refreshed from the repository root with `rsync -rl --exclude pending ../shared/lock/ .` and committed, and `signoff run` compares it with the lock.

## Repository

| path | content |
|---|---|
| cells/ | `.mag` layouts and `.spice` schematics |
| lef/ | committed LEF abstracts and the site |
| flow/ | Magic batch scripts for the views, pin access check |
| study/sizing/ | inverter sizing study |
| signoff/ | sutrack.toml, the locked limits copy, pending |
| tests/ | tcltest files, cases/, fixtures/, faults/ |
| doc/ | row template, sizing report, design review |
| .ci/run | CI |

build/ holds every generated file and is not committed.
