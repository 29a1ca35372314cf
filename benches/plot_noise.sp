plot_noise: preamplifier input-referred noise density
* ------------------------------------------------------------------------------
* plot_noise.sp    preamplifier A noise density, referred to the source
* ------------------------------------------------------------------------------

.include channel.spice
.option gmin=1e-13

vdd  vdd  0  {vdd}
vsa  src_a   0  dc 0 ac 1
vsb  src_b   0  dc 0
vg0  g0d  0  {vdd}
vg1  g1d  0  0
vg2  g2d  0  0
vg3  g3d  0  0
vsel seld 0  0
vset setd 0  0

* ---- ADC load ------------------------------------------------------------------
radc out adc 1k
cadc adc 0   10p

* The analysis is pre_noise's for preamplifier A, over a wider band. .noise sees
* no pseudo-resistor noise (pre_noise estimates that term beside it). .noise
* writes nothing unless every vector is saved.
.control
save all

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

* density from 1 Hz to 100 kHz
noise v(xdut.pre_a) vsa dec 20 1 100k
setplot noise1

* record for plot_sheet.py
let op_dev_mv = 0*inoise_spectrum + $worst
set wr_singlescale
set wr_vecnames
wrdata plot_noise.csv inoise_spectrum onoise_spectrum op_dev_mv
.endc

.end
