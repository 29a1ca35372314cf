chan_step: output DC shift after a code step and a channel switch
* ------------------------------------------------------------------------------
* chan_step.sp    code 0 to 15, then channel A to B
* ------------------------------------------------------------------------------

.include channel.spice
.option gmin=1e-13

* code steps to 15 at tcode, sel to B at tsel; final=1 holds the end state for the op
.param tcode=0.5m tsel=3m final=0 selstart=0 selend=1

* ---- supply ------------------------------------------------------------------
vdd vdd 0 {vdd}

* ---- quiet sensors ---------------------------------------------------------------
vsa src_a 0 0
vsb src_b 0 0

* ---- controls, 10 ns edges ---------------------------------------------------
vg0  g0d  0 pwl(0 {vdd*final} {tcode} {vdd*final} {tcode+10n} {vdd})
vg1  g1d  0 pwl(0 {vdd*final} {tcode} {vdd*final} {tcode+10n} {vdd})
vg2  g2d  0 pwl(0 {vdd*final} {tcode} {vdd*final} {tcode+10n} {vdd})
vg3  g3d  0 pwl(0 {vdd*final} {tcode} {vdd*final} {tcode+10n} {vdd})
vsel seld 0 pwl(0 {vdd*selstart} {tsel} {vdd*selstart} {tsel+10n} {vdd*selend})
vset setd 0 0

* ---- ADC load ------------------------------------------------------------------
radc out adc 1k
cadc adc 0 10p

.control
save out xdut.pre_a xdut.pre_b xdut.vmid_f vmid

* operating point against vmid
op
let op_pre_a = 1000*(v(xdut.pre_a) - v(vmid))
let op_pre_b = 1000*(v(xdut.pre_b) - v(vmid))
let op_vmid_f = 1000*(v(xdut.vmid_f) - v(vmid))
echo "op_dev_mv = $&op_pre_a"
echo "op_dev_mv = $&op_pre_b"
echo "op_dev_mv = $&op_vmid_f"
tran 2u 4m 0 2u
meas tran after_code find v(out) at=1.5m
meas tran after_sel find v(out) at=4m
set after_code = $&after_code
set after_sel = $&after_sel

* end states, as operating points
alterparam final = 1
alterparam selend = 0
reset
op
let shift = 1000*($after_code - v(out))
echo "step_code_mv = $&shift"
alterparam selstart = 1
alterparam selend = 1
reset
op
let shift = 1000*($after_sel - v(out))
echo "step_sel_mv = $&shift"
.endc

.end
