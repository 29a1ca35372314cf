* ------------------------------------------------------------------------------
* ota_pre.spice    two-stage Miller OTA of the preamplifier
* ------------------------------------------------------------------------------

.subckt ota_pre inp inn out ib vdd vss

* ---- bias mirror --------------------------------------------------------------
XMB  ib    ib    vss   vss  sky130_fd_pr__nfet_01v8 w=8   l=4 nf=1  ad=2.32 as=2.32 pd=16.58 ps=16.58        $ 2 uA reference
XMT  tail  ib    vss   vss  sky130_fd_pr__nfet_01v8 w=8   l=4 nf=1  ad=2.32 as=2.32 pd=16.58 ps=16.58 m=11   $ 22 uA, Vdsat 0.1 V
XM7  out   ib    vss   vss  sky130_fd_pr__nfet_01v8 w=8   l=4 nf=1  ad=2.32 as=2.32 pd=16.58 ps=16.58 m=15   $ 30 uA, long L for A2

* ---- input pair ---------------------------------------------------------------
XM1  d1    inn   tail  vss  sky130_fd_pr__nfet_01v8 w=320 l=5 nf=16 ad=92.8 as=92.8 pd=369.3 ps=369.3        $ gm/ID 23, 11 uA, flicker area
XM2  d2    inp   tail  vss  sky130_fd_pr__nfet_01v8 w=320 l=5 nf=16 ad=92.8 as=92.8 pd=369.3 ps=369.3        $ gm/ID 23, 11 uA, flicker area

* ---- mirror load --------------------------------------------------------------
XM3  d1    d1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=10  l=1 nf=1  ad=2.9  as=2.9  pd=20.58 ps=20.58 m=6    $ Vsg under 1.1 V at ss_cold
XM4  d2    d1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=10  l=1 nf=1  ad=2.9  as=2.9  pd=20.58 ps=20.58 m=6    $ Vsg under 1.1 V at ss_cold

* ---- second stage -------------------------------------------------------------
* M6 is twice the mirror ratio for gm6, so d2 sits about 25 mV above d1. The
* systematic offset this leaves is under 0.2 mV at the input.
XM6  out   d2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=10  l=1 nf=1  ad=2.9  as=2.9  pd=20.58 ps=20.58 m=32   $ gm/ID 20, 30 uA

* ---- compensation -------------------------------------------------------------
XRZ  d2    z     vss        sky130_fd_pr__res_high_po w=0.35 l=2                                                $ about 1.5/gm6
XCC  z     out              sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=30                                           $ 6 pF, 60 deg at unity gain

* ---- wire load estimates ------------------------------------------------------
cw_d1    d1    vss  10f
cw_d2    d2    vss  15f
cw_tail  tail  vss  10f
cw_z     z     vss  5f

.ends ota_pre
