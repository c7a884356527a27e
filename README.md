# ustboost

ustboost is a write-assist wordline driver for the 16-word by 16-bit 8T SRAM register file of a
microcontroller on SKY130. It lifts the selected write wordline (WWL) above VDD by capacitive
coupling from the write bitlines, with no charge pump and no level shifter, and lets the selected
row's cell supply collapse during the write. The register file runs from the core supply, 1.20
to 1.80 V, from -40 to 125 C. Every block is a hand-written SPICE subcircuit on the PDK's 1.8 V
devices, and the cells use ordinary logic rules.

The driver pulls the WWL to VDD while both write bitlines are held low, so the selected cells
start to pull their own supply down against the row header. After T1 the driver floats the
WWL, with P1's gate tied to the WWL, and releases the header. One bitline per bit then rises, and
its coupling through the cell's pass device lifts the floating WWL. After T2 the driver and header
restore, the cells regenerate, and both bitlines return low. Boost mode is allowed up to 1.50 V
and collapse-only mode above it.

To set up and run the IP on a fresh clone, run `make deps` (the Python packages it imports) and
then `make sim`, which draws the core and the array and simulates one boosted write at tt and
1.20 V into `build/sim.png`. `make check` runs the measurement tests and the sign-off of every
configuration, and CI runs it through `.ci/run`. You need the sign-off command `signoff` on your
PATH, and only its last line SIGNOFF PASS is signed off.

```
 CLK WE RE     BOOST_EN SIC_EN        T1[1:0]              T2[2:0]
   |              |                      |                    |
 +-v--------------v---+  RUN    +--------v------+      +------v-----+
 |   write_control    |-------->| replica_delay |      | delay_line |
 |  input latches,    |<--------|     (T1)      |      |    (T2)    |
 |  run flag          | T1_DONE +---------------+      +--^---+--+--+
 |                    |------------------------------ BL_EN   |  |
 |                    |<-------------------------- T2_DONE ---+  |
 |                    |<-------------------------- T2_END -------+
 +-+----------------+-+
   | WWL_EN FLOAT   | BL_EN PRE PCH_N
   | HDR_OFF RWL_EN |                     row_load: 15 unselected row
 +-v-------------+  |        SEL          selects on HOLD and the row controls
 | row_select    |<-+--------- (latched)
 +-+-------------+  |
   | EN_B FLOAT_B HEADER_B RWL_B
 +-v-------------------------------------------------------+
 | boost_row (drawn): wwl_driver, header, RWL buffer and   |
 | 16 bitcells on WWL, RWL and VVDD                        |
 +--------+------------------------------------------------+
     WBL, WBLX |                 RBL |
 wbl_driver x16 <- D[15:0] (latched)   read_column x16 -> Q[15:0] (latched)
 column_load x16: 15 unselected rows on WBL, WBLX and RBL
```

## Results

The table comes from `.ci/run` (which runs `make sim` and then `make check`, and so `signoff run`
on the three configurations) on a clean clone of commit 0ceaa73 with an empty HOME, on 6 of the
machine's 8 cores (`taskset -c 2-7`). Every bench of the slice simulates the drawn row `boost_row`
as Magic extracted it (capacitance only), and the other blocks as schematics with their wire
estimates, which for the bitlines and row controls come from the extracted array. The sign-off's
own table labels the slice's rows "on the schematic", which is its word for a configuration of
kind models. Each row is judged at every locked corner (tt, ss_cold, ff_hot, fs_cold, sf_hot)
unless it names fewer, and the worst value is given with the point where it occurs, beside the
worst of the CI run of commit c6faae5 on the previous row (15.65 um tall, 5 fF of other rows'
wire on each bitline). `boost_row` and `rf_array` end SIGNOFF PASS. In that run the slice ended
SIGNOFF FAIL on `model_overshoot`, which now stands in `signoff/pending` with `logic_setup_slack`
and the listed miss `tie_on_late`, so the same checks end SIGNOFF OPEN.

| Row | Limit | Worst | Where | Previous row |
|---|---|---|---|---|
| function_tt: checkerboard, all-ones and all-zeros written and read back | 0 bits | 0 bits | tt, 1.50 V | 0 bits |
| boost_tt: WWL overshoot while the boost acts, boost mode | at least 8% of VDD | 14.40% | tt, 1.20 V | 18.69% |
| patterns: the three patterns at 1.20 V (boost), 1.51 and 1.80 V (collapse-only) | 0 bits | 0 bits | every corner and supply | 0 bits |
| wwl_overshoot: WWL overshoot, boost mode, worst pattern | at least 8% of VDD | 11.98% | fs_cold, 1.20 V | 16.48% (ss_cold) |
| wwl_peak: peak WWL at 1.50 V (boost) and 1.80 V (collapse-only) | at most 1.90 V | 1.838 V | ss_cold, 1.80 V | 1.834 V (fs_cold) |
| droop: overshoot lost over 10 ns, droop bench with the bitlines launched 1 ns after FLOAT (in the slice they follow FLOAT more closely, and more of the first peak is lost) | under 30% | 9.2% | ff_hot, 1.50 V | 11.6% |
| mismatch_write: bits not written in 40 samples | 0 bits | 0 bits | ss_cold, 1.20 V | 0 bits |
| write_time: clock edge to both cell nodes at 90% with WWL low | at most 6 ns | 5.71 ns | ss_cold, 1.20 V | 5.15 ns |
| write_energy: energy from VDD for one 16-bit write | at most 6 pJ | 5.64 pJ | tt, 1.50 V | 5.27 pJ |
| gate_peak (own row): highest voltage on any gate node of the driver | at most 1.90 V | 1.874 V | fs_cold, 1.80 V | not run (N1's gate 1.984 V) |
| read_hold (own row): bits of Q lost before the next read | 0 bits | 0 bits | every corner and supply | 0 bits |
| input_hold (own row): bits lost with inputs turning over 0.5 ns after the edge at their sources | 0 bits | 0 bits | every corner, 1.20 V | 0 bits |
| mode_off (own row): read-back errors in mode off | 0 bits | 0 bits | every corner, 1.80 V | 0 bits |
| mode_reserved (own row): read-back errors with BOOST_EN alone | 0 bits | 0 bits | every corner, 1.80 V | 0 bits |
| mode_off_low_supply (own row, printed): read-back errors in mode off | 0 bits | 0 bits | every corner, 1.20 V | 0 bits |
| unselected_hold (own row): bits of an unselected row disturbed by a write on its columns | 0 bits | 0 bits | ss_cold, ff_hot, sf_hot | 0 bits |
| core_overshoot (`boost_row` alone): WWL overshoot, boost mode | at least 8% of VDD | 11.41% | fs_cold, 1.20 V | 15.40% |
| array_write (`rf_array`): read-back errors plus bits disturbed in the other 15 rows | 0 bits | 0 bits | ss_cold, sf_hot | not built |
| array_wbl_wire (`rf_array`, printed): WBL wire a row, worst column | | 0.714 fF | ss_cold | not built |
| core_area, array_area (printed): bounding boxes | | 432.3 and 5,899 um2 | | 1,571.4 um2 (row) |
| model_overshoot: model against transistors on overshoot, 1.20 and 1.50 V | within 1.5% of VDD | 3.52%, not met | ff_hot, 1.50 V | 1.00% (fs_cold) |
| vmin_gain (printed): model's write Vmin of boost against mode off | at least 50 mV | 220 mV | sf_hot, 1.20 V | 232 mV (ss_cold) |
| vmin_4kb (printed): model's write Vmin of a 4 KB array, boost mode | at most 1.15 V | 1.074 V | fs_cold, 1.20 V | 1.026 V |
| cosim_function (own row): read-back errors with the controller's RTL through d_cosim | 0 bits | 0 bits | every corner, 1.20 V | 0 bits |
| logic_bench, logic_unknown: controller testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | Icarus | 0, 0 |
| logic_hold_slack, logic_route: routed controller | at least 0 ns, 0 | 0.16 ns, 0 | slow and fast Liberty | 0.16 ns, 0 |
| logic_setup_slack: routed controller, with the 45% reserve at the slow corner | at least 0 ns | -0.61 ns, not met | `ss_n40C_1v28` | -0.61 ns |

The restore is break before make in every mode: `boost` prints `p1_n1_overlap_ns`, the time that
P1's gate is below 50% of VDD while N1's is above, and it is 0 ns at all 15 points of that run
(about 0.2 ns a write at fs_cold and 1.80 V on the previous driver's schematic). The model's
fixtures and row runs were set on the previous row, and the model is to be rebuilt from
separable block runs (design review, findings 27 to 30), so `model_overshoot` is not met on the
new row.

`boost_row` and `rf_array` also pass their own checks in that run: zero DRC errors in the KLayout
deck and in Magic's full rules and an LVS match for each, and the row's planted layout fault (a
pass device's gate contact left out) caught by LVS. Of the four planted circuit faults in the
slice's configuration, the kick device's gate wired to the tie gate's output is caught by the
droop row, the N1 pull-up stack in its old order (`n1_pullup_order`) by gate_peak (1.953 V at
fs_cold and 1.80 V), and the WBLX strong pull-up's gate taken from the WBL half by write_energy.
The tie device's gate wired to the delayed float is not caught (see the design notes) and stands
in `signoff/pending` as a listed miss. The planted logic fault (the row decode off by one) is
caught by logic_bench.

The CI run of commit c6faae5, on the previous row, printed figures that no row holds. The skew from P1's gate at 90% to the first data
bitline at 10% is 0.116 ns (ff_hot, 1.50 V) to 0.248 ns over the ten boost points. The restore
glitch above the plateau is 0.7 to 4.9% of VDD. The worst split of a cell at restore over the 40
mismatch samples is 60.3% of VDD. An unselected row sees a WWL bump of at most 0.67% of VDD
(ff_hot) and a VVDD dip of at most 1.21% (ss_cold). Every write gives exactly one WWL pulse and
one HDR_OFF pulse and, in boost mode only, one FLOAT pulse.

![A write in each mode at tt and 1.20 V](doc/modes_tt_1v2.png)

The plot is `make datasheet` (the `mc` deck without mismatch, tt, 1.20 V, extracted row) on commit
c6faae5: a write of 0xAAAA over 0x5555 in boost, collapse-only and off mode. The datasheet
(`doc/datasheet.rst`) has the user's view of the slice and its controller.

## The drawn core

![Layout of boost_row](doc/boost_row_layout.png)

The core `boost_row` is drawn by `layout/boost_row.py` (gdstk) from the cell of
`layout/bitcell.py` and the driver of `layout/wwl_driver.py`, on a row pitch of 3.40 um that the
cell and the driver share. The driver sits at the left with its inputs EN_B, FLOAT_B, HEADER_B
and RWL_B, and the 16 cells follow it, mirrored in pairs, with WWL, RWL and VVDD on met1 tracks
and WBL, WBLX and RBL crossing each cell in met2. `layout/rf_array.py` stacks 16 rows, mirrored
in pairs about their shared rails, into `rf_array`, with each bitline on one continuous met2
track. `make layout` renders both pictures (the row above with the driver's last stages below,
and the array).

![Layout of rf_array](doc/rf_array_layout.png)

`signoff/boost_row.toml` signs off the row alone: zero DRC errors in the KLayout deck and in
Magic's full rules, an LVS match, and the row `core_overshoot` on the extracted row.
`signoff/rf_array.toml` does the same for the array and runs one write of opposite data into row
5 of the extracted array with the other 15 rows unselected (`array_write`). The slice
configuration `signoff/ustboost.toml` simulates the extracted row (capacitance only) in every
bench, and the other blocks as schematics. The other 15 rows' wire on each bitline is the
extracted array's wire a row times 15 (10.7 fF on WBL, 11.1 fF on WBLX and 11.2 fF on RBL), and
the row controls' wire is taken from the array's 54.4 um height.

| Part | Drawn size | Area |
|---|---|---|
| `bitcell` | 3.475 x 3.40 um | 11.8 um2 |
| `wwl_driver` with header and RWL buffer | 50.48 x 3.40 um | 171.6 um2 |
| `boost_row` | 106.08 x 3.40 um | 360.7 um2 |
| `rf_array` (16 rows) | 107.43 x 54.40 um | 5,844 um2 |

The array takes 22.8 um2 a bit, against 20.0 um2 for the kit's flip-flop
`sky130_fd_sc_hd__dfxtp_1` and 15.0 um2 for its latch `sky130_fd_sc_hd__dlxtp_1`. The cell alone
is 11.8 um2, and the row drivers take 47% of the array, so the driver's width decides the area a
bit. The driver holds 53.5 um2 of gate and contacted diffusion at its present sizes, which a
3.40 um row cannot fit in less than about 50 um. The sizes are those that `make gds` prints; the
sign-off's `boost_row.area_um2` and `rf_array.area_um2` are bounding boxes that include the well
and implant overhang beyond the rails.

The WWL capacitance in the float (`wwl_cap` at tt and 1.20 V, `make wwl-cap` on commit
55f6965) is 84.0 fF extracted against 51.5 fF on the schematic. The same runs give the
figures below for one `boost` at tt and 1.20 V. Of the extracted WWL's 29 fF of wire, 5.9 fF
couples to the RWL track beside it in every cell.

| `boost` at tt, 1.20 V | Schematic row | Extracted row |
|---|---|---|
| WWL capacitance (`wwl_cap`) | 51.5 fF | 84.0 fF |
| overshoot_pct | 18.02% | 14.40% |
| peak_v | 1.460 V | 1.410 V |
| restore_glitch_pct | 3.60% | 0.66% |
| write_time_ns | 3.98 | 4.24 |
| p1_gate_to_wbl_skew_ns | 0.36 | 0.24 |

## Corner crossings

The locked corners pair slow with cold and fast with hot. `make crossings` runs each block's
shortest bench once at the other combinations that the supply and temperature ranges allow, and
the table below is its run on commit 4133318 (extracted row, outside CI). A crossing is judged by
the rows that the specification sets at that supply. `signoff sim` also prints the rows of other
supplies there (the overshoot row at 1.80 V, where boost is not allowed, and the energy row away
from tt and 1.50 V), so the target reports those as missed. The design holds no resistor or
capacitor of the PDK, so no case of passives against transistors applies.

| Crossing | Bench | Result |
|---|---|---|
| ss, -40 C, 1.80 V (collapse-only) | `rw` | 0 errors, 0 bits lost, peak 1.832 V, 6.31 pJ a write |
| ff, 125 C, 1.20 V (boost) | `rw` | 0 errors, 0 bits lost, overshoot 19.0%, 4.42 pJ |
| ff, 125 C, 1.20 V (boost) | `boost` | overshoot 19.1%, peak 1.435 V, write 3.43 ns, skew 0.17 ns |
| ss, 125 C, 1.20 / 1.50 / 1.80 V | `boost` | overshoot 17.8% and 18.9% (boost), peak 1.424, 1.787 and 1.831 V, write 5.21 ns at 1.20 V, skew 0.41 and 0.24 ns |
| ff, -40 C, 1.20 / 1.50 / 1.80 V | `boost` | overshoot 18.8% and 20.9% (boost), peak 1.436, 1.818 and 1.832 V, write 3.00 ns at 1.20 V, skew 0.084 and 0.095 ns |
| fs, 125 C, 1.80 V (collapse-only) | `rw` | 0 errors, 0 bits lost, 10.7 pJ a write |
| sf, -40 C, 1.20 V (boost) | `rw` | 0 errors, 0 bits lost, overshoot 18.9%, 2.70 pJ |
| sf, 125 C, 1.50 V | `droop` | droop 1.4% of an 18.1% overshoot |

Every row that applies holds at every crossing. Two figures are worth a note. At ff and -40 C the
skew from P1's gate at 90% to the first data bitline at 10% is 0.084 ns at 1.20 V and 0.095 ns at
1.50 V, under the 0.1 ns that the design keeps at the locked corners, because the bitline driver
is fast there and the row's kick device is standard-Vt and cold. The overshoot there (18.8% and
20.9%) shows that P1 is off in time. At fs, 125 C and 1.80 V a write cycle draws 10.7 pJ from VDD.
The energy row holds only tt and 1.50 V (5.27 pJ there), and this figure was recorded but not
broken down.

## Model

The model in `model/` predicts the boosted WWL, the cells' write margin under mismatch and the
write Vmin of a 4 KB array, and the command bench `model` (`python3 model/bench.py`) runs it at
each corner and supply that the sign-off gives it. Every parameter comes from block runs that the
bench makes at that corner and supply, through the run's header and its `cells.spice`, so
`boost_row` is the extracted row there as everywhere else in the slice. The bench then runs one
transistor write of 0xAAAA over 0x5555 on the write path (the deck of `mc`, without mismatch) and
prints the model's overshoot against it as `overshoot_error_pct`.

### Boost

The floating WWL keeps its charge, so the level V that it reaches solves

    Q_release + n_flip q_flip(V) + (16 - n_flip) q_hold(V) = Q_fixed(V)

where Q_release is P1's release charge with the turn-off kick and the header's release, q_flip
and q_hold are the inversion and overlap charge that one rising bitline pushes through its pass
device into a WWL at V for a cell that flips or holds, and Q_fixed(V) is the charge that lifts the
row, the driver and the other pass devices from VDD to V. `model/boost.py` solves it by Newton
iteration at each end time of the boost window and takes the highest level, as the slice's
plateau is read.

The charges come from the row runs in `model/blocks.py`: `boost_row` with `row_select`,
`row_load`, `delay_line`, 16 `wbl_driver` and their `column_load` and wire estimates (read from
`spice/ustboost.spice`), driven by kit buffers in boost mode. BL_EN is launched through 250 Ohm
when P1's gate passes 90% of VDD, so the bitlines follow the kick by the bitline driver's own
delay, as in the slice. WWL floats through the kick. When BL_EN passes 50%, an ideal source takes
WWL over at its own level and lifts it by 4% or 22% of VDD in step with a reference bitline off
the row, and its current is the charge that a floating line would have kept. The boost window
runs from 0.1 ns after the reference bitline reaches 99% of VDD to T2_DONE. The ideal source, its
sample-and-hold and the resistor on BL_EN are the model's measuring fixture, and no bench of the
design uses them.

| Row run | Bitlines | Gives |
|---|---|---|
| fixed | held low by their pre-discharge | Q_fixed, and Q_release from the launch level |
| flip | 0xAAAA over 0x5555 | q_flip |
| hold | 0x5555 over 0x5555 | q_hold |

### Write margin and mismatch

A cell's trip level is the WWL at which Q - QB changes sign while WWL ramps from 0.3 to 1.5 times
VDD in 12 ns with the new data on the bitlines. The cell runs use three extracted `boost_row`
instances (48 cells) with the driver floating and VVDD held by a source. The run's header holds
the kit's mismatch off, so the cell deck sets `MC_MM_SWITCH=1` after it, and the header's
`.option seed=1` makes every run draw the same 48 cells. At tt and 1.20 V in mode off the trip
levels spread by 44.6 mV (0.863 to 1.024 V) with the switch set, and by 2.8 mV, from the cells'
places in the row alone, with it left off. A spread under 10 mV fails the bench. VVDD is the row
runs' level at the end of the window: at the boosted level in boost mode, at the launch level in
collapse-only mode, and VDD in mode off. WWL is the worst pattern's plateau in boost mode and VDD
otherwise.

A bit fails when its trip level lies above its WWL, so the probability is Q((V_WWL - mean) /
sigma) for the normal tail Q. A 4 KB array of 32,768 bits is held to 99% yield, one array in a
hundred lost to a write failure at its Vmin, which sets a per-bit failure probability of 3.07e-7,
a margin of 4.99 sigma. The write Vmin is the supply at which the margin reaches that target,
interpolated between the supplies run (mode off 0.9 to 1.4 V, boost 0.6 to 1.2 V), at the runs of
1.20 V alone. Where boost mode still meets the target at 0.60 V, `vmin_4kb_v` is printed as 0.60 V,
an upper bound, with `vmin_4kb_bounded = 1`. Note these limits of the model:

- In boost mode the supplies below the run's own take the boosted level and the collapsed VVDD
  as the same share of VDD as at the run's supply, because the row runs are made at that supply
  alone. The overshoot falls as VDD nears the pass devices' threshold, so the boost Vmin is
  optimistic.
- The trip level is quasi-static, so a write that is too slow for its window is not seen.
- The spread is extrapolated from 48 samples to 5 sigma as a normal distribution.

### Model against the transistors

From the CI run of commit c6faae5 (`model` at every corner, extracted row). The transistor write
is 0xAAAA over 0x5555 on the write path, read with the plateau of the boost window.

| Corner | VDD | Model | Transistors | Difference | Vmin off | Vmin boost (4 KB) | Gain |
|---|---|---|---|---|---|---|---|
| tt | 1.20 V | 18.64% | 18.63% | 0.00% | 1.146 V | 0.854 V | 292 mV |
| ss_cold | 1.20 V | 16.32% | 16.70% | 0.38% | 1.237 V | 1.005 V | 232 mV |
| ff_hot | 1.20 V | 18.28% | 19.05% | 0.77% | 1.085 V | 0.714 V | 370 mV |
| fs_cold | 1.20 V | 16.48% | 16.62% | 0.14% | 1.381 V | 1.026 V | 355 mV |
| sf_hot | 1.20 V | 19.97% | 20.21% | 0.24% | 0.909 V | 0.667 V | 243 mV |
| tt | 1.50 V | 20.94% | 20.37% | 0.58% | | | |
| ss_cold | 1.50 V | 18.67% | 19.12% | 0.45% | | | |
| ff_hot | 1.50 V | 19.27% | 19.91% | 0.65% | | | |
| fs_cold | 1.50 V | 18.12% | 19.11% | 1.00% | | | |
| sf_hot | 1.50 V | 21.65% | 21.08% | 0.57% | | | |

The differences are in % of VDD. The Vmin of mode off lies above 1.20 V at ss_cold and fs_cold,
the corners of slow NMOS and cold, so without boost the array would miss its yield there at the
bottom of the supply range (the slice's own 16 cells still write in mode off at 1.20 V, row
mode_off_low_supply).

At the crossing of ss and 125 C (`signoff sim signoff/ustboost.toml model --corner ss_cold --at
temp=125 --at vdd=1.2,1.5` on commit c6faae5, outside CI) the model gives 17.39% against the
transistors' 17.76% at 1.20 V (0.38% of VDD) and 18.22% against 18.88% at 1.50 V (0.66%).

## Run time

The table comes from the timed `.ci/run` on a clean clone of commit 0ceaa73 with a copy of
`shared/` beside it and an empty HOME, run with `taskset -c 2-7` (6 cores, so `-j 6`) while a
second clone ran on the other two cores, with ngspice on one thread a run. A run's minutes are
from the first to the last file written in its run folder under `build/signoff/*/spec`.

| Bench | Runs | Minutes a run (mean, longest) | Core-minutes |
|---|---|---|---|
| `rw` | 16 | 1.3, 2.1 | 21 |
| `boost` | 15 | 1.2, 1.6 | 18 |
| `model` | 10 | 1.5, 2.1 | 15 |
| `array` (`rf_array`) | 2 | 8.0, 8.2 | 16 |
| `mc` | 40 | 0.3, 0.4 | 11 |
| `cosim` | 5 | 2.1, 2.3 | 11 |
| `modes` | 10 | 1.1, 2.2 | 11 |
| `latch` | 5 | 0.3, 0.4 | 2 |
| `flow` | 1 | 1.4 | 1.4 (two cores) |
| `unselected` | 3 | 0.3, 0.3 | 1 |
| `droop` | 1 | 0.4 | 0.4 |
| `logic` | 1 | under 0.1 | under 0.1 |

The whole `.ci/run` took 43.4 minutes there (128 CPU-minutes of user time, `/usr/bin/time`),
over the 30 minutes that the project allows on 8 cores. Three stages set it, one after the
other: the array bench (8.2 minutes, two runs side by side, of which ngspice spends about half
expanding the million-line deck of the extracted array), the slice's rows (15.7 minutes), and the
planted faults (17.7 minutes). The faults run side by side, each on about one core, and
`n1_pullup_order` simulates row gate_peak at its 15 points one after the other. The two-core run
of the same commit (`taskset -c 0,1`) had passed `boost_row` and `rf_array` (the array bench in
9.4 minutes) 11 minutes in and was still in the slice's rows when this table was written, so the
90-minute limit on two cores is not shown to hold.

Most runs find their operating point in 24 to 59 Newton iterations, because every state node
starts from the idle state in `benches/idle_*.inc`. A few points take 700 to 1,060 (`rw`, `boost`
and `modes` at 1.80 V in collapse-only mode and mode off), where the idle state does not give
Newton a converging start. The cause was not traced, and those points cost seconds. `make opcheck`
compared `rw`, `boost`, `droop`, `mc` and `latch` with their idle states against the same decks
left to ngspice's own operating point at every corner (on the schematic slice, before the row was
drawn and the control retimed, so `modes` and `unselected`, which it now also runs, were not in
that record):
every state node sat on a rail, and 23 of 25 points agreed within 0.1% of VDD and 20 ps. The
other two differed by 0.12% of VDD in one write's overshoot at sf_hot and 1.80 V (the 20 ps step
sampling the restore glitch, which was still then part of that figure) and by 0.008 pJ at ff_hot
and 1.50 V, where ngspice's own point starts 16 Q latches on the other rail.

## Using it

You need the project's sign-off command `signoff`, ngspice with the SKY130 PDK under `$PDK_ROOT`,
KLayout, GNU make and Python 3. The make targets install the Python packages that the project
imports (numpy, matplotlib, pytest, gdstk) with pip.

| Command | What it does |
|---|---|
| `make deps` | Installs the Python packages that the project imports. |
| `make gds` | Draws the row with `layout/boost_row.py` into `build/gds/boost_row.gds` and the 16-row array with `layout/rf_array.py` into `build/gds/rf_array.gds`. |
| `make layout` | `make gds`, then renders `doc/boost_row_layout.png` with KLayout. |
| `make sim` | `make gds`, then one boosted write of 0xAAAA over 0x5555 at the typical corner and 1.20 V. It prints the bench figures and writes `build/sim.png` with WWL, P1's gate, bit 0's bitlines and cell nodes, and VVDD. |
| `make test` | The measurement tests alone. |
| `make check` | The measurement tests, then the layout, then `signoff run` on every configuration in `signoff/`, then the pending list. This is the test command that CI runs (`.ci/run`). |
| `make latch` | Setup and hold, outside CI: 24 single writes at ss_cold, tt and ff_hot whose inputs turn over near the clock edge, printed as a table. |
| `make codes` | The code range, outside CI: two back-to-back writes of opposite data and a read at ss_cold at the ten longest code pairs, with the time left to the next edge, and the same cycles in collapse-only mode at sf_hot with T1 = 0 and T2 = 0. |
| `make crossings` | Each block's shortest bench at the corner crossings that the supply and temperature ranges allow, outside CI. |
| `make wwl-cap` | The WWL capacitance in the float and one run of `boost` at tt and 1.20 V, with the drawn row extracted and with its schematic, outside CI. |
| `make opcheck` | Each bench with its idle-state operating point against the same deck left to ngspice's own point, at every corner, outside CI. |
| `make logic` | The controller's self-checking testbench and reset test in Icarus, at the earliest and latest clock-to-output delays that the flow aims for. |
| `make flow` | The PDK's stock OpenROAD flow on the controller in `build/flow`, then its timing at the slow and fast corners. |
| `make controller-path` | The controller's clock-to-output path (the PDK's clock buffers, a reset flop and a pin buffer) in ngspice at its Liberty corners and at 1.20 V, outside CI. |
| `make datasheet` | The runs and plots of `doc/datasheet.rst` (writes in each mode, power-up at four corners, overshoot against VDD from the last `make signoff`), outside CI. |

`signoff run` ends with a verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failure stands in `signoff/pending` with its reason, so the slice is not signed off yet.

## Slice pins

| Pin | Direction | Meaning |
|---|---|---|
| VDD, VSS | supply | core supply, 1.20 to 1.80 V |
| CLK | input | 10 ns period, high for half of it, at every corner |
| WE, RE | input | write or read cycle, latched at the rising edge |
| SEL | input | decoded select of the row, latched at the rising edge |
| D[15:0] | input | write data, latched at the rising edge |
| Q[15:0] | output | read data, valid at the falling CLK edge of a read cycle when CLK is high for half the period, and held until the next read. At ss_cold and 1.20 V a shorter high phase leaves bits that read 1 low at the falling edge. |
| BOOST_EN, SIC_EN | input | static mode pins, latched (see the mode table below) |
| T1[1:0], T2[2:0] | input | static delay codes, default T1 = 1 and T2 = 3 |

### Modes

The mode pins are latched with the other inputs, so you can change the mode between any two
cycles. Use boost mode up to 1.50 V and collapse-only mode above it.

| BOOST_EN | SIC_EN | Mode | WWL pulse of a write |
|---|---|---|---|
| 1 | 1 | boost | Driven to VDD for T1 (replica and code), then floated for T2 while the data bitline rises through its strong pull-up and lifts it. The header is off from T1 to the end of T2. |
| 0 | 1 | collapse-only | Driven to VDD for T1 + T2. The header is off from T1, and the data bitline rises at T1 through its weak pull-up. |
| 0 | 0 | off | Driven to VDD for T2 alone, from BL_EN, which rises with the run flag. The header stays on. |
| 1 | 0 | reserved | Acts as off. |

The `modes` bench writes and reads back opposite data in mode off and then in the reserved code.
In the CI run above the WWL pulse of mode off is 1.01 to 1.36 ns at 1.80 V and 2.18 to 2.81 ns
at 1.20 V over the five corners, and that of the reserved code is the same within 0.01 ns.

### Setup and hold

The times below are at the slice pins, from CLK at mid-rail to the input at mid-rail, with every
input driven by `sky130_fd_sc_hd__buf_2` on the core supply. They come from `make latch` on
commit 4133318 (extracted row, the other blocks as schematics). Each run is one write of 0xAAAA
over 0x5555 whose WE, SEL and data inputs all turn over once near the edge. A bit is lost when its
cell does not hold the value that its D pin had at the edge.

| Corner | VDD | Setup | Hold | Binding input |
|---|---|---|---|---|
| ss_cold | 1.20 V | 0.29 ns (lost at 0.24 ns) | 0.34 ns (lost at 0.30 ns) | rising D for setup, falling D for hold |
| tt | 1.50 V | under 0.06 ns (not swept closer) | 0.17 ns (lost at 0.14 ns) | falling D |
| ff_hot | 1.80 V | under 0.09 ns (not swept closer) | 0.14 ns (lost at 0.10 ns) | both D edges |

The falling edge of the buffer is slow at ss_cold and 1.20 V, so a falling D reaches the pin
about 0.5 ns after a rising one from the same source edge. Drive the inputs so that they settle
0.3 ns before the rising edge and hold for 0.5 ns after it. Note that the setup time at ss_cold
leaves only 0.01 ns of that 0.3 ns (it was 0.16 ns on the first slice, before the bitline driver,
the control and the row were changed, and the cause was not traced). The row `input_hold` runs in CI at every
corner at 1.20 V with every source turning over 0.5 ns after the clock source edge, which puts
each input pin at least 0.49 ns after the CLK pin. At ss_cold the falling inputs then reach their
pins about 1.0 ns after the edge, so there the row holds the rising D at 0.5 ns and only the
sweep holds the falling D, at 0.34 ns. The benches themselves change every input 1.0 ns after the
clock edge.

## Register-file controller

`rtl/ustboost_ctrl.sv` drives the slice from the register file's access port: a 4-bit address
decoded to 16 row selects, write data, the capture of Q, and a register for the mode and the T1
and T2 codes. An access sampled at a rising edge is launched to the slice pins at that edge and
latched by the slice at the next one, and Q is captured at the edge after that. Its reset is
asynchronous and holds every row select low. The datasheet (`doc/datasheet.rst`) has its ports.

`make logic` runs the testbench `tb/ustboost_ctrl_tb.sv` around a behavioural model of the slice
(`tb/slice_model.sv`, all 16 rows), with 2,000 cycles of directed and random traffic from a fixed
seed, and a reset test at power-up and with a write and a read in flight that counts every unknown
output. The model checks the slice's setup and hold at its pins and that at most one select is
high, and makes Q unknown between a read's latching edge and its falling edge, so that an early
capture fails. The run is repeated at the earliest (0.3 ns) and latest (9.3 ns) clock-to-output
delays.

`make flow` runs the stock flow for `sky130hd` at `ss_n40C_1v28` and `ff_n40C_1v95`, with a 5%
derate, and times the routed design with OpenSTA. Its figures on the design of commit c07f87d:

| Figure | Value |
|---|---|
| Setup slack, slow corner, controller's own paths / paths from Q | 3.89 / 1.75 ns |
| Setup slack, fast corner | 3.91 ns |
| Setup figure with the reserve (4.5 ns, and 1.8 ns on paths from Q) | -0.61 ns, not met |
| Hold slack, slow / fast corner | 0.40 / 0.16 ns |
| Detailed-route violations | 0 |
| Slice pins' clock to output, slow latest / fast earliest / slow earliest | 4.95 / 0.47 / 3.80 ns |
| Cells, cell area, die | 313, 2,890 um2, 6,624 um2 |

The slow Liberty is at 1.28 V and the slice runs down to 1.20 V, where the same cells take 1.72
times as long in ngspice (`make controller-path`), so the flow asks for 45% of the period as setup
slack at the slow corner. Every slice pin keeps it. The mode and code register's enable loops keep
3.89 to 3.99 ns, so the row `logic_setup_slack` stands in `signoff/pending` after three recorded
attempts (design notes). The slice's hold is 0.34 ns at ss_cold and 1.20 V and 0.14 to 0.17 ns at
1.50 and 1.80 V, so the flow holds the slice pins for 0.25 ns at the fast corner and the timing
after routing holds them for 0.5 ns at the slow one.

### Co-simulation

The bench `cosim` (`ustboost/cosim.py`, `benches/cosim.sp`) runs the whole slice in ngspice with
the controller's RTL and a traffic module (`benches/cosim_driver.sv`) in Icarus through `d_cosim`,
at every corner at 1.20 V. The controller writes 0xAAAA to row 5 in boost mode, 0x5555 to row 6,
reads row 5, then writes and reads 0xFFFF and 0x0000. Row 6 is another row, so the simulated row
sees that write with its select low. The bench counts wrong and lost bits of Q at the slice pins
and the controller's own failed reads, and the row `cosim_function` holds their sum at 0. The
controller's outputs change at the `d_cosim` output delay after each edge, and then pass the bench
buffers. That delay is the routed flow's clock-to-output, grown to 1.20 V by the ngspice ratio of
`make controller-path`, less the bench buffer's own delay (`bench_buffer`).

| Corner | Controller delay at the pins | Source |
|---|---|---|
| ss_cold, fs_cold | 8.51 ns | slow Liberty's latest, times 1.72 |
| tt | 4.95 ns | slow Liberty's latest |
| ff_hot, sf_hot | 1.06 ns | fast Liberty's earliest, times 2.25 |

## Repository

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a block, and the parents `boost_row` (the drawn core), `rf_array` (16 drawn rows) and `ustboost` |
| `rtl/` | the register-file controller `ustboost_ctrl` |
| `tb/` | the controller's testbench and the behavioural model of the slice |
| `flow/` | the controller's flow settings, constraints and timing script |
| `model/` | the Python model of boost, write margin and mismatch |
| `layout/` | the gdstk scripts of the drawing primitives, the cell, the driver, the row `boost_row` and the array `rf_array`, and the KLayout script of their pictures |
| `benches/` | ngspice decks `rw`, `boost`, `droop`, `mc`, `modes`, `unselected`, `latch`, `codes`, `core`, `wwl_cap`, `array_write` (written by `scripts/array_bench.py`), `powerup`, `cosim`, `controller_path` and `bench_buffer`, their shared inputs, loads and idle states, the co-simulation's traffic module, and their post-processing entry |
| `scripts/` | the controller's testbench and flow runners, the plots of `make sim` and `make datasheet`, the setup and hold sweep of `make latch`, the operating-point check of `make opcheck` and the run table |
| `ustboost/` | waveform measurements and bench figures in Python |
| `model/` | the model of boost, write margin and mismatch, its block runs and its command bench |
| `tests/` | tests of the measurements, on synthetic waveforms and the cases in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the three sign-off configurations, their locked limits and the pending list |
| `doc/` | the design review table, the design notes, and the generated plots |
