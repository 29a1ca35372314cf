bias_start: reference current after supply ramps against its on-state op
* ------------------------------------------------------------------------------
* bias_start.sp    reference start-up on slow and fast supply ramps
* ------------------------------------------------------------------------------

.param ramp = 10u

* ---- supply -------------------------------------------------------------------
* The op takes the dc value and every transient starts from 0 V.
vsup  vdd  0  dc {vdd} pwl(0 0 {ramp} {vdd})
vss   vss  0  0

* ---- reference ----------------------------------------------------------------
xbias ib_a ib_b ib_v ib_r vdd vss bias_bm

* ---- loads, one OTA ib diode each ---------------------------------------------
vsense ib_a load_a 0
XLA  load_a load_a vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLB  ib_b   ib_b   vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLV  ib_v   ib_v   vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLR  ib_r   ib_r   vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- on state -----------------------------------------------------------------
* With a dead start-up the zero state is also a solution, so the op is steered
* to the designed bias.
.nodeset v(xbias.vn)=0.52 v(xbias.vp)=0.66 v(xbias.vs)=0.07 v(xbias.kick)=0

.control
save vsense#branch vsup#branch

op
let iop_ua = 1e6 * vsense#branch
let isupply_ua = -1e6 * vsup#branch
set iop = "$&vsense#branch"
echo "iref_ua = $&iop_ua"
echo "supply_ua = $&isupply_ua"

* ---- fast ramp ----------------------------------------------------------------
tran 0.2u 200u
meas tran ifast avg vsense#branch from=150u to=200u
let err_fast = 100 * (ifast - $iop) / $iop
echo "iref_err_pct = $&err_fast"

* ---- slow ramp ----------------------------------------------------------------
alterparam ramp = 10m
reset
tran 10u 12m
meas tran islow avg vsense#branch from=11.5m to=12m
let err_slow = 100 * (islow - $iop) / $iop
echo "iref_err_pct = $&err_slow"
.endc

.end
