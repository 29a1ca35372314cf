pre_noise: preamplifier input-referred noise in the channel
* ------------------------------------------------------------------------------
* pre_noise.sp    preamplifier noise, 20 Hz to 20 kHz, each channel
* ------------------------------------------------------------------------------

.include channel.spice
.option gmin=1e-13

vdd  vdd  0  {vdd}
vsa  src_a   0  dc 0 ac 1
vsb  src_b   0  dc 0 ac 1
vg0  g0d  0  {vdd}
vg1  g1d  0  0
vg2  g2d  0  0
vg3  g3d  0  0
vsel seld 0  0
vset setd 0  0

* ---- ADC load ------------------------------------------------------------------
radc out adc 1k
cadc adc 0   10p

* The output noise over the band is referred to the source by the 1 kHz gain.
* It is .noise alone: the pseudo-resistors' noise is not in it.
.control


* preamplifier A
alter vsb acmag = 0
ac lin 1 1k 1k
let gain = mag(v(xdut.pre_a))
set gain = $&gain
noise v(xdut.pre_a) vsa dec 20 20 20k
let vn_in_uvrms = 1e6 * onoise_total / $gain
echo "vn_in_uvrms = $&vn_in_uvrms"

* preamplifier B
alter vsa acmag = 0
alter vsb acmag = 1
ac lin 1 1k 1k
let gain = mag(v(xdut.pre_b))
set gain = $&gain
noise v(xdut.pre_b) vsb dec 20 20 20k
let vn_in_uvrms = 1e6 * onoise_total / $gain
echo "vn_in_uvrms = $&vn_in_uvrms"
.endc

.end
