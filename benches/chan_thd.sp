chan_thd: channel THD at code 1, 10 mVpp input
* ------------------------------------------------------------------------------
* chan_thd.sp    channel distortion at 1 kHz, code 1, 10 mVpp at the sensor
* ------------------------------------------------------------------------------

.include channel.spice
.option gmin=1e-13

* ---- supply ------------------------------------------------------------------
vdd vdd 0 {vdd}

* ---- sensors -------------------------------------------------------------------
vsa src_a 0 dc 0 sin(0 5m 1k)
vsb src_b 0 dc 0

* ---- controls -----------------------------------------------------------------
vg0  g0d  0 {vdd}
vg1  g1d  0 0
vg2  g2d  0 0
vg3  g3d  0 0
vsel seld 0 0
vset setd 0 0

* ---- ADC load ------------------------------------------------------------------
radc out adc 1k
cadc adc 0 10p

.control
save out xdut.pre_a xdut.xpre_a.xnet_fb1 xdut.xpre_a.xnet_fb2 xdut.xpre_a.xnet_fb3 xdut.xpre_a.inn xdut.pre_b xdut.vmid_f vmid

* operating point against vmid
op
let op_pre_a = 1000*(v(xdut.pre_a) - v(vmid))
let op_pre_b = 1000*(v(xdut.pre_b) - v(vmid))
let op_vmid_f = 1000*(v(xdut.vmid_f) - v(vmid))
echo "op_dev_mv = $&op_pre_a"
echo "op_dev_mv = $&op_pre_b"
echo "op_dev_mv = $&op_vmid_f"
tran 1u 3m 1m 1u

* peak across each feedback pseudo-resistor element of preamplifier A
let across1 = v(xdut.pre_a) - v(xdut.xpre_a.xnet_fb1)
let across2 = v(xdut.xpre_a.xnet_fb1) - v(xdut.xpre_a.xnet_fb2)
let across3 = v(xdut.xpre_a.xnet_fb2) - v(xdut.xpre_a.xnet_fb3)
let across4 = v(xdut.xpre_a.xnet_fb3) - v(xdut.xpre_a.inn)
foreach element across1 across2 across3 across4
  let peak = vecmax(abs($element))
  echo "pr_peak_v = $&peak"
end

linearize out
set wr_singlescale
set wr_vecnames
wrdata thd.csv out
.endc

.end
