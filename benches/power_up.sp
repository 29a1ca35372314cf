power_up: output after supply ramps and settle release
* ------------------------------------------------------------------------------
* power_up.sp    10 us and 10 ms supply ramps, code 15
* ------------------------------------------------------------------------------

.include channel.spice
.option gmin=1e-13

* settle is held from the ramp's start until 1 ms after its end; on=1 gives the steady op.
* The preamplifier output and vmid_f are printed beside the channel output, so
* that a miss can be placed.
.param tramp=10u on=0
.param trelease={tramp+1m}

* ---- supply ramp -------------------------------------------------------------
vdd vdd 0 pwl(0 {vdd*on} {tramp} {vdd})

* ---- quiet sensors ---------------------------------------------------------------
vsa src_a 0 0
vsb src_b 0 0

* ---- controls, following the supply -----------------------------------------
vg0  g0d  0 pwl(0 {vdd*on} {tramp} {vdd})
vg1  g1d  0 pwl(0 {vdd*on} {tramp} {vdd})
vg2  g2d  0 pwl(0 {vdd*on} {tramp} {vdd})
vg3  g3d  0 pwl(0 {vdd*on} {tramp} {vdd})
vsel seld 0 0
vset setd 0 pwl(0 0 {tramp} {vdd} {trelease} {vdd} {trelease+10n} 0)

* ---- ADC load ------------------------------------------------------------------
radc out adc 1k
cadc adc 0 10p

.control
save out xdut.pre_a xdut.vmid_f xdut.pre_b vmid

* steady operating point
alterparam on = 1
reset
op
let op_pre_a = 1000*(v(xdut.pre_a) - v(vmid))
let op_pre_b = 1000*(v(xdut.pre_b) - v(vmid))
let op_vmid_f = 1000*(v(xdut.vmid_f) - v(vmid))
echo "op_dev_mv = $&op_pre_a"
echo "op_dev_mv = $&op_pre_b"
echo "op_dev_mv = $&op_vmid_f"
let steady = v(out)
set steady = $&steady
let steady_pre = v(xdut.pre_a)
set steady_pre = $&steady_pre
let steady_ref = v(xdut.vmid_f)
set steady_ref = $&steady_ref

* fast ramp
alterparam on = 0
alterparam tramp = 10u
reset
tran 5u 11.02m 0 5u
meas tran settled find v(out) at=11.01m
meas tran settled_pre find v(xdut.pre_a) at=11.01m
meas tran settled_ref find v(xdut.vmid_f) at=11.01m
let error = 1000*(settled - $steady)
echo "powerup_err_mv = $&error"
let error = 1000*(settled_pre - $steady_pre)
echo "powerup_pre_mv = $&error"
let error = 1000*(settled_ref - $steady_ref)
echo "powerup_vmidf_mv = $&error"

* slow ramp
alterparam tramp = 10m
reset
tran 10u 21.01m 0 10u
meas tran settled find v(out) at=21m
meas tran settled_pre find v(xdut.pre_a) at=21m
meas tran settled_ref find v(xdut.vmid_f) at=21m
let error = 1000*(settled - $steady)
echo "powerup_err_mv = $&error"
let error = 1000*(settled_pre - $steady_pre)
echo "powerup_pre_mv = $&error"
let error = 1000*(settled_ref - $steady_ref)
echo "powerup_vmidf_mv = $&error"
.endc

.end
