# sutrack

sutrack is a library of SKY130 standard cells on a 3.33 um row template. It places DFF_SP18_X1, an 18-transistor single-phase static flip-flop, beside the transmission-gate flip-flop DFF_TG_X1, and is built to measure after extraction how much clock energy the leaner flip-flop saves against sky130_fd_sc_hd and sky130_fd_sc_hs.

## Cells

| cell | function |
|---|---|
| INV_X1 | Y = !A |
| NAND2_X1 | Y = !(A & B) |
| AOI21_X1 | Y = !((A1 & A2) \| B1) |
| NOR2_X1 | Y = !(A \| B) |
| OAI21_X1 | Y = !((A1 \| A2) & B1) |
| AOI22_X1 | Y = !((A1 & A2) \| (B1 & B2)) |
| TIEHI_X1 | HI = 1, from a pFET whose gate a diode-connected nFET holds low |
| TIELO_X1 | LO = 0, from an nFET whose gate a diode-connected pFET holds high |
| DFF_TG_X1 | Q = D at the rising edge of CLK, transmission-gate master-slave |
| DFF_SP18_X1 | Q = D at the rising edge of CLK, 18-transistor single-phase static |
| TAP_X1 | well and substrate tap, ties VPB to VPWR and VNB to VGND |
| FILL_X1 | one-site filler, rails, wells and implants only |

Every other cell, view and study of the plan is not built yet and is listed in signoff/pending.

## Building and testing

`make` builds the library views under build/: GDS, LEF abstracts, DRC listings, extracted netlists, Liberty at tt_025C_1v80 and ss_100C_1v60, and Verilog models, and then the routed accumulator block.

`make test` builds everything from source, checks every constraint entry of the committed Liberty, runs the project's own tests with `tclsh tests/all.tcl`, compares the committed datasheet of NAND2_X1 with a fresh run of its testbench (`make check-datasheets`), checks the energy of every gate edge and the capacitance of every input pin of the committed Liberty (`make check-energy`, `make check-capacitance`) and runs the pin access check, then runs `signoff run signoff/sutrack.toml`, prints signoff/pending, compares OpenSTA's power of one flip-flop with the clock-energy bench that sign-off has just run (`make check-power`), and checks the characteriser against the kit's own Liberty (`make kitref`).

| target | what it does |
|---|---|
| `make views` | GDS, LEF abstract and DRC listing of every cell |
| `make extract` | `signoff extract` of every cell into build/extracted |
| `make lib` | Liberty at tt and ss in build/lib, then Verilog in build/verilog, with the characteriser's time and memory per corner |
| `make check-constraints` | every setup, hold and pulse-width entry of both flip-flops in the committed Liberty at tt and ss, simulated on the extracted netlist, run by CI after the Liberty |
| `make check-power` | OpenSTA's power of DFF_TG_X1, DFF_SP18_X1 and sky130_fd_sc_hd__dfxtp_1 at D duties 0, 1 and 0.5 against the clock_energy bench of the last `signoff run`, run by CI after sign-off |
| `make kitref` | the characteriser on sky130_fd_sc_hd__inv_1, nand2_1 and a21oi_1, judged by `signoff run signoff/kitref.toml` against the kit's tt Liberty |
| `make datasheets` | doc/datasheets/CELL.rst for every logic cell against its nearest sky130_fd_sc_hd cell, simulated on the extracted netlists: the gates by study/energy/gates.tcl and the flip-flops by study/energy/flops.tcl at tt_025C_1v80, the tie cells by study/energy/ties.tcl at tt_025C_1v80 and ss_100C_1v60, then the summary in doc/datasheets/index.rst, never run by CI |
| `make check-energy` | the VPWR energy of every gate edge at input transitions of 0.053 ns and 1.5 ns into four INV_X1 inputs against the rise_power and fall_power of the committed Liberty at tt and ss, within the larger of 10 % and 0.05 fJ, run by CI; an edge listed as `energy:CELL/PIN/EDGE/TRANSITION/CORNER` in signoff/pending is a known miss |
| `make check-capacitance` | every input pin's capacitance in the committed Liberty against the charge over swing of the datasheet testbench at tt and ss, within 5 %, run by CI |
| `make check-datasheets` | the testbench of NAND2_X1 and sky130_fd_sc_hd__nand2_1 run again, every figure of doc/datasheets/NAND2_X1.rst within 0.5 % of it or one unit of its last printed digit, run by CI |
| `make pins` | pin access check of every cell on the template's tracks |
| `make check-licon` | spacing of every poly contact to PSDM (licon.9, 0.11 um) in the GDS of every cell, which neither Magic's rules nor the kit's KLayout deck check; a cell listed as `drc:licon.9:CELL` in signoff/pending is a known miss; needs PYTHON_EXE with the klayout module, run by CI |
| `make sizing` | inverter sizing study, the race study of DFF_SP18_X1 and its mismatch yield in study/sizing, report in doc/sizing.rst |
| `make race` | the race cases of DFF_SP18_X1 on its extracted layout and its capture at 1.2 V and 1.0 V, run by CI |
| `make race-yield` | the rising-edge race of DFF_SP18_X1 in 1,000 mismatch samples, every sample in doc/sp18_race_yield.txt |
| `make sizing-sp18` | `make race`, then `make race-yield`, never run by CI |
| `make vmin` | the minimum supply of DFF_TG_X1, DFF_SP18_X1 and sky130_fd_sc_hd__dfxtp_1 at 100 kHz and 2 MHz from -40 C to 125 C in every corner, written to doc/vmin.rst; 9.3 CPU-hours and 1.6 hours on six jobs in the run that doc/vmin.rst names, so it is run in the background with `VMIN_JOBS=N`, and an interrupted run resumes from its result files; never run by CI |
| `make vmin-point` | both sutrack flip-flops at 125 C and 2 MHz in every corner, and one answer again with the time step halved across the edges, for CI. It starts each climb by the search's own rule from the 120 C row of doc/vmin.rst: a corner that sets the 120 C value there starts two steps under it, and the others start at 0.30 V, because the page keeps no other corner's minimum. |
| `make test-vmin` | the reduction, climb and reader tests of the minimum-supply search (tests/vmin.test) alone, in seconds |
| `make block` | the accumulator block, or the design of `DESIGN=NAME`, in its variant `mixed`, synthesised, placed, routed and written as GDS, and its sky130_fd_sc_hs twin |
| `make compare` | every variant of the accumulator (`mixed`, `sp18`, `tg`) and the sky130_fd_sc_hs and sky130_fd_sc_hd twins, with the clock-net report in doc/block.rst, never run by CI |
| `make second` | the PDM decimator of block/cic_pdm.v (`DESIGN=cic_pdm`) in its variant `mixed`, then `signoff run signoff/sutrack_second.toml --only routed` on it |
| `make commit-views` | copies the built LEF, Liberty and Verilog into lef/, lib/ and verilog/, never run by CI |

`tclsh char/char.tcl compare` prints the tt delays of the gates beside their nearest cells of sky130_fd_sc_hd and sky130_fd_sc_hs.

## Using sutrack in a design

sutrack is placed and routed in OpenROAD with the technology LEF of the sky130hs platform of OpenROAD-flow-scripts, whose rows have the same height and site width. A design reads these views:

| view | file |
|---|---|
| technology LEF | $FLOW_HOME/platforms/sky130hs/lef/sky130_fd_sc_hs.tlef |
| site | lef/sutrack_site.lef |
| cells | lef/CELL.lef for every cell of the table above, and lef/TAP_X1.lef and lef/FILL_X1.lef |
| timing and power | lib/sutrack__tt_025C_1v80.lib |

The rows are made of the site `sutrack`, 0.48 um by 3.33 um, for example with `initialize_floorplan -site sutrack`, and take the track pitches and power grid of the sky130hs platform. No cell ties its own wells, so taps must be placed before the cells with `tapcell -distance 14 -tapcell_master TAP_X1`, which keeps every cell within 15 um of a tap. After routing, gaps are filled with `filler_placement FILL_X1`.

Every cell has the power pins VPWR and VGND on the rails and the well pins VPB and VNB. TAP_X1 has VPWR and VGND only, because it ties VPB to VPWR and VNB to VGND. The pins are joined to the supply nets before `pdngen`:

```
add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
```

No dont-use list is needed. The Liberty holds every logic cell and marks none of them dont_use, and TAP_X1 and FILL_X1 are placed by `tapcell` and `filler_placement` alone. Constants are tied off by TIEHI_X1 and TIELO_X1, which Yosys places with `hilomap -singleton -hicell TIEHI_X1 HI -locell TIELO_X1 LO`. Note that sutrack has no buffer or clock buffer yet, so the clock is routed without a tree and no buffering is done. ABC must map with the supergate mapper of flow/abc.script, because its newer mapper stops on a library without a buffer. The flip-flops have no reset, so a design can only have a synchronous reset, which synthesis turns into logic in front of plain D flip-flops (`dfflegalize -cell {$_DFF_P_} 01`).

### Building a design with the block flow

The project's own flow builds any design under block/ with `make block DESIGN=NAME`. The design's settings are make variables in the fragment block/NAME.mk, and its build folders are build/block/NAME/VARIANT. Without DESIGN the flow builds the accumulator from block/acc_lfsr.mk:

```
SOURCES := block/acc_lfsr.v
TOP := acc_lfsr
CLOCK_PORT := clk
CLOCK_PERIOD := 20
UTILIZATION := 40
TG_MODULES := lfsr16
SP18_MODULES := accumulator16
SUTRACK_SOURCES := block/sutrack_cells.v
KIT_SOURCES := block/generic_cells.v
```

| variable | meaning |
|---|---|
| SOURCES | Verilog sources, read in order. A path is relative to the repository or absolute, and may use make variables such as `$(FLOW_HOME)`. |
| TOP | top module |
| CLOCK_PORT | clock port, on which the SDC defines the clock and from which the clock report walks the clock nets |
| CLOCK_PERIOD | clock period in ns, with input and output delays of a tenth of it |
| UTILIZATION | cell area over core area of the floorplan in percent, 40 if unset. A very small design needs a low value, because the power grid's met4 and met5 straps need a core of 30 um or more. |
| TG_MODULES | module names or glob patterns whose flip-flops are DFF_TG_X1 in the variant `mixed` |
| SP18_MODULES | the same for DFF_SP18_X1. This list is mapped after TG_MODULES, so `SP18_MODULES := *` gives DFF_SP18_X1 to every module that TG_MODULES leaves. |
| SUTRACK_SOURCES | sources read after SOURCES by the sutrack variants only, for modules that place sutrack cells by hand (block/sutrack_cells.v) |
| KIT_SOURCES | sources read after SOURCES by the kit twins only, with the behavioural twins of those modules (block/generic_cells.v) |

SOURCES, TOP, CLOCK_PORT and CLOCK_PERIOD must be set, and the variant `mixed` needs at least one module list. The flip-flops are mapped before the hierarchy is flattened, so a module list must name the modules whose own `always` blocks hold the flip-flops. A module list that names only their parent leaves the flip-flops of its submodules unmapped, and synthesis stops with `flip-flops left unmapped`, naming each module that still holds them.

A setting given on the command line overrides the fragment, for example `make block DESIGN=NAME UTILIZATION=65`. The effective settings are kept in build/block/NAME/settings.txt, which is rewritten only when they change, so a changed setting rebuilds the design and an unchanged one does not.

The settings are checked before Yosys runs, and a missing fragment, a missing source file, a missing setting or a malformed value stops the build with its name. Synthesis stops when a module pattern matches no module, and when a generic Yosys cell (a type that begins with `$`, such as `$_DFF_P_`) is left after the flip-flops are mapped or in the mapped netlist. Placement stops before the floorplan when the clock port does not reach the clock pin of every flip-flop, with the port and the count (`clock port rst reaches the clock pin of 0 of 32 flip-flops`). A failing step prints the path of its log under build/block/NAME/VARIANT and the last lines of it, which hold the tool's own message.

| target | what it builds |
|---|---|
| `make block DESIGN=NAME` | the variant `mixed` through GDS, and its sky130_fd_sc_hs twin through routing |
| `make build/block/NAME/VARIANT/final.gds DESIGN=NAME` | the GDS of the sutrack variant `mixed`, `sp18` or `tg` |
| `make build/block/NAME/VARIANT/clock.txt DESIGN=NAME` | the clock report of any variant (`mixed`, `sp18`, `tg`, `hs`, `hd`), routed first if needed |

`make compare` writes the accumulator's page and accepts no other design.

### Signing off a design of one's own

A routed sutrack variant is judged by `signoff run` with a configuration of its own in signoff/, for example signoff/NAME.toml for the design NAME. It is made from a copy of signoff/sutrack_second.toml, the configuration of the PDM decimator, with two changes:

- `[routed]` names `build/block/NAME/VARIANT/final.odb` and `build/block/NAME/VARIANT/final.gds`.
- `cells` under `[library]` lists the row cells that the block places. The routed check requires the block to use every listed row cell, so a cell that the design does not place is taken off the list. A `sp18` variant, or a `mixed` design whose module lists give all its flip-flops one type, places only one flip-flop, and the other one must be removed, and a design without a constant places neither TIEHI_X1 nor TIELO_X1. The gates that synthesis picks are listed by Yosys's `stat` at the end of build/block/NAME/VARIANT/synth.log. TAP_X1 and FILL_X1 stay, because the flow always places them.

The include of signoff/sutrack.limits.toml and the `[[corner]]` entries stay as they are. The block is built first, and the check is run from the repository root with `signoff run signoff/NAME.toml --only routed`, because the library's own checks, benches and faults belong to signoff/sutrack.toml. The routed check runs DRC in Magic and KLayout and LVS on the whole block, and its verdict is the last line of the run.

## Sign-off

The machine's `signoff` command is the project's sign-off and a tool that the project needs. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in signoff/pending. No release is made while signoff/pending holds a row.

## Tools

| tool | source |
|---|---|
| magic, netgen, ngspice, yosys, openroad, sta, klayout | the machine image, on PATH |
| Python with the klayout module, for `make check-licon` | the machine image, named by PYTHON_EXE |
| SKY130 PDK sky130A | under $PDK_ROOT |
| sky130hs and sky130hd platforms (technology LEF, kit views, flow settings, dont-use lists) | OpenROAD-flow-scripts under $FLOW_HOME |
| signoff | the machine's sign-off command, on PATH |
| tclsh 8.6, tcllib, make, git, rsync, patch, /usr/bin/time | Debian packages tcl8.6, tcllib, make, git, rsync, patch and time |
| gnuplot, for the plots of the flip-flop datasheets | Debian package gnuplot-nox |

.ci/run installs any missing Debian package with apt-get, except gnuplot-nox, which only `make datasheets` needs and CI does not run. PDK_ROOT must be set, with the sky130A PDK under it, and FLOW_HOME, with the sky130hs and sky130hd platforms of OpenROAD-flow-scripts under it. The block flow reads their technology LEF, tracks, power grid, tap rule, RC values and extraction rules, and the DONT_USE_CELLS list of each platform's config.mk, whose cells the kit twins never use.

## Locked files

signoff/sutrack.limits.toml is a copy of the locked specification file. It is refreshed from the repository root with `rsync -rl --exclude pending ../shared/lock/ .` and committed, and `signoff run` compares it with the lock.

## Repository

| path | content |
|---|---|
| cells/ | `.mag` layouts and `.spice` schematics |
| lef/ | committed LEF abstracts and the site |
| lib/, verilog/ | committed Liberty at tt and ss and Verilog models, generated by char/ |
| char/ | characteriser, cell table, corner table |
| study/energy/ | the capture and clock-energy benches of the sign-off, clock-loaded transistor count, datasheet testbenches and the index of the datasheets |
| block/ | RTL and make fragment of each block design, the accumulator first |
| flow/ | Magic batch scripts for the views and the block's GDS, clean-up of the LEF abstracts and their OpenROAD read check, pin access check, Yosys and OpenROAD scripts of the block, reader of the design settings, clock-net report, one-flip-flop power check |
| study/sizing/ | inverter sizing study, race study of DFF_SP18_X1 |
| study/vmin/ | minimum-supply search: testbench, sessions, reduction and the page doc/vmin.rst |
| signoff/ | sutrack.toml, sutrack_second.toml for the PDM decimator's routed check, the locked limits copy, pending |
| tests/ | tcltest files, cases/, fixtures/, faults/ |
| doc/ | row template, sizing report and race yield record, characterisation, flip-flops, minimum supply, block, PDM decimator, design review, and the generated datasheets in doc/datasheets |
| .ci/run | CI |

build/ holds every generated file and is not committed.
