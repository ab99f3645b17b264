Design review
=============

The plan of sutrack went through one design review before any design work.
Every finding was shown with a failing case, and the plan was changed as the
fix below says. The numbers come from scratch ngspice and OpenROAD runs on
schematics or kit cells, not on sutrack layouts.

The last column of each table names the test or run in this repository that
covers a finding, or the release step that will cover it. This release is
the first half of step 8, the core gates and the tie cells.

.. list-table:: Release steps
   :header-rows: 1
   :widths: 8 92

   * - Step
     - Content
   * - 1
     - Row template, sizing study, INV_X1, NAND2_X1, AOI21_X1 and TAP_X1
       through layout, with ``signoff run`` in CI
   * - 2
     - Characteriser, Liberty at tt and ss, Verilog for those cells
   * - 3
     - DFF_TG_X1 with its sequential arcs and the capture bench
   * - 4
     - DFF_SP18_X1 with its sizing
   * - 5
     - FILL_X1 and the routed block, with the clock-net comparison against
       sky130_fd_sc_hs
   * - 6
     - Datasheets against the kit's cells
   * - 7
     - Minimum-supply search
   * - 8
     - Rest of the core, with the clock tree
   * - 9
     - ff, sf and fs corners behind ``make lib-all``

Ordinary operation
------------------

.. list-table::
   :header-rows: 1
   :widths: 12 30 8 26 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1. Committed views could not be compared with rebuilt ones
     - ``make test`` rebuilt lef/, lib/ and verilog/ in place before
       ``signoff run``, so ``[[rebuilt]]`` compared a file with itself or
       with a copy made in the same run. A LEF left stale by a ``.mag`` edit
       passed.
     - High
     - Generators write only under build/. ``make commit-views`` copies the
       built views into the committed folders and is never run by CI.
       ``[[rebuilt]]`` compares the committed views with build/.
     - ``[[rebuilt]]`` of lef/, of the tt and ss Liberty in lib/ and of
       verilog/ against their copies under build/ in the sign-off
       configuration. Run once in release step 1 on a scratch clone: the
       A pin of ``cells/INV_X1.mag`` was shortened without
       ``make commit-views``, and after ``make views`` the command
       ``signoff run --only rebuilt`` failed on ``lef/INV_X1.lef``, as
       required.
   * - R2. Clock energy and clock-pin capacitance cancelled over a cycle
     - With an ideal CLK source, the net charge over a cycle and the
       integral of v times i are both near zero. DFF_SP18_X1, whose six
       clock-loaded gates hang on CLK, showed a clock-pin capacitance of
       -0.02 fF and an energy ratio to DFF_TG_X1 of 0.12 with D at 1,
       against 0.52 when the rising-edge charge is counted.
     - Medium
     - Clock-pin capacitance is ``(|Q_rise| + |Q_fall|) / (2 VDD)`` and
       clock-pin energy is VDD times Q_rise. The power-delay product gets a
       column that includes the CLK charge. The hand-calculation tests place
       their capacitor on the CLK source, and the energy bench is
       ``[[bench]] clock_energy`` behind the locked stretch row.
     - ``study/energy/clock_energy.spice`` (``[[bench]] clock_energy``),
       which counts the rising-edge charge of each clock source, and
       ``tests/bench.test``, which runs it on stand-in flip-flops with
       capacitors on the CLK source and on VPWR against a hand calculation.
       In ``signoff run`` at f2823d2, DFF_TG_X1 gave 2.04 fF and 6.62 fJ on
       its clock pin at tt (doc/flipflops.rst). The datasheet column of the
       power-delay product comes with release step 6.
   * - R3. OpenSTA's clock power was zero without a tree and misleading
       with one
     - Two sky130_fd_sc_hd__dfxtp_1 on a clock driven from a port gave a
       clock power of 0 W, with their clock energy booked as sequential
       power, and ``report_net`` rounded a pin to 0.00 pF.
     - Medium
     - Clock-net power is the reported capacitance times VDD squared times
       f, and the flip-flops' clock power is a separate column. Both
       libraries get the same clock-tree treatment, and the report uses
       ``report_net -digits 4``.
     - ``flow/clock_report.tcl`` reports the clock-net capacitance with
       ``report_net -digits 4`` and its power as C VDD^2 f, and the
       flip-flops' own clock power from ``report_power`` on their instances
       with D held, as a column of its own, on sutrack and on both kit
       libraries without a tree (doc/block.rst). ``tests/clocknet.test``
       checks it on a small routed block against the Liberty clock-pin
       capacitance and the SPEF wire capacitance summed by hand.
   * - R4. The same RTL could not be mapped onto sky130_fd_sc_hs
     - RTL that instantiates DFF_TG_X1 or TIEHI_X1 stops Yosys on
       sky130_fd_sc_hs, because the module is not part of the design.
     - High
     - The RTL names no library cell. ``dfflibmap -dont_use`` picks the
       flip-flop of each module and ``hilomap`` maps constants. A forced
       cell is placed in a sutrack-only wrapper, which the sky130_fd_sc_hs
       run replaces with a behavioural twin.
     - ``block/acc_lfsr.v`` names no library cell. ``flow/synth.tcl`` picks
       each module's flip-flop with ``dfflibmap -dont_use``, and ``make
       compare`` builds the same RTL on sutrack, on sky130_fd_sc_hs and on
       sky130_fd_sc_hd (doc/block.rst). Each kit twin leaves out the cells
       of its platform's DONT_USE_CELLS list, which ``tests/dontuse.test``
       checks on the sky130_fd_sc_hd netlist. Synthesis leaves no constant
       and uses every logic cell, so no wrapper of forced cells is needed.

Limits, errors and mode changes
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 12 30 8 26 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5. The DFF_SP18_X1 race was sized for a fast clock edge at full
       supply only
     - With M3 and M4 at three times the base width, sf at 25 C and 1.8 V
       kept Q high with a 1.5 ns clock edge, and sf at -40 C failed below
       1.35 V at 100 kHz. No width tried passed sf, -40 C and 0.8 V at
       2 MHz, while tt and ss pass, so CI alone never shows the failure.
     - High
     - The sizing case is the race at a 1.5 ns clock edge, in all five
       corners, at -40 C and 125 C, and at every supply step of the
       minimum-supply search. Where no width closes it, the CLK
       max_transition is capped and doc/vmin.rst states that the race sets
       the minimum supply. A race-free 18-transistor arrangement may replace
       the netlist.
     - ``make race`` (study/sizing/race.tcl) in CI: the rising-edge race
       and both falling-edge cases at a 1.5 ns clock edge, tt, ss, ff, sf
       and fs, -40 C and 125 C, 1.6 V, 1.8 V and 1.95 V, on the extracted
       netlist, and capture at sf, -40 C, 1.2 V and 1.0 V with 0.01 ns and
       1.5 ns clock edges. With M3 at the base width and M4 in eight
       fingers of 0.36 um all 90 cases and the four low-supply points pass
       in ``.ci/run`` on a clean clone of 4f3d594, and ``make sizing`` at
       3ede2a7 gives the margins of narrower M4 (doc/sizing.rst). At the
       other supply steps, ``make vmin`` records l1 at the capture of 0 over
       1 in every run of DFF_SP18_X1 and classes each failing step as the
       race or another failure (``tests/vmin.test``, vmin-4.1 and
       vmin-4.2), and doc/vmin.rst lists the corners where the race sets
       the minimum supply.
   * - R6. ``make compare`` failed on RTL with library cells
     - The same case as R4, found independently.
     - High
     - As R4.
     - As R4.
   * - R7. The minimum-supply search accepted a lone pass
     - At sf, -40 C and 100 kHz, a run with a 2.5 ns maximum time step
       passed at 1.30 V and failed at 1.35 V. With a 0.25 ns step it failed
       at 1.30 V.
     - Medium
     - The time step is limited to 10 ps across every edge, and a test
       checks that halving it changes nothing. The two steps above the first
       all-corner pass are run too and mark the temperature non-monotonic on
       a failure. The tests include a pass, fail, pass corner in both
       orders.
     - ``tests/vmin.test``: vmin-1.7 and vmin-1.8 (a pass, fail, pass
       corner in both orders gives a marked value above the lone pass),
       vmin-2.4 (the climb goes on to three passes in a row) and vmin-5.1
       (pwl points every 10 ps along every edge). ``make vmin-point`` runs
       DFF_SP18_X1 at tt again with 5 ps points and fails when a step's
       outcome changes.
   * - R8. ff, sf and fs Liberty would be committed but never rebuilt
     - Once ``make lib-all`` wrote into lib/, ``[[rebuilt]]`` found three
       files without a rebuilt copy and sign-off failed.
     - Medium
     - ``make lib-all`` writes under build/ only, and ``[[rebuilt]]`` names
       the tt and ss files.
     - Release step 9
   * - R9. The clock-net figure would read 20 times low once a tree exists
     - With a tree, the net on the clk port carries one buffer input (about
       3 to 5 fF) instead of about 96 fF of flip-flop pins.
     - Medium
     - Every net from the port to the clock pins is summed, with buffer
       inputs counted as pins. The sink count must equal the flip-flop
       count, tree-buffer power is included, and the test uses a block with
       a tree.
     - Release step 8

Budgets
-------

.. list-table::
   :header-rows: 1
   :widths: 12 30 8 26 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10. The minimum-supply point had no place in the CI budget
     - One temperature for three flip-flops at -40 C took 11 to 21 minutes
       on two cores, when the stage budgets already added up to 58 of 60
       minutes. A fault entry running ``make test-vmin`` would have paid it
       again.
     - Medium
     - ``make test-vmin`` runs the synthetic tests only. CI runs one point
       (both sutrack flip-flops, 125 C, 2 MHz) on its own budget line, and
       the budget totals 47 minutes.
     - ``make test-vmin`` runs ``tests/vmin.test`` alone in about a
       second, and the fault vmin_lowest_corner runs it. ``make
       vmin-point`` is the CI point.
   * - R11. The full search was hours long and could not resume
     - About 7,000 runs took 7 to 16 CPU-hours and were lost whole on one
       interruption. tt and ff at 125 C captured at the first step, which
       would have been reported as a true minimum.
     - Medium
     - Each session writes its own result file, so make resumes. A session
       starts two steps below the neighbouring answer only if that step
       fails. A capture at the first step is reported as "0.30 or less",
       with its test, and doc/vmin.rst gives the run count and time.
     - ``make vmin`` keeps one result file per session and makes only the
       missing ones. ``tests/vmin.test`` checks the start rule (vmin-2.2,
       vmin-2.3, vmin-2.6 in ngspice, and vmin-3.8 for a result that breaks
       it), "0.30 or less" (vmin-1.6) and that a missing or garbled result
       fails (vmin-3.2 to vmin-3.5).
   * - R12. The sizing sweep would take 27 minutes on two cores
     - 46,800 DC transfer curves at 0.057 s each.
     - Low
     - The inverter's input is tied to its output, so one VDD sweep per
       width and temperature gives Vm. A scratch run needed about 3
       CPU-minutes and put the least figure of merit near Wp = 0.6 um to
       0.8 um.
     - ``make sizing`` (study/sizing), which ties the inverter's input to
       its output and sweeps VDD once per width and temperature. The CPU
       time is recorded in doc/sizing.rst.
   * - R13. Liberty time and memory held only with a 5 ps step and freed
       plots
     - A 1 ps step took the tt and ss Liberty to about 38 minutes on two
       cores. A flip-flop session that kept its plots reached 6.4 GB, and
       four at once went past 24 GiB.
     - Low
     - The maximum step is 5 ps, which moved clock-to-Q by 0.03 ps against
       1 ps. Every measurement ends with ``destroy all``, and jobs run under
       ``make -j N`` with N the number of cores.
     - ``make lib`` (char/): a 5 ps maximum step, ``destroy all`` after
       every run and ``make -j N``. It prints the wall time, the ngspice
       transient and CPU time and the peak memory of each corner. In
       ``.ci/run`` on a clean clone of f7da780 on two cores, the tt and ss
       Liberty of the three gates and both flip-flops took 278 s and 346 s,
       and no session passed 79 MB (doc/characterisation.rst).
   * - R14. Tap spacing could be read as 28 um between taps in OpenROAD's
       terms
     - ``tapcell -distance 28`` places taps about 56 um apart in a row and
       fails the kit's 15 um rule. ``tapcell -distance 14`` gives 27.84 um
       with alternate rows staggered, which meets the rule through
       neighbouring rows.
     - Low
     - The row template states ``tapcell -distance 14``.
     - doc/template.rst, which states ``tapcell -distance 14``, and
       ``flow/pnr.tcl``, which runs the sky130hs platform's ``tapcell
       -distance 14`` with TAP_X1. The routed check of ``signoff run``
       passes Magic's and KLayout's DRC of the routed block, the tap rule
       among them, in ``.ci/run`` at 003c5eb.

Cases from the second review
----------------------------

A second review read the plan and the specification and found the four cases
below without simulation. All four hold for the plan as written, by
reasoning. The first three are simulated on DFF_SP18_X1 since release step
4, and the fourth is a test of the minimum-supply search's reduction since
release step 7.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 32 18

   * - Case
     - Failing case
     - Holds for the plan
     - Rule
     - Status
   * - 1
     - DFF_SP18_X1 is sized to just pass its race at sf and -40 C, without
       mismatch. Mismatch that weakens M3 or M4, or strengthens M9, M10 or
       M11, lets L1 discharge before L2 falls, and Q stays high with D low.
       The locked capture and mismatch rows run only at tt and ss and the
       CI minimum-supply point runs at 125 C, so nothing gates the worst
       corner, and a later layout change that adds capacitance to L2 would
       pass unseen.
     - Yes, by reasoning
     - The NAND stage of DFF_SP18_X1 (M3, M4) is sized on the extracted
       netlist with mismatch samples at sf, -40 C and the slowest allowed
       clock edge. That capture case runs in CI as a check of its own.
     - ``make race`` runs the rising-edge race under mismatch (sf_mm,
       -40 C, 1.5 ns clock edges, 30 samples with seeds 1 to 30) at 1.6 V,
       1.8 V and 1.95 V on the extracted netlist in CI. At the drawn
       sizing all 90 samples capture in ``.ci/run`` at 4f3d594, and
       ``make race-yield`` runs 1,000 samples at 1.6 V outside CI
       (doc/sizing.rst, and R22 below).
   * - 2
     - With M3 and M4 at six times the base width and Q at 1, D falls while
       CLK is high and CLK then falls slowly. L1 is held low only by M9,
       M10 and M11 in series, so M6 and M7 can raise it while CLK is near
       mid-rail. The wide M3 and M4 still take that level as high and pull
       L2 low, M5 latches L1 high, M12 raises L3 and Q falls half a cycle
       early. A bench that changes D only while CLK is low never excites
       this.
     - Yes, by reasoning
     - The sizing case and the capture bench also change D both ways while
       CLK is high, then apply the slowest falling edge, and require Q to
       hold until the next rising edge.
     - The capture bench (``study/energy/capture.spice``) changes D both
       ways while CLK is high and then applies falling edges of 1.5 ns, and
       judges Q until the next rising edge, on both flip-flops, and
       ``tests/bench.test`` shows it failing a stand-in flip-flop whose Q
       moves at the falling edge. ``make race`` repeats both directions at
       every corner of the race study, and all 60 cases pass at the drawn
       widths in ``.ci/run`` at 4f3d594.
   * - 3
     - Q is both the output and the feedback node of the slave. With Q at 0,
       D at 1 and Q loaded to max_capacitance, M15 pulls L3 low at the
       rising edge but Q rises slowly. If CLK falls before Q passes the
       threshold of M14 and M16, M13 and M14 pull L3 high again and the
       captured 1 is lost. Capturing 0 after 1 fails the same way through
       M16. A pulse width measured at a light load is therefore too short,
       and DFF_TG_X1, whose output inverter is outside the latch, gives no
       warning.
     - Yes, by reasoning
     - The minimum high pulse width of DFF_SP18_X1 is measured with Q at
       max_capacitance for both captured values, and that value is written
       in the Liberty.
     - The characteriser measures the minimum pulse widths of every
       flip-flop with Q at max_capacitance, storing 0 and 1, and writes the
       larger (char/sequential.tcl). For DFF_SP18_X1 at 10 ps clock edges
       the high pulse is 0.86 ns at tt and 1.28 ns at ss, against 0.13 ns
       and 0.23 ns for DFF_TG_X1, in the Liberty that ``.ci/run`` built at
       4f3d594, so the case holds. ``signoff`` judges
       the pulse at a lighter load and finds the cell working 30 % short of
       that width, which signoff/pending lists as a 'tool:' row.
   * - 4
     - The lowest supply at which every corner passes and the highest of
       the corners' single minima differ when a corner is non-monotonic.
       If sf passes at 0.80 V, fails at 0.85 V and passes from 0.90 V, and
       ss first passes at 0.85 V, the highest minimum is 0.85 V, where sf
       fails, while the right answer is 0.90 V. Each session runs one corner
       and cannot see where all corners pass, so a reduction of single
       minima is the natural build and its tests would fix the wrong value.
     - Yes, by reasoning
     - Each session saves pass or fail for every supply step. The reported
       value is the lowest step at which every corner passes, and the two
       steps above it are run too, a failure there marking the temperature
       non-monotonic. The reduction is tested with the example above in
       both corner orders.
     - ``tests/vmin.test``: vmin-1.3 and vmin-1.4 give 0.90 V for this case
       in both corner orders, and vmin-1.1 and vmin-1.2 feed corners that
       differ. The fault vmin_lowest_corner, which reports the lowest
       corner's minimum, fails vmin-1.3.

Third review
------------

A third review read the plan after the first drawing of DFF_SP18_X1 and the
block comparison. The first three findings were measured on that release,
and R19 to R22 are the reviewer's cases.

.. list-table::
   :header-rows: 1
   :widths: 12 30 8 26 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - The race fix loaded the clock pin
     - The first drawing of DFF_SP18_X1 widened M3, whose gate is on CLK,
       to 2.52 um against the rising-edge race. Its clock pin took 9.33 fF
       against 2.04 fF for DFF_TG_X1 and for sky130_fd_sc_hd__dfxtp_1, the
       ratio of held energies was 0.751, and the block of DFF_SP18_X1 spent
       53.7 uW in its clock net against 17.8 uW with DFF_TG_X1.
     - High
     - Every device whose gate is on CLK stays at the base width, and only
       M4, whose gate is l1, is widened, as special nFET fingers of the same
       type as M9, M10 and M11.
     - The clock_energy bench at tt gives a clock pin of 4.97 fF and a
       ratio of 0.498 (``signoff sim`` at 4f3d594, doc/flipflops.rst), the
       locked stretch row passes in ``.ci/run`` at 4f3d594, and the sp18
       block spends 33.5 uW in its clock net (``make compare`` at 4f3d594,
       doc/block.rst).
   * - The block report booked the sutrack flip-flops at about half their
       clock energy
     - The clock pin's internal power had the groups ``!D&!Q`` and ``D&Q``.
       OpenSTA weights each group by the probability of its condition, and
       with D and Q independent those two states hold half the time. The
       routed ``tg`` block gave 38.5 uW for 32 DFF_TG_X1 at 50 MHz, where
       the Liberty and the clock_energy bench give about 75 uW, while the
       kit's dfxtp_1, with one group, was booked in full.
     - High
     - The clock pin's groups are conditioned on D alone, and the block
       report sets and prints the duty of D.
     - ``make check-power`` in CI compares OpenSTA on one flip-flop with the
       bench at duties 0, 1 and 0.5 (doc/characterisation.rst), and
       ``tests/clocknet.test`` holds the block report's flip-flop power to
       four times that of one flip-flop at the printed duty. The ``tg``
       block now books 77.0 uW (``make compare`` at 3580e6c,
       doc/block.rst).
   * - R19. The flip-flops' clock power in a block depends on Liberty groups
       that no check reads
     - With CLK groups ``!D&!Q``, ``!D&Q``, ``D&!Q`` and ``D&Q`` at 1, 2, 4
       and 8 fJ, OpenSTA books 3.75 fJ at a D duty of 0.5, 1.5 fJ of it from
       the mixed states. One group without ``when`` would book DFF_SP18_X1
       43 % low with D at 0 and nearly four times high with D at 1.
     - Medium to high
     - As the finding above, and the one-flip-flop check compares duties 0,
       1 and 0.5 with the held energies and their mean.
     - ``tests/power.test`` runs OpenSTA on a flip-flop whose clock pin
       takes 30 fJ a cycle with D at 0 and 3 fJ with D at 1, and finds
       1.5 uW, 0.15 uW and 0.825 uW at 50 MHz and duties 0, 1 and 0.5, as
       by hand. ``make check-power`` passes within 10 % for DFF_TG_X1 and
       sky130_fd_sc_hd__dfxtp_1 at every duty and for DFF_SP18_X1 at 0
       and 0.5. DFF_SP18_X1 with D at 1, 0.23 fJ against 0.26 fJ, is
       listed in signoff/pending.
   * - A setup table scaled by 1.5 passed sign-off
     - ``signoff`` checks each setup and hold table at one grid point. A
       DFF_TG_X1 setup table scaled by 1.5 passed, while its negative
       entries at slow clock edges became unsafe: -100 ps stated at a CLK
       transition of 0.5 ns where the cell fails below -66.7 ps.
     - Medium
     - ``make check-constraints`` simulates every entry of every setup,
       hold and pulse-width table of both flip-flops at both CI corners and
       requires a capture at the stated value.
     - ``make check-constraints`` in CI: all 168 entries pass at 7995e48
       (doc/characterisation.rst), and ``tests/constraints.test`` fails a
       setup table scaled by 1.5 at its negative entries and an entry
       0.1 ps past its limit.
   * - R20. A flip-flop that stops capturing reads as a low energy
     - sky130_fd_sc_hd__dfxtp_1 with a 20 ns clock at tt and 25 C keeps Q
       high at 0.8 V and 0.85 V, where its VPWR energy with D toggling
       reads 4.2 fJ and 10.7 fJ against 22.1 fJ at 0.9 V. At 5 MHz it
       captures at 0.8 V. A curve of energy against supply would show the
       failing points as the flip-flop's best.
     - Medium
     - Every plotted point of the datasheet sweeps must pass the capture
       criterion (Q within 10 % of its rail before the next rising edge, for
       every value stored). A point that fails is a gap in the curve and is
       listed in the page, and a sutrack cell's point also in
       signoff/pending. A longer period at low supply is allowed only where
       the page states it.
     - ``study/energy/flops.tcl`` judges Q in every measured cycle of all
       three copies at every point and gives no figure for a point that
       loses a value. In ``tests/flops.test`` a stand-in whose Q sticks
       high below 1 V gives a gap at 0.9 V and no number or plotted point
       (flops-3.1, flops-3.2), and a point without a Q crossing is read as
       a gap (flops-4.6). ``make datasheets`` at 602cacc keeps the 20 ns
       clock and leaves out dfxtp_1 at 0.80 V, 0.85 V and 0.90 V and
       DFF_SP18_X1 at 0.80 V, which signoff/pending lists (the DFF_TG_X1
       and DFF_SP18_X1 datasheets).
   * - R21. The constraint-table check read tt only
     - An error in the ss bench alone, a data threshold taken from 1.8 V at
       1.6 V, shifts every ss setup and hold entry by up to about 156 ps at
       the 1.5 ns data edge and by 1 ps at the fast edge, which neither
       signoff's one fast point nor a check of tt sees.
     - Low to medium
     - The check runs at tt and at ss.
     - ``make check-constraints`` runs both corners and also requires the
       measured 50 % points of D and CLK within 0.5 ps of the stated value,
       so a misplaced threshold fails even where the characteriser shares
       it. ``tests/constraints.test`` passes edges 0.4 ps off and fails
       them 0.6 ps off.
   * - R22. Thirty mismatch samples cannot tell a 1 % failure rate from
       none
     - A cell that fails 1 % of instances passes 30 samples with
       probability 0.74, and the least of 30 margins is about a two-sigma
       point, so the margin of the 30-sample gate is no yield figure.
     - Medium
     - The 30-sample gate stays in CI, and ``make sizing-sp18`` also runs
       1,000 samples at sf_mm, -40 C and 1.6 V with fixed seeds outside
       CI, records every margin, and gives their mean, standard deviation,
       least value and failure count. Any failure is a listed miss.
     - ``make race-yield`` (study/sizing/yield.tcl), with every sample in
       doc/sp18_race_yield.txt and the statistics in doc/sizing.rst from
       ``make sizing`` at 3ede2a7. None of the 1,000 samples fails, and the
       least margin is -0.215 V (l1 dips below mid-rail and recovers). Its tests in tests/race.test compare the
       statistics with a hand calculation.

Fourth review
-------------

A fourth review read the plan for the rest of the core, the extra corners
and the Monte-Carlo step, after a random fault draw in which two faults of
the Liberty passed ``signoff run``. Rows R23 and R25 belong to the core
cells and are covered here. R24 and R26 belong to the Monte-Carlo step, and
R25's clock tree to the release of BUF_X2.

.. list-table::
   :header-rows: 1
   :widths: 12 30 8 26 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23. A whole-cycle energy check cannot see an edge's table
     - NAND2_X1's pin B into four INV_X1 inputs at tt draws about 31.7 fJ
       a cycle at a 0.053 ns input and 37.1 fJ at 1.5 ns, of which the fall
       entry is -0.30 fJ and 1.72 fJ. The fall table scaled by 1.5 moves
       the cycle by -0.5 % and +2.3 %, and a swap of the rise and fall
       tables does not move it. signoff judges a pin's rise plus fall
       energy at one grid point within a factor of 1.35, and the scaled
       table passed it.
     - High
     - ``make check-energy`` compares the VPWR energy of each output edge's
       window with that edge's table, the rise with the load's C VDD^2
       added, at input transitions of 0.053 ns and 1.5 ns and at tt and
       ss, within the larger of 10 % and 0.05 fJ.
     - ``make check-energy`` in CI (study/energy/check_energy.tcl). In
       ``tests/energy.test`` copies of the Liberty with NAND2_X1's B fall
       table times 1.5, its A fall table doubled and its B rise and fall
       tables swapped each fail, a switched capacitor gives C VDD^2 on the
       right edge, and the limits are run just inside and just past. The
       check found NAND2_X1's falling output from A at 1.5 ns at tt 11.7 %
       over its table, because the inverter load draws more energy at a
       slow edge than the linear load of the characteriser, and
       signoff/pending lists it.
   * - R25. max_capacitance was set at tt and copied to ss
     - INV_X1 at its tt limit of 0.112 pF gave a rising slew of 1.95 ns at
       ss, outside the 1.5 ns of every table that describes it.
     - Medium
     - Every corner's session searches its own max_capacitance, where the
       slowest transition with a 1.5 ns input reaches 1.5 ns, and the
       Liberty writer refuses tables whose slowest transition at that load
       lies over 1.5 ns or short of it by more than the rounding.
     - The committed ss Liberty gives INV_X1 0.083 pF against 0.111 pF at
       tt (doc/characterisation.rst), and ``signoff run`` compares both
       files with a fresh ``make lib`` in CI. ``tests/char.test`` covers
       the search on straight slew lines in both orders, a transition that
       is faster at the probe but reaches the limit first, the rounding
       just past the first load, and the check of the written tables just
       over and just short of the limit.
