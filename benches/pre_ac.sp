pre_ac: preamplifier gain and band edges in the channel
* ------------------------------------------------------------------------------
* pre_ac.sp    preamplifier gain and -3 dB corners, each channel
* ------------------------------------------------------------------------------

.include channel.spice
.option gmin=1e-13

.param aca=1 acb=0

vdd  vdd  0  {vdd}
vsa  src_a   0  dc 0 ac {aca}
vsb  src_b   0  dc 0 ac {acb}
vg0  g0d  0  {vdd}
vg1  g1d  0  0
vg2  g2d  0  0
vg3  g3d  0  0
vsel seld 0  0
vset setd 0  0

* ---- ADC load ------------------------------------------------------------------
radc out adc 1k
cadc adc 0   10p

.control
save xdut.pre_a xdut.pre_b xdut.vmid_f vmid

* operating point against vmid
op
let op_pre_a = 1000*(v(xdut.pre_a) - v(vmid))
let op_pre_b = 1000*(v(xdut.pre_b) - v(vmid))
let op_vmid_f = 1000*(v(xdut.vmid_f) - v(vmid))
echo "op_dev_mv = $&op_pre_a"
echo "op_dev_mv = $&op_pre_b"
echo "op_dev_mv = $&op_vmid_f"

* preamplifier A
ac dec 40 1e-4 10meg
let gdb = db(v(xdut.pre_a))
meas ac gain_db find gdb at=1k
let edge = gain_db - 3
meas ac f_low_hz when gdb=edge rise=1
meas ac f_high_hz when gdb=edge fall=last

* preamplifier B
alterparam aca = 0
alterparam acb = 1
reset
ac dec 40 1e-4 10meg
let gdb = db(v(xdut.pre_b))
meas ac gain_db find gdb at=1k
let edge = gain_db - 3
meas ac f_low_hz when gdb=edge rise=1
meas ac f_high_hz when gdb=edge fall=last
.endc

.end
