vga_offset: VGA and return OTA input offset in unity feedback
* ------------------------------------------------------------------------------
* vga_offset.sp    OTA input offsets as followers of vmid_f
* ------------------------------------------------------------------------------

.include ../cells/bias_bm.spice
.include ../cells/midrail.spice
.include ../cells/ota_vga.spice
.include ../cells/ota_ret.spice
.option gmin=1e-13

* ---- supply and settle ---------------------------------------------------------
vdd    vdd    0  {vdd}
vset   set_s  0  0
rset   set_s  settle  1k

* ---- reference, bias and the two followers -------------------------------------
xmid   vmid vmid_f settle vdd 0         midrail
xbias  ib_a ib_b ib_v ib_r vdd 0        bias_bm
xvga   vmid_f out  out  ib_v vdd 0      ota_vga
xret   vmid_f vret vret ib_r vdd 0      ota_ret

* ---- loads -----------------------------------------------------------------------
* The preamplifier bias outputs go into diodes like their own OTA's.
xda    ib_a ib_a 0 0  sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ as the preamplifier bias diode
xdb    ib_b ib_b 0 0  sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ as the preamplifier bias diode
radc   out  adc  1k
cadc   adc  0    10p
rlad   vret vmid 107k                    $ both ladders, code 0

.nodeset v(xbias.vn)=0.52 v(xbias.vd)=0.51 v(xbias.vs)=0.07
.nodeset v(xbias.vp)={vdd-1.14} v(xbias.vc)={vdd-0.6}
.nodeset v(vmid_f)={vdd/2} v(xmid.fmid)={vdd/2}

.control
op
let vos = 1000*(v(out) - v(vmid_f))
let vos_ret = 1000*(v(vret) - v(vmid_f))
echo "vga_vos_mv = $&vos"
echo "ret_vos_mv = $&vos_ret"
.endc

.end
