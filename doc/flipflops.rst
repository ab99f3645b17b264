Flip-flops
==========

Both sutrack flip-flops are positive-edge, static and without set or reset,
and drive Q through an output inverter.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - clock, Q takes D at its rising edge
   * - D
     - input
     - data
   * - Q
     - output
     - stored value
   * - VPWR, VGND, VPB, VNB
     - supply
     - as in every cell

DFF_TG_X1
---------

DFF_TG_X1 is the conventional transmission-gate master-slave flip-flop of
"Energy Consumption Evaluation of Flip-Flops for Dynamic Voltage Scaling
Systems and Circulating-Temperature Applications" (Section 2.2.1). The master
is transparent while CLK is low and the slave while CLK is high.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Gates on
   * - Local clock
     - inverter CLK to clkn, inverter clkn to clkp
     - CLK, clkn
   * - Input
     - inverter D to dn
     - D
   * - Master
     - transmission gate dn to m1, inverter m1 to m2, feedback inverter m2 to
       mf, transmission gate mf to m1
     - clkn and clkp, m1, m2
   * - Slave
     - transmission gate m2 to s1, inverter s1 to s2, feedback inverter s2 to
       sf, transmission gate sf to s1
     - clkp and clkn, s1, s2
   * - Output
     - inverter s2 to Q
     - s2

It has 24 transistors. Every nFET is a ``sky130_fd_pr__special_nfet_01v8``
of 0.36 um and every pFET a ``sky130_fd_pr__pfet_01v8`` of 0.62 um, the
uniform ratio of ``doc/sizing.rst``, and no device needed an exception.
Twelve transistors are clock-loaded, the eight of the transmission gates and
the four of the local clock inverters, as ``study/energy/clockload.tcl``
counts from the schematic. The same script counts twelve in the kit's
sky130_fd_sc_hd__dfxtp_1.

The layout is 17 sites wide (8.16 um by 3.33 um, 27.17 um2), the area of
sky130_fd_sc_hs__dfxtp_1, against 20.02 um2 for sky130_fd_sc_hd__dfxtp_1.
The cells run left to right as input inverter, master, slave, output
inverter and local clock, with D at the left edge and CLK at the right. Each
transmission gate has a poly column of its own, cut between the nFET and the
pFET, so that the diffusion is shared along each latch. clkn and clkp run in
met1 on tracks 1 and 6, and every other net is in li1 or poly. Q has seven
hit points, of which tracks 1 and 6 lie under the clock wires. Sixteen sites
were not reached, because the li1 straps of m1, mf, s1 and sf each sit
between two columns that both need a gate contact, and is listed in
``signoff/pending``.

Magic extracts 14.4 fF of wiring capacitance, 3.7 fF of it on clkn and
2.9 fF on clkp. The wiring more than doubles the clock energy that the
schematic alone gives, so the figures below are all taken on the extracted
netlist.

Benches
-------

Two ngspice decks in ``study/energy`` are sign-off benches
(``[[bench]]`` in ``signoff/sutrack.toml``). ``signoff`` supplies the
models, the temperature, ``vdd`` and the netlists that ``signoff extract``
writes, for the kit's cells too.

``capture.spice`` is the bench of the study's Section 2.4. D is driven
through an INV_X1 and Q is loaded with four INV_X1 inputs, each group on a
supply of its own. A 10 ns clock stores 1 0 0 1 1 0 1 twice, first with
edges of 0.01 ns (20 to 80 %) and then with edges of 1.5 ns, the CLK
max_transition of the Liberty, from an unknown start. D changes 2.5 ns after
each rising edge, while CLK is high, so that every falling edge, the slow
ones included, follows a change of D in either direction. A value is stored
when Q lies within 10 % of its rail from 3 ns after the rising edge until the
next edge begins. The bench prints ``dff_tg_ok`` as 1 when all fourteen are
stored, which the locked row tg_capture requires at -40 C and 125 C of both
corners.

``clock_energy.spice`` measures the clock figures of DFF_TG_X1 and
sky130_fd_sc_hd__dfxtp_1 under a 20 ns clock with 0.05 ns edges, each
flip-flop with a clock source and a VPWR source of its own. One copy holds D
at 0, one at 1 and one changes D every cycle.

.. list-table::
   :header-rows: 1

   * - Figure
     - Printed as
     - Definition
   * - Clock-pin capacitance
     - ``*_clock_cap_ff``
     - (\|Q_rise\| + \|Q_fall\|) / (2 VDD), where Q_rise and Q_fall are the
       charges of the clock source on one rising and one falling edge, the
       larger of D held at 0 and at 1
   * - Clock-pin energy
     - ``*_clock0_fj``, ``*_clock1_fj``
     - VDD times Q_rise, with D held at 0 and at 1
   * - Energy per cycle, D held
     - ``*_held0_fj``, ``*_held1_fj``, ``*_held_fj``
     - VPWR energy over 16 cycles divided by 16, plus the clock-pin energy;
       at 0, at 1 and their mean
   * - Energy per cycle, D toggling
     - ``*_toggle_fj``
     - the same with D changing every cycle, with the mean Q_rise of two
       successive rising edges

The net charge of an ideal clock source over a whole cycle is near zero,
because it takes back on the falling edge what it gave on the rising one, so
the rising edge's charge is counted.

Results
-------

.. list-table:: Clock energy bench
   :header-rows: 1

   * - Figure
     - DFF_TG_X1, tt
     - dfxtp_1 (hd), tt
     - DFF_TG_X1, ss
     - dfxtp_1 (hd), ss
   * - Clock-pin capacitance (fF)
     - 2.04
     - 2.04
     - 1.98
     - 2.00
   * - Clock-pin energy (fJ)
     - 6.62
     - 6.61
     - 5.07
     - 5.11
   * - Energy per cycle, D held (fJ)
     - 54.2
     - 48.7
     - 42.9
     - 38.5
   * - Energy per cycle, D toggling (fJ)
     - 107.7
     - 99.0
     - 85.4
     - 78.1

.. list-table:: Timing at tt_025C_1v80, 0.053 ns transitions, four INV_X1 inputs of load (7.97 fF)
   :header-rows: 1

   * - Figure
     - DFF_TG_X1
     - dfxtp_1 (hd)
     - dfxtp_1 (hs)
   * - CLK to Q, rise / fall (ps)
     - 314.9 / 343.5
     - 337.0 / 315.6
     - 207.5 / 220.2
   * - Setup, D rise / fall (ps)
     - 65.8 / 53.6
     - 54.7 / 112.2
     - 76.8 / 113.4
   * - Hold, D rise / fall (ps)
     - -32.1 / 9.9
     - -31.9 / -55.1
     - 8.2 / -66.5

The kit's figures in the timing table are those of its own Liberty files,
whose rising delays run shorter than ngspice on the extracted layout
(``doc/characterisation.rst``).

The bench figures come from the ``signoff run`` of ``.ci/run`` on a clean
clone of commit f2823d2, and the timing from ``tclsh char/char.tcl compare``
on the Liberty that the same run built.
