* ------------------------------------------------------------------------------
* bias_bm.spice    beta-multiplier current reference with start-up
* ------------------------------------------------------------------------------

.subckt bias_bm ib_a ib_b ib_v ib_r vdd vss

* ---- nfet pair ----------------------------------------------------------------
* XM1 runs at 100 nA/sq and XM2 at an eighth of that, both in weak inversion,
* so I = n*UT*ln(8)/R, about 1 uA a branch.
XM1  vn  vn  vss vss  sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32       $ weak inversion, 1 uA
XM2  vd  vn  vs  vss  sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32 m=8 mult=8 $ K = 8 sets n*UT*ln(K) across R

* ---- nfet cascodes ------------------------------------------------------------
* The cascodes hold the drain of XM2 near vn. Without them its drain follows vdd,
* and drain-induced barrier lowering in weak inversion moved the current 3.5 %
* from 1.62 V to 1.98 V.
XM3  vc  vc  vn  vss  sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ cascode against DIBL of XM2
XM4  vp  vc  vd  vss  sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ cascode against DIBL of XM2

* ---- source resistor ----------------------------------------------------------
XR1  vs  r1  vss  sky130_fd_pr__res_high_po w=0.35 l=16.4                                         $ four units, about 70 kOhm for 1 uA
XR2  r1  r2  vss  sky130_fd_pr__res_high_po w=0.35 l=16.4
XR3  r2  r3  vss  sky130_fd_pr__res_high_po w=0.35 l=16.4
XR4  r3  vss vss  sky130_fd_pr__res_high_po w=0.35 l=16.4

* ---- pfet mirror --------------------------------------------------------------
* Long channels, because the drain of XMP1 and of every output moves with vdd.
XMP1 vc  vp  vdd vdd  sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ long L for output resistance
XMP2 vp  vp  vdd vdd  sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ long L for output resistance

* ---- outputs, 2 uA each -------------------------------------------------------
XMA  ib_a vp vdd vdd  sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2 $ 2 uA into the OTA diode
XMB  ib_b vp vdd vdd  sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2 $ 2 uA into the OTA diode
XMV  ib_v vp vdd vdd  sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2 $ 2 uA into the OTA diode
XMR  ib_r vp vdd vdd  sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2 $ 2 uA into the OTA diode

* ---- start-up -----------------------------------------------------------------
* The supply ramp couples into kick through the MIM capacitor, and the injection
* device pulls vp low, which needs one pfet threshold only. Once vn rises the
* discharge device empties kick and holds it at vss, so nothing flows when on.
* It fires on a supply ramp from 0 V only, and will not restart a reference
* that stops while the supply stays up.
XCK  kick vdd  sky130_fd_pr__cap_mim_m3_1 w=30 l=32                                               $ about 2 pF, couples the ramp
XMI  vp   kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ weak, pulls vp one threshold down
XMD  kick vn   vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ empties kick once vn is up

* ---- wire load estimates ------------------------------------------------------
cw_vn    vn    vss  20f
cw_vp    vp    vss  30f
cw_vs    vs    vss  5f
cw_vc    vc    vss  5f
cw_vd    vd    vss  10f
cw_r1    r1    vss  2f
cw_r2    r2    vss  2f
cw_r3    r3    vss  2f
cw_kick  kick  vss  5f

.ends bias_bm
