ustboost datasheet
==================

ustboost is the write path and column periphery of a 16-word by 16-bit 8T SRAM register file on
SKY130. It lifts the selected write wordline (WWL) above VDD by capacitive coupling from the write
bitlines, with no charge pump and no level shifter, and lets the selected row's cell supply
collapse during the write. It runs from the core supply, 1.20 to 1.80 V, from -40 to 125 C, with a
10 ns clock. The slice is hand-written SPICE on the PDK's 1.8 V devices, the row driver with its
header and 16 cells (``boost_row``) is drawn, and the register-file controller
``rtl/ustboost_ctrl.sv`` is SystemVerilog for ``sky130_fd_sc_hd``.

Every figure below names its source. "Extracted" means the slice with ``boost_row`` as Magic
extracted it (capacitance only) and the other blocks as schematics with wire estimates. "Model"
means the Python model in ``model/``. "Flow" means OpenSTA on the routed controller.

Operation
---------

A write starts at the rising CLK edge. The row driver pulls WWL to VDD while both write bitlines
are held low, so the selected cells start to pull their own supply (VVDD) down against the row's
header. After T1 the driver floats WWL, with P1's gate tied to WWL, and releases the header. One
bitline per bit then rises and its coupling through the cells' pass devices lifts the floating
WWL above VDD. After T2 the driver pulls WWL low and turns the header back on, the cells
regenerate, and both bitlines return low. The write is self-timed and ends before the next rising
edge. A read precharges the read bitline while CLK is low, raises RWL while CLK is high, and Q is
valid at the falling edge when CLK is high for half the period. At ss_cold and 1.20 V a shorter
high phase leaves bits that read 1 low at the falling edge.

.. figure:: modes_tt_1v2.png

   A write of 0xAAAA over 0x5555 in each mode at tt and 1.20 V (``make datasheet``, ``mc`` bench,
   extracted). Above: WWL and bit 0's bitlines. Below: VVDD and bit 0's cell nodes.

Modes
-----

The mode pins are latched with the other inputs, so the mode can change between any two cycles.
Use boost mode up to 1.50 V and collapse-only mode above it. Boost above 1.50 V can take WWL past
the 1.90 V that the specification allows. Collapse-only mode misses the specification's write time
at ss_cold and 1.20 V, so write MODE 10 (boost) after reset at supplies up to 1.50 V.

.. list-table::
   :header-rows: 1

   * - BOOST_EN
     - SIC_EN
     - Mode
     - WWL pulse of a write
   * - 1
     - 1
     - boost
     - Driven to VDD for T1, then floated for T2 while the data bitline rises through its strong
       pull-up and lifts it. The header is off from T1 to the end of T2.
   * - 0
     - 1
     - collapse-only
     - Driven to VDD for T1 + T2. The header is off from T1, and the data bitline rises at T1
       through its weak pull-up.
   * - 0
     - 0
     - off
     - Driven to VDD for T2 alone. The header stays on.
   * - 1
     - 0
     - reserved
     - Acts as off.

The row header is one PMOS of 16 um at minimum length for the row's 16 cells, so each cell has
1 um of header against its own 0.42 um pull-ups. It is sized for the cells' recovery after the
write, which sets the write time, and not as a weak header that the cells pull down while it is
on. The collapse comes from turning the header off from T1 to the end of T2 in boost and
collapse-only modes. In mode off the header stays on. The header comes back only after N1 has
pulled WWL low, so the written cells regenerate with their pass devices off.

Slice pins
----------

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - Core supply, 1.20 to 1.80 V
   * - CLK
     - input
     - 10 ns period, high for half of it
   * - WE, RE
     - input
     - Write or read cycle, latched at the rising edge
   * - SEL
     - input
     - The row's decoded select, latched at the rising edge
   * - D[15:0]
     - input
     - Write data, latched at the rising edge
   * - Q[15:0]
     - output
     - Read data, valid at the falling edge of a read cycle when CLK is high for half the period,
       and held until the next read. At ss_cold and 1.20 V a shorter high phase leaves bits that
       read 1 low at the falling edge
   * - BOOST_EN, SIC_EN
     - input
     - Mode, latched at the rising edge
   * - T1[1:0], T2[2:0]
     - input
     - Delay codes, static, default T1 = 1 and T2 = 3

Every input must settle 0.3 ns before the rising edge. It must hold for 0.5 ns after it at
1.20 V, and for 0.25 ns at 1.50 V and above. The measured times come from ``make latch`` (commit
4133318, extracted), with each input driven by ``sky130_fd_sc_hd__buf_2``. Hold was swept only at
the three points below. At sf_hot and 1.20 V a WE that changed 0.31 ns after the edge started a
spurious write in a co-simulation run, so the slice needs more than 0.31 ns there.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD
     - Setup
     - Hold
   * - ss_cold
     - 1.20 V
     - 0.29 ns
     - 0.34 ns
   * - tt
     - 1.50 V
     - under 0.06 ns
     - 0.17 ns
   * - ff_hot
     - 1.80 V
     - under 0.09 ns
     - 0.14 ns

Q settles 4.8 ns after the rising edge of a read at ss_cold and 1.20 V, and changes no earlier
than 0.54 ns after the rising edge of the next read at ff_hot and 1.80 V (``rw``, commit c52f94c,
extracted).

Delay codes
-----------

T1 adds 0 to 3 unit delays to the replica of the WWL rise, and T2 selects one of eight taps of the
delay line. Every bench at every corner uses the default pair T1 = 1 and T2 = 3, because offsets
and margins are untrimmed. A write, with its run flag and every delay output back low, must end
before the next rising edge. The table gives the time left to that edge at ss_cold and 1.20 V,
the slowest point (``make codes`` on the design of commit 24a1668, two writes of opposite data and
a read, extracted).

.. list-table::
   :header-rows: 1

   * - T1
     - T2
     - T1 + T2
     - Time left to the next edge
   * - 1
     - 3
     - 4 (default)
     - 1.13 ns
   * - 3
     - 4
     - 7
     - 0.52 ns
   * - 2
     - 5
     - 7
     - 0.35 ns
   * - 1
     - 6
     - 7
     - 0.47 ns
   * - 0
     - 7
     - 7
     - 0.38 ns
   * - 3
     - 5
     - 8
     - 0.14 ns
   * - 2
     - 6
     - 8
     - 0.28 ns
   * - 1
     - 7
     - 8
     - 0.14 ns
   * - 3
     - 6
     - 9
     - 0.05 ns
   * - 3
     - 7
     - 10
     - T2_DONE still high at the edge
   * - 2
     - 7
     - 9
     - T2_DONE still high at the edge

Keep T1 + T2 at 7 or less. In boost mode keep T1 at 1 or more. With T1 = 0 the overshoot falls
below the specification's 8% at ss_cold and 1.20 V. A pair that adds up to 8 still ends inside the
cycle at ss_cold, with 0.14 to 0.28 ns to spare, and a pair that adds up to 9 or more does not.
The writes and reads gave no errors at every pair that was run. The shortest pair, T1 = 0 and
T2 = 0, was run in collapse-only mode at sf_hot and 1.80 V and gave no errors.

Register-file controller
------------------------

``rtl/ustboost_ctrl.sv`` runs the slice from the register file's access port. An access sampled
at a rising edge is launched to the slice pins at that edge, and the slice latches it at the next
one, so the slice's input latches hold every input for the whole cycle. Every slice pin comes
straight from a flop. A write has priority over a read in the same cycle. With no access, WE, RE
and every select are low. Q is captured two edges after the read was sampled, and ``read_valid``
is high for that one cycle. Before the first read after reset, ``read_data`` shows the level at
which the slice's Q latches came up. The mode and code register loads at an edge with
``config_write``. ``rst_n`` is asynchronous and holds every row select, WE and RE low, and its
release passes a two-flop synchroniser, so the first access is sampled at the third rising edge
after release.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function (edge n samples the access)
   * - ``clk``
     - input
     - 1
     - 10 ns clock, shared with the slice's CLK
   * - ``rst_n``
     - input
     - 1
     - Asynchronous reset, active low. Forces the selects, WE, RE, ``read_valid`` and
       ``read_data`` low, and the register to mode 01, T1 = 1 and T2 = 3. Collapse-only mode
       misses the specification's write time at ss_cold and 1.20 V, so write MODE 10 (boost)
       after reset at supplies up to 1.50 V
   * - ``access_write``, ``access_read``
     - input
     - 1 each
     - Sampled at edge n
   * - ``address``
     - input
     - 4
     - Row, sampled at edge n
   * - ``write_data``
     - input
     - 16
     - Sampled at edge n
   * - ``read_data``
     - output
     - 16
     - Q captured at edge n+2
   * - ``read_valid``
     - output
     - 1
     - High for the cycle after edge n+2
   * - ``config_write``
     - input
     - 1
     - Loads the mode and the codes at edge n
   * - ``config_mode``, ``config_t1``, ``config_t2``
     - input
     - 2, 2, 3
     - MODE 00 off, 01 and 11 collapse-only, 10 boost
   * - ``slice_we``, ``slice_re``, ``slice_sel``
     - output
     - 1, 1, 16
     - Launched at edge n and latched by the slice at n+1. ``slice_sel`` is the one-hot row select
   * - ``slice_d``
     - output
     - 16
     - Write data in a write cycle, zero otherwise
   * - ``slice_boost_en``, ``slice_sic_en``, ``slice_t1``, ``slice_t2``
     - output
     - 1, 1, 2, 3
     - From the mode and code register
   * - ``slice_q``
     - input
     - 16
     - From the slice's Q pins

The flow script ``scripts/flow.py`` (``make flow``) runs the PDK's stock OpenROAD flow for
``sky130hd`` with the slow (``ss_n40C_1v28``) and fast (``ff_n40C_1v95``) Liberty and a 5% derate
on both. The slice pins are constrained by the slice's 0.3 ns setup and by a 0.25 ns hold at the
fast corner, and the timing after routing holds them to 0.5 ns at the slow one. Q is taken valid
6.0 ns after the edge that latched the read and stable until 0.4 ns after the next (1.5 ns at the
slow corner). The slow Liberty is at 1.28 V and the slice runs down to 1.20 V, where the same
cells are 1.72 times slower in ngspice (``make controller-path``), so the flow asks for 45% of the
period as setup slack at the slow corner, and 45% of the 4.0 ns that Q leaves on the read paths.

.. list-table::
   :header-rows: 1

   * - Flow figure (commit c07f87d and later, routed with a fixed seed)
     - Value
   * - Setup slack at the slow corner, controller's own paths / paths from Q
     - 3.89 / 1.75 ns
   * - Setup slack at the fast corner
     - 3.91 ns
   * - Setup figure with the reserve (4.5 ns, and 1.8 ns on paths from Q)
     - -0.61 ns, not met
   * - Hold slack at the slow / fast corner
     - 0.40 / 0.16 ns
   * - Detailed-route violations
     - 0
   * - Slice pins' clock to output: slow latest / fast earliest / slow earliest
     - 4.95 / 0.47 / 3.80 ns
   * - Cells, cell area, die
     - 313, 2,890 um2, 6,624 um2

Every slice pin keeps the setup reserve. The mode and code register's enable loops keep 3.89 to
3.99 ns, 0.5 to 0.6 ns short of it, so at ss, -40 C and 1.20 V a write to that register can come
too late for the 10 ns cycle. Write the register at a supply of 1.28 V or more, or with the
clock slowed, until this is closed.

Results
-------

The table comes from ``.ci/run`` on a clean clone of commit 0ceaa73 (``make sim`` and ``make
check``, so ``signoff run`` on the three configurations), with the row drawn on the 3.40 um pitch
and the other rows' wire taken from the extracted array. Each row is judged at every corner (tt, ss_cold, ff_hot,
fs_cold, sf_hot) unless it names fewer, and the worst value is given with the point where it
occurs. Boost mode is used up to 1.50 V and collapse-only mode above it.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Source
   * - Three patterns written and read back
     - 0 bits
     - 0 bits
     - every corner, 1.20, 1.51 and 1.80 V
     - extracted
   * - WWL overshoot, boost mode, worst pattern
     - at least 8% of VDD
     - 11.98%
     - fs_cold, 1.20 V
     - extracted
   * - Peak WWL
     - at most 1.90 V
     - 1.838 V
     - ss_cold, 1.80 V
     - extracted
   * - Overshoot lost over 10 ns, droop bench with the bitlines launched 1 ns after FLOAT (in the
       slice they follow FLOAT more closely, and more of the first peak is lost)
     - under 30%
     - 9.2%
     - ff_hot, 1.50 V
     - extracted
   * - Bits not written in 40 mismatch samples
     - 0 bits
     - 0 bits
     - ss_cold, 1.20 V
     - extracted
   * - Write time, edge to cell nodes at 90% with WWL low
     - at most 6 ns
     - 5.71 ns
     - ss_cold, 1.20 V
     - extracted
   * - Energy of a 16-bit write
     - at most 6 pJ
     - 5.64 pJ
     - tt, 1.50 V
     - extracted
   * - Model against transistors on overshoot
     - within 1.5% of VDD
     - 3.52% of VDD (not met)
     - ff_hot, 1.50 V
     - model and extracted
   * - Write Vmin gain of boost against mode off (printed)
     - at least 50 mV
     - 220 mV
     - sf_hot, 1.20 V
     - model
   * - Write Vmin of a 4 KB array, boost mode (printed)
     - at most 1.15 V
     - 1.074 V
     - fs_cold, 1.20 V
     - model
   * - Read bits lost before the next read
     - 0 bits
     - 0 bits
     - every corner, 1.20, 1.51 and 1.80 V
     - extracted
   * - Bits lost with inputs turning over 0.5 ns after the edge at their sources
     - 0 bits
     - 0 bits
     - every corner, 1.20 V
     - extracted
   * - Read-back errors in mode off and with BOOST_EN alone
     - 0 bits
     - 0 bits
     - every corner, 1.80 V (and printed at 1.20 V, 0 bits)
     - extracted
   * - Bits of an unselected row disturbed by a write on its columns
     - 0 bits
     - 0 bits
     - ss_cold, ff_hot, sf_hot
     - extracted
   * - Read-back errors with the controller's RTL through d_cosim
     - 0 bits
     - 0 bits
     - every corner, 1.20 V
     - extracted and RTL
   * - Controller testbench failures and unknown outputs after reset
     - 0
     - 0 and 0
     - Icarus
     - RTL
   * - Controller setup slack with the reserve, hold slack, route violations
     - 0, 0, 0
     - -0.61 ns (not met), 0.16 ns, 0
     - slow and fast Liberty
     - flow
   * - Overshoot of ``boost_row`` alone
     - at least 8% of VDD
     - 11.41%
     - fs_cold, 1.20 V
     - extracted
   * - Highest voltage on a gate node of the driver
     - at most 1.90 V
     - 1.874 V
     - fs_cold, 1.80 V
     - extracted
   * - Array write: read-back errors and bits disturbed in the other 15 rows
     - 0 bits
     - 0 bits
     - ss_cold, sf_hot
     - extracted array

The setup row of the controller and the model's agreement with the transistors on the new row are the rows not met (see the controller above, and the README). ``boost_row``
passes its own checks in the same run: zero DRC errors in the KLayout deck and in Magic's full
rules, and an LVS match. Four planted faults are caught there: a gate contact left out of the
layout (LVS), the kick device's gate on the tie gate's output (droop, 99.9%), the WBLX strong
pull-up's gate on the WBL half's strong gate (write energy), and the row decode off by one
(controller testbench). A fifth, the tie device's gate on the delayed float, is not caught by any
row and stays listed in ``signoff/pending``.

.. figure:: overshoot_vs_vdd.png

   WWL overshoot in boost mode against VDD at each corner, worst of four patterns (``boost``,
   extracted, in the CI run named in the table above).

Model
-----

The model in ``model/`` solves the end-state charge balance on the floating WWL for its boosted
level, from row runs of the extracted ``boost_row`` with its bitline drivers and loads at the same
corner and supply, and takes each cell's trip level under the PDK's mismatch models from 48 cells
with a fixed seed. The README describes its equations and limits. On the present row it misses
the specification's 1.5% (3.52% of VDD at ff_hot and 1.50 V, see Results). The Vmin table below
comes from the CI run of commit c6faae5, on the previous row.

.. list-table::
   :header-rows: 1

   * - Corner
     - Write Vmin, mode off
     - Write Vmin, boost (4 KB, 99% yield)
     - Gain
   * - tt
     - 1.146 V
     - 0.854 V
     - 292 mV
   * - ss_cold
     - 1.237 V
     - 1.005 V
     - 232 mV
   * - ff_hot
     - 1.085 V
     - 0.714 V
     - 370 mV
   * - fs_cold
     - 1.381 V
     - 1.026 V
     - 355 mV
   * - sf_hot
     - 0.909 V
     - 0.667 V
     - 243 mV

A 4 KB array (32,768 bits) at 99% yield needs a bit failure probability of 3.07e-7, a margin of
4.99 sigma. Note that the boost-mode Vmin below 1.20 V assumes the same overshoot and collapse, as
shares of VDD, as at 1.20 V, so it is optimistic. In mode off the Vmin lies above 1.20 V at
ss_cold and fs_cold, so use boost mode at the bottom of the supply range.

.. figure:: model_failure_tt.png

   The model's bit write-failure probability against VDD at tt (``model`` at tt and 1.20 V in the
   CI run of commit c6faae5). Collapse-only mode is run at the bench's own supply alone.

Power
-----

A 16-bit write draws 5.27 pJ from VDD at tt and 1.50 V (``rw``, worst of three patterns, CI run
of commit c6faae5). The idle currents below come from the bench ``idle`` (``make datasheet`` on
commit c6faae5): the slice starts at its idle state, the clock stays low for 60 ns, and the
standby current is the mean over the last 10 ns of that, then two clock cycles with no access give
the clocked idle current. Both include the 15 unselected rows' devices on the bitlines and row
controls.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD
     - Standby, clock stopped
     - Clock running, no access
   * - ss_cold
     - 1.20 V
     - under 0.1 uA (-0.05 uA read)
     - 25.4 uA
   * - tt
     - 1.50 V
     - 0.18 uA
     - 36.0 uA
   * - ff_hot
     - 1.80 V
     - 99.6 uA
     - 162.8 uA
   * - sf_hot
     - 1.80 V
     - 2.6 uA
     - 57.4 uA

The standby window ends at the CLK pin's mid-rail crossing and takes in the clock edge, so the
column reads low.

Power-up
--------

The design holds no feedback amplifier and no self-biased block, so no stability or start-up
analysis applies. The state that matters at power-up is the write control's run flag, which only
a rising CLK edge can set and which clears itself at the end of the sequence, the input latches,
which follow their inputs while CLK is low, and the Q latches and cells, which come up at either
rail. The controller holds every row select low while its reset is asserted.

Area
----

.. list-table::
   :header-rows: 1

   * - Part
     - Size
     - Area
   * - ``bitcell``
     - 3.475 x 3.40 um
     - 11.8 um2
   * - ``wwl_driver`` with header and RWL buffer
     - 50.48 x 3.40 um
     - 171.6 um2
   * - ``boost_row`` (drawn)
     - 106.08 x 3.40 um
     - 360.7 um2
   * - ``rf_array``, 16 rows (drawn)
     - 107.43 x 54.40 um
     - 5,844 um2, 22.8 um2 a bit
   * - ``ustboost_ctrl`` (routed, ``sky130_fd_sc_hd``)
     - 313 cells
     - 2,890 um2 of cells in a 6,624 um2 die

The array takes 22.8 um2 a bit, against 20.0 um2 for the kit's flip-flop ``sky130_fd_sc_hd__dfxtp_1``
and 15.0 um2 for its latch ``sky130_fd_sc_hd__dlxtp_1``, because the row drivers take 47% of it. The
other blocks of the slice are not drawn, so their area is not given.

.. figure:: boost_row_layout.png

   ``boost_row``: the row driver with its header at the left and 16 cells (``make layout``).

.. figure:: rf_array_layout.png

   ``rf_array``: 16 rows mirrored in pairs (``make layout``).

What was not run
----------------

Only ``boost_row`` and ``rf_array`` are drawn. The other blocks are simulated as schematics with
estimated wire loads, and their layout, the placement of the slice and the wires between blocks are not part of
this design. The noise of the clocked circuit was not estimated. The cells use ordinary logic
rules, and the read and write margins are from simulation only.
