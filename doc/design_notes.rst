Design notes
============

Each entry is a failure met while the slice was designed, with its cause and its fix. Figures
are from the schematic, at the bench and corner named, unless an entry names the extracted row.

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

Operating point of the benches
------------------------------

The benches started the operating point from 0 V on every node, so Newton's first pass failed at
1.20 V and dynamic gmin stepping took 1,700 to 2,300 iterations, a third to a half of each run
(``boost`` at tt, 1.20 V: 56 of 186 s). At tt and 1.20 V that point also left the 16 Q latches of
``read_column`` at 0.69 V. They drew 8.5 uA until the first read, which added 0.1 pJ to the first
write's energy in ``rw`` (2.99 instead of 2.89 pJ). Each circuit now has an idle-state include
(``benches/idle_slice.inc``, ``idle_write_path.inc`` and ``idle_row.inc``). The run flag and the
Q latches are forced by ``.ic``, and the open input latches, the SEL latch, the D latches and the
control nets are guessed by ``.nodeset`` from the input levels that the bench sets at 0 s. With
those alone the first pass still failed at ss_cold and 1.20 V (293 iterations), until the
control's gate stacks were guessed too. The point now takes 25 to 54 iterations at every corner,
and ``make opcheck`` compares each bench with the same deck left to ngspice's own point.

Bitline driver
--------------

``wbl_driver`` had 48 transistors, 768 of the slice's 1,872. It now has 38. The latch node drives
the enable gates directly, each side's enable gate is one NAND3 of BL_EN, PREB and the data with
BL_EN next to the output, and the strong pull-up's gate is passed from the enable gate through a
transmission gate in boost mode and held high by a PMOS otherwise. The output devices keep their
sizes. The first version kept the BL_EN device at 1.1 um and its pull-up at 0.84 um, and the
boosted WBL edge came 16 to 19 ps late (tt and ss, -40 C, 1.20 V, driver alone), because the
strong gate now discharges through the enable gate. A BL_EN device of 1.2 um and a pull-up of
0.7 um put the edge within 14 ps of the old driver with the same gate width on BL_EN.

Step of the boost bench
-----------------------

At 50 ps with ``trtol=1`` the write time of ``boost`` came 19 ps (tt) and 26 ps (ss_cold) late at
1.20 V against a 10 ps run, so the bench takes 20 ps, where the write time moves by 5 ps and the
plateau by less than 0.1% of VDD. The whole-cycle peak reads 2.3 to 3.0 mV lower than at 10 ps at
1.50 and 1.80 V on the schematic, where the restore glitch is a 50 ps spike. That is an optimistic
error of about 4% of the margin to 1.90 V, and it is kept in mind when the peak is read.

Bitlines rising before the float was in place
---------------------------------------------

After the row's select latch and control gates moved into ``row_select``, P1's gate reached 90%
of VDD 0.017 ns after the first data WBL reached 10% at ss_cold and 1.20 V (``boost``,
schematic), and the margin was 0.06 to 0.10 ns at the other boost points. BL_EN was decoded from
FLOAT in two LVT stages of ``write_control``, while the row lifts P1's gate through its control
gates and a standard-Vt kick device, which is slowest at ss and cold. BL_EN now takes FLOAT
through two more inverters. With a standard-Vt pull-up in the second one the skew was 0.17 ns at
ss_cold but only 0.10 ns at ff_hot and 1.50 V, because that stage is three times faster there. A
weak LVT pull-up (0.42/0.35) keeps more of the delay at the fast corners, and the skew on the
schematic is now 0.14 to 0.26 ns at every boost point.

Cells waiting for the header
----------------------------

The boosted write at ss_cold and 1.20 V took 5.80 ns on the schematic, against the 5.4 ns that
it had to meet before the core was drawn. HDR_OFF fell 0.9 ns after T2_DONE, because its release
device (0.84/0.35) drove the whole output inverter of HDR_OFF, so the header came back 0.4 ns
after N1 had turned on and the cell nodes waited for VVDD. With a 5/0.35 release the header came
back 0.2 ns ahead of N1 and one write took 5.11 ns, but the peak WWL at ff_hot and 1.50 V rose
from 1.838 to 1.864 V, because the cell nodes rise with VVDD while the WWL still floats and
couple into it. A 2/0.35 release gave 5.31 ns and 1.851 V. The release is now 3/0.35. With the
restore path from T2_DONE to WWL_EN and FLOAT widened, FLOAT decoded in a three-high stack and the
delay line started at BL_EN itself, the write took 5.24 ns at ss_cold and the peak 1.862 V at
ff_hot and 1.50 V (``boost``, schematic).

Drawing the row
---------------

A gate pad only 0.45 um from its track left a 0.13 um gap between two met2 pads (m2.2), so short
drops are drawn at the full pad width. The first PMOS sat 0.15 um from the driver's left edge,
inside the nwell's 0.18 um enclosure (diff/tap.8), so the driver has a 0.3 um left margin. The
minimum-size kick delay chain was slowed about threefold by tall drops and long channel tracks
until the channel rows were shared and every diffusion was turned toward the channel.

Probes of the extracted row
---------------------------

With the row extracted, the slice's benches failed with an ``.ic`` syntax error on
``v(xdut.xrow.x0.q)``. ``signoff`` renames a probe into the flat extracted row (``x0.q`` becomes
``x0_q``) only where the deck instantiates the row itself, and the slice reaches the row two
levels down. The cell nodes and P1's and N1's gates are now nets of ``boost_row`` itself
(``q0``, ``qb0``, ``p1_gate``, ``n1_gate``), which keep their names in both netlists, and every
bench probes them there. No device changed.

WWL twice as heavy after extraction
-----------------------------------

The first drawn row gave the WWL 97.3 fF in the float against 41.7 fF on the schematic
(``wwl_cap`` at tt and 1.20 V), with 49 fF of wire: 21.5 fF to VSS, 8.4 fF to the RWL track next
to it and about 10 fF to the bitlines. The driver's inner nets were slow as well, because each
device sat in its own slot of a 58 um strip. On the slice with that row extracted (``boost``,
ss_cold, 1.20 V) the write took 7.04 ns against the specification's 6 ns, with P1's gate at 90% 0.63 ns after the first data
WBL, although the overshoot held at 15.3%. The row was redrawn. The cell now holds both pass
devices and both pull-downs on one diffusion, with the pass gates contacting a 0.14 um met1 WWL
track just below it and RWL and VVDD at least 0.8 um away, and it shrank from 58.6 to 22.9 um2.
The driver stacks each NMOS under its PMOS in one column, with the NAND gates joined, and grew the
devices that drive wire: the kick device to 12/0.25 (four fingers on 0.45 um drains), the header
to 16 um, the float inverter, the predriver's pull-up, the transmission gate's PMOS and the header
release. The WWL now has 69.6 fF in the float (45.2 fF on the schematic of the same sizes), and
the slice with the extracted row writes in 5.15 ns at ss_cold with a skew of 0.23 ns and an
overshoot of 16.5% (``boost``, CI run of commit 85a5ce9).

Rules met while redrawing
-------------------------

The read gate's contact at the mirrored cell edge came too close to the neighbour's (Magic's
poly.2 and li.3), so it moved 0.09 um inwards and shares its poly cut with the neighbour. With RWL
at 1.3 um its contact pads broke the met1 spacing to the VVDD track, so RWL sits at 1.4 um. An
inverter whose devices have different gate lengths dropped one net twice 0.1 um apart, and the two
vias merged into an oversized one (KLayout's via.1a_b), so one via is drawn a net and track within
0.35 um and met2 joins the second drop. Where NMOS and PMOS share a column, drops of different
nets first landed at the same x, and the script now checks its own drops before DRC. The first
four-finger kick device had 0.72 um drains, which doubled its diffusion on P1's gate and added
about 1.4 fF to the WWL in the float through the tie device, so its drains are 0.45 um. Magic
gives the whole VSS diffusion (7.8 um2) to the ballast XCW because both its terminals are on VSS,
so the schematic keeps the drawn 0.52 um2 for it. Moving the N1-gate devices next to N1, and
widening the transmission gate's PMOS to 4 um, both made the row slower and were undone.

Collapse-only write read as a boost
-----------------------------------

The first CI run of the drawn row voided ``boost`` at ss_cold and 1.80 V: in collapse-only mode
the data bitline rises through its weak pull-up and reached 50% only after T2_DONE, so the
overshoot window never opened and the post-processing stopped, leaving row ``wwl_peak`` without
that value. A write that is not boosted is now read from the clock edge to the restore, while a
boosted write whose restore comes before its bitlines still fails.

A planted fault that the droop row does not see
-----------------------------------------------

The first planted circuit fault wired the tie device's gate to the delayed float instead of the
tie gate, in the schematic and the layout alike, so P1's gate is left floating near VDD after the
kick. ``droop`` at ff_hot and 1.50 V on the extracted row gave 9.1% against 2.2% without it, well
inside the 30% limit, because P1's gate-drain overlap lifts the floating gate with the WWL. The
fault stays in the configuration as a listed miss (``tie_on_late``). A second slip, the kick
device's gate wired to the tie gate's output, holds P1's gate at VDD and opens a path from the
boosted WWL through the tie device, and the same run gave 99.9%.

Bit 0 alone in the read-back bench
----------------------------------

Once the overshoot became the plateau from the first data bitline, ``rw`` stopped with "no
signal wbl1", because its deck saves the bitlines of bit 0 alone to keep its waveform file small,
while the window looked at all 16. The window now takes the bits to read as an argument, and
``rw`` reads bit 0 (a test removes bits 1 to 15 from a synthetic run).

Test case in an ignored folder
------------------------------

The first two-core CI run failed at once with three failed tests: the run table's test case lay
under ``tests/cases/run_table/spec/``, and ``spec/`` is ignored, so the clone had no case files. The
case now lies in ``tests/cases/run_demo/``.

Set flops and delay cells at the slow corner
--------------------------------------------

The first routed controller kept 0.73 ns of setup slack at ``ss_n40C_1v28``, against the 4.5 ns
reserve. The registers that reset to one (SIC_EN, T1[0], T2[1:0]) were mapped to set flops,
whose clock to output is 5.0 to 5.3 ns at that corner against 2.3 to 2.6 ns for a reset flop, and
hold repair had put delay cells on the slice pins (``clkdlybuf4s50``, 5.1 ns there, against
0.2 ns at ``ff_n40C_1v95``). The flow now excludes both, so those registers are reset flops
between inverters and hold repair uses buffers (``make flow``, routed design of the same RTL).

Enable muxes at the slow corner
-------------------------------

With the set flops gone, the worst paths were the enable muxes: ``read_pending`` selecting Q into
``read_data`` (mux 2.2 to 2.7 ns and setup 1.6 ns at ``ss_n40C_1v28``) and ``access_write``
holding the write data, 0.01 to 1.8 ns of slack. Q is now sampled at every edge with no enable,
which is safe because the slice holds Q from the falling edge of a read until 0.4 ns after the
next read's edge, and ``read_data`` is held in reset until the first read is launched, so that it
never shows the undefined Q of power-up. The write data is gated to zero instead of held. The Q
paths then kept 1.84 to 1.88 ns.

Reserve of the read data paths
------------------------------

Q is taken valid 6.0 ns after the edge that latched the read, so a path from Q has 4.0 ns for the
controller's own cells and can never keep 45% of the period. Those paths keep 45% of the 4.0 ns
instead (1.8 ns), which covers the same 1.8 times growth of their own delay at 1.20 V. The flow
gives the repair the reserve as setup uncertainty and returns the difference to Q's input delay.

Power-up reset after the first edge in the testbench
----------------------------------------------------

With a 6.0 ns clock to output, the testbench's power-up reset at 2 ns reached the slice model
after the first rising edge at 5 ns, so the model latched unknown pins and counted a setup
violation. The testbench clock now starts at 20 ns.

Path objects in the timing script
---------------------------------

The first timing script kept the paths of several ``find_timing_paths`` searches and read them
afterwards, and OpenROAD stopped with signal 11, because a path lasts only until the next search.
Each search is now reduced to its worst slack at once.

Setup reserve not kept at the slow corner
-----------------------------------------

The routed controller keeps 3.79 ns of setup slack at ``ss_n40C_1v28`` on its own paths, 0.71 ns
short of the 4.5 ns reserve (``make flow``). A reset flop takes about 2.4 ns from clock to output
and 1.6 ns of setup there, so a register loop through one gate (``read_armed`` through an OR, the
T1 and T2 enables through a mux) keeps 3.8 to 4.0 ns. The slice pins keep 4.1 to 4.5 ns, because
their 0.5 ns hold at ``ff_n40C_1v95`` needs buffers whose delay at the slow corner is about ten
times that at the fast one, which leaves them between 0.51 ns at the fast corner and 5.60 ns at
the slow one. With the whole reserve given to the repair, the hold repair refused every buffer on
those paths and the fast corner missed hold by 13 ps, so the repair works to 3.8 ns. The row stays
open.

Setup reserve, second and third attempts
----------------------------------------

The first attempt is the entry above (3.79 ns against 4.5 ns, figure -0.71 ns). The second gave
the slice pins the hold that the slice needs where the controller can be that fast (0.25 ns, for
0.14 ns at ff_hot and 1.80 V and 0.17 ns at tt and 1.50 V) and the repair the whole reserve
(4.6 ns). The slice pins' latest output stayed at 5.65 ns and the figure at -0.71 ns, because the
pins were held back by the clock tree (1.6 ns at ``ss_n40C_1v28``) and a ``buf_1`` port buffer
(1.6 ns on a 20 fF pin), not by hold buffers. The third left the ports unbuffered, so that the
flops drive the pins, and let one cluster hold every clock sink. The pins' latest output fell to
4.95 ns and every slice pin now keeps the reserve, and ``read_armed`` was dropped, so that
``read_data`` follows Q at every edge and shows the level at which the Q latches came up until
the first read. The figure is -0.61 ns (``make flow`` on the third attempt). What is left is the
mode and code register: a reset flop (2.4 ns) and the enable mux, which the resizer makes a
``mux2_4`` (2.0 ns with no load), and 1.6 ns of setup keep 3.89 to 3.99 ns. A fourth try put
``mux2_2`` to ``mux2_8`` on the flow's don't-use list and changed nothing, because the mux does not
come from ABC. The read data paths keep 1.75 ns against their own 1.8 ns. The row stays open.

The reserve itself was checked in ngspice: the kit's clock buffers, a reset flop and a ``buf_1``
into 20 fF (``benches/controller_path.sp``, ``make controller-path``) take 3.55 ns at ss, -40 C and
1.28 V and 6.11 ns at 1.20 V, 1.72 times as long, so the 45% reserve is not a loose margin.

Hold of each corner in the timing script
----------------------------------------

With the ports unbuffered, the slow corner missed hold by 0.25 ns on Q and by 5 ps on a core
input, because the constraints carry the fast corner's earliest arrivals (Q 0.4 ns, core inputs
0.5 ns) and the slow corner's clock tree takes 1.6 ns. The flow's repair can take only one set of
constraints, so the timing script now reads the slow corner's hold with that corner's own
earliest arrivals: Q 1.5 ns (it changes 2.0 ns after the next read's edge at ss_cold and 1.20 V),
the slice pins' full 0.5 ns hold, and core inputs 1.0 ns. The fast corner keeps the constraints as
written.

Icarus $isunknown on a concatenation
------------------------------------

In the co-simulation's traffic module, ``$isunknown`` on a concatenation of known signals returned
1 under Icarus 13 (a standalone test of ``{a, b}`` with ``a = 0`` and ``b = 2'b01`` gave 1, and 0 in
another context), so every run flagged an unknown pin. The module now tests the reduction XOR of
the concatenation against ``1'bx``. Uses on single signals gave the right answer.

Default output delay of d_cosim
-------------------------------

ngspice's ``d_cosim`` delays every output by 1 ns unless its ``delay`` parameter is set, so the
first co-simulation runs put 1 ns more than intended between the controller and the slice pins
(a Verilog ``#2.0`` came out as 3.0 ns, and ``#0.01`` as 1.0 ns). The model now sets ``delay=1p``
and the Verilog carries the controller's clock-to-output delay.

Controller's fast delay at 1.20 V in the co-simulation
------------------------------------------------------

The first co-simulation runs gave the controller's pins the routed design's delays straight from
its Liberty corners and then added the bench buffer. At ss_cold the slow corner's 4.95 ns, grown
1.8 times and then delayed 1.2 ns more by the buffer, reached the pins 10.1 ns after the edge, and
two of three reads failed (24 wrong bits at the pins). At sf_hot and 1.20 V the fast corner's
0.47 ns, which belongs to 1.95 V and -40 C, put WE at its pin 0.31 ns after the edge of a read
cycle, and the slice began a write in that cycle and changed Q before the next read (32 bits of Q
lost, although the controller's own check passed). The bench buffer's delay (``bench_buffer``) is
now taken off the flow's, which already drives the pin, and each Liberty corner's delay is grown to
the run's 1.20 V by the ratio that ngspice gives for the same cells (``controller_path``: 1.72 at
ss and -40 C, 2.25 from ff, -40 C and 1.95 V to ff, 125 C and 1.20 V). Every corner then reads
back without error. The slice's hold at sf_hot and 1.20 V is therefore more than 0.31 ns, and it
has not been swept.

Model row runs held at VDD through the kick
-------------------------------------------

The first row runs of the model held WWL at VDD from the start of the float, stepped it to each
level before the bitlines rose, and split the source's charge into the release, the step and the
bitline rise. At tt and 1.20 V the model gave 13.4% of overshoot against 16.4% for the same row
left floating and 18.6% in the transistor write, because the end state depends on the path: P1's
gate reaches the line through the tie device, and the cells collapse through their pass devices,
and neither is a capacitor. Holding the float's own trajectory in a replay gave 0.01 fC, so the
charge measurement itself was sound. WWL now floats through the kick, and from the moment a
reference bitline moves a source holds it from its own level and lifts it in step with that bitline.

Model bitlines launched late
----------------------------

The row runs first launched BL_EN through a kit buffer when P1's gate passed 98% of VDD, which
P1's gate reaches only slowly, so at tt and 1.20 V the bitlines rose 0.6 ns after the kick against
0.35 ns in the slice, and P1's gate had begun to follow the line through the tie device before the
peak. The floating row then peaked at 16.4% against 18.6% in the transistor write. Launching at
90% gave 17.4% in the model (error 1.2% of VDD), but at ss_cold and 1.20 V the model read 13.3%
against 16.7%: the buffer's PMOS is so weak there that BL_EN took 1 ns to rise, the bitlines came
1.3 ns after the kick against 0.55 ns in the slice, and T2_DONE followed the bitlines by 0.2 ns
against 0.55 ns. Launching at 50% of P1's gate gave 18.3% and 14.0% (errors 0.3% and 2.7%), and
taking BL_EN from the row's FLOAT_B through a kit inverter was slower still at ss_cold. BL_EN is
now driven through a resistor when P1's gate passes 90%, so that the bitlines follow P1's gate by
the bitline driver's own delay, and WWL is taken over when BL_EN passes 50%, before any bitline
moves. With 200 Ohm the same runs gave 18.65% against 18.63% at tt and 16.33% against 16.70% at
ss_cold.

Model BL_EN ringing at sf_hot
-----------------------------

With BL_EN driven through 200 Ohm, the model bench at sf_hot and 1.50 V stopped because WWL was
taken over with P1's gate at 86% of VDD, under the 90% that the row runs required. BL_EN rang to
1.72 V with the 50 ps steps, and the check read P1's gate between two points 50 ps apart on its
fastest edge. BL_EN is now driven through 500 Ohm, which gives a 10 to 90% edge of about 0.17 ns
and does not ring, and the check asks for 85%, at which P1's source-gate voltage is 0.2 V or less.

Model row runs cut short at ss_cold
-----------------------------------

At ss_cold and 1.20 V the row's enable and float take about 2.5 times as long as at tt, so the
reference bitline had not reached 99% of VDD when the 3.6 ns run ended, and the bench stopped.
The float now starts at 1.8 ns and the run lasts 5.4 ns. The first fix, 5.0 ns, ended 0.02 ns
before the end state.

Model cell trips by DC sweep
----------------------------

The cells' trip levels were first taken from a DC sweep of WWL over 64 bistable cells. Every cell
that flips is a discontinuity of the sweep, and at tt the run had not finished after 10 minutes
on one core. A 12 ns transient ramp of WWL gives the same trip levels within a few millivolts of
lag and takes about 4 s a supply.

Vmin search below its lowest supply
-----------------------------------

The first Vmin search ran boost mode down to 0.90 V, where the margin at tt was 5.9 sigma against
the 4.99 sigma that a 4 KB array needs, so the bench stopped rather than print a Vmin that it had
not bracketed. Boost mode is now searched down to 0.70 V. For the same reason at ff_hot, where mode
off still had its margin at 1.10 V, mode off is now searched from 0.90 to 1.40 V.

Model at ss_cold and fs_cold, and at ff_hot and 1.50 V
------------------------------------------------------

The first CI run of the model bench (clean clone of commit 2a4faad) gave no value at ss_cold and
fs_cold at 1.20 V, because the Vmin search in mode off had reached 0.9 V, where 25 and 35 of the
48 cells did not flip within the WWL sweep, and the bench took that as an error. A cell that does
not flip at 1.5 times VDD cannot be written at any WWL that the slice gives, so a supply of the
search where a cell did not flip now counts as failing (margin minus infinity, failure probability
1), while the same at the run's own supply still fails the run. The same CI run gave 2.35% of VDD
at ff_hot and 1.50 V (17.56% against 19.91%), with BL_EN launched through 500 Ohm. Through 250
Ohm the bitlines follow the kick as the slice's own BL_EN driver makes them, and the point gives
0.65% (``signoff sim`` of ``model``, with ss_cold and fs_cold at 1.20 V 0.38% and 0.14%).


Standby current from the power-up run
-------------------------------------

The first standby current was read in the power-up run, 60 ns after the supply ramp, and at
ss_cold and 1.20 V it rose from 0.3 uA to 2.4 uA over the last 20 ns (``powerup``), because nodes
that start at 0 V with no operating point were still drifting through leakage. The idle currents
now come from the bench ``idle``, which starts at the idle state and waits 60 ns with the clock
stopped. At ss_cold it reads -0.05 uA, under the transient's resolution, and the datasheet says so.

P1 and N1 on together at the restore
------------------------------------

In collapse-only and off modes there is no float, so at the restore the predriver was lifted only
by its 0.84/0.35 device while N1's gate rose through a 4 um stack. At fs_cold and 1.80 V
(``boost``, schematic) P1 and N1 conducted together for 0.20 ns in every write, and the header
came back while WWL was still high. The pull-up of N1's gate now passes through XBP2, whose gate
is P1's gate sensed by a low-threshold inverter (XSP and XSN), so N1 turns on only once P1's gate
is high, and the header inverter's pull-down has XRN2 on N1's gate in series, so VVDD recovers
after WWL is low. The overlap is 0 ns at every point run.

The first version of the fix gave the predriver a 3.5 um pull-up. P1's gate then rose in 70 ps,
and its gate-drain charge, with N1's gate charge after it, lifted the briefly floating WWL to
1.926 V at fs_cold and 1.80 V, above the 1.90 V limit. With a 1.5 um pull-up, the sense
inverter's NMOS at 4 um and a 0.42/0.5 device that starts N1's gate below its threshold as the
row enable falls, WWL peaked at 1.841 V at fs_cold and 1.860 V at ss_cold, both at 1.80 V
(schematic). The pull-up is now 1.26 um, three fingers of the narrowest LVT width, for the
predriver's own peak (see the next notes), and WWL peaks at 1.838 V at ss_cold and 1.80 V on the
extracted row (CI run of commit 0ceaa73).

N1's gate above VDD at the start of a write
-------------------------------------------

The en-gated PMOS of N1's gate pull-up sat next to N1's gate, and its channel charge as the row
enable rose pushed the gate to 2.02 V at fs_cold and 1.80 V (``boost``, schematic) before the
1 um pull-down took it. The en device now sits at the rail, the pull-down is 2 um, and the gate
peaks at 1.858 V. Every gate node of the driver is written by ``boost`` and held to 1.90 V by the
own row ``gate_peak``. The predriver's own peak, 1.876 V at the same point, is the nearest.

Predriver lifted by the row enable's wire
-----------------------------------------

On the first extraction of the row drawn on the pitch, the predriver peaked at 1.900 V at fs_cold
and 1.80 V (``boost``, extracted), 24 mV above the schematic. The row enable ran on a met3 row
beside PREDRIVE's for 14.5 um with 1.94 fF between them, so its rise at the start of a write
lifted the predriver before the NMOS stack took it. A gentler enable (a 1.5 um pull-up in place
of 2.5 um) brought the peak to 1.876 V but delayed P1 by 0.2 ns and cut the overshoot at ss_cold
and 1.20 V from 13.1% to 10.4%, so the enable now runs on the met3 row below and the float
row takes its place beside PREDRIVE. The peak is then 1.874 V with the enable's full strength. The
predriver's en-gated pull-up also went from 1.5 to 1.26 um. On the schematic at fs_cold and 1.80 V,
1.0 um gave a peak 9 mV lower than 1.5 um; 1.26 um itself was run only extracted.

Array bench time-out
--------------------

The array bench on the extracted ``rf_array`` did not finish in 10 minutes at ss_cold. The deck
expands to about a million lines, and ngspice spent 450 s in its subcircuit and parameter
expansion, 81 s in the operating point and 165 s in the transient (745 s in all with the
default truncation limit). The bench now keeps ngspice's default truncation limit, and its
time-out is 20 minutes.

Array supply read as a parameter
--------------------------------

The first array run read 0 on every bit of the written row at ss_cold, although the cells had
flipped, because RWL of the selected row never rose. A three-device deck found the cause: on an
instance line of more than about 100 nodes, ngspice 45 takes a node named like a parameter (here
``vdd``, the supply parameter) as that parameter's value, so the array's VDD port was not the
bench's supply node. The row's own benches have fewer than 60 nodes on a line and are not
affected. The array bench now passes VDD to the array through a 0 V source on a node of its own
(``vdd_array``).

Array read cut short at ss_cold
-------------------------------

With RWL_EN high for 2 ns, the array bench read 0 on every bit at ss_cold. The selected RWL and
the read bitline with 15 rows of extracted wire take longer than that at 1.20 V, and the bench's
RWL_EN buffer itself rises and falls about 0.9 ns late there. RWL_EN is now high for 4.5 ns, about
the slice's CLK high phase, and the run ends 2 ns after it falls. The ss_cold read then gives
0x5555 before RWL_EN falls.
