* ------------------------------------------------------------------------------
* pre_core.spice    capacitive-feedback preamplifier core
* ------------------------------------------------------------------------------

* pre_core is drawn (layout/pre_core.py), so its cells carry no estimated wire
* loads; the extracted layout gives them.

* The feedback and reference network is a subcircuit of its own, so that the
* phase-margin benches can open the loop at the OTA output on this very netlist.
.subckt pre_network in inn inp out vmid settle ib vdd vss

* ---- input capacitor ----------------------------------------------------------
XC1   in   inn  sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=124 mult=124                                       $ 24.8 pF against the 100 pF sensor
* The input pair puts the supply's ripple on inp and inn alike, and the two
* inputs' capacitances set what the output keeps of it. With CD held at 20 pF,
* CN on inn trims them: without it the output kept 59.1 dB of supply rejection
* at sf_cold. CN counts at inn at slow times too, so XCX below carries it as well.
XCN   vss  inn  sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=3 mult=3                                           $ 0.6 pF, supply-rejection trim

* ---- feedback stack -----------------------------------------------------------
* C2 is split into four series segments, each across its own pseudo-resistor,
* to hold every element under 0.15 V at a 1 Vpp output.
XC2a  out  fb1  sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=4 mult=4                                           $ 0.8 pF segment, four in series
XC2b  fb1  fb2  sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=4 mult=4                                           $ 0.8 pF segment
XC2c  fb2  fb3  sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=4 mult=4                                           $ 0.8 pF segment
XC2d  fb3  inn  sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=4 mult=4                                           $ 0.8 pF segment
xfb1  out  fb1  rp  vdd  vss  pseudo_res
xfb2  fb1  fb2  rp  vdd  vss  pseudo_res
xfb3  fb2  fb3  rp  vdd  vss  pseudo_res
xfb4  fb3  inn  rp  vdd  vss  pseudo_res

* ---- reference path -----------------------------------------------------------
* A copy of the feedback chain, so that the elements' well leakage and the
* release's charge move inp as they move inn and the output stays near vmid. The
* first segment ends on vss where the feedback chain's ends on the output, which
* the loop holds: each segment then sits as its feedback counterpart does, so
* equal charge at equal places leaves inp and inn equal. vmid's ripple reaches
* the chain through the elements alone (a segment on vmid cost 14 dB of supply
* rejection). CD matches the capacitance at inn (C1 in series with the sensor).
XCRa  vss  ref1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=4 mult=4                                           $ on vss, as XC2a is on the held output
XCRb  ref1 ref2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=4 mult=4                                           $ as XC2b
XCRc  ref2 ref3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=4 mult=4                                           $ as XC2c
XCRd  ref3 inp  sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=4 mult=4                                           $ as XC2d
xref1 vmid  ref1  rp  vdd  vss  pseudo_res
xref2 ref1  ref2  rp  vdd  vss  pseudo_res
xref3 ref2  ref3  rp  vdd  vss  pseudo_res
xref4 ref3  inp   rp  vdd  vss  pseudo_res
XCD   inp   vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=100 mult=100                                      $ 20 pF, as seen at inn
* ---- clamp twin on inp ----------------------------------------------------------
* For seconds after release the clamp holds in, so C1 counts at inn in full and
* not in series with the sensor: inn then carries about 5.6 pF more than inp, and
* without XCX the elements' well leakage moved inp faster than inn (preamplifier
* 22 mV off vmid 2.5 s after release at ss_hot). XCX adds that capacitance to inp
* over the same time: its far plate ins is held by XMCS on the clamp's gate, so
* ins lets go as in does. XMCS has 1/20 of XMC's W/L, as XCX is about 1/20 of C1
* and the sensor; its length, 8 um against 7 um and two 4 um in series, was
* chosen by trial, as unequal lengths do not scale by W/L alone.
XCX   inp   ins  sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=30 mult=30                                        $ 6 pF: C1 and CN less C1 in series with the sensor

* ---- settle release ramp ------------------------------------------------------
* settle closes every switch at once. On release, rn falls and rp rises over
* about 130 us on currents mirrored from ib, so that the loop takes up the
* switches' channel charge while they still conduct.
XMI1  settle_b settle   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ inverter
XMI2  settle_b settle   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ inverter
XMRU  rn       settle_b vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ fast rise on assert
XMRE  rn       settle_b rs   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ release enable
XMRS1 rs       ib       rt   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8    nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ two in series, about ib/80
XMRS2 rt       ib       vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8    nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ two in series, about ib/80
XCRN  rn       vss      sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=8 mult=8                                   $ 1.6 pF, sets the ramp
XMQD  rp       settle   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ fast fall on assert
XMQE  rp       settle   qs   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ release enable
XMQS  qs       vbp      vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=4    nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mirrors XMQB
XMQB  vbp      vbp      vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=4    nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ diode of the rising ramp
XMQN1 vbp      ib       qt   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8    nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XMRS1
XMQN2 qt       ib       vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8    nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XMRS2
XCRP  rp       vss      sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=8 mult=8                                   $ 1.6 pF, sets the ramp

* ---- output to inn, T-switch --------------------------------------------------
* S1 sees the output swing, so its bodies stay on the rails. S2 has its body on
* x, which XSX holds at vmid while settle is low, so no junction on inn is biased.
* S2's nfet sits in an isolated p-well on deep n-well. S2 is an nfet alone: every
* junction from inn to x leaks against the feedback chain, and a pfet there lifted
* the DC gain of ota_pre's offset to about ten.
XS1N  out  rn  x    vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58        $ body effect at vmid, charge lands on out and x
XS1P  out  rp  x    vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58        $ conducts near vmid at ff only
XS2N  x    rn  inn  x    sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ no body effect, isolated p-well on x
XSX   vmid rp  x    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42       $ holds x, on after S2 is off

* ---- reference switch ---------------------------------------------------------
* Body on vmid, the nfet in an isolated p-well on deep n-well, so no
* junction on inp is biased. XSIN is sized as S2, so that the release leaves equal
* charge on inp and inn.
XSIN  vmid rn  inp  vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ as XS2N

* ---- input clamp ----------------------------------------------------------------
* settle holds in at vss, its DC after release, so that neither the supply ramp
* nor a live sensor leaves charge on C1. XMCP holds cg at vdd until rp is most of
* the way up, after the T-switch has opened. cg then discharges through the
* replica XMCR alone, whose current falls as 1/t, so the clamp's conductance
* falls as 1/t and in's DC follows the source's mean through the release.
XMCP  cg   rp   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=4    nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42               $ long, so little leaks into cg
XME   ce   rp   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42               $ replica off during settle
XMCR  cg   cg   ce   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=4    nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42               $ replica, one clamp finger
XCT   cg   vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=40 mult=40                                                   $ 8 pF, sets the pace with the ratio
XMC   in   cg   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=4    nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=10 mult=10  $ clamp, ten replica fingers
XMCS  ins  cg   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8    nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42               $ clamp twin, 1/20 of XMC's W/L

.ends pre_network

.subckt pre_core in out vmid settle ib vdd vss

* ---- amplifier and network ----------------------------------------------------
xota  inp  inn  out  ib  vdd  vss                 ota_pre
xnet  in   inn  inp  out vmid settle ib vdd vss   pre_network

.ends pre_core
