* ------------------------------------------------------------------------------
* vga_ladder.spice    binary resistor ladder with steering gates
* ------------------------------------------------------------------------------

.subckt vga_ladder in col vret g0 g1 g2 g3 en vdd vss

* bit 3 leg, 2 units
XR3_0  in     j3_1   vss  sky130_fd_pr__res_high_po w=0.35 l=200                                          $ MSB leg, 2 units of 200 kOhm
XR3_1  j3_1   leg3   vss  sky130_fd_pr__res_high_po w=0.35 l=200

* bit 2 leg, 4 units
XR2_0  in     j2_1   vss  sky130_fd_pr__res_high_po w=0.35 l=200                                          $ 4 units
XR2_1  j2_1   j2_2   vss  sky130_fd_pr__res_high_po w=0.35 l=200
XR2_2  j2_2   j2_3   vss  sky130_fd_pr__res_high_po w=0.35 l=200
XR2_3  j2_3   leg2   vss  sky130_fd_pr__res_high_po w=0.35 l=200

* bit 1 leg, 8 units
XR1_0  in     j1_1   vss  sky130_fd_pr__res_high_po w=0.35 l=200                                          $ 8 units
XR1_1  j1_1   j1_2   vss  sky130_fd_pr__res_high_po w=0.35 l=200
XR1_2  j1_2   j1_3   vss  sky130_fd_pr__res_high_po w=0.35 l=200
XR1_3  j1_3   j1_4   vss  sky130_fd_pr__res_high_po w=0.35 l=200
XR1_4  j1_4   j1_5   vss  sky130_fd_pr__res_high_po w=0.35 l=200
XR1_5  j1_5   j1_6   vss  sky130_fd_pr__res_high_po w=0.35 l=200
XR1_6  j1_6   j1_7   vss  sky130_fd_pr__res_high_po w=0.35 l=200
XR1_7  j1_7   leg1   vss  sky130_fd_pr__res_high_po w=0.35 l=200

* bit 0 leg, 16 units
XR0_0  in     j0_1   vss  sky130_fd_pr__res_high_po w=0.35 l=200                                          $ LSB leg, 16 units
XR0_1  j0_1   j0_2   vss  sky130_fd_pr__res_high_po w=0.35 l=200
XR0_2  j0_2   j0_3   vss  sky130_fd_pr__res_high_po w=0.35 l=200
XR0_3  j0_3   j0_4   vss  sky130_fd_pr__res_high_po w=0.35 l=200
XR0_4  j0_4   j0_5   vss  sky130_fd_pr__res_high_po w=0.35 l=200
XR0_5  j0_5   j0_6   vss  sky130_fd_pr__res_high_po w=0.35 l=200
XR0_6  j0_6   j0_7   vss  sky130_fd_pr__res_high_po w=0.35 l=200
XR0_7  j0_7   j0_8   vss  sky130_fd_pr__res_high_po w=0.35 l=200
XR0_8  j0_8   j0_9   vss  sky130_fd_pr__res_high_po w=0.35 l=200
XR0_9  j0_9   j0_10  vss  sky130_fd_pr__res_high_po w=0.35 l=200
XR0_10 j0_10  j0_11  vss  sky130_fd_pr__res_high_po w=0.35 l=200
XR0_11 j0_11  j0_12  vss  sky130_fd_pr__res_high_po w=0.35 l=200
XR0_12 j0_12  j0_13  vss  sky130_fd_pr__res_high_po w=0.35 l=200
XR0_13 j0_13  j0_14  vss  sky130_fd_pr__res_high_po w=0.35 l=200
XR0_14 j0_14  j0_15  vss  sky130_fd_pr__res_high_po w=0.35 l=200
XR0_15 j0_15  leg0   vss  sky130_fd_pr__res_high_po w=0.35 l=200

* steering gates
XNC3    leg3  on3   col   vss sky130_fd_pr__nfet_01v8  w=32 l=0.5 nf=2 ad=6.96 as=6.96 pd=48.87 ps=48.87  $ 2 kOhm at Vmid, ss_cold
XPC3    leg3  off3  col   vdd sky130_fd_pr__pfet_01v8  w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ helps above Vmid only
XNR3    leg3  off3  vret  vss sky130_fd_pr__nfet_01v8  w=32 l=0.5 nf=2 ad=6.96 as=6.96 pd=48.87 ps=48.87  $ same as the col gate
XPR3    leg3  on3   vret  vdd sky130_fd_pr__pfet_01v8  w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ helps above Vmid only
XNC2    leg2  on2   col   vss sky130_fd_pr__nfet_01v8  w=32 l=0.5 nf=2 ad=6.96 as=6.96 pd=48.87 ps=48.87  $ 2 kOhm at Vmid, ss_cold
XPC2    leg2  off2  col   vdd sky130_fd_pr__pfet_01v8  w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ helps above Vmid only
XNR2    leg2  off2  vret  vss sky130_fd_pr__nfet_01v8  w=32 l=0.5 nf=2 ad=6.96 as=6.96 pd=48.87 ps=48.87  $ same as the col gate
XPR2    leg2  on2   vret  vdd sky130_fd_pr__pfet_01v8  w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ helps above Vmid only
XNC1    leg1  on1   col   vss sky130_fd_pr__nfet_01v8  w=32 l=0.5 nf=2 ad=6.96 as=6.96 pd=48.87 ps=48.87  $ 2 kOhm at Vmid, ss_cold
XPC1    leg1  off1  col   vdd sky130_fd_pr__pfet_01v8  w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ helps above Vmid only
XNR1    leg1  off1  vret  vss sky130_fd_pr__nfet_01v8  w=32 l=0.5 nf=2 ad=6.96 as=6.96 pd=48.87 ps=48.87  $ same as the col gate
XPR1    leg1  on1   vret  vdd sky130_fd_pr__pfet_01v8  w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ helps above Vmid only
XNC0    leg0  on0   col   vss sky130_fd_pr__nfet_01v8  w=32 l=0.5 nf=2 ad=6.96 as=6.96 pd=48.87 ps=48.87  $ 2 kOhm at Vmid, ss_cold
XPC0    leg0  off0  col   vdd sky130_fd_pr__pfet_01v8  w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ helps above Vmid only
XNR0    leg0  off0  vret  vss sky130_fd_pr__nfet_01v8  w=32 l=0.5 nf=2 ad=6.96 as=6.96 pd=48.87 ps=48.87  $ same as the col gate
XPR0    leg0  on0   vret  vdd sky130_fd_pr__pfet_01v8  w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ helps above Vmid only

* bit gating and drivers
XNA3    off3  g3    x3    vss sky130_fd_pr__nfet_01v8  w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ NAND of g and en
XNB3    x3    en    vss   vss sky130_fd_pr__nfet_01v8  w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ NAND of g and en
XPA3    off3  g3    vdd   vdd sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ NAND of g and en
XPB3    off3  en    vdd   vdd sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ NAND of g and en
XNI3    on3   off3  vss   vss sky130_fd_pr__nfet_01v8  w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ inverter for the on drive
XPI3    on3   off3  vdd   vdd sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ inverter for the on drive
XNA2    off2  g2    x2    vss sky130_fd_pr__nfet_01v8  w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ NAND of g and en
XNB2    x2    en    vss   vss sky130_fd_pr__nfet_01v8  w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ NAND of g and en
XPA2    off2  g2    vdd   vdd sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ NAND of g and en
XPB2    off2  en    vdd   vdd sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ NAND of g and en
XNI2    on2   off2  vss   vss sky130_fd_pr__nfet_01v8  w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ inverter for the on drive
XPI2    on2   off2  vdd   vdd sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ inverter for the on drive
XNA1    off1  g1    x1    vss sky130_fd_pr__nfet_01v8  w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ NAND of g and en
XNB1    x1    en    vss   vss sky130_fd_pr__nfet_01v8  w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ NAND of g and en
XPA1    off1  g1    vdd   vdd sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ NAND of g and en
XPB1    off1  en    vdd   vdd sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ NAND of g and en
XNI1    on1   off1  vss   vss sky130_fd_pr__nfet_01v8  w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ inverter for the on drive
XPI1    on1   off1  vdd   vdd sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ inverter for the on drive
XNA0    off0  g0    x0    vss sky130_fd_pr__nfet_01v8  w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ NAND of g and en
XNB0    x0    en    vss   vss sky130_fd_pr__nfet_01v8  w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ NAND of g and en
XPA0    off0  g0    vdd   vdd sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ NAND of g and en
XPB0    off0  en    vdd   vdd sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ NAND of g and en
XNI0    on0   off0  vss   vss sky130_fd_pr__nfet_01v8  w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ inverter for the on drive
XPI0    on0   off0  vdd   vdd sky130_fd_pr__pfet_01v8  w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ inverter for the on drive

* wire load estimates
cw_leg3     leg3    vss 10f
cw_leg2     leg2    vss 10f
cw_leg1     leg1    vss 10f
cw_leg0     leg0    vss 10f
cw_on3      on3     vss 5f
cw_off3     off3    vss 5f
cw_x3       x3      vss 1f
cw_on2      on2     vss 5f
cw_off2     off2    vss 5f
cw_x2       x2      vss 1f
cw_on1      on1     vss 5f
cw_off1     off1    vss 5f
cw_x1       x1      vss 1f
cw_on0      on0     vss 5f
cw_off0     off0    vss 5f
cw_x0       x0      vss 1f
cw_j3_1      j3_1    vss 1f
cw_j2_1      j2_1    vss 1f
cw_j2_2      j2_2    vss 1f
cw_j2_3      j2_3    vss 1f
cw_j1_1      j1_1    vss 1f
cw_j1_2      j1_2    vss 1f
cw_j1_3      j1_3    vss 1f
cw_j1_4      j1_4    vss 1f
cw_j1_5      j1_5    vss 1f
cw_j1_6      j1_6    vss 1f
cw_j1_7      j1_7    vss 1f
cw_j0_1      j0_1    vss 1f
cw_j0_2      j0_2    vss 1f
cw_j0_3      j0_3    vss 1f
cw_j0_4      j0_4    vss 1f
cw_j0_5      j0_5    vss 1f
cw_j0_6      j0_6    vss 1f
cw_j0_7      j0_7    vss 1f
cw_j0_8      j0_8    vss 1f
cw_j0_9      j0_9    vss 1f
cw_j0_10     j0_10   vss 1f
cw_j0_11     j0_11   vss 1f
cw_j0_12     j0_12   vss 1f
cw_j0_13     j0_13   vss 1f
cw_j0_14     j0_14   vss 1f
cw_j0_15     j0_15   vss 1f

.ends vga_ladder
