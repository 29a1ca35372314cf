* ------------------------------------------------------------------------------
* midrail.spice    mid-rail divider and its filtered copy
* ------------------------------------------------------------------------------

.subckt midrail vmid vmid_f settle vdd vss

* ---- divider, upper half ------------------------------------------------------
XRU1  vdd  up1   vss  sky130_fd_pr__res_high_po w=0.35 l=50                                                       $ six 50 kOhm units a side, 3 uA
XRU2  up1  up2   vss  sky130_fd_pr__res_high_po w=0.35 l=50
XRU3  up2  up3   vss  sky130_fd_pr__res_high_po w=0.35 l=50
XRU4  up3  up4   vss  sky130_fd_pr__res_high_po w=0.35 l=50
XRU5  up4  up5   vss  sky130_fd_pr__res_high_po w=0.35 l=50
XRU6  up5  vmid  vss  sky130_fd_pr__res_high_po w=0.35 l=50

* ---- divider, lower half ------------------------------------------------------
XRL1  vmid lo1   vss  sky130_fd_pr__res_high_po w=0.35 l=50                                                       $ six 50 kOhm units a side, 3 uA
XRL2  lo1  lo2   vss  sky130_fd_pr__res_high_po w=0.35 l=50
XRL3  lo2  lo3   vss  sky130_fd_pr__res_high_po w=0.35 l=50
XRL4  lo3  lo4   vss  sky130_fd_pr__res_high_po w=0.35 l=50
XRL5  lo4  lo5   vss  sky130_fd_pr__res_high_po w=0.35 l=50
XRL6  lo5  vss   vss  sky130_fd_pr__res_high_po w=0.35 l=50

* ---- filtered copy ------------------------------------------------------------
* One back-to-back pair in a single n-well, with the well on vmid rather than on
* the pair's middle node. The well junction then hangs on the divider, and every
* junction on vmid_f sits at zero bias, so nothing pulls vmid_f away from vmid.
XMFA  fmid  vmid    vmid    vmid  sky130_fd_pr__pfet_01v8 w=0.42 l=1    nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ off-state leakage sets R
XMFB  fmid  vmid_f  vmid_f  vmid  sky130_fd_pr__pfet_01v8 w=0.42 l=1    nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ as XMFA, mirrored
Dwell vss   vmid    sky130_fd_pr__model__parasitic__diode_ps2nw area=6 pj=10                                      $ shared well, with the settle pfet
XCD   vmid_f vss    sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=110 mult=110                                           $ 22 pF, as the preamplifier reference

* ---- settle switch ------------------------------------------------------------
* Both bodies sit on vmid (the nfet in an isolated p-well), so neither switch
* junction on vmid_f is biased when settle is low.
XMSI  settle_b settle   vss    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum inverter
XMSIP settle_b settle   vdd    vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum inverter
XMSN  vmid     settle   vmid_f vmid  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ as the preamplifier settle switch
XMSP  vmid     settle_b vmid_f vmid  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ as the preamplifier settle switch

* ---- wire load estimates ------------------------------------------------------
cw_up1       up1       vss  3f
cw_up2       up2       vss  3f
cw_up3       up3       vss  3f
cw_up4       up4       vss  3f
cw_up5       up5       vss  3f
cw_lo1       lo1       vss  3f
cw_lo2       lo2       vss  3f
cw_lo3       lo3       vss  3f
cw_lo4       lo4       vss  3f
cw_lo5       lo5       vss  3f
cw_fmid      fmid      vss  2f
cw_settle_b  settle_b  vss  5f

.ends midrail
