powerup_well15_300ms: channel gain at code 15, 300 ms after power-up with the sensors quiet and the n-well junctions leaking
* ------------------------------------------------------------------------------
* powerup_well15_300ms.sp    code 15, 0.6 mVpp from 300 ms after release, leaking wells
* ------------------------------------------------------------------------------

* powerup_gain15's power-up with the kit's n-well junction on each element's
* extracted well, at gmin 1e-15 as well_leak runs: gmin across each
* reverse-biased junction would add about 80 fA to its leakage at 1e-13.
.param code=15 amplitude=0.3m phase=0
.param tstart=301.0615m
.include powerup.spice
.include well_junctions.spice
.option gmin=1e-15

.control
save out src_a settle xdut.pre_a vmid in_a
tran 5u 303.1m 0 20u
meas tran release_s when v(settle)=0.5 fall=1
let release_ms = 1000*release_s
echo "release_ms = $&release_ms"
* preamplifier A against vmid, and in, after the release
foreach at 10m 100m 300m
  meas tran pre_at find v(xdut.pre_a) at=$at
  meas tran mid_at find v(vmid) at=$at
  meas tran in_at find v(in_a) at=$at
  let pre_mv = 1000*(pre_at - mid_at)
  let in_mv = 1000*in_at
  echo "pre_drift_mv = $&pre_mv"
  echo "in_mv = $&in_mv"
end
set wr_singlescale
set wr_vecnames
wrdata tone.csv out src_a settle
.endc

.end
