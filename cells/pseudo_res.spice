* ------------------------------------------------------------------------------
* pseudo_res.spice    back-to-back pfet pseudo-resistor element
* ------------------------------------------------------------------------------

.subckt pseudo_res a b hold_b vdd vss

* ---- element ------------------------------------------------------------------
* Gate and source of each pfet sit on its outer terminal, and both n-wells on the
* shared drain node mid. Either polarity then conducts through one forward
* source-to-well junction and one diode-connected pfet in series.
XMa  mid  a  a  mid  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum W, L sets the noise at ff_hot
XMb  mid  b  b  mid  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum W, L sets the noise at ff_hot

* ---- settle switch ------------------------------------------------------------
* hold_b low joins a and b, so that the supply ramp leaves no charge on the
* chain's nodes. Its junctions repeat the element's own in the same well, so once
* off it adds no drop that the element does not already have.
XS   b    hold_b  a  mid  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum gate, least charge at release

xwell  mid  vss  pseudo_res_well

.ends pseudo_res

* The element's n-well junction is a subcircuit of its own, so that the drawn
* core's LVS source can leave it out (Magic extracts no well diode) and a bench
* can hang it on the extracted well net.
.subckt pseudo_res_well well vss
Dwell  vss  well  sky130_fd_pr__model__parasitic__diode_ps2nw area=8.4 pj=11.6                         $ drawn well 2.64 x 3.17 um
.ends pseudo_res_well
