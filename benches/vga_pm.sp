vga_pm: VGA OTA loop gain and phase margin, code 1 and code 0
* ------------------------------------------------------------------------------
* vga_pm.sp    VGA OTA phase margin in its own loop
* ------------------------------------------------------------------------------

.include ../cells/himpreamp.spice
* Newton gets 1000 iterations before gmin stepping. With 300 the op at
* code 1 still fell back to a transient one at ss_cold. With the clamp twin in
* the core, plain Newton, gmin stepping and source stepping all failed at
* sf_cold, and the transient op left vmid_f 91 mV low; noopiter starts with gmin
* stepping, which converges at all five corners.
.option gmin=1e-13 itl1=1000 noopiter

* ---- supply, quiet sensors and controls ----------------------------------------
vdd    vdd    0  {vdd}
vsa    src_a  0  0
vsb    src_b  0  0
csa    src_a  in_a  100p
rsa    src_a  in_a  100G
csb    src_b  in_b  100p
rsb    src_b  in_b  100G
vsel   sel_s  0  0
vg3    g3_s   0  0
vg2    g2_s   0  0
vg1    g1_s   0  0
vg0    g0_s   0  {vdd}
vset   set_s  0  0
rsel   sel_s  sel     1k
rg3    g3_s   g3      1k
rg2    g2_s   g2      1k
rg1    g1_s   g1      1k
rg0    g0_s   g0      1k
rset   set_s  settle  1k

* ---- the channel, with the VGA rebuilt around its OTA ------------------------
* The netlist of himpreamp, with vga taken apart into its OTA and its feedback
* so that the loop can be opened at the OTA output.
xpre_a in_a pre_a vmid settle ib_a vdd 0  pre_core
xpre_b in_b pre_b vmid settle ib_b vdd 0  pre_core
xlad_a pre_a col_a vret g0 g1 g2 g3 en_a vdd 0  vga_ladder
xlad_b pre_b col_b vret g0 g1 g2 g3 en_b vdd 0  vga_ladder
xmux   col_a col_b sum sel en_a en_b vdd 0      tgmux2
xret   vmid_f vret vret ib_r vdd 0              ota_ret
xbias  ib_a ib_b ib_v ib_r vdd 0                bias_bm
xmid   vmid vmid_f settle vdd 0                 midrail
xota   vmid_f sum ota_out ib_v vdd 0            ota_vga

* ---- feedback of vga --------------------------------------------------------------
xfb    sum out 0                                vga_feedback

* ---- starting guesses ------------------------------------------------------------
.nodeset v(xbias.vn)=0.52 v(xbias.vd)=0.51 v(xbias.vs)=0.07
.nodeset v(xbias.vp)={vdd-1.14} v(xbias.vc)={vdd-0.6}
.nodeset v(vmid_f)={vdd/2} v(xmid.fmid)={vdd/2} v(pre_a)={vdd/2} v(pre_b)={vdd/2}
.nodeset v(xpre_a.inp)={vdd/2} v(xpre_a.inn)={vdd/2} v(xpre_b.inp)={vdd/2} v(xpre_b.inn)={vdd/2}
* With the loop broken at the OTA output, the VGA's nodes need guesses of their
* own, or the op at sf_cold falls back to a transient one.
.nodeset v(sum)={vdd/2} v(out)={vdd/2} v(ota_out)={vdd/2} v(vret)={vdd/2}
.nodeset v(col_a)={vdd/2} v(col_b)={vdd/2}

* ---- loop break at the OTA output (Tian) --------------------------------------
vinj   out   ota_out  dc 0 ac 0
iinj   0     ota_out  dc 0 ac 0

* ---- ADC load ------------------------------------------------------------------
radc   out   adc  1k
cadc   adc   0    10p

* ---- wire load estimates, as in himpreamp -------------------------------------
cw_pre_a  pre_a  0  40f
cw_pre_b  pre_b  0  40f
cw_col_a  col_a  0  20f
cw_col_b  col_b  0  20f
cw_vret   vret   0  60f
cw_sum    sum    0  20f
cw_out    out    0  20f
cw_vmid_f vmid_f 0  40f
cw_vmid   vmid   0  30f
cw_ib_a   ib_a   0  20f
cw_ib_b   ib_b   0  20f
cw_ib_v   ib_v   0  20f
cw_ib_r   ib_r   0  20f
cw_en_a   en_a   0  30f
cw_en_b   en_b   0  30f

* Tian's method: a voltage and then a current injected at the break; loop.py
* computes the loop gain and the margin from the two runs.
.control
save v(out) v(ota_out) i(vinj) pre_a pre_b vmid_f vmid

* operating point against vmid
op
let op_pre_a = 1000*(v(pre_a) - v(vmid))
let op_pre_b = 1000*(v(pre_b) - v(vmid))
let op_vmid_f = 1000*(v(vmid_f) - v(vmid))
echo "op_dev_mv = $&op_pre_a"
echo "op_dev_mv = $&op_pre_b"
echo "op_dev_mv = $&op_vmid_f"
set wr_singlescale
set wr_vecnames
foreach code 1 0
  if $code = 0
    alter vg0 dc = 0
  end
  alter vinj acmag = 1
  alter iinj acmag = 0
  ac dec 20 1 1g
  set vplot = $curplot
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 20 1 1g
  let fb_re = real({$vplot}.v(out))
  let fb_im = imag({$vplot}.v(out))
  let amp_re = real({$vplot}.v(ota_out))
  let amp_im = imag({$vplot}.v(ota_out))
  let inj_re = real(i(vinj))
  let inj_im = imag(i(vinj))
  wrdata loop_code{$code}.csv fb_re fb_im amp_re amp_im inj_re inj_im
end
.endc

.end
