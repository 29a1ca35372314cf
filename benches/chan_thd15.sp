chan_thd15: channel THD at code 15, 1 Vpp output
* ------------------------------------------------------------------------------
* chan_thd15.sp    channel distortion at 1 kHz, code 15, 1 Vpp at the output
* ------------------------------------------------------------------------------

.include ../cells/himpreamp.spice
.option gmin=1e-15 reltol=1e-4

* ---- supply ------------------------------------------------------------------
vdd vdd 0 {vdd}

* ---- sensors -------------------------------------------------------------------
vsa sa 0 dc 0 sin(0 0.3333m 1k)
csa sa in_a 100p
rsa sa in_a 100G
vsb sb 0 dc 0
csb sb in_b 100p
rsb sb in_b 100G

* ---- controls through 1 kOhm -------------------------------------------------
vg0  g0d  0 {vdd}
vg1  g1d  0 {vdd}
vg2  g2d  0 {vdd}
vg3  g3d  0 {vdd}
vsel seld 0 0
vset setd 0 0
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
tran 1u 3m 1m 1u
linearize out
set wr_singlescale
set wr_vecnames
wrdata thd.csv out
.endc

.end
