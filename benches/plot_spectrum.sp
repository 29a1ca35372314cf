plot_spectrum: channel output spectrum at code 15, 1 Vpp output
* ------------------------------------------------------------------------------
* plot_spectrum.sp    chan_thd15 over ten periods for the output spectrum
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

* chan_thd15 keeps two periods, whose 500 Hz bins leak the fundamental past
* the harmonics. This record holds exactly ten periods: the stop time is one
* step short of 12 ms, so the window sees no repeated first sample.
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
compose deviations values $&op_pre_a $&op_pre_b $&op_vmid_f
let largest = vecmax(abs(deviations))
set worst = $&largest

tran 1u 11.999m 2m 1u
linearize out
let op_dev_mv = 0*out + $worst
set wr_singlescale
set wr_vecnames
wrdata plot_spectrum.csv out op_dev_mv
.endc

.end
