plot_gain: channel gain against frequency at several codes
* ------------------------------------------------------------------------------
* plot_gain.sp    channel A gain sweep at codes 1, 2, 4, 8, 15
* ------------------------------------------------------------------------------

.include channel.spice
.option gmin=1e-13

.param b0=1 b1=0 b2=0 b3=0

* ---- supply ------------------------------------------------------------------
vdd vdd 0 {vdd}

* ---- sensors -------------------------------------------------------------------
vsa src_a 0 dc 0 ac 1
vsb src_b 0 dc 0

* ---- controls, channel A ---------------------------------------------------------
vg0  g0d  0 {b0*vdd}
vg1  g1d  0 {b1*vdd}
vg2  g2d  0 {b2*vdd}
vg3  g3d  0 {b3*vdd}
vsel seld 0 0
vset setd 0 0

* ---- ADC load ------------------------------------------------------------------
radc out adc 1k
cadc adc 0 10p

* Each code's sweep is its own plot. The gains are gathered into the last one
* and written with the largest operating-point deviation of the five codes, so
* that the plot script can refuse a sweep whose operating point fell back.
.control
save out vmid xdut.pre_a xdut.pre_b xdut.vmid_f

* codes 1, 2, 4, 8 and 15
set worst = 0
foreach code 1 2 4 8 15
  let value = $code
  let bit0 = value - 2*floor(value/2)
  let bit1 = floor(value/2) - 2*floor(value/4)
  let bit2 = floor(value/4) - 2*floor(value/8)
  let bit3 = floor(value/8)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  reset

  op
  let op_pre_a = 1000*(v(xdut.pre_a) - v(vmid))
  let op_pre_b = 1000*(v(xdut.pre_b) - v(vmid))
  let op_vmid_f = 1000*(v(xdut.vmid_f) - v(vmid))
  echo "op_dev_mv = $&op_pre_a"
  echo "op_dev_mv = $&op_pre_b"
  echo "op_dev_mv = $&op_vmid_f"
  compose deviations values $&op_pre_a $&op_pre_b $&op_vmid_f $worst
  let largest = vecmax(abs(deviations))
  set worst = $&largest

  ac dec 20 1m 1meg
  let gain = db(v(out))
  set plot_code$code = $curplot
end

* record for plot_sheet.py
let gain_code1 = {$plot_code1}.gain
let gain_code2 = {$plot_code2}.gain
let gain_code4 = {$plot_code4}.gain
let gain_code8 = {$plot_code8}.gain
let gain_code15 = {$plot_code15}.gain
let op_dev_mv = 0*gain_code1 + $worst
set wr_singlescale
set wr_vecnames
wrdata plot_gain.csv gain_code1 gain_code2 gain_code4 gain_code8 gain_code15 op_dev_mv
.endc

.end
