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

* ---- pseudo-resistor probes ------------------------------------------------------
* One current source across each element, off except in its own runs. Inner nets
* of the drawn core go by their extracted names (xnet/fb1 becomes xnet_fb1).
ipr_a_fb1  xdut.pre_a            xdut.xpre_a.xnet_fb1  dc 0 ac 0
ipr_a_fb2  xdut.xpre_a.xnet_fb1  xdut.xpre_a.xnet_fb2  dc 0 ac 0
ipr_a_fb3  xdut.xpre_a.xnet_fb2  xdut.xpre_a.xnet_fb3  dc 0 ac 0
ipr_a_fb4  xdut.xpre_a.xnet_fb3  xdut.xpre_a.inn       dc 0 ac 0
ipr_a_ref1 vmid                  xdut.xpre_a.xnet_ref1 dc 0 ac 0
ipr_a_ref2 xdut.xpre_a.xnet_ref1 xdut.xpre_a.xnet_ref2 dc 0 ac 0
ipr_a_ref3 xdut.xpre_a.xnet_ref2 xdut.xpre_a.xnet_ref3 dc 0 ac 0
ipr_a_ref4 xdut.xpre_a.xnet_ref3 xdut.xpre_a.inp       dc 0 ac 0
ipr_b_fb1  xdut.pre_b            xdut.xpre_b.xnet_fb1  dc 0 ac 0
ipr_b_fb2  xdut.xpre_b.xnet_fb1  xdut.xpre_b.xnet_fb2  dc 0 ac 0
ipr_b_fb3  xdut.xpre_b.xnet_fb2  xdut.xpre_b.xnet_fb3  dc 0 ac 0
ipr_b_fb4  xdut.xpre_b.xnet_fb3  xdut.xpre_b.inn       dc 0 ac 0
ipr_b_ref1 vmid                  xdut.xpre_b.xnet_ref1 dc 0 ac 0
ipr_b_ref2 xdut.xpre_b.xnet_ref1 xdut.xpre_b.xnet_ref2 dc 0 ac 0
ipr_b_ref3 xdut.xpre_b.xnet_ref2 xdut.xpre_b.xnet_ref3 dc 0 ac 0
ipr_b_ref4 xdut.xpre_b.xnet_ref3 xdut.xpre_b.inp       dc 0 ac 0
ipr_a_clamp 0                     in_a                  dc 0 ac 0
ipr_b_clamp 0                     in_b                  dc 0 ac 0
ipr_a_twin  0                     xdut.xpre_a.xnet_ins  dc 0 ac 0
ipr_b_twin  0                     xdut.xpre_b.xnet_ins  dc 0 ac 0

* rtemp only reports the simulation temperature
rtemp tnode 0 1k

* vn_in_uvrms is .noise alone, the output noise over the band referred to the
* source by the 1 kHz gain. .noise cannot see the pseudo-resistors, so pr_a.csv
* and pr_b.csv carry each element's conductance and its transimpedance to the
* output, and pr_noise.py estimates that term from them.
*
* Each chain ends on a gate (inn or inp) with no DC path of its own, so a current
* driven across one element returns through that element alone. The element's
* conductance is then the real part of the admittance across it at 1 uHz, where
* its capacitor segment adds under 1e-17 S.
*
* The input clamp is estimated the same way from in to vss, less the sensor's
* 100 GOhm, whose noise .noise already has.
* The clamp twin is estimated from ins to vss, where XMCS alone conducts.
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
let kelvin = @rtemp[temp] + 273.15
set kelvin = $&kelvin

* ---- preamplifier A ----------------------------------------------------------
alter vsb acmag = 0
alter vsa acmag = 1
ac lin 1 1k 1k
let gain = mag(v(xdut.pre_a))
set gain = $&gain
noise v(xdut.pre_a) vsa dec 20 20 20k
let vn_in_uvrms = 1e6 * onoise_total / $gain
echo "vn_in_uvrms = $&vn_in_uvrms"
set vn_in = $&vn_in_uvrms

* signal gain over the band
ac dec 20 20 20k
set signal = $curplot
alter vsa acmag = 0

* element fb1
alter ipr_a_fb1 acmag = 1
ac lin 1 1e-6 1e-6
let admittance = real(1 / (v(xdut.xpre_a.xnet_fb1) - v(xdut.pre_a)))
set g_fb1 = $&admittance
ac dec 20 20 20k
let z = mag(v(xdut.pre_a))
set plot_fb1 = $curplot
alter ipr_a_fb1 acmag = 0

* element fb2
alter ipr_a_fb2 acmag = 1
ac lin 1 1e-6 1e-6
let admittance = real(1 / (v(xdut.xpre_a.xnet_fb2) - v(xdut.xpre_a.xnet_fb1)))
set g_fb2 = $&admittance
ac dec 20 20 20k
let z = mag(v(xdut.pre_a))
set plot_fb2 = $curplot
alter ipr_a_fb2 acmag = 0

* element fb3
alter ipr_a_fb3 acmag = 1
ac lin 1 1e-6 1e-6
let admittance = real(1 / (v(xdut.xpre_a.xnet_fb3) - v(xdut.xpre_a.xnet_fb2)))
set g_fb3 = $&admittance
ac dec 20 20 20k
let z = mag(v(xdut.pre_a))
set plot_fb3 = $curplot
alter ipr_a_fb3 acmag = 0

* element fb4
alter ipr_a_fb4 acmag = 1
ac lin 1 1e-6 1e-6
let admittance = real(1 / (v(xdut.xpre_a.inn) - v(xdut.xpre_a.xnet_fb3)))
set g_fb4 = $&admittance
ac dec 20 20 20k
let z = mag(v(xdut.pre_a))
set plot_fb4 = $curplot
alter ipr_a_fb4 acmag = 0

* element ref1
alter ipr_a_ref1 acmag = 1
ac lin 1 1e-6 1e-6
let admittance = real(1 / (v(xdut.xpre_a.xnet_ref1) - v(vmid)))
set g_ref1 = $&admittance
ac dec 20 20 20k
let z = mag(v(xdut.pre_a))
set plot_ref1 = $curplot
alter ipr_a_ref1 acmag = 0

* element ref2
alter ipr_a_ref2 acmag = 1
ac lin 1 1e-6 1e-6
let admittance = real(1 / (v(xdut.xpre_a.xnet_ref2) - v(xdut.xpre_a.xnet_ref1)))
set g_ref2 = $&admittance
ac dec 20 20 20k
let z = mag(v(xdut.pre_a))
set plot_ref2 = $curplot
alter ipr_a_ref2 acmag = 0

* element ref3
alter ipr_a_ref3 acmag = 1
ac lin 1 1e-6 1e-6
let admittance = real(1 / (v(xdut.xpre_a.xnet_ref3) - v(xdut.xpre_a.xnet_ref2)))
set g_ref3 = $&admittance
ac dec 20 20 20k
let z = mag(v(xdut.pre_a))
set plot_ref3 = $curplot
alter ipr_a_ref3 acmag = 0

* element ref4
alter ipr_a_ref4 acmag = 1
ac lin 1 1e-6 1e-6
let admittance = real(1 / (v(xdut.xpre_a.inp) - v(xdut.xpre_a.xnet_ref3)))
set g_ref4 = $&admittance
ac dec 20 20 20k
let z = mag(v(xdut.pre_a))
set plot_ref4 = $curplot
alter ipr_a_ref4 acmag = 0

* input clamp
alter ipr_a_clamp acmag = 1
ac lin 1 1e-6 1e-6
let admittance = real(1 / v(in_a)) - 1e-11
set g_clamp = $&admittance
ac dec 20 20 20k
let z = mag(v(xdut.pre_a))
set plot_clamp = $curplot
alter ipr_a_clamp acmag = 0

* clamp twin
alter ipr_a_twin acmag = 1
ac lin 1 1e-6 1e-6
let admittance = real(1 / v(xdut.xpre_a.xnet_ins))
set g_twin = $&admittance
ac dec 20 20 20k
let z = mag(v(xdut.pre_a))
set plot_twin = $curplot
alter ipr_a_twin acmag = 0

* record for pr_noise.py
setplot $signal
let gain = mag(v(xdut.pre_a))
let temp_k = 0 * gain + $kelvin
let vn_in_uvrms = 0 * gain + $vn_in
let g_fb1 = 0 * gain + $g_fb1
let z_fb1 = {$plot_fb1}.z
let g_fb2 = 0 * gain + $g_fb2
let z_fb2 = {$plot_fb2}.z
let g_fb3 = 0 * gain + $g_fb3
let z_fb3 = {$plot_fb3}.z
let g_fb4 = 0 * gain + $g_fb4
let z_fb4 = {$plot_fb4}.z
let g_ref1 = 0 * gain + $g_ref1
let z_ref1 = {$plot_ref1}.z
let g_ref2 = 0 * gain + $g_ref2
let z_ref2 = {$plot_ref2}.z
let g_ref3 = 0 * gain + $g_ref3
let z_ref3 = {$plot_ref3}.z
let g_ref4 = 0 * gain + $g_ref4
let z_ref4 = {$plot_ref4}.z
let g_clamp = 0 * gain + $g_clamp
let z_clamp = {$plot_clamp}.z
let g_twin = 0 * gain + $g_twin
let z_twin = {$plot_twin}.z
set wr_singlescale
set wr_vecnames
wrdata pr_a.csv gain temp_k vn_in_uvrms g_fb1 z_fb1 g_fb2 z_fb2 g_fb3 z_fb3 g_fb4 z_fb4 g_ref1 z_ref1 g_ref2 z_ref2 g_ref3 z_ref3 g_ref4 z_ref4 g_clamp z_clamp g_twin z_twin

* ---- preamplifier B ----------------------------------------------------------
alter vsa acmag = 0
alter vsb acmag = 1
ac lin 1 1k 1k
let gain = mag(v(xdut.pre_b))
set gain = $&gain
noise v(xdut.pre_b) vsb dec 20 20 20k
let vn_in_uvrms = 1e6 * onoise_total / $gain
echo "vn_in_uvrms = $&vn_in_uvrms"
set vn_in = $&vn_in_uvrms

* signal gain over the band
ac dec 20 20 20k
set signal = $curplot
alter vsb acmag = 0

* element fb1
alter ipr_b_fb1 acmag = 1
ac lin 1 1e-6 1e-6
let admittance = real(1 / (v(xdut.xpre_b.xnet_fb1) - v(xdut.pre_b)))
set g_fb1 = $&admittance
ac dec 20 20 20k
let z = mag(v(xdut.pre_b))
set plot_fb1 = $curplot
alter ipr_b_fb1 acmag = 0

* element fb2
alter ipr_b_fb2 acmag = 1
ac lin 1 1e-6 1e-6
let admittance = real(1 / (v(xdut.xpre_b.xnet_fb2) - v(xdut.xpre_b.xnet_fb1)))
set g_fb2 = $&admittance
ac dec 20 20 20k
let z = mag(v(xdut.pre_b))
set plot_fb2 = $curplot
alter ipr_b_fb2 acmag = 0

* element fb3
alter ipr_b_fb3 acmag = 1
ac lin 1 1e-6 1e-6
let admittance = real(1 / (v(xdut.xpre_b.xnet_fb3) - v(xdut.xpre_b.xnet_fb2)))
set g_fb3 = $&admittance
ac dec 20 20 20k
let z = mag(v(xdut.pre_b))
set plot_fb3 = $curplot
alter ipr_b_fb3 acmag = 0

* element fb4
alter ipr_b_fb4 acmag = 1
ac lin 1 1e-6 1e-6
let admittance = real(1 / (v(xdut.xpre_b.inn) - v(xdut.xpre_b.xnet_fb3)))
set g_fb4 = $&admittance
ac dec 20 20 20k
let z = mag(v(xdut.pre_b))
set plot_fb4 = $curplot
alter ipr_b_fb4 acmag = 0

* element ref1
alter ipr_b_ref1 acmag = 1
ac lin 1 1e-6 1e-6
let admittance = real(1 / (v(xdut.xpre_b.xnet_ref1) - v(vmid)))
set g_ref1 = $&admittance
ac dec 20 20 20k
let z = mag(v(xdut.pre_b))
set plot_ref1 = $curplot
alter ipr_b_ref1 acmag = 0

* element ref2
alter ipr_b_ref2 acmag = 1
ac lin 1 1e-6 1e-6
let admittance = real(1 / (v(xdut.xpre_b.xnet_ref2) - v(xdut.xpre_b.xnet_ref1)))
set g_ref2 = $&admittance
ac dec 20 20 20k
let z = mag(v(xdut.pre_b))
set plot_ref2 = $curplot
alter ipr_b_ref2 acmag = 0

* element ref3
alter ipr_b_ref3 acmag = 1
ac lin 1 1e-6 1e-6
let admittance = real(1 / (v(xdut.xpre_b.xnet_ref3) - v(xdut.xpre_b.xnet_ref2)))
set g_ref3 = $&admittance
ac dec 20 20 20k
let z = mag(v(xdut.pre_b))
set plot_ref3 = $curplot
alter ipr_b_ref3 acmag = 0

* element ref4
alter ipr_b_ref4 acmag = 1
ac lin 1 1e-6 1e-6
let admittance = real(1 / (v(xdut.xpre_b.inp) - v(xdut.xpre_b.xnet_ref3)))
set g_ref4 = $&admittance
ac dec 20 20 20k
let z = mag(v(xdut.pre_b))
set plot_ref4 = $curplot
alter ipr_b_ref4 acmag = 0

* input clamp
alter ipr_b_clamp acmag = 1
ac lin 1 1e-6 1e-6
let admittance = real(1 / v(in_b)) - 1e-11
set g_clamp = $&admittance
ac dec 20 20 20k
let z = mag(v(xdut.pre_b))
set plot_clamp = $curplot
alter ipr_b_clamp acmag = 0

* clamp twin
alter ipr_b_twin acmag = 1
ac lin 1 1e-6 1e-6
let admittance = real(1 / v(xdut.xpre_b.xnet_ins))
set g_twin = $&admittance
ac dec 20 20 20k
let z = mag(v(xdut.pre_b))
set plot_twin = $curplot
alter ipr_b_twin acmag = 0

* record for pr_noise.py
setplot $signal
let gain = mag(v(xdut.pre_b))
let temp_k = 0 * gain + $kelvin
let vn_in_uvrms = 0 * gain + $vn_in
let g_fb1 = 0 * gain + $g_fb1
let z_fb1 = {$plot_fb1}.z
let g_fb2 = 0 * gain + $g_fb2
let z_fb2 = {$plot_fb2}.z
let g_fb3 = 0 * gain + $g_fb3
let z_fb3 = {$plot_fb3}.z
let g_fb4 = 0 * gain + $g_fb4
let z_fb4 = {$plot_fb4}.z
let g_ref1 = 0 * gain + $g_ref1
let z_ref1 = {$plot_ref1}.z
let g_ref2 = 0 * gain + $g_ref2
let z_ref2 = {$plot_ref2}.z
let g_ref3 = 0 * gain + $g_ref3
let z_ref3 = {$plot_ref3}.z
let g_ref4 = 0 * gain + $g_ref4
let z_ref4 = {$plot_ref4}.z
let g_clamp = 0 * gain + $g_clamp
let z_clamp = {$plot_clamp}.z
let g_twin = 0 * gain + $g_twin
let z_twin = {$plot_twin}.z
set wr_singlescale
set wr_vecnames
wrdata pr_b.csv gain temp_k vn_in_uvrms g_fb1 z_fb1 g_fb2 z_fb2 g_fb3 z_fb3 g_fb4 z_fb4 g_ref1 z_ref1 g_ref2 z_ref2 g_ref3 z_ref3 g_ref4 z_ref4 g_clamp z_clamp g_twin z_twin
.endc

.end
