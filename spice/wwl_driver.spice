* WWL driver and header
.subckt wwl_driver EN_B FLOAT_B HEADER_B RWL_B WWL RWL VVDD P1_GATE N1_GATE KICK_B TIE_B PREDRIVE HEADER_OFF VDD VSS

* row enable inverter
XEIP en EN_B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=1.3 as=1.3 pd=6.04 ps=6.04
XEIN en EN_B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.78 as=0.78 pd=4.04 ps=4.04

* row float inverters
XFIP float_row FLOAT_B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 ad=1.82 as=1.82 pd=8.04 ps=8.04 $ float_row carries the row's largest fanout, and its rise starts the kick
XFIN float_row FLOAT_B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=1.04 as=1.04 pd=5.04 ps=5.04 $ float_row's fall starts N1's gate on the restore
XFBP float_b_buf float_row VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.8736 as=0.8736 pd=4.4 ps=4.4
XFBN float_b_buf float_row VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=1.04 as=1.04 pd=5.04 ps=5.04 $ float_b_buf's fall frees the predriver to lift P1's gate

* P1 predriver
XDP1 PREDRIVE en VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.6552 as=0.6552 pd=3.56 ps=3.56 $ turns P1 off first when the row enable falls; wider lifts P1's gate so fast that it couples WWL past 1.90 V before N1 takes it
XDP3 PREDRIVE float_b_buf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 ad=1.82 as=1.82 pd=8.04 ps=8.04 $ lifts P1's gate through the transmission gate early in the float
XDN2 PREDRIVE en drive_n VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=1.04 as=0.55 pd=5.04 ps=2.55
XDN1 drive_n float_b_buf VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.55 as=1.04 pd=2.55 ps=5.04

* P1 gate transmission gate
* The gate is released by the delayed float, not by FLOAT, so the predriver helps the kick lift P1's gate.
XTN PREDRIVE late_b P1_GATE VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=1.04 as=1.04 pd=5.04 ps=5.04
XTP PREDRIVE late P1_GATE VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=1.04 as=1.04 pd=5.04 ps=5.04 $ long channel to cut its leak from the boosted gate, 2 um to pass the predriver's high level

* kick pulse delay
XAP1 late1 float_row VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.2184 as=0.2184 pd=1.88 ps=1.88
XAN1 late1 float_row VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2184 as=0.2184 pd=1.88 ps=1.88
XAP2 late2 late1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.2184 as=0.2184 pd=1.88 ps=1.88
XAN2 late2 late1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2184 as=0.2184 pd=1.88 ps=1.88
XAP3 late_b late2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.2184 as=0.2184 pd=1.88 ps=1.88
XAN3 late_b late2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2184 as=0.2184 pd=1.88 ps=1.88
XAP4 late late_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.4368 as=0.4368 pd=2.72 ps=2.72
XAN4 late late_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.2184 as=0.2184 pd=1.88 ps=1.88

* kick gate
XCP1 KICK_B float_row VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.3024 as=0.4368 pd=1.56 ps=2.72
XCP2 KICK_B late_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.3024 as=0.4368 pd=1.56 ps=2.72
XCN2 KICK_B float_row kick_n VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=1.56 as=1.38 pd=7.04 ps=3.92 $ KICK_B drives 3 um2 of kick gate
XCN1 kick_n late_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=1.38 as=1.56 pd=3.92 ps=7.04

* tie gate
XGP1 TIE_B float_row VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.3024 as=0.4368 pd=1.56 ps=2.72
XGP2 TIE_B late VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.3024 as=0.4368 pd=1.56 ps=2.72
XGN2 TIE_B float_row tie_n VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.4368 as=0.3864 pd=2.72 ps=1.76
XGN1 tie_n late VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.3864 as=0.4368 pd=1.76 ps=2.72

* P1 turn-off kick and gate tie
XKICK P1_GATE KICK_B VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.25 nf=4 ad=2.7 as=4.68 pd=13.8 ps=21.12 $ long channel to cut its leak from the boosted gate, four fingers on narrow drains to lift P1's gate early with little diffusion on it
XTIE P1_GATE TIE_B WWL VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.2184 as=0.2184 pd=1.88 ps=1.88

* N1 gate, held low while enabled or floating
* N1 turns on only once P1's gate is high, and the en device sits at the rail, so its channel charge at the start
* of a write goes to the stack's inner node and not to N1's gate.
XSP p1_sense P1_GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.2184 as=0.2184 pd=1.88 ps=1.88
XSN p1_sense P1_GATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=2.08 as=2.08 pd=9.04 ps=9.04 $ low threshold, so N1 follows P1's turn-off closely and WWL floats only briefly
XBP1 n1_p en VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.1 as=2.08 pd=4.55 ps=9.04
XBP2 N1_GATE p1_sense n1_p VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=2.08 as=1.1 pd=9.04 ps=4.55
XBP3 N1_GATE VSS n1_p VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.2184 as=0.2184 pd=1.88 ps=1.88 $ starts N1's gate slowly as the row enable falls, below N1's threshold until P1 is off
XBN1 N1_GATE en VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=1.04 as=1.04 pd=5.04 ps=5.04 $ pulls N1's gate down before P1's gate falls
XBN2 N1_GATE float_row VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.2184 as=0.2184 pd=1.88 ps=1.88

* final stage
XP1 WWL P1_GATE VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ shared drain keeps the forward-biased p+ perimeter small
XN1 WWL N1_GATE VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16

* WWL ballast
XCW VSS WWL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.52 as=0.52 pd=3.04 ps=3.04 $ gate-only load, 32 mV off the peak at ff_hot and 1.50 V but 2.6 points of overshoot at ss_cold and 1.20 V (schematic)

* header inverter
* The header comes back only once N1's gate is high, so VVDD recovers after WWL is pulled low. In mode off
* HEADER_OFF is left low by the open stack through the write, held by the header's 16 um gate.
XRIP HEADER_OFF HEADER_B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.4368 as=0.4368 pd=2.72 ps=2.72
XRIN HEADER_OFF HEADER_B hdr_n VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=1.3 as=0.6875 pd=6.04 ps=3.05 $ the header's release starts the cells' recovery, so it turns on fast
XRN2 hdr_n N1_GATE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.6875 as=1.3 pd=3.05 ps=6.04

* cell supply header
XHDR VVDD HEADER_OFF VDD VDD sky130_fd_pr__pfet_01v8 w=16 nf=4 l=0.15 ad=5.76 as=7.04 pd=18.88 ps=27.52 $ off through the collapse, so four fingers speed the cells' recovery without a shallower collapse

* RWL buffer
XWIP RWL RWL_B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=1.04 as=1.04 pd=5.04 ps=5.04
XWIN RWL RWL_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.52 as=0.52 pd=3.04 ps=3.04
.ends wwl_driver
