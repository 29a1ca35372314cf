chan_power: channel supply power with a tone
* ------------------------------------------------------------------------------
* chan_power.sp    mean supply power, code 1, 10 mVpp at 1 kHz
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
save xdut.pre_a xdut.pre_b xdut.vmid_f vmid vdd i(vdd)

* operating point against vmid
op
let op_pre_a = 1000*(v(xdut.pre_a) - v(vmid))
let op_pre_b = 1000*(v(xdut.pre_b) - v(vmid))
let op_vmid_f = 1000*(v(xdut.vmid_f) - v(vmid))
echo "op_dev_mv = $&op_pre_a"
echo "op_dev_mv = $&op_pre_b"
echo "op_dev_mv = $&op_vmid_f"

* mean supply power over the second millisecond
tran 2u 2m
let supply_ua = -1e6*i(vdd)
meas tran supply_mean avg supply_ua from=1m to=2m
let power_uw = supply_mean*v(vdd)[0]
echo "power_uw = $&power_uw"
.endc

.end
