* ------------------------------------------------------------------------------
* pseudo_res.spice    back-to-back pfet pseudo-resistor element
* ------------------------------------------------------------------------------

.subckt pseudo_res a b vdd vss

* ---- element ------------------------------------------------------------------
* Gate and source of each pfet sit on its outer terminal, and both n-wells on the
* shared drain node mid. Either polarity then conducts through one forward
* source-to-well junction and one diode-connected pfet in series.
XMa  mid  a  a  mid  sky130_fd_pr__pfet_01v8 w=0.42 l=0.27 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum W, L sets f_low at ff_hot
XMb  mid  b  b  mid  sky130_fd_pr__pfet_01v8 w=0.42 l=0.27 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum W, L sets f_low at ff_hot

* ---- well junctions ----------------------------------------------------------
* The well-to-substrate diodes are left out. The kit has no n-well diode, and its
* deep n-well stand-in (parasitic diode_ps2dn, jsw 8.1e-16 A/um) leaks about
* 1.7 pA from a 6 um2 well at 70 C, more than the element carries at ss, which
* pulls every stack node to ground.

* ---- wire load estimates ------------------------------------------------------
* n-well to substrate, one per device well
cw_well_a  mid  vss  5f
cw_well_b  mid  vss  5f

.ends pseudo_res
