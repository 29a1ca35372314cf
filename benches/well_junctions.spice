* ------------------------------------------------------------------------------
* well_junctions.spice    the kit's n-well junction on each drawn element's well
* ------------------------------------------------------------------------------

.include ../cells/pseudo_res.spice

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
