* ------------------------------------------------------------------------------
* ota_ret.spice    two-stage Miller OTA of the ladder return
* ------------------------------------------------------------------------------

.subckt ota_ret inp inn out ib vdd vss

* ---- bias mirror ----------------------------------------------------------------
XMR   ib    ib    vss   vss  sky130_fd_pr__nfet_01v8  w=4  l=2   nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ 2 uA reference
XMT   tail  ib    vss   vss  sky130_fd_pr__nfet_01v8  w=8  l=2   nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87  $ 2x mirror, 4 uA tail
XMS   out   ib    vss   vss  sky130_fd_pr__nfet_01v8  w=20 l=2   nf=2 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ 5x mirror, 10 uA sink

* ---- input pair -----------------------------------------------------------------
XM1   d1    inn   tail  vss  sky130_fd_pr__nfet_01v8  w=40 l=1   nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45  $ gm/ID 23, 2 uA
XM2   o1    inp   tail  vss  sky130_fd_pr__nfet_01v8  w=40 l=1   nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45  $ gm/ID 23, 2 uA

* ---- active load ----------------------------------------------------------------
XM3   d1    d1    vdd   vdd  sky130_fd_pr__pfet_01v8  w=4  l=1   nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ mirror load, Vsg under 1.1 V
XM4   o1    d1    vdd   vdd  sky130_fd_pr__pfet_01v8  w=4  l=1   nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ mirror load, Vsg under 1.1 V

* ---- output stage ---------------------------------------------------------------
XM6   out   o1    vdd   vdd  sky130_fd_pr__pfet_01v8  w=20 l=1   nf=2 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ 5x load density, 10 uA

* ---- Miller compensation --------------------------------------------------------
XRZ   o1    zc    vss        sky130_fd_pr__res_high_po w=0.35 l=5                                      $ nulling, near 1/gm of XM6
XCC   zc    out              sky130_fd_pr__cap_mim_m3_1 w=32 l=32                                      $ 2 pF

* ---- wire load estimates --------------------------------------------------------
cw_tail  tail  vss 5f
cw_d1    d1    vss 5f
cw_o1    o1    vss 10f
cw_zc    zc    vss 5f

.ends ota_ret
