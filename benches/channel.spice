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
* The pseudo-resistor nodes carry femtoamps, so Newton's first step from zero
* fails there. Mid-rail guesses and the reference's on-state halve the op time.
.nodeset v(xdut.xbias.vn)=0.52 v(xdut.xbias.vd)=0.51 v(xdut.xbias.vs)=0.07
.nodeset v(xdut.xbias.vp)={vdd-1.14} v(xdut.xbias.vc)={vdd-0.6}
.nodeset v(xdut.vmid_f)={vdd/2} v(xdut.pre_a)={vdd/2} v(xdut.pre_b)={vdd/2}
.nodeset v(xdut.xpre_a.inp)={vdd/2} v(xdut.xpre_a.inn)={vdd/2} v(xdut.xpre_a.fb1)={vdd/2} v(xdut.xpre_a.fb2)={vdd/2} v(xdut.xpre_a.fb3)={vdd/2} v(xdut.xpre_a.ref1)={vdd/2} v(xdut.xpre_a.ref2)={vdd/2} v(xdut.xpre_a.ref3)={vdd/2}
.nodeset v(xdut.xpre_a.xfb1.mid)={vdd/2} v(xdut.xpre_a.xfb2.mid)={vdd/2} v(xdut.xpre_a.xfb3.mid)={vdd/2} v(xdut.xpre_a.xfb4.mid)={vdd/2}
.nodeset v(xdut.xpre_a.xref1.mid)={vdd/2} v(xdut.xpre_a.xref2.mid)={vdd/2} v(xdut.xpre_a.xref3.mid)={vdd/2} v(xdut.xpre_a.xref4.mid)={vdd/2}
.nodeset v(xdut.xpre_b.inp)={vdd/2} v(xdut.xpre_b.inn)={vdd/2} v(xdut.xpre_b.fb1)={vdd/2} v(xdut.xpre_b.fb2)={vdd/2} v(xdut.xpre_b.fb3)={vdd/2} v(xdut.xpre_b.ref1)={vdd/2} v(xdut.xpre_b.ref2)={vdd/2} v(xdut.xpre_b.ref3)={vdd/2}
.nodeset v(xdut.xpre_b.xfb1.mid)={vdd/2} v(xdut.xpre_b.xfb2.mid)={vdd/2} v(xdut.xpre_b.xfb3.mid)={vdd/2} v(xdut.xpre_b.xfb4.mid)={vdd/2}
.nodeset v(xdut.xpre_b.xref1.mid)={vdd/2} v(xdut.xpre_b.xref2.mid)={vdd/2} v(xdut.xpre_b.xref3.mid)={vdd/2} v(xdut.xpre_b.xref4.mid)={vdd/2}
.nodeset v(xdut.xmid.flt1)={vdd/2} v(xdut.xmid.flt2)={vdd/2} v(xdut.xmid.flt3)={vdd/2}
.nodeset v(xdut.xmid.xflt1.mid)={vdd/2} v(xdut.xmid.xflt2.mid)={vdd/2} v(xdut.xmid.xflt3.mid)={vdd/2} v(xdut.xmid.xflt4.mid)={vdd/2}
