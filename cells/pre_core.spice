* ------------------------------------------------------------------------------
* pre_core.spice    capacitive-feedback preamplifier core
* ------------------------------------------------------------------------------

* The feedback and reference network is a subcircuit of its own, so that the
* phase-margin bench can open the loop at the OTA output on this very netlist.
.subckt pre_network in inn inp out vmid settle vdd vss

* ---- input capacitor ----------------------------------------------------------
XC1   in   inn  sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=124 mult=124                                                  $ 24.8 pF against the 100 pF sensor

* ---- feedback stack -----------------------------------------------------------
* C2 is split into four series segments, each across its own pseudo-resistor,
* to hold every element under 0.15 V at a 1 Vpp output.
XC2a  out  fb1  sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=4 mult=4                                                    $ 0.8 pF segment, four in series
XC2b  fb1  fb2  sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=4 mult=4
XC2c  fb2  fb3  sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=4 mult=4
XC2d  fb3  inn  sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=4 mult=4
xfb1  out  fb1  vdd  vss  pseudo_res
xfb2  fb1  fb2  vdd  vss  pseudo_res
xfb3  fb2  fb3  vdd  vss  pseudo_res
xfb4  fb3  inn  vdd  vss  pseudo_res

* ---- reference path -----------------------------------------------------------
* Four elements, as in the feedback stack, so that leakage drops at inp and inn
* match and the output stays near vmid.
xref1 vmid  ref1 vdd  vss  pseudo_res
xref2 ref1  ref2 vdd  vss  pseudo_res
xref3 ref2  ref3 vdd  vss  pseudo_res
xref4 ref3  inp  vdd  vss  pseudo_res
XCD   inp   vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=110 mult=110                                                 $ 22 pF, holds inp against Cgd feedback

* ---- settle switches ----------------------------------------------------------
XMSI  settle_b settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum inverter
XMSIP settle_b settle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum inverter
XMSFN out  settle   inn  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ small charge, leakage under the element
XMSFP out  settle_b inn  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ small charge, leakage under the element
XMSRN vmid settle   inp  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ as the feedback switch
XMSRP vmid settle_b inp  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ as the feedback switch

* ---- wire load estimates ------------------------------------------------------
cw_fb1       fb1       vss  5f
cw_fb2       fb2       vss  5f
cw_fb3       fb3       vss  5f
cw_ref1      ref1      vss  5f
cw_ref2      ref2      vss  5f
cw_ref3      ref3      vss  5f
cw_settle_b  settle_b  vss  5f

.ends pre_network

.subckt pre_core in out vmid settle ib vdd vss

* ---- amplifier and network --------------------------------------------------------
xota  inp  inn  out  ib  vdd  vss          ota_pre
xnet  in   inn  inp  out vmid settle vdd vss  pre_network

* ---- wire load estimates ------------------------------------------------------
cw_inn       inn       vss  20f
cw_inp       inp       vss  20f

.ends pre_core
