power_up: output after supply ramps and settle release
* ------------------------------------------------------------------------------
* power_up.sp    10 us and 10 ms supply ramps, code 15
* ------------------------------------------------------------------------------

.include ../cells/himpreamp.spice
.option gmin=1e-15

* settle is held from the ramp's start until 1 ms after its end; on=1 gives the steady op
.param tramp=10u on=0
.param trelease={tramp+1m}

* ---- supply ramp -------------------------------------------------------------
vdd vdd 0 pwl(0 {vdd*on} {tramp} {vdd})

* ---- quiet sensors ---------------------------------------------------------------
vsa sa 0 0
csa sa in_a 100p
rsa sa in_a 100G
vsb sb 0 0
csb sb in_b 100p
rsb sb in_b 100G

* ---- controls through 1 kOhm, following the supply ---------------------------
vg0  g0d  0 pwl(0 {vdd*on} {tramp} {vdd})
vg1  g1d  0 pwl(0 {vdd*on} {tramp} {vdd})
vg2  g2d  0 pwl(0 {vdd*on} {tramp} {vdd})
vg3  g3d  0 pwl(0 {vdd*on} {tramp} {vdd})
vsel seld 0 0
vset setd 0 pwl(0 0 {tramp} {vdd} {trelease} {vdd} {trelease+10n} 0)
rg0  g0d  g0  1k
rg1  g1d  g1  1k
rg2  g2d  g2  1k
rg3  g3d  g3  1k
rsel seld sel 1k
rset setd settle 1k

* ---- channel and ADC load ----------------------------------------------------
xdut in_a in_b out vmid sel g0 g1 g2 g3 settle vdd 0 himpreamp
radc out adc 1k
cadc adc 0 10p

.control
save out

* steady operating point
alterparam on = 1
reset
op
let steady = v(out)
set steady = $&steady

* fast ramp
alterparam on = 0
alterparam tramp = 10u
reset
tran 5u 11.02m 0 5u
meas tran settled find v(out) at=11.01m
let error = 1000*(settled - $steady)
echo "powerup_err_mv = $&error"

* slow ramp
alterparam tramp = 10m
reset
tran 10u 21.01m 0 10u
meas tran settled find v(out) at=21m
let error = 1000*(settled - $steady)
echo "powerup_err_mv = $&error"
.endc

.end
