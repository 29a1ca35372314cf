* ------------------------------------------------------------------------------
* ota_ret.spice    single-stage OTA of the ladder return
* ------------------------------------------------------------------------------

.subckt ota_ret inp inn out ib vdd vss

* bias mirror
XMR   ib    ib    vss   vss  sky130_fd_pr__nfet_01v8  w=4  l=2   nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ 2 uA reference
XMT   tail  ib    vss   vss  sky130_fd_pr__nfet_01v8  w=16 l=2   nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 4x mirror, 8 uA tail

* input pair
XM1   d1    inp   tail  vss  sky130_fd_pr__nfet_01v8  w=40 l=1   nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45  $ gm/ID 23, 4 uA
XM2   out   inn   tail  vss  sky130_fd_pr__nfet_01v8  w=40 l=1   nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45  $ gm/ID 23, 4 uA

* active load
XM3   d1    d1    vdd   vdd  sky130_fd_pr__pfet_01v8  w=4  l=1   nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58                           $ mirror load, Vsg under 1.1 V
XM4   out   d1    vdd   vdd  sky130_fd_pr__pfet_01v8  w=4  l=1   nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58                           $ mirror load, Vsg under 1.1 V

* wire load estimates
cw_tail  tail  vss 5f
cw_d1    d1    vss 5f

.ends ota_ret
