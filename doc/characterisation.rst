Characterisation
================

The Liberty files in ``lib/`` and the Verilog models in ``verilog/`` are
written by the project's own characteriser in ``char/``. It simulates the
netlist that ``signoff extract`` writes for each cell, so the figures include
the layout's wiring capacitance, and it uses the models of
``libs.tech/combined/sky130.lib.spice``, as the sign-off does.

Sessions
--------

``char/cells.tcl`` lists each cell's inputs and its output functions, and
the max_capacitance of an output whose limit is fixed (the kit cells of the
reference set and the tie cells). The timing arcs, their senses and the side
states that let each arc through are derived from the functions.
``char/corners.tcl`` lists the corners.

One ngspice session runs each cell at each corner, in
``build/char/CORNER/CELL/``. It is driven through a pipe (``ngspice -p``),
loads the models once, searches each output's max_capacitance at that corner
(below), and then steps through every arc, side state and grid point with
``alterparam`` and ``reset``. Every edge is a transient of its own that starts from the DC state
before it, because the inner node of a transistor stack does not settle
within a measurement window. The maximum time step is 5 ps, and every run
ends with ``destroy all``. ngspice runs on one thread (``set num_threads=1``
and ``OMP_NUM_THREADS=1``), and ``make -j N`` shares the cores among the
sessions.

A session prints each figure on a line ``name value``. The reader fails the
cell on a line that is not of that form, on an unknown, repeated or missing
name, on a grid index outside the table, and on results that stop early.

Conditions
----------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Corners
     - tt_025C_1v80 (tt, 1.80 V, 25 C) and ss_100C_1v60 (ss, 1.60 V, 100 C)
   * - Delay thresholds
     - 50 % of VDD on input and output
   * - Slew thresholds
     - 20 % and 80 %, ``slew_derate_from_library`` 1.0
   * - Driver
     - a straight ramp from rail to rail whose 20 to 80 % time is the
       table index
   * - Input transition index
     - 0.01 ns to 1.5 ns in seven geometric steps
   * - Load index
     - 0.5 fF to the output's max_capacitance in seven geometric steps
   * - Supplies
     - VPWR and VPB from one source at VDD, VGND and VNB at 0 V
   * - Units
     - ns, pF, V, mA, pJ for internal energy, nW, kohm

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - Delay and slew
     - For each grid point, the slowest of the arc's side states. The
       Liberty comment above each delay table names the side states that
       set it.
   * - Internal energy
     - The energy drawn from VPWR and VPB from the start of the input ramp
       until the output has settled, less the load's C VDD^2 when the
       output rises, less the leakage of the final state over the window.
       The mean of the side states.
   * - Pin capacitance
     - The charge that the input source delivers over the window, divided
       by VDD, for rise and fall, at the third transition (0.053 ns) and
       the third load of the grid. The largest over the arcs of the input
       and their side states. ``capacitance`` is the larger of rise and
       fall.
   * - Leakage
     - VDD times the DC current of the supply source, for every input
       state. ``cell_leakage_power`` is the mean of the states.
   * - Area
     - The LEF SIZE that Magic writes from the layout.

The window of a grid point is the input ramp, plus 0.5 ns, plus 10 ns times
the ratio of the load to max_capacitance. A result is refused when the
output ends the window more than 2 % of VDD from its rail.

Output limit
------------

The max_capacitance of a sutrack output is the load at which its slowest
output transition reaches 1.5 ns with a 1.5 ns input, the rule that the
kit's own tables follow, and it is found at every corner by that corner's
session, so the ss Liberty holds the ss limit. The session first runs every
arc, side state and edge of the output (Q rising and falling from CLK for a
flip-flop) at 0.05 pF and takes the slowest. It bisects the logarithm of the
load between 0.5 fF and 1 pF in 12 steps, about 0.2 % of load, keeping the
side that stays within 1.5 ns, and rounds down to 1 fF. Every other
transition is then run at that load, and one that is still slower than
1.5 ns is searched in turn below it. A missing slew counts as too slow only
where the output has not reached its 80 % point within 30 ns of the input
ramp.

The Liberty writer checks the result against the tables it writes. At the
largest input transition and at max_capacitance the slowest transition must
be at most 1.5 ns (0.2 % is allowed for the longer window of the search run)
and short of it by no more than the share of one rounding step of load plus
0.5 %. A tie output never switches after power-up, so TIEHI_X1 and
TIELO_X1 keep the max_capacitance of the kit's conb_1 (1.9038 pF on HI,
2.0468 pF on LO).

The values below are those of the committed Liberty files, which
``signoff run`` compares with a fresh ``make lib`` in every CI run. Set at
tt and copied to ss, as the first cells had it, INV_X1's limit of 0.112 pF
gave a rising slew of 1.95 ns at ss (design review R25).

.. list-table:: max_capacitance in pF
   :header-rows: 1

   * - Cell
     - tt_025C_1v80
     - ss_100C_1v60
   * - INV_X1
     - 0.111
     - 0.083
   * - NAND2_X1
     - 0.110
     - 0.059
   * - AOI21_X1
     - 0.052
     - 0.038
   * - NOR2_X1
     - 0.053
     - 0.039
   * - OAI21_X1
     - 0.052
     - 0.038
   * - AOI22_X1
     - 0.052
     - 0.038
   * - DFF_TG_X1
     - 0.114
     - 0.085
   * - DFF_SP18_X1
     - 0.112
     - 0.083

Flip-flops
----------

A flip-flop's session drives one ngspice process through a pipe
(``ngspice -p``), because a bisection decides each next run from the last.
The models are loaded once, and every run sets its CLK and D waveforms and
its load with ``alter`` and ends with ``destroy all``. Every run starts with
a clock pulse that stores the opposite of the value under test, so that Q
moves when the capture works. That pulse is 1 ns high plus 6 ns times the
ratio of the load to max_capacitance, because DFF_SP18_X1 loses a value that
it stores when CLK falls before a heavily loaded Q has crossed.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - CLK to Q delay and slew
     - 7 by 7 against CLK transition and load, storing 1 and 0 with D set
       1.5 ns ahead
   * - Q internal energy
     - from the same runs, as for a gate, less the leakage of the stored state
   * - Setup and hold
     - 3 by 3 against CLK and D transition (0.01, 0.5 and 1.5 ns), for D
       rising and falling, at the third load. The least offset between the
       50 % points of D and CLK that still passes, found by bisection in 10
       steps (about 2 ps for setup between -0.75 ns and 1.5 ns, 3 ps for
       hold between -1.5 ns and 1.5 ns); the passing end is written
   * - Pulse width
     - the least high and low CLK pulse, between 50 % points, at the three
       constraint transitions, with Q at max_capacitance, the larger for
       storing 0 and 1, by bisection in 10 steps up to 8 ns (about 8 ps). A
       pulse that passes at the clock ramp plus 1 ps gives that width
   * - Pin capacitance
     - CLK from clock pulses with D held at 0 and at 1, D from D pulses
       with CLK held low and high, at the third transition, the larger
   * - Pin internal energy
     - the same pulses, for each held level (``when`` of ``!D`` and ``D``
       on CLK, ``!CLK`` and ``CLK`` on D)
   * - Leakage
     - the mean supply current from 80 us to 100 us of a run with steps of
       up to 1 us, in each of the eight states of CLK, D and Q; the inner
       nodes of a transistor stack settle through devices that are off, and
       a few nanoseconds after the inputs they still draw tens of nA

A trial of setup, hold or pulse width passes when Q is on the new value's
side of 50 % at the CLK 50 % point plus 1.1 times the clock-to-Q delay of an
ample setup, hold or width, stays there, and ends within 10 % of its rail.
The trial runs on for twice that delay, so that a heavily loaded Q can reach
its rail.

Clock-pin power in OpenSTA
--------------------------

The internal power of a flip-flop's CLK pin is given for D held at 0 and at
1, under the conditions ``!D`` and ``D``. OpenSTA weights each ``when`` group
by the probability of its condition, and it takes D and Q as independent and
gives Q the duty of D. Groups that also named Q (``!D&!Q`` and ``D&Q``)
were therefore weighted by products of duties that no held flip-flop has,
and at a duty of 0.5 OpenSTA booked half of the clock energy. Conditioned on
D alone, the groups book the held energies exactly at duties 0 and 1 and
their mean at 0.5.

``make check-power`` runs OpenSTA on a netlist of one flip-flop with the tt
Liberty, a 20 ns clock with edges of 30 ps (20 to 80 %) and D held at duties
0, 1 and 0.5 (``flow/check_power.tcl``), and compares the flip-flop's power
times the period with the VPWR energy per cycle of the clock_energy bench,
that is the held energy less the clock-pin energy, and their mean at 0.5.
The bench values are those that ``signoff run`` has just simulated at tt, so
CI runs the check after sign-off. A row passes within 10 %, and a failing
row fails the check unless ``signoff/pending`` lists it as
``power:CELL:DUTY``. sky130_fd_sc_hd__dfxtp_1 is read from the kit's own tt
Liberty.

.. list-table:: OpenSTA against the clock_energy bench at tt_025C_1v80, energy per cycle in fJ
   :header-rows: 1

   * - Flip-flop
     - Duty of D
     - OpenSTA
     - Bench
     - Ratio
   * - DFF_TG_X1
     - 0 / 1 / 0.5
     - 47.68 / 47.69 / 47.68
     - 47.59 / 47.59 / 47.59
     - 1.002 / 1.002 / 1.002
   * - DFF_SP18_X1
     - 0 / 1 / 0.5
     - 23.53 / 0.23 / 11.88
     - 23.65 / 0.26 / 11.95
     - 0.995 / 0.897 / 0.994
   * - sky130_fd_sc_hd__dfxtp_1
     - 0 / 1 / 0.5
     - 40.17 / 40.17 / 40.17
     - 42.08 / 42.09 / 42.08
     - 0.955 / 0.954 / 0.955

DFF_SP18_X1 with D at 1 is 10.3 % low and listed in ``signoff/pending``.
With D at 1 the master holds l1 low, the NAND keeps l2 high and almost
nothing switches, and the Liberty's internal energy there is a difference of
two supply integrals of about 0.2 fJ. The kit's dfxtp_1 has one group for
both levels of D. The figures come from ``make check-power`` in ``.ci/run``
on a clean clone of commit c2d1821.

Constraint check
----------------

``make check-constraints`` simulates every entry of the setup and hold tables
of D and of the ``min_pulse_width`` tables of CLK of both flip-flops, as the
committed Liberty states them at both corners. The Liberty is read with the
characteriser's own reader, and each entry is simulated on the extracted
netlist at its own CLK and D transitions, with the stated value as the offset
between the 50 % points of D and CLK or as the width of the CLK pulse. The
waveforms, the load on Q and the trial are those of the characteriser. A
clock-to-Q run with an ample setup, hold or width gives the reference delay,
and the trial at the stated value must then pass the rule above. A pulse
width is tried storing 0 and storing 1, as it is characterised.

One ngspice session runs each flip-flop at each corner, in
``build/constraints/CORNER/CELL/``. It is driven through a pipe as the
characteriser's flip-flop session is, so the models are loaded once, every
run sets its waveforms with ``alter`` and ends with ``destroy all``, and
ngspice runs on one thread. ``make -j`` shares the cores among the four
sessions, with the core count read while ``OMP_NUM_THREADS`` is unset,
because ``nproc`` honours it.

An entry fails when any value that it stores fails one of these:

.. list-table::
   :header-rows: 1

   * - Requirement
     - Reason
   * - Q passes the trial
     - the characteriser's own criterion
   * - the 50 % points of the two edges, measured in the run at half the
       corner's VDD, lie within 0.5 ps of the stated value
     - a bench that places an edge by a wrong threshold would otherwise
       confirm its own error. A D threshold taken from 1.8 V at ss moves the
       edge by 156 ps at a 1.5 ns D transition and by 1 ps at 0.01 ns
   * - a pulse width is longer than the clock ramp
     - a narrower pulse cannot swing from rail to rail
   * - ngspice gives every value, and a capture with the ample value
     - an unmeasured run is never a pass

Each failing entry is printed on a line of its own, followed by the count of
passing entries for each flip-flop and corner and a summary line. The check
exits with status 1 when an entry fails that is not listed in
``signoff/pending``, or when a listed entry passes or does not exist. A row
is keyed as in the table below, where ROW is the index of the CLK transition
and COLUMN that of the D transition, counted from 0.

.. list-table::
   :header-rows: 1

   * - Row in ``signoff/pending``
     - Entry
   * - ``constraints:CELL/CORNER/setup/rise:ROW:COLUMN``
     - setup with D rising (``fall`` for D falling)
   * - ``constraints:CELL/CORNER/hold/rise:ROW:COLUMN``
     - hold with D rising (``fall`` for D falling)
   * - ``constraints:CELL/CORNER/width/high:ROW``
     - high pulse width (``low`` for the low one)

The check also fails, whatever the pending list holds, on a missing table or
timing group, on a timing group, attribute or template variable of a
flip-flop's pins that it does not read, on a table with a value that is no
number or with the wrong number of values, on a library whose operating
conditions belong to another corner, on a result line that is missing,
repeated or garbled, and on a session that stops early.

.. list-table:: Constraint check of the committed Liberty
   :header-rows: 1

   * - Cell
     - tt_025C_1v80
     - ss_100C_1v60
   * - DFF_TG_X1
     - 42 of 42 entries pass
     - 42 of 42 entries pass
   * - DFF_SP18_X1
     - 42 of 42 entries pass
     - 42 of 42 entries pass

The check takes 61 s on two cores. The four sessions run 96 transients
each, and spend 119 s of ngspice CPU time, 96 s of it in the transients. The
50 % points lie within 0.014 ps of the stated values in every run.

The results and the time come from ``make check-constraints`` at commit
7995e48, on a tree without changes, restricted to two cores with
``taskset -c 0,1``.

Verilog
-------

Each Verilog model has the cell's function as a continuous assignment and a
``specify`` path for every arc. The rise and fall delays of a path are the
tt Liberty's ``cell_rise`` and ``cell_fall`` at the third transition and the
third load, rounded to 1 ps. A flip-flop's model stores D at the rising edge
of CLK, and its ``$setuphold`` and ``$width`` limits are the middle entries
of the tt tables, the larger of rise and fall.

Accuracy against the kit
------------------------

``make kitref`` characterises sky130_fd_sc_hd__inv_1, nand2_1 and a21oi_1
with the same code, on the netlists that ``signoff extract`` writes for the
kit's layouts and on the kit's own load grids, and runs
``signoff run signoff/kitref.toml``, whose reference check compares the
tables with the kit's tt Liberty.

.. list-table::
   :header-rows: 1

   * - Tables
     - Entries
     - Median error
   * - Delay
     - 588
     - 6.56 %
   * - Slew
     - 588
     - 6.75 %
   * - All, the figure that ``signoff`` bounds at 10 %
     - 1176
     - 6.68 %

The errors are largest on rising outputs. ngspice on the extracted layout
gives inv_1 a median rising delay 25 % longer than the kit's table and
nand2_1 one 18 % longer, while the falling delays lie within 5 %. A
comparison of sutrack cells with the kit's Liberty therefore flatters the
kit's rising edges.

Gates against the kit
---------------------

The table gives the tt delays at an input transition of 0.053 ns into four
INV_X1 inputs (7.97 fF), interpolated in each Liberty
(``tclsh char/char.tcl compare``). The kit's figures are those of its own
Liberty files, sky130_fd_sc_hd from the PDK and sky130_fd_sc_hs from the
sky130hs platform of OpenROAD-flow-scripts. Where the kit splits an arc by
``when``, the slowest is taken.

.. list-table::
   :header-rows: 1

   * - Arc
     - sutrack rise / fall (ps)
     - hd rise / fall (ps)
     - hs rise / fall (ps)
   * - INV_X1 A to Y, inv_1
     - 105.9 / 70.5
     - 81.5 / 56.2
     - 63.1 / 45.7
   * - NAND2_X1 A to Y, nand2_1
     - 115.0 / 103.6
     - 89.7 / 73.8
     - 67.7 / 60.1
   * - NAND2_X1 B to Y, nand2_1
     - 109.1 / 101.2
     - 97.0 / 77.3
     - 72.8 / 62.0
   * - AOI21_X1 A1 to Y, a21oi_1
     - 221.8 / 112.4
     - 194.0 / 84.0
     - 143.2 / 68.8
   * - AOI21_X1 A2 to Y, a21oi_1
     - 233.6 / 114.3
     - 212.2 / 88.4
     - 156.5 / 70.6
   * - AOI21_X1 B1 to Y, a21oi_1
     - 213.8 / 72.7
     - 186.5 / 57.4
     - 136.1 / 47.6

The sutrack gates use the base nFET width of 0.36 um and pFETs of 0.62 um,
against 0.65 um and 1.0 um in the kit's X1 cells, so they are slower into the
same load and present about 2.0 fF per input.

Run time
--------

``make lib`` characterises one corner after the other and prints, for each,
the wall time, the summed ngspice transient time and the CPU time and peak
memory of the sessions. An arc is a timing arc of a gate, or one of the five
of a flip-flop (clock to Q, setup, hold and the two pulse widths).

.. list-table::
   :header-rows: 1

   * - Corner
     - Wall
     - Transients
     - Wall over transients
     - ngspice CPU
     - CPU per arc
     - Peak memory
   * - tt_025C_1v80
     - 278 s
     - 471.1 s
     - 0.59
     - 540.4 s
     - 33.8 s
     - 79 MB
   * - ss_100C_1v60
     - 346 s
     - 592.9 s
     - 0.58
     - 677.8 s
     - 42.4 s
     - 78 MB

The two flip-flop sessions take most of each corner, one on each core, and
the three gate sessions follow on whichever core is free first. About 8 s of
every session goes to loading the model library.

The run time comes from ``.ci/run`` on a clean clone of commit f7da780,
restricted to two cores with ``taskset``. The kit accuracy comes from
``make kitref`` in the clean-clone run of commit 0e4121a, and the median over
delay and slew tables separately from the reference table that ``signoff``
wrote there. The gate delays come from ``tclsh char/char.tcl compare`` on the
Liberty of the f7da780 run, which gives the same gate delays as that of
0e4121a.
