* ------------------------------------------------------------------------------
* tgmux2.spice    2:1 current multiplexer into the summing node
* ------------------------------------------------------------------------------

.subckt tgmux2 col_a col_b sum sel en_a en_b vdd vss

* series gates
XNA     col_a  en_a   sum    vss sky130_fd_pr__nfet_01v8  w=48 l=0.5 nf=4 ad=8.7 as=8.7 pd=61.45 ps=61.45     $ 1.4 kOhm at Vmid, ss_cold
XPA     col_a  en_b   sum    vdd sky130_fd_pr__pfet_01v8  w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ little use at Vmid, low drive
XNB     col_b  en_b   sum    vss sky130_fd_pr__nfet_01v8  w=48 l=0.5 nf=4 ad=8.7 as=8.7 pd=61.45 ps=61.45     $ 1.4 kOhm at Vmid, ss_cold
XPB     col_b  en_a   sum    vdd sky130_fd_pr__pfet_01v8  w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ little use at Vmid, low drive

* shunts of the deselected column
XSA     col_a  en_b   vss    vss sky130_fd_pr__nfet_01v8  w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ holds the idle col at vss
XSB     col_b  en_a   vss    vss sky130_fd_pr__nfet_01v8  w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ holds the idle col at vss

* select inverter and buffers
XNI     en_a   sel    vss    vss sky130_fd_pr__nfet_01v8  w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ select inverter
XPI     en_a   sel    vdd    vdd sky130_fd_pr__pfet_01v8  w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ select inverter
XNO     en_b   en_a   vss    vss sky130_fd_pr__nfet_01v8  w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ second enable
XPO     en_b   en_a   vdd    vdd sky130_fd_pr__pfet_01v8  w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ second enable

.ends tgmux2
