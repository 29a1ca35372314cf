well_leak: channel DC with the n-well junctions leaking, gmin 1e-15
* ------------------------------------------------------------------------------
* well_leak.sp    code-15 offset and inp with leaking wells
* ------------------------------------------------------------------------------

.include channel.spice
.include ../cells/pseudo_res.spice

* ---- well junctions of the drawn cores ----------------------------------------------
* Magic extracts no well diode, so the kit's n-well junction of each pseudo-resistor
* element is hung here on the element's extracted well net (xnet/xfb1/mid becomes
* xnet_xfb1_mid). midrail is not drawn and carries its own.
xwell_a_fb1  xdut.xpre_a.xnet_xfb1_mid  0  pseudo_res_well
xwell_a_fb2  xdut.xpre_a.xnet_xfb2_mid  0  pseudo_res_well
xwell_a_fb3  xdut.xpre_a.xnet_xfb3_mid  0  pseudo_res_well
xwell_a_fb4  xdut.xpre_a.xnet_xfb4_mid  0  pseudo_res_well
xwell_a_ref1 xdut.xpre_a.xnet_xref1_mid  0  pseudo_res_well
xwell_a_ref2 xdut.xpre_a.xnet_xref2_mid  0  pseudo_res_well
xwell_a_ref3 xdut.xpre_a.xnet_xref3_mid  0  pseudo_res_well
xwell_a_ref4 xdut.xpre_a.xnet_xref4_mid  0  pseudo_res_well
xwell_b_fb1  xdut.xpre_b.xnet_xfb1_mid  0  pseudo_res_well
xwell_b_fb2  xdut.xpre_b.xnet_xfb2_mid  0  pseudo_res_well
xwell_b_fb3  xdut.xpre_b.xnet_xfb3_mid  0  pseudo_res_well
xwell_b_fb4  xdut.xpre_b.xnet_xfb4_mid  0  pseudo_res_well
xwell_b_ref1 xdut.xpre_b.xnet_xref1_mid  0  pseudo_res_well
xwell_b_ref2 xdut.xpre_b.xnet_xref2_mid  0  pseudo_res_well
xwell_b_ref3 xdut.xpre_b.xnet_xref3_mid  0  pseudo_res_well
xwell_b_ref4 xdut.xpre_b.xnet_xref4_mid  0  pseudo_res_well

* The channel benches run at gmin 1e-13, where gmin across a well diode (90 fA)
* would outweigh the junction's own leakage, and their drawn cores carry none.
* Here gmin is 100 times lower, so the kit's junctions set the leakage at the
* hot corners.
.option gmin=1e-15

* ---- supply, quiet sensors -------------------------------------------------------
vdd vdd 0 {vdd}
vsa src_a 0 0
vsb src_b 0 0

* ---- code 15, channel A ------------------------------------------------------------
vg0  g0d  0 {vdd}
vg1  g1d  0 {vdd}
vg2  g2d  0 {vdd}
vg3  g3d  0 {vdd}
vsel seld 0 0
vset setd 0 0

* ---- ADC load ------------------------------------------------------------------
radc out adc 1k
cadc adc 0 10p

.control
save out vmid xdut.xpre_a.inp xdut.xpre_b.inp
op
let offset = 1000*(v(out) - v(vmid))
echo "leak_offset_mv = $&offset"
let inp_a = 1000*(v(xdut.xpre_a.inp) - v(vmid))
let inp_b = 1000*(v(xdut.xpre_b.inp) - v(vmid))
echo "leak_inp_mv = $&inp_a"
echo "leak_inp_mv = $&inp_b"
.endc

.end
