core_ac: drawn preamplifier core alone, gain at 1 kHz from the sensor source
* ------------------------------------------------------------------------------
* core_ac.sp    drawn preamplifier core alone, gain at 1 kHz
* ------------------------------------------------------------------------------

.include ../cells/vga_ladder.spice
.include ../cells/ota_ret.spice
.include ../cells/bias_bm.spice
.include ../cells/midrail.spice
.include ../cells/pseudo_res.spice
.option gmin=1e-13

* ---- supply, sensor and controls -----------------------------------------------
vdd   vdd    0  {vdd}
vsrc  src    0  dc 0 ac 1
cs    src    in  100p
rs    src    in  100G
vset  set_s  0  0
rset  set_s  settle  1k
ven   en_s   0  {vdd}
ren   en_s   en      1k
vg    g_s    0  0
rg3   g_s    g3      1k
rg2   g_s    g2      1k
rg1   g_s    g1      1k
rg0   g_s    g0      1k

* ---- core, its ladder and the blocks that bias and reference it -----------------
* Code 0 steers every leg to vret, which ota_ret holds at vmid_f, so the core sees
* the ladder's 16R/15 returned as in the channel. The col gates are all off at
* code 0, so col is joined to vret.
xdut  in  out  vmid  settle  ib_a  vdd 0               pre_core
xlad  out vret vret  g0 g1 g2 g3 en vdd 0              vga_ladder
xret  vmid_f vret vret ib_r vdd 0                      ota_ret
xbias ib_a ib_b ib_v ib_r vdd 0                        bias_bm
xmid  vmid vmid_f settle vdd 0                         midrail

* ---- starting guesses --------------------------------------------------------------
.nodeset v(xbias.vn)=0.52 v(xbias.vd)=0.51 v(xbias.vs)=0.07
.nodeset v(xbias.vp)={vdd-1.14} v(xbias.vc)={vdd-0.6}
.nodeset v(vmid_f)={vdd/2} v(out)={vdd/2} v(vret)={vdd/2}

.control
save out vmid

* operating point, against vmid
op
let core_dc = (v(out) - v(vmid)) * 1000
echo "out_dc_mv = $&core_dc"

ac dec 20 100 10k
let gdb = db(v(out))
meas ac gain_db find gdb at=1k
.endc

.end
