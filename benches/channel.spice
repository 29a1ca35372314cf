* ------------------------------------------------------------------------------
* channel.spice    channel under test with its sensors and drivers
* ------------------------------------------------------------------------------

.include ../cells/himpreamp.spice

* ---- sensor models: a source behind 100 pF and its leakage -------------------
csa  src_a  in_a  100p
rsa  src_a  in_a  100G
csb  src_b  in_b  100p
rsb  src_b  in_b  100G

* ---- controls through 1 kOhm ---------------------------------------------------
rg0  g0d   g0      1k
rg1  g1d   g1      1k
rg2  g2d   g2      1k
rg3  g3d   g3      1k
rsel seld  sel     1k
rset setd  settle  1k

* ---- channel -------------------------------------------------------------------
xdut in_a in_b out vmid sel g0 g1 g2 g3 settle vdd 0 himpreamp

* ---- starting guesses ------------------------------------------------------------
* Newton gets 1000 iterations before gmin stepping. The pseudo-resistor nodes
* converge slowly: with 300, chan_gain fell back to a transient operating point
* in 6 of the 25 mismatch samples at tt, and with 100 in more, and the default
* 20 lost power_up's operating point at tt and 1.98 V.
.option itl1=1000
* The pseudo-resistor nodes carry femtoamps, so Newton's first step from zero
* fails there. Mid-rail guesses and the reference's on-state halve the op time.
.nodeset v(xdut.xbias.vn)=0.52 v(xdut.xbias.vd)=0.51 v(xdut.xbias.vs)=0.07
.nodeset v(xdut.xbias.vp)={vdd-1.14} v(xdut.xbias.vc)={vdd-0.6}
.nodeset v(xdut.vmid_f)={vdd/2} v(xdut.pre_a)={vdd/2} v(xdut.pre_b)={vdd/2}
.nodeset v(xdut.xpre_a.inp)={vdd/2} v(xdut.xpre_a.inn)={vdd/2}
.nodeset v(xdut.xpre_b.inp)={vdd/2} v(xdut.xpre_b.inn)={vdd/2}
.nodeset v(xdut.xmid.fmid)={vdd/2}
.nodeset v(xdut.sum)={vdd/2} v(out)={vdd/2} v(xdut.vret)={vdd/2}
.nodeset v(xdut.col_a)={vdd/2} v(xdut.col_b)={vdd/2}
* The elements' wells hold the settle pfets' bodies. Without guesses there, and
* with 300 iterations, chan_gain fell back to a transient operating point in 10
* of the 25 mismatch samples at tt.
.nodeset v(xdut.xpre_a.xnet_xfb1_mid)={vdd/2} v(xdut.xpre_a.xnet_xfb2_mid)={vdd/2} v(xdut.xpre_a.xnet_xfb3_mid)={vdd/2} v(xdut.xpre_a.xnet_xfb4_mid)={vdd/2}
.nodeset v(xdut.xpre_a.xnet_xref1_mid)={vdd/2} v(xdut.xpre_a.xnet_xref2_mid)={vdd/2} v(xdut.xpre_a.xnet_xref3_mid)={vdd/2} v(xdut.xpre_a.xnet_xref4_mid)={vdd/2}
.nodeset v(xdut.xpre_b.xnet_xfb1_mid)={vdd/2} v(xdut.xpre_b.xnet_xfb2_mid)={vdd/2} v(xdut.xpre_b.xnet_xfb3_mid)={vdd/2} v(xdut.xpre_b.xnet_xfb4_mid)={vdd/2}
.nodeset v(xdut.xpre_b.xnet_xref1_mid)={vdd/2} v(xdut.xpre_b.xnet_xref2_mid)={vdd/2} v(xdut.xpre_b.xnet_xref3_mid)={vdd/2} v(xdut.xpre_b.xnet_xref4_mid)={vdd/2}
