chan_tran: whole channel in a transient, ADC sampled, channel switched mid-run
* ------------------------------------------------------------------------------
* chan_tran.sp    channel tones read at the ADC hold instants
* ------------------------------------------------------------------------------

.include channel.spice
.option gmin=1e-13

* Code 4 and 2 mVpp put 0.8 Vpp at the ADC. Channel A is selected until 5 ms.
.param tsample=31.25u ttrack=2u tswitch=5m

* ---- supply ------------------------------------------------------------------
vdd vdd 0 {vdd}

* ---- sensors, 1 kHz on A and 1.25 kHz on B ------------------------------------
vsa src_a 0 dc 0 sin(0 1m 1k)
vsb src_b 0 dc 0 sin(0 1m 1.25k)

* ---- controls, 10 ns edges ---------------------------------------------------
vg0  g0d  0 0
vg1  g1d  0 0
vg2  g2d  0 {vdd}
vg3  g3d  0 0
vsel seld 0 pwl(0 0 {tswitch} 0 {tswitch+10n} {vdd})
vset setd 0 0

* ---- ADC: 10 pF behind a 1 kOhm switch, 2 us track at 32 kS/s ----------------
vclk clk 0 pulse(0 {vdd} 0 10n 10n {ttrack} {tsample})
sadc out held clk 0 adcswitch
cadc held 0 10p
.model adcswitch sw vt={vdd/2} vh=0.05 ron=1k roff=1e12

.control
save held src_a src_b sel g0 g1 g2 g3 vdd xdut.pre_a xdut.pre_b xdut.vmid_f vmid

* operating point against vmid
op
let op_pre_a = 1000*(v(xdut.pre_a) - v(vmid))
let op_pre_b = 1000*(v(xdut.pre_b) - v(vmid))
let op_vmid_f = 1000*(v(xdut.vmid_f) - v(vmid))
echo "op_dev_mv = $&op_pre_a"
echo "op_dev_mv = $&op_pre_b"
echo "op_dev_mv = $&op_vmid_f"

* the record starts 1 us into the first hold, so linearize lands on hold instants
tran 31.25u 10m 3u 1u

* output DC over each channel's last two periods, against vmid
meas tran held_a avg v(held) from=3m to=5m
meas tran vmid_a avg v(vmid) from=3m to=5m
meas tran held_b avg v(held) from=8.4m to=10m
meas tran vmid_b avg v(vmid) from=8.4m to=10m
let dc_a = 1000*(held_a - vmid_a)
let dc_b = 1000*(held_b - vmid_b)
echo "dc_err_mv = $&dc_a"
echo "dc_err_mv = $&dc_b"

linearize held src_a src_b sel g0 g1 g2 g3 vdd
set wr_singlescale
set wr_vecnames
wrdata tone.csv held src_a src_b sel g0 g1 g2 g3 vdd
.endc

.end
