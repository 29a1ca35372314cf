* ------------------------------------------------------------------------------
* ota_pre.spice    two-stage Miller OTA of the preamplifier
* ------------------------------------------------------------------------------

.subckt ota_pre inp inn out ib vdd vss

* ---- bias mirror --------------------------------------------------------------
XMB  ib    ib    vss   vss  sky130_fd_pr__nfet_01v8 w=8   l=4 nf=1  ad=2.32 as=2.32 pd=16.58 ps=16.58                                         $ 2 uA reference
XMT  tail  ib    vss   vss  sky130_fd_pr__nfet_01v8 w=8   l=4 nf=1  ad=2.32 as=2.32 pd=16.58 ps=16.58 m=11 mult=11                            $ 22 uA, Vdsat 0.1 V
XM7  out   ib    vss   vss  sky130_fd_pr__nfet_01v8 w=8   l=4 nf=1  ad=2.32 as=2.32 pd=16.58 ps=16.58 m=15 mult=15                            $ 30 uA, long L for A2

* ---- input pair ---------------------------------------------------------------
XM1  d1    inn   tail  vss  sky130_fd_pr__nfet_01v8 w=320 l=5 nf=16 ad=92.8 as=92.8 pd=369.3 ps=369.3                                         $ gm/ID 23, 11 uA, flicker area
XM2  d2    inp   tail  vss  sky130_fd_pr__nfet_01v8 w=320 l=5 nf=16 ad=92.8 as=92.8 pd=369.3 ps=369.3                                         $ gm/ID 23, 11 uA, flicker area

* ---- mirror load --------------------------------------------------------------
XM3  d1    d1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=40  l=4 nf=1  ad=11.6 as=11.6 pd=80.58 ps=80.58 m=6 mult=6                              $ 10/1 ratio, 16x area for flicker
XM4  d2    d1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=40  l=4 nf=1  ad=11.6 as=11.6 pd=80.58 ps=80.58 m=6 mult=6                              $ 10/1 ratio, 16x area for flicker

* ---- second stage -------------------------------------------------------------
* M6 keeps the short L for a high second pole, so its threshold sits below the
* long loads'. Thirteen units put d2 at d1 within the offset below 0.3 mV at every
* corner.
XM6  out   d2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=10  l=1 nf=1  ad=2.9  as=2.9  pd=20.58 ps=20.58 m=13 mult=13                            $ 30 uA, Vsg matched to the long loads

* ---- compensation -------------------------------------------------------------
XRZ  d2    z     vss        sky130_fd_pr__res_high_po w=0.35 l=45                                                                              $ zero near 1 MHz, lead for the settle loop
XCC  z     out              sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=30 mult=30                                                                 $ 6 pF, 60 deg at unity gain

.ends ota_pre
