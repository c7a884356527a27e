# ustboost

ustboost is a write-assist wordline driver for the 16-word by 16-bit 8T SRAM register file of a
microcontroller on SKY130. It lifts the selected write wordline (WWL) above VDD by capacitive
coupling from the write bitlines, with no charge pump and no level shifter, and lets the selected
row's cell supply collapse during the write. The register file runs from the core supply, 1.20
to 1.80 V, from -40 to 125 C. Every block is a hand-written SPICE subcircuit on the PDK's 1.8 V
devices, and the cells use ordinary logic rules.

The driver pulls the WWL to VDD while both write bitlines are held low, so the selected cells
start to pull their own supply down through the weak row header. After T1 the driver floats the
WWL, with P1's gate tied to the WWL, and releases the header. One bitline per bit then rises, and
its coupling through the cell's pass device lifts the floating WWL. After T2 the driver and header
restore, the cells regenerate, and both bitlines return low. Boost mode is allowed up to 1.50 V
and collapse-only mode above it.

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
 +-v-------------+  |        SEL          drivers on the four row controls
 | wwl_driver    |<-+--------- (latched)
 | + header      |  |
 +--+---+---+----+  |
 WWL|RWL|VVDD       |       16 columns
 +--v---v---v-------v--------------------------------------+
 | bitcell x16 (selected row)  = boost_row with wwl_driver |
 +--------+------------------------------------------------+
     WBL, WBLX |                 RBL |
 wbl_driver x16 <- D[15:0] (latched)   read_column x16 -> Q[15:0]
 column_load x16: 15 unselected rows on WBL, WBLX and RBL
```

## Results

RESULTS

## Using it

You need the project's sign-off command `signoff`, ngspice with the SKY130 PDK under `$PDK_ROOT`,
GNU make and Python 3. The make targets install the Python packages that the project imports
(numpy, matplotlib, pytest) with pip.

| Command | What it does |
|---|---|
| `make sim` | One boosted write of 0xAAAA over 0x5555 at the typical corner and 1.20 V. It prints the bench figures and writes `build/sim.png` with WWL, P1's gate, the bitlines and two cells. |
| `make check` | The measurement tests, then `signoff run` on every configuration in `signoff/`, then the pending list. This is the test command that CI runs (`.ci/run`). |
| `make codes` | Two back-to-back writes of opposite data and a read at ss_cold with T1 = 3 and T2 = 7, outside CI. |

`signoff run` ends with a verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failure stands in `signoff/pending` with its reason, so the slice is not signed off yet.

## Slice pins

| Pin | Direction | Meaning |
|---|---|---|
| VDD, VSS | supply | core supply, 1.20 to 1.80 V |
| CLK | input | 10 ns period at every corner |
| WE, RE | input | write or read cycle, latched at the rising edge |
| SEL | input | decoded select of the row, latched at the rising edge |
| D[15:0] | input | write data, latched at the rising edge |
| Q[15:0] | output | read data, valid at the falling CLK edge of a read cycle |
| BOOST_EN, SIC_EN | input | static mode pins, latched: boost is both high, collapse-only is SIC_EN alone, off is both low |
| T1[1:0], T2[2:0] | input | static delay codes, default T1 = 1 and T2 = 3 |

The slice latches its inputs while HOLD is high, from the rising edge until the cycle ends, so you
can change them for the next cycle once the hold time has passed. The benches change every input
1.0 ns after the clock edge.

## Repository

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a block, and the two parents `boost_row` and `ustboost` |
| `benches/` | ngspice decks `rw`, `boost`, `droop`, `mc` and `codes`, and their post-processing entry |
| `ustboost/` | waveform measurements and bench figures in Python |
| `tests/` | tests of the measurements, on synthetic waveforms and the cases in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and the design notes |
