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
* One current source across each element, off except in its own transimpedance
* run. rtemp only reports the simulation temperature.
ipr_a_fb1  xdut.pre_a               xdut.xpre_a.xnet.fb1     dc 0 ac 0
ipr_a_fb2  xdut.xpre_a.xnet.fb1     xdut.xpre_a.xnet.fb2     dc 0 ac 0
ipr_a_fb3  xdut.xpre_a.xnet.fb2     xdut.xpre_a.xnet.fb3     dc 0 ac 0
ipr_a_fb4  xdut.xpre_a.xnet.fb3     xdut.xpre_a.inn          dc 0 ac 0
ipr_a_ref1 vmid                     xdut.xpre_a.xnet.ref1    dc 0 ac 0
ipr_a_ref2 xdut.xpre_a.xnet.ref1    xdut.xpre_a.xnet.ref2    dc 0 ac 0
ipr_a_ref3 xdut.xpre_a.xnet.ref2    xdut.xpre_a.xnet.ref3    dc 0 ac 0
ipr_a_ref4 xdut.xpre_a.xnet.ref3    xdut.xpre_a.inp          dc 0 ac 0
ipr_b_fb1  xdut.pre_b               xdut.xpre_b.xnet.fb1     dc 0 ac 0
ipr_b_fb2  xdut.xpre_b.xnet.fb1     xdut.xpre_b.xnet.fb2     dc 0 ac 0
ipr_b_fb3  xdut.xpre_b.xnet.fb2     xdut.xpre_b.xnet.fb3     dc 0 ac 0
ipr_b_fb4  xdut.xpre_b.xnet.fb3     xdut.xpre_b.inn          dc 0 ac 0
ipr_b_ref1 vmid                     xdut.xpre_b.xnet.ref1    dc 0 ac 0
ipr_b_ref2 xdut.xpre_b.xnet.ref1    xdut.xpre_b.xnet.ref2    dc 0 ac 0
ipr_b_ref3 xdut.xpre_b.xnet.ref2    xdut.xpre_b.xnet.ref3    dc 0 ac 0
ipr_b_ref4 xdut.xpre_b.xnet.ref3    xdut.xpre_b.inp          dc 0 ac 0
rtemp tnode 0 1k

* vn_in_uvrms is .noise alone, the output noise over the band referred to the
* source by the 1 kHz gain. .noise cannot see the pseudo-resistors, so pr_a.csv
* and pr_b.csv carry each element's operating-point conductance and its
* transimpedance to the output, from which pr_noise.py estimates that term.
.control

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

* element conductances at the operating point
op
let kelvin = @rtemp[temp] + 273.15
set kelvin = $&kelvin
let side_a = @m.xdut.xpre_a.xnet.xfb1.xma.msky130_fd_pr__pfet_01v8[gds] + @m.xdut.xpre_a.xnet.xfb1.xma.msky130_fd_pr__pfet_01v8[gmbs] + @m.xdut.xpre_a.xnet.xfb1.xma.msky130_fd_pr__pfet_01v8[gbs]
let side_b = @m.xdut.xpre_a.xnet.xfb1.xmb.msky130_fd_pr__pfet_01v8[gds] + @m.xdut.xpre_a.xnet.xfb1.xmb.msky130_fd_pr__pfet_01v8[gmbs] + @m.xdut.xpre_a.xnet.xfb1.xmb.msky130_fd_pr__pfet_01v8[gbs]
let conductance = side_a * side_b / (side_a + side_b)
set g_fb1 = $&conductance
let side_a = @m.xdut.xpre_a.xnet.xfb2.xma.msky130_fd_pr__pfet_01v8[gds] + @m.xdut.xpre_a.xnet.xfb2.xma.msky130_fd_pr__pfet_01v8[gmbs] + @m.xdut.xpre_a.xnet.xfb2.xma.msky130_fd_pr__pfet_01v8[gbs]
let side_b = @m.xdut.xpre_a.xnet.xfb2.xmb.msky130_fd_pr__pfet_01v8[gds] + @m.xdut.xpre_a.xnet.xfb2.xmb.msky130_fd_pr__pfet_01v8[gmbs] + @m.xdut.xpre_a.xnet.xfb2.xmb.msky130_fd_pr__pfet_01v8[gbs]
let conductance = side_a * side_b / (side_a + side_b)
set g_fb2 = $&conductance
let side_a = @m.xdut.xpre_a.xnet.xfb3.xma.msky130_fd_pr__pfet_01v8[gds] + @m.xdut.xpre_a.xnet.xfb3.xma.msky130_fd_pr__pfet_01v8[gmbs] + @m.xdut.xpre_a.xnet.xfb3.xma.msky130_fd_pr__pfet_01v8[gbs]
let side_b = @m.xdut.xpre_a.xnet.xfb3.xmb.msky130_fd_pr__pfet_01v8[gds] + @m.xdut.xpre_a.xnet.xfb3.xmb.msky130_fd_pr__pfet_01v8[gmbs] + @m.xdut.xpre_a.xnet.xfb3.xmb.msky130_fd_pr__pfet_01v8[gbs]
let conductance = side_a * side_b / (side_a + side_b)
set g_fb3 = $&conductance
let side_a = @m.xdut.xpre_a.xnet.xfb4.xma.msky130_fd_pr__pfet_01v8[gds] + @m.xdut.xpre_a.xnet.xfb4.xma.msky130_fd_pr__pfet_01v8[gmbs] + @m.xdut.xpre_a.xnet.xfb4.xma.msky130_fd_pr__pfet_01v8[gbs]
let side_b = @m.xdut.xpre_a.xnet.xfb4.xmb.msky130_fd_pr__pfet_01v8[gds] + @m.xdut.xpre_a.xnet.xfb4.xmb.msky130_fd_pr__pfet_01v8[gmbs] + @m.xdut.xpre_a.xnet.xfb4.xmb.msky130_fd_pr__pfet_01v8[gbs]
let conductance = side_a * side_b / (side_a + side_b)
set g_fb4 = $&conductance
let side_a = @m.xdut.xpre_a.xnet.xref1.xma.msky130_fd_pr__pfet_01v8[gds] + @m.xdut.xpre_a.xnet.xref1.xma.msky130_fd_pr__pfet_01v8[gmbs] + @m.xdut.xpre_a.xnet.xref1.xma.msky130_fd_pr__pfet_01v8[gbs]
let side_b = @m.xdut.xpre_a.xnet.xref1.xmb.msky130_fd_pr__pfet_01v8[gds] + @m.xdut.xpre_a.xnet.xref1.xmb.msky130_fd_pr__pfet_01v8[gmbs] + @m.xdut.xpre_a.xnet.xref1.xmb.msky130_fd_pr__pfet_01v8[gbs]
let conductance = side_a * side_b / (side_a + side_b)
set g_ref1 = $&conductance
let side_a = @m.xdut.xpre_a.xnet.xref2.xma.msky130_fd_pr__pfet_01v8[gds] + @m.xdut.xpre_a.xnet.xref2.xma.msky130_fd_pr__pfet_01v8[gmbs] + @m.xdut.xpre_a.xnet.xref2.xma.msky130_fd_pr__pfet_01v8[gbs]
let side_b = @m.xdut.xpre_a.xnet.xref2.xmb.msky130_fd_pr__pfet_01v8[gds] + @m.xdut.xpre_a.xnet.xref2.xmb.msky130_fd_pr__pfet_01v8[gmbs] + @m.xdut.xpre_a.xnet.xref2.xmb.msky130_fd_pr__pfet_01v8[gbs]
let conductance = side_a * side_b / (side_a + side_b)
set g_ref2 = $&conductance
let side_a = @m.xdut.xpre_a.xnet.xref3.xma.msky130_fd_pr__pfet_01v8[gds] + @m.xdut.xpre_a.xnet.xref3.xma.msky130_fd_pr__pfet_01v8[gmbs] + @m.xdut.xpre_a.xnet.xref3.xma.msky130_fd_pr__pfet_01v8[gbs]
let side_b = @m.xdut.xpre_a.xnet.xref3.xmb.msky130_fd_pr__pfet_01v8[gds] + @m.xdut.xpre_a.xnet.xref3.xmb.msky130_fd_pr__pfet_01v8[gmbs] + @m.xdut.xpre_a.xnet.xref3.xmb.msky130_fd_pr__pfet_01v8[gbs]
let conductance = side_a * side_b / (side_a + side_b)
set g_ref3 = $&conductance
let side_a = @m.xdut.xpre_a.xnet.xref4.xma.msky130_fd_pr__pfet_01v8[gds] + @m.xdut.xpre_a.xnet.xref4.xma.msky130_fd_pr__pfet_01v8[gmbs] + @m.xdut.xpre_a.xnet.xref4.xma.msky130_fd_pr__pfet_01v8[gbs]
let side_b = @m.xdut.xpre_a.xnet.xref4.xmb.msky130_fd_pr__pfet_01v8[gds] + @m.xdut.xpre_a.xnet.xref4.xmb.msky130_fd_pr__pfet_01v8[gmbs] + @m.xdut.xpre_a.xnet.xref4.xmb.msky130_fd_pr__pfet_01v8[gbs]
let conductance = side_a * side_b / (side_a + side_b)
set g_ref4 = $&conductance

* signal gain and the transimpedance of each element
ac dec 20 20 20k
set signal = $curplot
alter vsa acmag = 0
alter ipr_a_fb1 acmag = 1
ac dec 20 20 20k
let z = mag(v(xdut.pre_a))
set plot_fb1 = $curplot
alter ipr_a_fb1 acmag = 0
alter ipr_a_fb2 acmag = 1
ac dec 20 20 20k
let z = mag(v(xdut.pre_a))
set plot_fb2 = $curplot
alter ipr_a_fb2 acmag = 0
alter ipr_a_fb3 acmag = 1
ac dec 20 20 20k
let z = mag(v(xdut.pre_a))
set plot_fb3 = $curplot
alter ipr_a_fb3 acmag = 0
alter ipr_a_fb4 acmag = 1
ac dec 20 20 20k
let z = mag(v(xdut.pre_a))
set plot_fb4 = $curplot
alter ipr_a_fb4 acmag = 0
alter ipr_a_ref1 acmag = 1
ac dec 20 20 20k
let z = mag(v(xdut.pre_a))
set plot_ref1 = $curplot
alter ipr_a_ref1 acmag = 0
alter ipr_a_ref2 acmag = 1
ac dec 20 20 20k
let z = mag(v(xdut.pre_a))
set plot_ref2 = $curplot
alter ipr_a_ref2 acmag = 0
alter ipr_a_ref3 acmag = 1
ac dec 20 20 20k
let z = mag(v(xdut.pre_a))
set plot_ref3 = $curplot
alter ipr_a_ref3 acmag = 0
alter ipr_a_ref4 acmag = 1
ac dec 20 20 20k
let z = mag(v(xdut.pre_a))
set plot_ref4 = $curplot
alter ipr_a_ref4 acmag = 0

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
set wr_singlescale
set wr_vecnames
wrdata pr_a.csv gain temp_k vn_in_uvrms g_fb1 z_fb1 g_fb2 z_fb2 g_fb3 z_fb3 g_fb4 z_fb4 g_ref1 z_ref1 g_ref2 z_ref2 g_ref3 z_ref3 g_ref4 z_ref4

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

* element conductances at the operating point
op
let kelvin = @rtemp[temp] + 273.15
set kelvin = $&kelvin
let side_a = @m.xdut.xpre_b.xnet.xfb1.xma.msky130_fd_pr__pfet_01v8[gds] + @m.xdut.xpre_b.xnet.xfb1.xma.msky130_fd_pr__pfet_01v8[gmbs] + @m.xdut.xpre_b.xnet.xfb1.xma.msky130_fd_pr__pfet_01v8[gbs]
let side_b = @m.xdut.xpre_b.xnet.xfb1.xmb.msky130_fd_pr__pfet_01v8[gds] + @m.xdut.xpre_b.xnet.xfb1.xmb.msky130_fd_pr__pfet_01v8[gmbs] + @m.xdut.xpre_b.xnet.xfb1.xmb.msky130_fd_pr__pfet_01v8[gbs]
let conductance = side_a * side_b / (side_a + side_b)
set g_fb1 = $&conductance
let side_a = @m.xdut.xpre_b.xnet.xfb2.xma.msky130_fd_pr__pfet_01v8[gds] + @m.xdut.xpre_b.xnet.xfb2.xma.msky130_fd_pr__pfet_01v8[gmbs] + @m.xdut.xpre_b.xnet.xfb2.xma.msky130_fd_pr__pfet_01v8[gbs]
let side_b = @m.xdut.xpre_b.xnet.xfb2.xmb.msky130_fd_pr__pfet_01v8[gds] + @m.xdut.xpre_b.xnet.xfb2.xmb.msky130_fd_pr__pfet_01v8[gmbs] + @m.xdut.xpre_b.xnet.xfb2.xmb.msky130_fd_pr__pfet_01v8[gbs]
let conductance = side_a * side_b / (side_a + side_b)
set g_fb2 = $&conductance
let side_a = @m.xdut.xpre_b.xnet.xfb3.xma.msky130_fd_pr__pfet_01v8[gds] + @m.xdut.xpre_b.xnet.xfb3.xma.msky130_fd_pr__pfet_01v8[gmbs] + @m.xdut.xpre_b.xnet.xfb3.xma.msky130_fd_pr__pfet_01v8[gbs]
let side_b = @m.xdut.xpre_b.xnet.xfb3.xmb.msky130_fd_pr__pfet_01v8[gds] + @m.xdut.xpre_b.xnet.xfb3.xmb.msky130_fd_pr__pfet_01v8[gmbs] + @m.xdut.xpre_b.xnet.xfb3.xmb.msky130_fd_pr__pfet_01v8[gbs]
let conductance = side_a * side_b / (side_a + side_b)
set g_fb3 = $&conductance
let side_a = @m.xdut.xpre_b.xnet.xfb4.xma.msky130_fd_pr__pfet_01v8[gds] + @m.xdut.xpre_b.xnet.xfb4.xma.msky130_fd_pr__pfet_01v8[gmbs] + @m.xdut.xpre_b.xnet.xfb4.xma.msky130_fd_pr__pfet_01v8[gbs]
let side_b = @m.xdut.xpre_b.xnet.xfb4.xmb.msky130_fd_pr__pfet_01v8[gds] + @m.xdut.xpre_b.xnet.xfb4.xmb.msky130_fd_pr__pfet_01v8[gmbs] + @m.xdut.xpre_b.xnet.xfb4.xmb.msky130_fd_pr__pfet_01v8[gbs]
let conductance = side_a * side_b / (side_a + side_b)
set g_fb4 = $&conductance
let side_a = @m.xdut.xpre_b.xnet.xref1.xma.msky130_fd_pr__pfet_01v8[gds] + @m.xdut.xpre_b.xnet.xref1.xma.msky130_fd_pr__pfet_01v8[gmbs] + @m.xdut.xpre_b.xnet.xref1.xma.msky130_fd_pr__pfet_01v8[gbs]
let side_b = @m.xdut.xpre_b.xnet.xref1.xmb.msky130_fd_pr__pfet_01v8[gds] + @m.xdut.xpre_b.xnet.xref1.xmb.msky130_fd_pr__pfet_01v8[gmbs] + @m.xdut.xpre_b.xnet.xref1.xmb.msky130_fd_pr__pfet_01v8[gbs]
let conductance = side_a * side_b / (side_a + side_b)
set g_ref1 = $&conductance
let side_a = @m.xdut.xpre_b.xnet.xref2.xma.msky130_fd_pr__pfet_01v8[gds] + @m.xdut.xpre_b.xnet.xref2.xma.msky130_fd_pr__pfet_01v8[gmbs] + @m.xdut.xpre_b.xnet.xref2.xma.msky130_fd_pr__pfet_01v8[gbs]
let side_b = @m.xdut.xpre_b.xnet.xref2.xmb.msky130_fd_pr__pfet_01v8[gds] + @m.xdut.xpre_b.xnet.xref2.xmb.msky130_fd_pr__pfet_01v8[gmbs] + @m.xdut.xpre_b.xnet.xref2.xmb.msky130_fd_pr__pfet_01v8[gbs]
let conductance = side_a * side_b / (side_a + side_b)
set g_ref2 = $&conductance
let side_a = @m.xdut.xpre_b.xnet.xref3.xma.msky130_fd_pr__pfet_01v8[gds] + @m.xdut.xpre_b.xnet.xref3.xma.msky130_fd_pr__pfet_01v8[gmbs] + @m.xdut.xpre_b.xnet.xref3.xma.msky130_fd_pr__pfet_01v8[gbs]
let side_b = @m.xdut.xpre_b.xnet.xref3.xmb.msky130_fd_pr__pfet_01v8[gds] + @m.xdut.xpre_b.xnet.xref3.xmb.msky130_fd_pr__pfet_01v8[gmbs] + @m.xdut.xpre_b.xnet.xref3.xmb.msky130_fd_pr__pfet_01v8[gbs]
let conductance = side_a * side_b / (side_a + side_b)
set g_ref3 = $&conductance
let side_a = @m.xdut.xpre_b.xnet.xref4.xma.msky130_fd_pr__pfet_01v8[gds] + @m.xdut.xpre_b.xnet.xref4.xma.msky130_fd_pr__pfet_01v8[gmbs] + @m.xdut.xpre_b.xnet.xref4.xma.msky130_fd_pr__pfet_01v8[gbs]
let side_b = @m.xdut.xpre_b.xnet.xref4.xmb.msky130_fd_pr__pfet_01v8[gds] + @m.xdut.xpre_b.xnet.xref4.xmb.msky130_fd_pr__pfet_01v8[gmbs] + @m.xdut.xpre_b.xnet.xref4.xmb.msky130_fd_pr__pfet_01v8[gbs]
let conductance = side_a * side_b / (side_a + side_b)
set g_ref4 = $&conductance

* signal gain and the transimpedance of each element
ac dec 20 20 20k
set signal = $curplot
alter vsb acmag = 0
alter ipr_b_fb1 acmag = 1
ac dec 20 20 20k
let z = mag(v(xdut.pre_b))
set plot_fb1 = $curplot
alter ipr_b_fb1 acmag = 0
alter ipr_b_fb2 acmag = 1
ac dec 20 20 20k
let z = mag(v(xdut.pre_b))
set plot_fb2 = $curplot
alter ipr_b_fb2 acmag = 0
alter ipr_b_fb3 acmag = 1
ac dec 20 20 20k
let z = mag(v(xdut.pre_b))
set plot_fb3 = $curplot
alter ipr_b_fb3 acmag = 0
alter ipr_b_fb4 acmag = 1
ac dec 20 20 20k
let z = mag(v(xdut.pre_b))
set plot_fb4 = $curplot
alter ipr_b_fb4 acmag = 0
alter ipr_b_ref1 acmag = 1
ac dec 20 20 20k
let z = mag(v(xdut.pre_b))
set plot_ref1 = $curplot
alter ipr_b_ref1 acmag = 0
alter ipr_b_ref2 acmag = 1
ac dec 20 20 20k
let z = mag(v(xdut.pre_b))
set plot_ref2 = $curplot
alter ipr_b_ref2 acmag = 0
alter ipr_b_ref3 acmag = 1
ac dec 20 20 20k
let z = mag(v(xdut.pre_b))
set plot_ref3 = $curplot
alter ipr_b_ref3 acmag = 0
alter ipr_b_ref4 acmag = 1
ac dec 20 20 20k
let z = mag(v(xdut.pre_b))
set plot_ref4 = $curplot
alter ipr_b_ref4 acmag = 0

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
set wr_singlescale
set wr_vecnames
wrdata pr_b.csv gain temp_k vn_in_uvrms g_fb1 z_fb1 g_fb2 z_fb2 g_fb3 z_fb3 g_fb4 z_fb4 g_ref1 z_ref1 g_ref2 z_ref2 g_ref3 z_ref3 g_ref4 z_ref4

.endc

.end
