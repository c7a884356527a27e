Design notes
============

Each entry is a failure met while the slice was designed, with its cause and its fix. Figures
are from the schematic, at the bench and corner named.

Float ended before the bitlines rose
------------------------------------

In the first wiring of the slice the delay line started from T1_DONE, as FLOAT does. At tt and
1.20 V (``boost``) T2_DONE came 0.43 ns after FLOAT, while the data WBL crossed 50% 1.2 ns after
FLOAT, because the loaded FLOAT net, the two delay inverters before BL_EN and the bitline driver
together take longer than the shortest T2. The WWL was restored before any bitline coupled into
it, so the writes passed with no boost at all. The delay line now starts from BL_EN, so T2 times
the boost window itself in every mode, and the same run gave 22.8% of overshoot.

Header pulse after a collapse-only write
----------------------------------------

Once the delay line started from BL_EN, the end of a write became a race. T2_END drops BL_EN, the
delay line resets and T2_DONE falls, while RUN clears and the replica resets T1_DONE. FLOAT and
HDR_OFF were decoded from T1_DONE and T2_DONE alone, so in collapse-only mode with the shortest
codes at sf_hot and 1.80 V (``rw`` with T1 = 0 and T2 = 0) HDR_OFF gave a second pulse after
every write. RUN is now kept in both decodes, and the same run gives one pulse a write.

Input changed before the latches closed
---------------------------------------

The benches first changed each input 0.6 ns after the source edge of CLK. At ss_cold and 1.20 V
the buffered CLK reached the slice 0.9 ns after its source edge, and HOLD rose 0.8 ns after that,
so bit 0 latched the data of the next cycle and its write failed. The benches now change inputs
1.0 ns after the clock edge at every corner, and the control is sized to bring the hold time
(CLK to HOLD) under that at ss_cold.

Partial last cycle in the benches
---------------------------------

A free-running CLK source started a seventh cycle just before the end of the ``rw`` run, and the
post-processing rightly refused a cycle cut short. Each bench now gives the clock source its
number of pulses.

Cells slow to recover after the float
-------------------------------------

With a 1 um header the boosted write at ss_cold and 1.20 V (``boost``) took 7.06 ns against the
6 ns limit. The WWL was back low 4.6 ns after the clock edge, but the rising cell node then took
2.6 ns to climb from 0.58 V to 90% of VDD, because the cell supply recovers through the header
and a standard PMOS has little overdrive there. The header only decides the supply during the
first part of the write, since it is released for the float, so it was widened. At 2, 3 and 4 um
the same run gave 6.13, 5.82 and 5.66 ns, and 4 um was kept. The write energy at tt and 1.50 V
(``rw``) stayed at 4.54 pJ.

Row controls too heavy
----------------------

The first row driver loaded WWL_EN by 10.6 fF and FLOAT by 13.7 fF, and its kick gate switched in
all 15 unselected rows. With 16 rows that is about 170 and 220 fF, which made CLK to the P1 gate
1.03 ns at tt and 1.20 V and put 2.36 pJ of the 5.95 pJ write (``rw`` at tt, 1.50 V) into
``write_control``, against the 6 pJ limit. Each control is now gated by the latched SEL in a small
first gate inside the row driver, and the kick only switches in the selected row. Each driver now
loads every control by 1.9 to 2.9 fF (schematic, tt, 1.50 V), and in the CI run of commit 8bc3c6a
CLK to the P1 gate took 0.75 ns (``boost`` at tt, 1.20 V) and the write 4.58 pJ (``rw`` at tt,
1.50 V).

Bench drivers for the row controls
----------------------------------

The ``droop`` bench drives the row controls itself. Through ``sky130_fd_sc_hd__buf_2`` the FLOAT
net, loaded by ``row_load``, took 1.4 ns to rise at ff_hot, so the bitlines rose before P1 was
off. The bench now drives the nets that ``write_control`` drives in the slice through
``sky130_fd_sc_hd__buf_16``.

Model bins of wide fingers
--------------------------

NMOS fingers of 3.0 and 3.5 um width stopped ngspice at ff with no valid model bin, so N1 uses
fingers of 2.5 um.

Bench time-outs in CI
---------------------

The first CI run of the slice failed on time-outs. The decks did not set ``num_threads``, so every
ngspice run opened as many threads as the machine has cores while eight runs shared them, and
``rw`` took more than its 5-minute time-out and the rows had no values. Each deck now sets
``num_threads=1``, and the step limit of each bench follows what it measures. ``rw``, ``mc`` and
``codes`` take 50 ps steps with ``trtol=1``, and ``droop`` 20 ps. At tt and 1.50 V (``rw``) the
50 ps step gave 21.9% of overshoot against 22.4% at 5 ps, because the whole-cycle peak was then a
50 ps glitch when N1 turns on, so ``boost`` kept 10 ps until the overshoot became the plateau
before the restore (see the review of the first slice in the design review). ``boost`` runs on
the write path alone, as ``mc`` does, and the Q pins of ``rw`` are loaded by 5 fF each instead of
a buffer.

Read data lost at the falling edge
----------------------------------

Q came straight from the sense inverter, so the falling CLK edge that samples a read also
started the precharge that destroys it, and a discharged RBL recovered a few tenths of a
nanosecond later. A controller flop clocked through its clock tree could take the precharged
value. ``read_column`` now holds Q in a latch that is open while RWL_EN is high and closes as
RWL_EN falls, one gate ahead of the precharge, so Q keeps the read data until the next read.
The first latch had an always-on weak feedback inverter (0.42/1 um). At tt and 1.20 and 1.50 V
(``rw``) the sense inverter could only pull the latch node to 0.65 V through the pass gate, so
every 1 read back as 0 (24 errors). The feedback is now clocked off while the latch is open,
and the same runs gave 0 errors, with no bit lost before the next read.

HOLD without the other rows
---------------------------

HOLD closes the SEL latch of every row driver, but ``row_load`` first carried only WWL_EN, FLOAT,
HDR_OFF and RWL_EN, so the benches drove HOLD into 16 column latches and one row latch, and the
hold time that they showed was short of the real array. ``row_load`` now has the HOLD and holdb
gates of 15 SEL latches, and the HOLD wire estimate covers 16 rows as well as 16 columns
(21 fF).

Code range run judged on a foreign row
--------------------------------------

``make codes`` ran its collapse-only case on ``rw`` at sf_hot and 1.80 V, and ``signoff sim``
judged every row of ``rw`` there, so the target failed on ``write_energy`` (6.54 pJ), a row that
the specification sets at tt and 1.50 V only, although the writes and reads had 0 errors. The case
now runs on ``codes``, which no row uses: two writes of opposite data and a read with T1 = 0 and
T2 = 0.
