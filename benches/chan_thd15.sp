chan_thd15: channel THD at code 15, 1 Vpp output
* ------------------------------------------------------------------------------
* chan_thd15.sp    channel distortion at 1 kHz, code 15, 1 Vpp at the output
* ------------------------------------------------------------------------------

.include channel.spice
.option gmin=1e-13

* ---- supply ------------------------------------------------------------------
vdd vdd 0 {vdd}

* ---- sensors -------------------------------------------------------------------
vsa src_a 0 dc 0 sin(0 0.3333m 1k)
vsb src_b 0 dc 0

* ---- controls -----------------------------------------------------------------
vg0  g0d  0 {vdd}
vg1  g1d  0 {vdd}
vg2  g2d  0 {vdd}
vg3  g3d  0 {vdd}
vsel seld 0 0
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
tran 1u 3m 1m 1u
linearize out
set wr_singlescale
set wr_vecnames
wrdata thd.csv out
.endc

.end
