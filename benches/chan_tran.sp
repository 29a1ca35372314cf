chan_tran: whole channel and its control logic in a transient, ADC sampled, channel switched mid-run
* ------------------------------------------------------------------------------
* chan_tran.sp    channel tones read at the ADC hold instants
* ------------------------------------------------------------------------------

.include channel.spice
.option gmin=1e-13

* Code 4 and 2 mVpp put 0.8 Vpp at the ADC. Reset is asserted at 1 ns and
* released at 10 us, settle falls at 1.06 ms and the code is applied at
* 1.09 ms. Channel A is requested until 5 ms.
.param treset=10u ttone=1.25m tswitch=5m

* ---- supply ------------------------------------------------------------------
vdd vdd 0 {vdd}

* ---- sensors, 1 kHz on A and 1.25 kHz on B --------------------------------------
* The tones start at zero phase once the settle release ramp is over. A source
* that is not at zero when settle opens leaves 100 times its value at the
* preamplifier output, which decays only through the pseudo-resistors.
vsa  src_a 0 dc 0 sin(0 1m 1k {ttone})
vsb  src_b 0 dc 0 sin(0 1m 1.25k {ttone})

* ---- ADC sample clock: track while high, hold from the falling edge ----------------
* Each hold starts 1 us before a multiple of the sample period, so the record's
* points, from time 0, land on hold instants.
vclk clk 0 pulse(0 {vdd} 28.25u 10n 10n 2u 31.25u)

* ---- logic inputs, 10 ns edges, and the logic --------------------------------------
* Reset falls at 1 ns rather than sitting low from the start, because the
* co-simulated flip-flops clear on a falling reset and never see a level that
* was there at time 0.
vq0   q0d   0 0
vq1   q1d   0 0
vq2   q2d   0 {vdd}
vq3   q3d   0 0
vqsel qseld 0 pwl(0 0 {tswitch} 0 {tswitch+10n} {vdd})
vrst  rstd  0 pwl(0 {vdd} 1n {vdd} 11n 0 {treset} 0 {treset+10n} {vdd})

.include logic.spice

* ---- ADC: 10 pF behind a 1 kOhm switch, 2 us track at 32 kS/s ----------------
sadc out held clk 0 adcswitch
cadc held 0 10p
.model adcswitch sw vt={vdd/2} vh=0.05 ron=1k roff=1e12

.control
save held src_a src_b sel g0 g1 g2 g3 settle vdd xdut.pre_a xdut.pre_b xdut.vmid_f vmid

* The operating point is the transient's first point, where the logic's outputs
* are still low, and reset closes settle a few ns later. After a separate op the
* co-simulated logic kept its first outputs through the transient.
tran 31.25u 10m 0 1u
let op_pre_a = 1000*(v(xdut.pre_a)[0] - v(vmid)[0])
let op_pre_b = 1000*(v(xdut.pre_b)[0] - v(vmid)[0])
let op_vmid_f = 1000*(v(xdut.vmid_f)[0] - v(vmid)[0])
echo "op_dev_mv = $&op_pre_a"
echo "op_dev_mv = $&op_pre_b"
echo "op_dev_mv = $&op_vmid_f"

* output DC over each channel's last two periods, against vmid
meas tran held_a avg v(held) from=3m to=5m
meas tran vmid_a avg v(vmid) from=3m to=5m
meas tran held_b avg v(held) from=8.4m to=10m
meas tran vmid_b avg v(vmid) from=8.4m to=10m
let dc_a = 1000*(held_a - vmid_a)
let dc_b = 1000*(held_b - vmid_b)
echo "dc_err_mv = $&dc_a"
echo "dc_err_mv = $&dc_b"

linearize held src_a src_b sel g0 g1 g2 g3 settle vdd
set wr_singlescale
set wr_vecnames
wrdata tone.csv held src_a src_b sel g0 g1 g2 g3 settle vdd
.endc

.end
