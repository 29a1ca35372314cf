well_leak: channel DC with the n-well junctions leaking, gmin 1e-15
* ------------------------------------------------------------------------------
* well_leak.sp    code-15 offset and inp with leaking wells
* ------------------------------------------------------------------------------

.include channel.spice
.include well_junctions.spice

* The channel benches run at gmin 1e-13, where gmin across a well diode (90 fA)
* would outweigh the junction's own leakage, and their drawn cores carry none.
* Here gmin is 100 times lower, so the kit's junctions set the leakage at the
* hot corners.
.option gmin=1e-15

* ---- supply, quiet sensors -------------------------------------------------------
vdd vdd 0 {vdd}
vsa src_a 0 0
vsb src_b 0 0

* ---- code 15, channel A ------------------------------------------------------------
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
save out vmid xdut.xpre_a.inp xdut.xpre_b.inp
op
let offset = 1000*(v(out) - v(vmid))
echo "leak_offset_mv = $&offset"
let inp_a = 1000*(v(xdut.xpre_a.inp) - v(vmid))
let inp_b = 1000*(v(xdut.xpre_b.inp) - v(vmid))
echo "leak_inp_mv = $&inp_a"
echo "leak_inp_mv = $&inp_b"
.endc

.end
