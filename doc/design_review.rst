Design review
=============

The plan of the slice was reviewed against the specification before any circuit was drawn. Each
finding below was shown with a concrete failing case, and the plan was changed before design work
started. The last column names the bench figure, row or recorded run that covers the finding. A
test marked "not yet run" belongs to a part that is not built yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A control without state restarts the write while CLK and WE stay high (about three writes
       per high phase at tt), and the falling edge can cut a write short at ff_hot.
     - blocking
     - Run flag in ``write_control``, set by a pulse from the rising CLK edge and cleared by
       T2_END. The replica starts from the flag, the delay line from T1_DONE, and both reset when
       the flag clears.
     - ``rw`` prints WWL and FLOAT pulses per write (``writeN_wwl_pulses``, ``writeN_float_pulses``,
       exactly 1) and the WWL level when the data WBL falls (``writeN_wwl_at_wbl_fall_pct``).
   * - 2
     - The controller's outputs change inside the write that its edge launched, so the old row
       stays on with both WBLs low and a new row floats at half swing.
     - blocking
     - Input latches in the slice (SEL in ``wwl_driver``, D in ``wbl_driver``, WE, RE and the mode
       pins in ``write_control``), closed by HOLD from the rising edge until the cycle ends.
     - ``rw`` and ``boost`` change every input right after the hold time. The controller through
       d_cosim is not yet run.
   * - 3
     - The boost is largest with fast NMOS, hot and at 1.50 V, about twice the slow cold figure, so
       a design centred at slow cold 1.50 V peaks at 1.93 to 2.0 V.
     - blocking
     - The floor is designed at slow NMOS, cold, 1.20 V and the ceiling at fast NMOS, hot, 1.50 V,
       with the WWL capacitance held near 35 to 40 fF.
     - Rows ``wwl_overshoot`` and ``wwl_peak`` (``boost`` at every corner).
   * - 4
     - In this PDK fs is slow NMOS with fast PMOS, so the first corner list put the hardest write
       and the worst bitline leakage on the easy skews.
     - serious
     - Corners fs_cold (fs, 1.20 V, -40 C) and sf_hot (sf, 1.80 V, 125 C).
     - Every row, at the locked corners.
   * - 5
     - With its gate at VDD, P1 leaks 0.76 uA from a WWL 250 mV above VDD at ff, 125 C, so the
       overshoot droops 30% in about 3 ns.
     - blocking
     - After the turn-off kick a small PMOS ties P1's gate to WWL. P1's WWL-side drain is shared
       by two fingers.
     - Row ``droop`` (``droop`` bench at ff_hot) and the P1 leakage sweep in the design notes.
   * - 6
     - Sixteen WBLs rising in 0.15 ns push 65 to 100 uA into the driven WWL at 1.80 V in
       collapse-only mode, a bump of 60 to 110 mV.
     - serious
     - Outside boost mode the data bitline rises through a weak pull-up only.
     - Row ``wwl_peak`` at 1.80 V.
   * - 7
     - The write-time budget left out the control stages, so the real chain at ss_cold is 5.0 to
       7.5 ns against the 6 ns limit.
     - serious
     - The budget is the full chain. LVT devices are allowed in the control, delays, predrivers and
       bitline drivers, never on the floating WWL or in the cell.
     - Row ``write_time``. ``boost`` prints each segment of the chain.
   * - 8
     - The 15 unselected row drivers load the row controls by 35 to 70 fF, so FLOAT would reach P1
       after the WBLs start to rise in silicon.
     - serious
     - ``row_load`` on WWL_EN, FLOAT, HDR_OFF and RWL_EN, and BL_EN taken from the loaded FLOAT net.
     - ``boost`` prints ``p1_gate_to_wbl_skew_ns`` (P1's gate at 90% to the first WBL at 10%).
   * - 9
     - Collapse-only writes were judged only at their easiest corner.
     - serious
     - Row ``patterns`` runs at 1.20, 1.51 and 1.80 V at every corner.
     - Row ``patterns``.
   * - 10
     - With T1 = 3 and T2 = 7 at ss_cold a stateless chain is still clearing when the next write
       starts.
     - serious
     - The run flag and stage resets of finding 1. The datasheet gives the code range that ends
       within the cycle at ss_cold.
     - ``make codes``: two back-to-back writes of opposite data and a read at ss_cold with
       T1 = 3 and T2 = 7.
   * - 11
     - The first bench plan did not fit CI time, on two cores above all.
     - blocking
     - The extracted core is simulated once through ``boost_row``'s layout key, ``mc`` is one write
       without read columns, each planted circuit fault aims at a row of one point, and a run table
       budgets the configurations.
     - The timed ``signoff run`` in the run table of the README.
   * - 12
     - A WWL wire estimate left beside an extracted row counts its wire twice and cuts the
       overshoot by about 20%.
     - serious
     - ``boost_row`` brings WWL, RWL and VVDD out as ports. Their estimates hang in
       ``ustboost.spice`` and go when the row is drawn.
     - Not yet run (the core is not drawn).
   * - 13
     - A fixed-capacitance boost model misses by 3.5 to 6.5% of VDD because the pass devices'
       coupling changes as they cut off.
     - serious
     - The model is the end-state charge balance on the floating WWL, with each term from block runs
       at the same corner and VDD.
     - Row ``model_overshoot``, not yet run (the model is not built).
   * - 14
     - The controller's timing at ss_n40C_1v28 does not cover 1.20 V, where gates are 1.4 to 1.8
       times slower.
     - serious
     - The flow script asks for a setup slack of at least 45% of the period at ss_n40C_1v28.
     - The ``flow`` bench, not yet run (the controller is not built).
   * - 15
     - A configuration of kind models cannot be of kind analog, so the binding rows would stay on
       the schematic.
     - minor
     - The layout key of ``boost_row`` goes in ``signoff/ustboost.toml``, and
       ``signoff/boost_row.toml`` keeps the drawn checks and ``core_overshoot``.
     - Not yet run (the core is not drawn).

Review of the delay line start
------------------------------

The slice starts the T2 delay line from BL_EN rather than from T1_DONE (see the design notes).
That change was reviewed in the same way, from the netlists and from ngspice runs of the slice
schematic at the corners, and gave the findings below. The end-of-write races that held are the WWL_EN and
BL_EN re-assertion (3 to 7 gate stages of margin) and FLOAT in boost mode (85 ps at ff_hot).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - In collapse-only mode with T1 = 0 and T2 = 0 at sf_hot and 1.80 V, the delay line resets
       T2_DONE about 3 gate stages before the replica resets T1_DONE, so HDR_OFF gives a second
       pulse after every write.
     - serious
     - RUN is kept in the FLOAT and HDR_OFF decode, so both stay low once the run flag clears.
     - ``make codes`` (``rw`` at sf_hot, 1.80 V, shortest codes) prints ``writeN_hdr_off_pulses``:
       2 before the fix, 1 after it.
   * - 17
     - With T1 = 3 and T2 = 7 at ss_cold and 1.20 V the data bitline falls 8.5 ns after the clock
       edge, but T2_DONE is still resetting at the next edge and the next WWL_EN comes 40 ps late
       (schematic, before the fix of row 16).
     - minor
     - None yet. The writes pass, and the code range that the datasheet gives must leave the
       whole reset, not only the bitline fall, inside the cycle.
     - ``make codes`` (``codes`` at ss_cold), 0 errors.

Second review of the plan
-------------------------

A second reading of the plan and the specification, with nothing simulated, gave the two cases
below. Each was then run on the slice schematic, and both held.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - Q came straight from the sense inverter, and the falling CLK edge that samples a read also
       starts the RBL precharge, so at a fast corner and 1.80 V a discharged bitline recovers and
       Q flips a few tenths of a nanosecond after the edge. A controller flop that sees the edge
       through its clock tree can take the precharged value.
     - serious
     - A latch in ``read_column`` holds Q from the fall of RWL_EN, one gate ahead of the
       precharge, until the next read. The pin table promises Q until the next read's rising edge.
     - Row ``read_hold`` (``rw`` prints ``readN_lost_bits``, the bits of Q that change between the
       falling edge and the next read, at every corner and supply). The controller's capture of Q
       is not yet run (the controller is not built).
   * - 19
     - HOLD closes the SEL latch of every row driver, but ``row_load`` carried no HOLD load, so the
       benches drove about 17 latches instead of 32 and showed a hold time short of the array.
     - serious
     - ``row_load`` has the HOLD and holdb gates of 15 SEL latches, and the HOLD wire estimate
       covers the rows as well as the columns. Setup and hold are measured with that load and
       given in the pin table.
     - Row ``input_hold`` (``latch`` with every source turning over 0.5 ns after the edge, every
       corner at 1.20 V, which at ss_cold puts the falling inputs about 1.0 ns after the edge at
       the pins) and ``make latch`` (setup and hold at ss_cold, tt and ff_hot). The
       controller's flow must take the hold time as its output hold requirement, not yet run.

Review of the first slice
-------------------------

The first slice met every row on the schematic at every corner, and was then read as a design
review reads a circuit: its netlists, benches and measurement code, and the waveforms of its runs
at tt and ss_cold. The cases below continue the numbering. Each one is now a test, a row or a
recorded run, and the figures name the run that gave them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - The overshoot was the highest WWL over the whole cycle, which is the glitch that N1's gate
       couples into the floating line at the restore, not the boost. At tt and 1.20 V
       (``boost``, schematic) it read 20.8% where the plateau during the boost was 18.3%, more
       than the model's 1.5% tolerance.
     - serious
     - ``overshoot_pct`` is the highest WWL from the first data WBL at 50% to T2_DONE at 50%
       (``rw`` ends it at HDR_OFF, ``core`` at FLOAT). ``peak_v`` stays the whole-cycle maximum,
       and ``boost`` prints the glitch above the plateau (``restore_glitch_pct``).
     - Measurement tests with a spike before, inside and after the window, and a window that
       never opens. At tt and 1.20 V the glitch is 2.2% of VDD on the extracted row and 5.0% on
       the schematic (``signoff sim`` on commit 4133318).
   * - 21
     - A third of every run was the DC operating point, where gmin stepping took 1,700 to 2,300
       Newton iterations over undefined latches, and CI took 31 to 47 minutes on 8 cores.
     - serious
     - Idle-state includes set every state node by ``.ic`` or ``.nodeset`` (25 to 54 iterations
       at every corner), ``wbl_driver`` went from 48 to 38 transistors and ``delay_line`` from
       168 to 138, and ``boost`` steps at 20 ps instead of 10 ps.
     - ``make opcheck`` (each bench against ngspice's own operating point at every corner) and
       the run table in the README.
   * - 22
     - Mode off and the reserved code (BOOST_EN alone) were never simulated. In mode off BL_EN
       rises with RUN and the delay line starts from BL_EN, so the WWL pulse is T2 alone.
     - serious
     - Bench ``modes``: a write and a read-back of opposite data in mode off, then the same in
       the reserved code, with the mode pins changed between cycles. The pulse of each code is
       given in the README.
     - Own rows ``mode_off`` and ``mode_reserved`` at every corner at 1.80 V, and the printed
       row ``mode_off_low_supply`` at 1.20 V.
   * - 23
     - Every bench held SEL high, so the row's select path with SEL low and its cells under
       swinging bitlines were never simulated.
     - serious
     - Bench ``unselected``: one write of opposite data on the columns with SEL low, printing the
       disturbed bits, the WWL bump and the VVDD dip.
     - Own row ``unselected_hold`` at ss_cold, ff_hot and sf_hot.
   * - 24
     - The write took 5.79 ns at ss_cold against 6 ns, and P1's gate was in place only 0.0006 ns
       before the first data WBL rose.
     - serious
     - BL_EN waits for FLOAT through two more inverters, HDR_OFF and the restore path are wider,
       and the delay line starts at BL_EN. On the schematic the write then took 5.24 ns with a
       skew of 0.14 to 0.26 ns. The first drawn row took 7.04 ns (WWL 97 fF against 42 fF), so
       the row was redrawn compactly with a larger kick device and header.
     - ``boost`` prints the chain and the skew at every point. Extracted row at ss_cold,
       1.20 V: 5.15 ns and 0.23 ns, and a skew of at least 0.116 ns at every boost point (CI run
       of commit 85a5ce9).
   * - 25
     - The write-path benches held the read bitlines with ideal sources.
     - moderate
     - Each RBL is held by the read column's precharge device on PCH_N (``droop`` and ``core``
       hold its gate low).
     - ``boost`` at tt, 1.20 V on the schematic gave the same peak within 0.01% of VDD.
   * - 26
     - The kick device and P1's gate transmission gate leak from the boosted gate, and droop was
       14.9% at ff_hot.
     - minor
     - No change. The extracted row droops less than the schematic because of its larger WWL
       capacitance.
     - Row ``droop`` (11.6% on the extracted row at ff_hot, 1.50 V, CI run of commit 85a5ce9).

Review of the drawn slice, its model and its controller
-------------------------------------------------------

The slice with its drawn and extracted row, its model and its controller was read again as a
whole: the driver and the row's layout with one extracted ``boost`` run at fs_cold and 1.80 V,
the model's equations and code, the controller with its flow and co-simulation, and a fresh
clone run as a new user runs it. Findings 27 to 34 concern the model and the controller and are
the next piece of work. Findings 35 to 39 concern the driver, the layout and the first command,
and are closed by the tests and runs named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - The model's boost reduces to the charge of the ideal source in the run of the very write
       it is compared with, so its agreement with the transistors shows nothing about its
       equation.
     - blocking
     - Next piece of work: parts from separable block runs (the row's capacitance with its
       bitlines held low, one column's flip and hold charge, P1's release on a fixed load), the
       16-bit word composed by the equation.
     - Not yet run.
   * - 28
     - Fixture constants of the model (the BL_EN launch threshold and resistor) were chosen by
       the overshoot error they gave.
     - serious
     - Next piece of work: each constant from a block run of the slice's own timing at the
       corner, fixed before any comparison and listed with its source.
     - Not yet run.
   * - 29
     - Each Vmin below 1.20 V is extrapolated from 1.20 V, where the model's own row run at the
       printed Vmin does not complete.
     - serious
     - Next piece of work: block runs on a supply grid that brackets each Vmin, down to where
       the slice no longer writes in its cycle. Supplies under 1.20 V are outside the specified
       range.
     - Not yet run.
   * - 30
     - The write criterion is a DC trip level under a held VVDD, and 48 cells leave the 5-sigma
       point uncertain by tens of millivolts.
     - serious
     - Next piece of work: a dynamic criterion within T2 under the row's own VVDD, and sigma
       with its 95% interval.
     - Not yet run.
   * - 31
     - The controller's slow-corner figure comes from an input port with an optimistic input
       delay, and the mode and code register's enable loops miss at 1.20 V.
     - serious
     - Next piece of work: input delays from the core's real launch time, inputs registered,
       no loop through a hold mux, the 45% reserve or a 1.82 derate kept.
     - Not yet run. Row ``logic_setup_slack`` stays in ``signoff/pending``.
   * - 32
     - The hold repair inserts about 100 buffers from the fast corner's earliest arrivals
       against the slow corner's clock tree, and costs the read paths their setup.
     - serious
     - Next piece of work: each corner's own earliest arrivals in the repair.
     - Not yet run.
   * - 33
     - The slice-pin hold taken by the flow and the testbench (0.25 ns) is below a hold known
       to fail (0.31 ns at sf_hot and 1.20 V).
     - serious
     - Next piece of work: the hold swept at sf_hot, ff_hot and the fast, cold crossing, and the
       flow's minimum output delay set from the worst plus a clock-skew allowance.
     - Not yet run.
   * - 34
     - The co-simulation carries constant delays copied into its code and samples Q exactly at
       the edge.
     - moderate
     - Next piece of work: delays read from the flow's timing output for each pin group and
       corner, and Q sampled at the edge less the controller's own setup.
     - Not yet run.
   * - 35
     - P1 and N1 conducted together for about 0.2 ns at every restore in collapse-only and off
       modes, and at fs_cold and 1.80 V the header came back while WWL was still at VDD.
     - serious
     - N1's gate rises only through XBP2, whose gate is P1's gate sensed by an inverter, so N1
       turns on once P1's gate is high. The predriver is pulled up by en in every mode, and the
       header's pull-down passes through XRN2 on N1's gate, so VVDD recovers after WWL is low.
     - ``boost`` prints ``p1_n1_overlap_ns`` for each write (0 ns at fs_cold, ss_cold, ff_hot and
       tt at 1.80 V and at ss_cold and tt at 1.20 V on the extracted row, ``signoff sim`` on
       commit cbac22f), and row ``wwl_peak`` holds peak_v at 1.80 V (1.833 V at fs_cold, the
       same runs). Measurement tests in ``tests/test_driver_figures.py``.
   * - 36
     - N1's gate reached 2.02 V at fs_cold and 1.80 V at the start of every write (schematic),
       above the 1.90 V oxide limit, from the channel charge of the en device next to it.
     - serious
     - The en device of N1's gate pull-up sits at the rail and its pull-down is 2 um. On the
       drawn row the row enable's met3 wire lifted the predriver to 1.900 V, so the enable runs
       away from PREDRIVE's wire.
     - Own row ``gate_peak`` (at most 1.90 V at every corner at 1.20, 1.50 and 1.80 V). The
       planted fault ``n1_pullup_order`` puts the stack back in its old order and lifts N1's gate
       to 1.963 V at fs_cold and 1.80 V (schematic); the row catches it.
   * - 37
     - The driver was 15.65 um tall against the cell's 6.38 um, so the row did not tile, and the
       cell (22.87 um2) was larger than the kit's flip-flop.
     - serious
     - The cell is redrawn at 3.475 x 3.40 um (11.8 um2) under the same logic rules, with
       symmetric pass devices and Q and QB wire within 6%. The driver is drawn on the 3.40 um
       pitch (50.48 um wide, wider than the 28 um aimed at), and ``layout/rf_array.py`` stacks
       16 rows mirrored in pairs.
     - ``signoff/rf_array.toml``: DRC, LVS and row ``array_write`` on the extracted array at
       ss_cold and sf_hot. The README gives the areas and the area a bit against the kit's
       flip-flop and latch.
   * - 38
     - The slice hung 5 fF on each bitline for the other 15 rows, a third of their drawn wire.
     - serious
     - Each bitline carries the extracted array's wire a row times 15 (10.7, 11.1 and 11.2 fF on
       WBL, WBLX and RBL), and the row controls the wire of the array's 54.4 um height, each
       estimate with its source beside it.
     - Row ``array_wbl_wire`` prints the wire a row. ``rw``, ``modes`` and ``boost`` run with
       the new loads in CI.
   * - 39
     - ``make sim`` stopped on a fresh clone because the GDS was not there.
     - serious
     - ``make sim`` draws the row and the array first (``make gds``), and ``.ci/run`` runs
       ``make sim`` on its clean checkout before ``make check``.
     - ``.ci/run``.
